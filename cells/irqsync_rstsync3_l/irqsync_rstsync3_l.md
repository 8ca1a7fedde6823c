# irqsync_rstsync3_l

**Function.** reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC_B | OUTPUT | SIGNAL | output | (-0.145, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.590, 1.600) - (27.090, 1.780) |
| RST_B | INPUT | SIGNAL | input | (25.570, 1.600) - (26.070, 1.780) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.280, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.280, 1.420) |

## Schematic

- Subckt `irqsync_rstsync3_l CLK RST_B RST_SYNC_B VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.04 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST_B low: RST_SYNC_B goes low at once, with or without a clock; after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.36u diode N / 0.75u P; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): as irqsync_rstsync2_l (same stage and output stage; swept there).
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC_B rise 237.6 ps; RST_B->RST_SYNC_B fall 382.0 ps; output slews rise 55.1 ps, fall 55.1 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC_B rise 373.0 ps; RST_B->RST_SYNC_B fall 625.5 ps; slews rise 86.1 ps, fall 90.2 ps rise/fall imbalance: output slews equal at typ (rise 4.5 % faster at slow).

## Size

29.280 x 3.780 um = 110.678 um2 (61 sites of CoreSite 0.48 um), from `irqsync_rstsync3_l.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_rstsync3_l/irqsync_rstsync3_l__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
