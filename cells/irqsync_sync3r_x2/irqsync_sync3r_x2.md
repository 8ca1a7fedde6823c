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

- Subckt `irqsync_sync3r_x2 Q CLK D RESET_B VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.18 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 239.1 ps, fall 224.9 ps (fall 6 % faster).

## Size

28.800 x 3.780 um = 108.864 um2 (60 sites of CoreSite 0.48 um), from `irqsync_sync3r_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3r_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00291855 | 0.4 | - |
| D | input | 0.0429388 | 0.23686 | - |
| RESET_B | input | 0.00225638 | 0.4 | - |
| Q | output | - | 0.1 | IQ3 |

Leakage (cell_leakage_power): 961.875.

Minimum clock period (minimum_period): 0.736979.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.152507, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.366943, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0289211, 0.0288349, 0.0288596 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0424721, 0.0424795, 0.0426404 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0869842, 0.0869759, 0.0874165 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0109375, -0.071875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0046875, 0.08125 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000646376, 0.0014444, 0.00760319 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0212796, 0.0290337, 0.0571515 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145776, -0.00147598, -0.000961001 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449057, 0.00494243, 0.00547909 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00144498, -0.0014779, -0.000955379 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449083, 0.00495534, 0.00548246 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145366, -0.0014767, -0.000961039 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448751, 0.00494394, 0.00547908 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.40166, 0.426563 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.401465, -0.424707 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.341781, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0294181, 0.0292739, 0.0292116 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0515396, 0.051476, 0.0516022 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000241688, -0.000370461, -0.000319369 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0143249, 0.0142885, 0.014462 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.247267, 0.264967, 0.308267, 0.480067 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0334, 0.0465, 0.0889, 0.3143 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.213467, 0.232367, 0.276767, 0.429167 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0361, 0.0496, 0.0867, 0.256 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.49401, 0.51345, 0.55774, 0.7114 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03932, 0.05233, 0.08864, 0.2568 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0344828, 0.034495, 0.0345635, 0.0348972 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0333332, 0.0333624, 0.0335802, 0.0339539 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.21365, 0.213605, 0.21338, 0.213786 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x2 | 108.86 | 278.5 / 245.8 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 494.0 / 401.7 / -401.5 | 46.36 / 180.67 | 962 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -25.0 / 10.9 | -25.0 / 10.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x2 | 108.86 | 437.1 / 381.4 | -49.2 / 13.3 | 70.3 / -3.1 | RESET_B: 824.1 / 630.2 / -628.9 | 36.52 / 141.13 | 5365 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -49.2 / 13.3 | -48.4 / 14.1 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x2 | 108.86 | 190.9 / 168.2 | -15.6 / 8.6 | 25.0 / -3.1 | RESET_B: 329.1 / 268.4 / -267.0 | 58.02 / 231.09 | 1725 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -15.6 / 8.6 | -15.6 / 9.4 |
