# irqsync_sync3s_x1

**Function.** 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.785, 1.535) - (27.285, 1.825) |
| D | INPUT | SIGNAL | input | (21.380, 1.160) - (22.220, 2.790) |
| SET_B | INPUT | SIGNAL | input | (25.615, 1.535) - (26.265, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.760, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.760, 1.420) |

## Schematic

- Subckt `irqsync_sync3s_x1 CLK D SET_B Q VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 237.0 ps, fall 210.3 ps (fall 11 % faster).

## Size

29.760 x 3.780 um = 112.493 um2 (62 sites of CoreSite 0.48 um), from `irqsync_sync3s_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3s_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00290728 | - |
| D | input | 0.0429594 | - |
| SET_B | input | 0.00229953 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 916.693.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0210598, 0.0210075, 0.0210131 |
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0255328, 0.0254915, 0.0254759 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0255328, 0.0254915, 0.0254759 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.00625 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.382617 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.379883 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.237367, 0.263767, 0.333867 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.034, 0.0565, 0.1376 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.191567, 0.217867, 0.282967 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0324, 0.0535, 0.1173 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.44451, 0.4708, 0.53832 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03925, 0.05795, 0.13558 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0318211, 0.031868, 0.0319837 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0305801, 0.030709, 0.0308903 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.235104, 0.235045, 0.235056 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 278.1 / 232.1 | -25.0 / 12.5 | 39.1 / -6.2 | SET_B: 444.5 / 382.6 / -379.9 | 46.56 / 161.21 | 917 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -25.8 / 12.5 | -25.0 / 12.5 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 435.4 / 361.4 | -46.9 / 18.8 | 68.8 / -9.4 | SET_B: 762.4 / 597.9 / -597.4 | 44.07 / 133.64 | 5331 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -47.7 / 18.8 | -46.9 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 191.1 / 159.7 | -15.6 / 9.4 | 25.0 / -4.7 | SET_B: 298.1 / 256.6 / -255.4 | 59.75 / 208.69 | 1646 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -16.4 / 9.4 | -15.6 / 9.4 |
