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
| CLK | input | 0.00264784 | - |
| T | input | 0.00450659 | - |
| RESET_B | input | 0.00204898 | - |
| P | output | - | (IQ2^IQ3) |

Leakage (cell_leakage_power): 5533.38.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.031375 |
|  -> CLK | internal_power | fall_power | - | - | 0.0253316 |
| CLK -> T | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> T | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> T | hold_rising | rise_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> T | hold_rising | fall_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.403125 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> P | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.42234, 0.44565, 0.51189 |
| CLK -> P | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03213, 0.05298, 0.13552 |
| CLK -> P | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.37346, 0.39655, 0.45763 |
| CLK -> P | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03095, 0.04995, 0.1147 |
| RESET_B -> P | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.60895, 0.63283, 0.69395 |
| RESET_B -> P | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03359, 0.05198, 0.11499 |
| CLK -> P | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0475999, 0.0476626, 0.0478044 |
| CLK -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0425297, 0.0426395, 0.0427928 |
| RESET_B -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.128269, 0.128356, 0.128904 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 460.0 / 410.9 | -25.0 / 10.9 | -4.7 / 39.1 | RESET_B: 609.0 / 403.1 / -401.5 | 56.32 / 187.05 | 5533 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 728.1 / 645.8 | -46.9 / 17.2 | -6.2 / 68.8 | RESET_B: 1022.3 / 631.6 / -630.6 | 36.65 / 125.34 | 9521 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_togglesync | 123.38 | 309.6 / 277.2 | -15.6 / 7.8 | -3.1 / 25.0 | RESET_B: 397.2 / 269.8 / -267.0 | 58.22 / 216.04 | 6133 |
