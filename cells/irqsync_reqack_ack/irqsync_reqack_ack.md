# irqsync_reqack_ack

**Function.** acknowledge side of the four-phase req/ack pair (reset by RESET_B=0): REQ (from the other clock) is synchronised by 2 stages, ACK is a third flop (follows REQ), VALID = q2 AND NOT ACK is high for one CLK cycle per new request.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| ACK | OUTPUT | SIGNAL | output | (1.445, 1.160) - (2.285, 2.790) |
| VALID | OUTPUT | SIGNAL | output | (0.335, 1.160) - (1.265, 3.240) |
| CLK | INPUT | SIGNAL | input | (27.685, 1.535) - (28.185, 1.825) |
| REQ | INPUT | SIGNAL | input | (22.615, 1.160) - (23.455, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (26.495, 1.535) - (27.165, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (30.240, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (30.240, 1.420) |

## Schematic

- Subckt `irqsync_reqack_ack CLK REQ RESET_B ACK VALID VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.28 um NMOS / 25.62 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: REQ (from irqsync_reqack_req, clock A) is synchronised by 2 stages (q1, q2); a third flop gives ACK = q2 one CLK later, so ACK is a flop output (cannot glitch) and follows REQ (rises after REQ rises, falls after REQ falls: the four phases).

## Size

30.240 x 3.780 um = 114.307 um2 (63 sites of CoreSite 0.48 um), from `irqsync_reqack_ack.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_reqack_ack__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293291 | - |
| REQ | input | 0.0429361 | - |
| RESET_B | input | 0.00226865 | - |
| ACK | output | - | IQ3 |
| VALID | output | - | (IQ2&!IQ3) |

Leakage (cell_leakage_power): 984.632.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0209502, 0.0208972, 0.0209033 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256055, 0.0255646, 0.0255492 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256055, 0.0255646, 0.0255492 |
| CLK -> REQ | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> REQ | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> REQ | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> REQ | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.403125 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> ACK | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.260167, 0.282167, 0.349667 |
| CLK -> ACK | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0519, 0.0736, 0.158 |
| CLK -> ACK | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.214067, 0.236367, 0.298667 |
| CLK -> ACK | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0527, 0.0708, 0.1328 |
| RESET_B -> ACK | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.49758, 0.52128, 0.58559 |
| RESET_B -> ACK | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.05951, 0.07647, 0.13563 |
| CLK -> ACK | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0357461, 0.0357455, 0.0358187 |
| CLK -> ACK | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0340261, 0.034128, 0.0342593 |
| RESET_B -> ACK | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.217084, 0.216662, 0.216848 |
| CLK -> VALID | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.344133, 0.367133, 0.448533 |
| CLK -> VALID | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.031, 0.0585, 0.1703 |
| CLK -> VALID | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.313067, 0.337767, 0.423167 |
| CLK -> VALID | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0408, 0.0694, 0.1815 |
| RESET_B -> VALID | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.59675, 0.62236, 0.70762 |
| RESET_B -> VALID | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03083, 0.05854, 0.17032 |
| CLK -> VALID | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0422051, 0.042321, 0.042388 |
| CLK -> VALID | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0357868, 0.0358788, 0.0359819 |
| RESET_B -> VALID | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.193748, 0.194006, 0.194273 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_ack | 114.31 | 296.4 / 250.6 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 497.6 / 403.1 / -401.5 | 58.73 / 168.99 | 985 |
| irqsync_reqack_ack | 114.31 | 381.4 / 352.1 | – / – | – / – | RESET_B: 596.8 / – / – | 58.73 / 168.99 | 996 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_ack | 114.31 | 463.6 / 390.3 | -46.9 / 17.2 | 68.8 / -6.2 | RESET_B: 828.6 / 631.6 / -630.6 | 40.10 / 122.46 | 5685 |
| irqsync_reqack_ack | 114.31 | 600.5 / 558.3 | – / – | – / – | RESET_B: 989.2 / – / – | 40.10 / 122.46 | 5722 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_ack | 114.31 | 203.8 / 172.4 | -15.6 / 7.8 | 25.0 / -3.1 | RESET_B: 331.3 / 269.8 / -267.0 | 68.58 / 231.83 | 1759 |
| irqsync_reqack_ack | 114.31 | 258.2 / 240.3 | – / – | – / – | RESET_B: 395.2 / – / – | 68.58 / 231.83 | 1779 |
