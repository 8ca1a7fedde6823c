# irqsync_sync2s_x1

**Function.** 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (-0.145, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.100, 1.600) - (18.600, 1.780) |
| D | INPUT | SIGNAL | input | (12.845, 1.160) - (13.785, 2.790) |
| SET_B | INPUT | SIGNAL | input | (17.080, 1.600) - (17.580, 1.780) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.120, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.120, 1.420) |

## Schematic

- Subckt `irqsync_sync2s_x1 CLK D SET_B Q VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.74 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 210.1 ps, fall 196.4 ps (fall 7 % faster).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_sync2s_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_sync2s_x1/irqsync_sync2s_x1__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
