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

- Subckt `irqsync_redge CLK D RESET_B P VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.12 um NMOS / 25.62 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); rst inverter 0.36u/0.54u; rst pull-downs 0.5u; output NOR2: series PMOS 1.2u each (the row limit), parallel NMOS 0.22u each.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): the NOR2's PMOS is capped at 1.2u per series device, so its NMOS width was swept instead: 0.30/0.25/0.22/0.20u gave P slew imbalance +14.8/+6.8/+1.4/-1.8 %: 0.22u (the NOR2's effective ratio 0.6u/0.22u = 2.7); the rest of the cell keeps 1.5. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->P rise 268.4 ps, fall 285.2 ps; RESET_B->P fall 413.8 ps; P slews rise 69.2 ps, fall 67.7 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 422.0 ps, fall 455.0 ps; RESET_B->P fall 691.7 ps; slews rise 109.0 ps, fall 114.0 ps rise/fall imbalance: P slew rise 2.2 % slower than fall at typ (4.4 % faster at slow); CLK->P rise 6 % faster than fall.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_redge/irqsync_redge__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
