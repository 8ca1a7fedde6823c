# irqsync_dff_x1

**Function.** rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.210, 1.600) - (0.370, 1.760) |
| CLK | INPUT | SIGNAL | input | (8.650, 1.600) - (8.910, 1.760) |
| D | INPUT | SIGNAL | input | (6.540, 1.600) - (7.330, 1.760) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 3.560) - (10.560, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (10.560, 0.220) |

## Schematic

- Subckt `irqsync_dff_x1 CLK D Q VDD VSS`: 24 transistors (12 NMOS, 12 PMOS), total W 5.16 um NMOS / 7.74 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every stage.
- CDL header: Schematic bench at typ (50 ps slew, 5 fF): clk->Q rise 193.7 ps, fall 175.4 ps (fall 9 % faster); tau 37.3 ps against 64.1 ps for sg13g2_dfrbp_1 in the same bench.

## Size

10.560 x 3.780 um = 39.917 um2 (22 sites of CoreSite 0.48 um), from `irqsync_dff_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_dff_x1/irqsync_dff_x1__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
