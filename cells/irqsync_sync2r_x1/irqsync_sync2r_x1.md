# irqsync_sync2r_x1

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (17.390, 1.535) - (17.890, 1.825) |
| D | INPUT | SIGNAL | input | (12.490, 1.160) - (13.330, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (16.215, 1.535) - (16.870, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (20.160, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (20.160, 1.420) |

## Schematic

- Subckt `irqsync_sync2r_x1 CLK D RESET_B Q VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.74 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 210.1 ps, fall 196.6 ps (fall 6 % faster).

## Size

20.160 x 3.780 um = 76.205 um2 (42 sites of CoreSite 0.48 um), from `irqsync_sync2r_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.
