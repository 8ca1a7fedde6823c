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
| CLK | input | 0.00262285 | - |
| D | input | 0.00450707 | - |
| SET_B | input | 0.00208769 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 5375.48.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.0213155 |
|  -> CLK | internal_power | fall_power | - | - | 0.0252412 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | -0.00625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.382617 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.379883 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.23734, 0.26374, 0.33382 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03403, 0.05653, 0.13761 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19148, 0.21773, 0.28284 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03255, 0.05339, 0.11724 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.35335, 0.3799, 0.44752 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03925, 0.05794, 0.13557 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0318248, 0.0318716, 0.0319874 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0305167, 0.0306481, 0.0308293 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.162924, 0.162836, 0.162816 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 278.0 / 232.0 | -25.0 / 12.5 | -6.2 / 39.1 | SET_B: 353.4 / 382.6 / -379.9 | 46.56 / 161.21 | 5375 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -25.8 / 12.5 | -25.0 / 12.5 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 431.1 / 360.0 | -46.9 / 18.8 | -9.4 / 68.8 | SET_B: 615.7 / 597.9 / -597.4 | 44.07 / 133.64 | 8656 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -47.7 / 18.8 | -46.9 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 191.0 / 159.7 | -15.6 / 9.4 | -4.7 / 25.0 | SET_B: 233.4 / 256.6 / -255.4 | 59.75 / 208.69 | 5888 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -16.4 / 9.4 | -15.6 / 9.4 |
