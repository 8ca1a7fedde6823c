# irqsync_redge

**Function.** rising-edge detector after a 3-stage synchroniser (reset by RESET_B=0); P = q2 AND NOT q3 is high for one CLK cycle after each rising edge of D.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| P | OUTPUT | SIGNAL | output | (0.335, 1.160) - (1.270, 3.240) |
| CLK | INPUT | SIGNAL | input | (27.685, 1.535) - (28.185, 1.825) |
| D | INPUT | SIGNAL | input | (22.620, 1.160) - (23.460, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (26.500, 1.535) - (27.165, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (30.240, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (30.240, 1.420) |

## Schematic

- Subckt `irqsync_redge CLK D RESET_B P VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.28 um NMOS / 25.62 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); rst inverter 0.36u/0.54u; rst pull-downs 0.5u; output NOR2: series PMOS 1.2u each (the row limit), parallel NMOS 0.30u each.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): the NOR2's PMOS is capped at 1.2u per series device, so its NMOS width was swept instead: 0.30/0.25/0.22/0.20u gave P slew imbalance +14.8/+6.8/+1.4/-1.8 % (sweep run with the NOR fed by s2 and an earlier clock generator: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set).
- CDL header: The layout needs a contact column on each NMOS and 0.30u is the narrowest Activ that holds a contact (Cnt.a plus Cnt.c on both sides), so the NOR2 keeps 0.30u (effective ratio 0.6u/0.30u = 2.0) and states its imbalance below; the rest of the cell keeps 1.5.
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C), final cell: CLK->P rise 317.4 ps, fall 286.1 ps; RESET_B->P fall 430.8 ps; P slews rise 55.8 ps, fall 50.2 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 503.3 ps, fall 455.3 ps; RESET_B->P fall 713.6 ps; slews rise 86.9 ps, fall 84.0 ps rise/fall imbalance: P slew rise 11 % slower than fall at typ (3.5 % at slow); CLK->P rise 11 % slower than fall.

## Size

30.240 x 3.780 um = 114.307 um2 (63 sites of CoreSite 0.48 um), from `irqsync_redge.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_redge__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293291 | - |
| D | input | 0.0429371 | - |
| RESET_B | input | 0.00226797 | - |
| P | output | - | (IQ2&!IQ3) |

Leakage (cell_leakage_power): 996.29.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0209457, 0.0208926, 0.0208987 |
|  -> CLK | internal_power when !RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256022, 0.0255613, 0.0255459 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256022, 0.0255613, 0.0255459 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.403125 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> P | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.343733, 0.366833, 0.448133 |
| CLK -> P | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0304, 0.058, 0.1697 |
| CLK -> P | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.306967, 0.331667, 0.416767 |
| CLK -> P | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0399, 0.0685, 0.1808 |
| RESET_B -> P | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.59631, 0.62199, 0.70727 |
| RESET_B -> P | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03052, 0.05804, 0.16985 |
| CLK -> P | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0421126, 0.0422298, 0.0422982 |
| CLK -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0353465, 0.0354308, 0.0355212 |
| RESET_B -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.193741, 0.194003, 0.19427 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 381.1 / 345.9 | -25.0 / – | – / -4.7 | RESET_B: 596.3 / 403.1 / -401.5 | 48.12 / 168.68 | 996 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 599.9 / 548.2 | -46.9 / – | – / -6.2 | RESET_B: 988.5 / 631.6 / -630.6 | 47.91 / 137.93 | 5567 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 257.9 / 236.3 | -15.6 / – | – / -3.1 | RESET_B: 394.9 / 269.8 / -267.0 | 60.20 / 215.08 | 1779 |
