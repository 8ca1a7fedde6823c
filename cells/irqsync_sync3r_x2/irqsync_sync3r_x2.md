# irqsync_sync3r_x2

**Function.** 3-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.180, 1.160) - (0.850, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.080, 1.600) - (26.580, 1.780) |
| D | INPUT | SIGNAL | input | (21.180, 1.160) - (22.185, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (25.060, 1.600) - (25.560, 1.780) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (28.800, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (28.800, 1.420) |

## Schematic

- Subckt `irqsync_sync3r_x2 CLK D RESET_B Q VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.18 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 239.1 ps, fall 224.9 ps (fall 6 % faster).

## Size

28.800 x 3.780 um = 108.864 um2 (60 sites of CoreSite 0.48 um), from `irqsync_sync3r_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_sync3r_x2/irqsync_sync3r_x2__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
