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

From `irqsync_sync2r_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293541 | - |
| D | input | 0.0429802 | - |
| RESET_B | input | 0.00227718 | - |
| Q | output | - | IQ2 |

Leakage (cell_leakage_power): 648.87.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0152938, 0.0152464, 0.0153217 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198185, 0.0197967, 0.0198103 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198185, 0.0197967, 0.0198103 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.0078125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.01875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.021875 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0125 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.316699 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.315137 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.20042, 0.22635, 0.29618 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03299, 0.05549, 0.13735 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.17268, 0.19975, 0.26569 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03295, 0.05462, 0.11816 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.41964, 0.44767, 0.51428 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03668, 0.05741, 0.11915 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.025715, 0.025775, 0.0258983 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.024855, 0.0249736, 0.0251477 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.130146, 0.130196, 0.130355 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 76.20 | 240.6 / 213.9 | -7.8 / 18.8 | 21.9 / -12.5 | RESET_B: 419.6 / 316.7 / -315.1 | 36.40 / 106.88 | 649 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 76.20 | 375.1 / 331.7 | -23.4 / 26.6 | 43.8 / -17.2 | RESET_B: 704.6 / 493.9 / -492.8 | 27.71 / 82.23 | 3655 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 76.20 | 166.7 / 147.4 | -4.7 / 14.1 | 14.1 / -10.9 | RESET_B: 279.3 / 212.7 / -212.2 | 47.14 / 139.00 | 1145 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
