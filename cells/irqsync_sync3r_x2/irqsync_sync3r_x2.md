# irqsync_sync3r_x2

**Function.** 3-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.180, 1.160) - (0.850, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.080, 1.535) - (26.580, 1.825) |
| D | INPUT | SIGNAL | input | (21.180, 1.160) - (22.020, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (25.060, 1.535) - (25.560, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (28.800, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (28.800, 1.420) |

## Schematic

- Subckt `irqsync_sync3r_x2 CLK D RESET_B Q VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.18 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 239.1 ps, fall 224.9 ps (fall 6 % faster).

## Size

28.800 x 3.780 um = 108.864 um2 (60 sites of CoreSite 0.48 um), from `irqsync_sync3r_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3r_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00290855 | - |
| D | input | 0.0429388 | - |
| RESET_B | input | 0.00225545 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 961.875.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.020924, 0.0208721, 0.0208788 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0254725, 0.0254309, 0.0254155 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0254725, 0.0254309, 0.0254155 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.40166 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.246267, 0.264067, 0.308267 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0355, 0.0479, 0.0889 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.212367, 0.231167, 0.276767 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0371, 0.0506, 0.0867 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.49225, 0.51165, 0.55774 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0402, 0.05339, 0.08864 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.034439, 0.0344365, 0.0345553 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0332746, 0.0332953, 0.0335717 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.213313, 0.213248, 0.213379 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x2 | 108.86 | 278.4 / 245.4 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 492.2 / 401.7 / -401.5 | 56.09 / 165.06 | 962 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -25.0 / 10.9 | -25.0 / 10.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x2 | 108.86 | 436.7 / 380.8 | -46.9 / 16.4 | 68.8 / -6.2 | RESET_B: 822.2 / 630.2 / -628.9 | 39.80 / 119.53 | 5365 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -46.9 / 16.4 | -46.9 / 17.2 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x2 | 108.86 | 191.3 / 168.2 | -15.6 / 8.6 | 25.0 / -3.1 | RESET_B: 327.3 / 268.4 / -267.0 | 67.91 / 226.59 | 1725 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -15.6 / 8.6 | -15.6 / 9.4 |
