# irqsync_sync2r_x2

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.180, 1.160) - (0.850, 2.790) |
| CLK | INPUT | SIGNAL | input | (17.900, 1.535) - (18.400, 1.825) |
| D | INPUT | SIGNAL | input | (13.000, 1.160) - (13.840, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (16.695, 1.535) - (17.380, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (20.640, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (20.640, 1.420) |

## Schematic

- Subckt `irqsync_sync2r_x2 CLK D RESET_B Q VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.24 um NMOS / 17.31 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 212.4 ps, fall 210.7 ps (fall 1 % faster).

## Size

20.640 x 3.780 um = 78.019 um2 (43 sites of CoreSite 0.48 um), from `irqsync_sync2r_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2r_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00290833 | - |
| D | input | 0.0429444 | - |
| RESET_B | input | 0.00228586 | - |
| Q | output | - | IQ2 |

Leakage (cell_leakage_power): 693.491.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0152998, 0.0152524, 0.0153263 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198149, 0.0197927, 0.0198053 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198149, 0.0197927, 0.0198053 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.0078125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.01875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.021875 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0125 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.316699 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.315137 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.20979, 0.22733, 0.27128 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03424, 0.04699, 0.08823 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19403, 0.21325, 0.25942 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03838, 0.05153, 0.08755 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.43862, 0.45796, 0.5041 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.04036, 0.05305, 0.08865 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.028485, 0.0285066, 0.0286844 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0276518, 0.0276889, 0.0279529 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.133914, 0.133866, 0.134004 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 241.6 / 227.4 | -8.6 / 18.8 | 21.9 / -12.5 | RESET_B: 438.6 / 316.7 / -315.1 | 36.75 / 108.99 | 693 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 377.6 / 351.4 | -24.2 / 25.8 | 43.8 / -17.2 | RESET_B: 735.8 / 493.9 / -492.8 | 27.72 / 83.82 | 3893 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 167.4 / 156.0 | -4.7 / 14.1 | 14.1 / -10.9 | RESET_B: 292.2 / 212.7 / -212.2 | 48.15 / 143.01 | 1225 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
