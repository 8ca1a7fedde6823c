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
| CLK | input | 0.00266409 | - |
| D | input | 0.00449717 | - |
| RESET_B | input | 0.00214497 | - |
| Q | output | - | IQ2 |

Leakage (cell_leakage_power): 5128.4.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.0152916 |
|  -> CLK | internal_power | fall_power | - | - | 0.0198074 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.0078125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.01875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | -0.0125 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | 0.021875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.316992 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.316406 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.20971, 0.22727, 0.27121 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03419, 0.04717, 0.08816 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19395, 0.21318, 0.25935 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03843, 0.05142, 0.08758 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.39353, 0.41283, 0.45892 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03962, 0.05299, 0.08827 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0284368, 0.0284566, 0.0286312 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0275921, 0.0276312, 0.0278962 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.108991, 0.108928, 0.109092 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 241.6 / 227.4 | -8.6 / 18.8 | -12.5 / 21.9 | RESET_B: 393.5 / 317.0 / -316.4 | 36.75 / 108.99 | 5128 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 376.8 / 351.3 | -24.2 / 25.8 | -17.2 / 43.8 | RESET_B: 674.9 / 494.5 / -492.2 | 27.72 / 83.82 | 7429 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 167.4 / 156.0 | -4.7 / 14.1 | -10.9 / 14.1 | RESET_B: 259.4 / 213.3 / -210.9 | 48.15 / 143.01 | 5475 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
