# irqsync_rstsync2_h

**Function.** reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 2nd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC | OUTPUT | SIGNAL | output | (0.335, 1.160) - (0.825, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.560, 1.600) - (19.060, 1.780) |
| RST | INPUT | SIGNAL | input | (19.070, 2.370) - (19.570, 2.670) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.120, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.120, 1.420) |

## Schematic

- Subckt `irqsync_rstsync2_h CLK RST RST_SYNC VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.88 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST high: RST_SYNC goes high at once, with or without a clock; after RST falls, RST_SYNC falls on the 2nd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.54u diode P / 0.5u N; set pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave output slew imbalance +5.8/+5.6/+5.7/+8.1 % and async assertion 241/282/320/405 ps: 1.5 is as balanced as any (the async-driven rise sets it) and keeps the assertion fast. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC fall 194.1 ps; RST->RST_SYNC rise 269.4 ps; output slews rise 55.3 ps, fall 53.2 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC fall 302.4 ps; RST->RST_SYNC rise 457.6 ps; slews rise 89.5 ps, fall 85.2 ps rise/fall imbalance: output slew rise 3.9 % slower than fall at typ (5.0 % at slow).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_rstsync2_h.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_rstsync2_h/irqsync_rstsync2_h__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
