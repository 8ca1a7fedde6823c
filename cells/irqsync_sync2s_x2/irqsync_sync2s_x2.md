# irqsync_sync2s_x2

**Function.** 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.365, 1.160) - (1.035, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.795, 1.535) - (19.295, 1.825) |
| D | INPUT | SIGNAL | input | (13.540, 1.160) - (14.380, 2.790) |
| SET_B | INPUT | SIGNAL | input | (17.775, 1.535) - (18.275, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.600, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.600, 1.420) |

## Schematic

- Subckt `irqsync_sync2s_x2 CLK D SET_B Q VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.24 um NMOS / 17.31 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 212.4 ps, fall 210.4 ps (fall 1 % faster).

## Size

21.600 x 3.780 um = 81.648 um2 (45 sites of CoreSite 0.48 um), from `irqsync_sync2s_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2s_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00291444 | - |
| D | input | 0.0429392 | - |
| SET_B | input | 0.00227826 | - |
| Q | output | - | IQ2 |

Leakage (cell_leakage_power): 683.412.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0153592, 0.0153118, 0.015385 |
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198371, 0.0198149, 0.019827 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198371, 0.0198149, 0.019827 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.009375 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0203125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.021875 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0140625 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.309375 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.306836 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.21011, 0.22763, 0.27163 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03433, 0.04718, 0.08839 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19394, 0.21312, 0.2593 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03843, 0.0516, 0.0877 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.40569, 0.423, 0.46444 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03815, 0.04889, 0.08574 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0285781, 0.0285998, 0.0287766 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0277192, 0.0277574, 0.0280218 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.150652, 0.150539, 0.150439 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x2 | 81.65 | 241.9 / 227.3 | -9.4 / 19.5 | 21.9 / -14.1 | SET_B: 405.7 / 309.4 / -306.8 | 38.39 / 112.55 | 683 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -9.4 / 19.5 | -9.4 / 20.3 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x2 | 81.65 | 378.1 / 351.2 | -24.2 / 28.1 | 43.8 / -18.8 | SET_B: 704.2 / 480.8 / -479.5 | 29.86 / 88.27 | 3941 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -24.2 / 28.1 | -23.4 / 28.1 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x2 | 81.65 | 167.6 / 155.9 | -4.7 / 14.8 | 14.1 / -10.9 | SET_B: 273.8 / 208.3 / -207.2 | 46.09 / 143.54 | 1206 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -4.7 / 14.8 | -4.7 / 15.6 |
