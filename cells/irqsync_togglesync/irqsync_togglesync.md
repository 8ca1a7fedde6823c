# irqsync_togglesync

**Function.** toggle-synchroniser receiver. T passes a 3-stage chain (reset by RESET_B=0); P = q2 XOR q3 is high for one CLK cycle after each toggle of T.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| P | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| RESET_B | not in LEF | - | input | - |
| T | not in LEF | - | input | - |

## Schematic

- Subckt `irqsync_togglesync CLK T RESET_B P VDD VSS`: 77 transistors (40 NMOS, 37 PMOS), total W 17.80 um NMOS / 25.50 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_togglesync/irqsync_togglesync__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
