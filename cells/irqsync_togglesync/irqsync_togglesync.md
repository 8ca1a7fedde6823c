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

- Subckt `irqsync_togglesync CLK T RESET_B P VDD VSS`: 77 transistors (40 NMOS, 37 PMOS), total W 17.90 um NMOS / 25.05 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); mux TGs 0.36u/0.54u, P inverter 0.5u/0.75u; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave P slew imbalance +11.1/+4.1/+1.3/-3.3 % and RESET_B->P 460/456/478/536 ps: 1.5 kept (as the flop) for the faster reset and 4 % slew imbalance. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->P rise 336.1 ps, fall 308.2 ps; RESET_B->P fall 452.6 ps; P slews rise 49.2 ps, fall 46.9 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 536.6 ps, fall 488.9 ps; RESET_B->P fall 750.6 ps; slews rise 78.1 ps, fall 76.7 ps rise/fall imbalance: P slew rise 4.8 % slower than fall at typ; CLK->P rise 9 % slower than fall.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_togglesync/irqsync_togglesync__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
