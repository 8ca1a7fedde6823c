# irqsync_rstsync3_h

**Function.** reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 3rd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC | OUTPUT | SIGNAL | output | (-0.145, 1.160) - (0.360, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.655, 1.600) - (27.155, 1.780) |
| RST | INPUT | SIGNAL | input | (27.165, 2.370) - (27.665, 2.670) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.280, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.280, 1.420) |

## Schematic

- Subckt `irqsync_rstsync3_h CLK RST RST_SYNC VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.82 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST high: RST_SYNC goes high at once, with or without a clock; after RST falls, RST_SYNC falls on the 3rd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.54u diode P / 0.5u N; set pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): as irqsync_rstsync2_h (same stage and output stage; swept there).
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC fall 207.7 ps; RST->RST_SYNC rise 256.5 ps; output slews rise 54.9 ps, fall 52.7 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC fall 325.3 ps; RST->RST_SYNC rise 421.6 ps; slews rise 87.5 ps, fall 84.7 ps rise/fall imbalance: output slew rise 4.1 % slower than fall at typ (3.3 % at slow).

## Size

29.280 x 3.780 um = 110.678 um2 (61 sites of CoreSite 0.48 um), from `irqsync_rstsync3_h.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_rstsync3_h/irqsync_rstsync3_h__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
