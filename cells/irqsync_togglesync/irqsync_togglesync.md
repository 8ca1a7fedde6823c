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

- Subckt `irqsync_togglesync CLK T RESET_B P VDD VSS`: 81 transistors (42 NMOS, 39 PMOS), total W 18.62 um NMOS / 26.13 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); mux TGs and the q2b/q3b inverters 0.36u/0.54u, P inverter 0.5u/0.75u; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave P slew imbalance +11.1/+4.1/+1.3/-3.3 % and RESET_B->P 460/456/478/536 ps: 1.5 kept (as the flop) for the faster reset and 4 % slew imbalance. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u, and with the earlier mux fed by f2 and gated by s3; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C), output stage with the local q2b/q3b inverters: CLK->P rise 357.2 ps, fall 324.4 ps; RESET_B->P fall 476.1 ps; P slews rise 49.0 ps, fall 46.1 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 570.3 ps, fall 515.6 ps; RESET_B->P fall 780.0 ps; slews rise 78.2 ps, fall 74.6 ps rise/fall imbalance: P slew rise 6.3 % slower than fall at typ; CLK->P rise 10 % slower than fall.

## Size

32.640 x 3.780 um = 123.379 um2 (68 sites of CoreSite 0.48 um), from `irqsync_togglesync.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_togglesync__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.0029336 | - |
| T | input | 0.0429752 | - |
| RESET_B | input | 0.00227093 | - |
| P | output | - | (IQ2^IQ3) |

Leakage (cell_leakage_power): 1057.69.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0209428, 0.0208897, 0.0208951 |
|  -> CLK | internal_power when !RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256165, 0.0255756, 0.0255602 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1^IQ2))^((IQ2^IQ3))))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256165, 0.0255756, 0.0255602 |
| CLK -> T | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> T | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> T | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> T | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.403125 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> P | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.422533, 0.445833, 0.512033 |
| CLK -> P | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0321, 0.053, 0.1355 |
| CLK -> P | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.373567, 0.396667, 0.457767 |
| CLK -> P | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.031, 0.05, 0.1147 |
| RESET_B -> P | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.67197, 0.69574, 0.75688 |
| RESET_B -> P | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03378, 0.05198, 0.11499 |
| CLK -> P | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0476172, 0.0476798, 0.0478217 |
| CLK -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0425434, 0.042653, 0.0428063 |
| RESET_B -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.199837, 0.199925, 0.200095 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 460.0 / 411.0 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 672.0 / 403.1 / -401.5 | 56.32 / 187.05 | 1058 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 732.5 / 650.3 | -46.9 / 17.2 | 68.8 / -6.2 | RESET_B: 1112.2 / 631.6 / -630.6 | 36.65 / 125.34 | 5892 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 309.6 / 277.2 | -15.6 / 7.8 | 25.0 / -3.1 | RESET_B: 442.0 / 269.8 / -267.0 | 58.22 / 216.04 | 1868 |
