# irqsync_sync3s_x2

**Function.** 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.245, 1.160) - (0.915, 2.790) |
| CLK | INPUT | SIGNAL | input | (27.210, 1.535) - (27.710, 1.825) |
| D | INPUT | SIGNAL | input | (21.955, 1.160) - (22.795, 2.790) |
| SET_B | INPUT | SIGNAL | input | (26.190, 1.535) - (26.690, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.760, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.760, 1.420) |

## Schematic

- Subckt `irqsync_sync3s_x2 CLK D SET_B Q VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.18 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 239.1 ps, fall 224.6 ps (fall 6 % faster).

## Size

29.760 x 3.780 um = 112.493 um2 (62 sites of CoreSite 0.48 um), from `irqsync_sync3s_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3s_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293316 | - |
| D | input | 0.0429383 | - |
| SET_B | input | 0.0022716 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 951.691.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0210244, 0.0209722, 0.0209773 |
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0255324, 0.0254908, 0.0254747 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0255324, 0.0254908, 0.0254747 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.00625 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.382617 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.379883 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.246767, 0.264567, 0.308767 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0354, 0.0479, 0.089 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.212367, 0.231167, 0.276767 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0371, 0.0507, 0.0867 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.46042, 0.47759, 0.51901 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03909, 0.04885, 0.08592 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.034555, 0.0345533, 0.0346711 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0333745, 0.0333964, 0.0336733 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.239142, 0.239017, 0.238914 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x2 | 112.49 | 278.9 / 245.4 | -25.8 / 12.5 | 39.1 / -6.2 | SET_B: 460.4 / 382.6 / -379.9 | 54.24 / 177.90 | 952 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -25.8 / 12.5 | -25.0 / 12.5 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x2 | 112.49 | 437.5 / 380.8 | -47.7 / 18.8 | 68.8 / -9.4 | SET_B: 791.0 / 597.9 / -597.4 | 44.31 / 135.19 | 5489 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -47.7 / 18.8 | -46.9 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x2 | 112.49 | 191.6 / 168.2 | -16.4 / 9.4 | 25.0 / -4.7 | SET_B: 310.2 / 256.6 / -255.4 | 70.45 / 231.98 | 1710 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -16.4 / 9.4 | -15.6 / 9.4 |
