# irqsync_togglesync

**Function.** toggle-synchroniser receiver. T passes a 3-stage chain (reset by RESET_B=0); P = q2 XOR q3 is high for one CLK cycle after each toggle of T.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| P | OUTPUT | SIGNAL | output | (0.335, 1.160) - (0.850, 2.790) |
| CLK | INPUT | SIGNAL | input | (29.870, 1.535) - (30.370, 1.825) |
| RESET_B | INPUT | SIGNAL | input | (28.695, 1.535) - (29.350, 1.825) |
| T | INPUT | SIGNAL | input | (24.970, 1.160) - (25.810, 2.790) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (32.640, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (32.640, 1.420) |

## Schematic

- Subckt `irqsync_togglesync P CLK RESET_B T VDD VSS`: 81 transistors (42 NMOS, 39 PMOS), total W 18.62 um NMOS / 26.13 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); mux TGs and the q2b/q3b inverters 0.36u/0.54u, P inverter 0.5u/0.75u; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave P slew imbalance +11.1/+4.1/+1.3/-3.3 % and RESET_B->P 460/456/478/536 ps: 1.5 kept (as the flop) for the faster reset and 4 % slew imbalance. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u, and with the earlier mux fed by f2 and gated by s3; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C), output stage with the local q2b/q3b inverters: CLK->P rise 357.2 ps, fall 324.4 ps; RESET_B->P fall 476.1 ps; P slews rise 49.0 ps, fall 46.1 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 570.3 ps, fall 515.6 ps; RESET_B->P fall 780.0 ps; slews rise 78.2 ps, fall 74.6 ps rise/fall imbalance: P slew rise 6.3 % slower than fall at typ; CLK->P rise 10 % slower than fall.

## Size

32.640 x 3.780 um = 123.379 um2 (68 sites of CoreSite 0.48 um), from `irqsync_togglesync.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_togglesync__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294344 | 0.4 | - |
| T | input | 0.0429752 | 0.237296 | - |
| RESET_B | input | 0.00227186 | 0.4 | - |
| P | output | - | 0.0648041 | (IQ2^IQ3) |

Leakage (cell_leakage_power): 1057.69.

Minimum clock period (minimum_period): 0.738281.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.163574, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.368327, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0378191, 0.0377327, 0.037818 |
|  -> CLK | internal_power when !RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0563233, 0.0563297, 0.0565831 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0700009, 0.0699917, 0.0703015 |
| CLK -> T | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> T | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0109375, -0.071875 |
| CLK -> T | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> T | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0046875, 0.08125 |
|  -> T | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000640927, 0.00143739, 0.00759422 |
|  -> T | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.021305, 0.0290579, 0.0571785 |
|  -> T | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00146306, -0.00148147, -0.000967196 |
|  -> T | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450526, 0.0049567, 0.00549259 |
|  -> T | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00144953, -0.00148341, -0.000961511 |
|  -> T | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450457, 0.0049697, 0.00549602 |
|  -> T | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145902, -0.0014822, -0.000967232 |
|  -> T | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450228, 0.0049582, 0.00549257 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.403125, 0.428027 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.401465, -0.426367 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.341781, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0295632, 0.0294194, 0.0293609 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0516041, 0.0515408, 0.0516668 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000250507, -0.000379367, -0.000328279 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0143382, 0.0143018, 0.0144753 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> P | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.422633, 0.445733, 0.512033, 0.841333 |
| CLK -> P | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0298, 0.0515, 0.1355, 0.6077 |
| CLK -> P | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.373167, 0.396267, 0.457767, 0.730667 |
| CLK -> P | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0294, 0.0488, 0.1147, 0.4731 |
| RESET_B -> P | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.67318, 0.69691, 0.7569, 1.0297 |
| RESET_B -> P | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03195, 0.05061, 0.11499, 0.4739 |
| CLK -> P | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0476428, 0.0477194, 0.0478343, 0.047982 |
| CLK -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0425786, 0.0426935, 0.0428147, 0.0431287 |
| RESET_B -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.200178, 0.200267, 0.200096, 0.200231 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 459.1 / 409.7 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 673.2 / 403.1 / -401.5 | 46.52 / 190.12 | 1058 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 732.3 / 649.8 | -50.0 / 14.1 | 70.3 / -3.1 | RESET_B: 1113.8 / 631.6 / -630.6 | 36.65 / 148.79 | 5892 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 307.8 / 274.9 | -15.6 / 7.8 | 25.0 / -3.1 | RESET_B: 442.9 / 269.8 / -267.0 | 58.22 / 242.61 | 1868 |
