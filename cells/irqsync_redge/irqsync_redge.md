# irqsync_redge

**Function.** rising-edge detector after a 3-stage synchroniser (reset by RESET_B=0); P = q2 AND NOT q3 is high for one CLK cycle after each rising edge of D.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| P | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| D | not in LEF | - | input | - |
| RESET_B | not in LEF | - | input | - |

## Schematic

- Subckt `irqsync_redge CLK D RESET_B P VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.38 um NMOS / 26.07 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_redge/irqsync_redge__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
