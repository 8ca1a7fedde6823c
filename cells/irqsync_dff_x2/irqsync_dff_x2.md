# irqsync_dff_x2

**Function.** rising-edge D flip-flop, no reset (double drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.310, 1.160) - (0.980, 2.790) |
| CLK | INPUT | SIGNAL | input | (8.520, 1.535) - (9.020, 1.825) |
| D | INPUT | SIGNAL | input | (4.950, 1.160) - (5.790, 2.790) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (10.560, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (10.560, 1.420) |

## Schematic

- Subckt `irqsync_dff_x2 CLK D Q VDD VSS`: 26 transistors (13 NMOS, 13 PMOS), total W 5.66 um NMOS / 8.49 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every stage.
- CDL header: Schematic bench at typ (50 ps slew, 5 fF): clk->Q rise 195.7 ps, fall 189.2 ps (fall 3 % faster).

## Size

10.560 x 3.780 um = 39.917 um2 (22 sites of CoreSite 0.48 um), from `irqsync_dff_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_dff_x2/irqsync_dff_x2__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.
