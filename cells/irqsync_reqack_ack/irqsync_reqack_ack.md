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

- Subckt `irqsync_reqack_ack ACK VALID CLK REQ RESET_B VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.28 um NMOS / 25.62 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: REQ (from irqsync_reqack_req, clock A) is synchronised by 2 stages (q1, q2); a third flop gives ACK = q2 one CLK later, so ACK is a flop output (cannot glitch) and follows REQ (rises after REQ rises, falls after REQ falls: the four phases).

## Size

30.240 x 3.780 um = 114.307 um2 (63 sites of CoreSite 0.48 um), from `irqsync_reqack_ack.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_reqack_ack__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294277 | 0.4 | - |
| REQ | input | 0.0429361 | 0.23683 | - |
| RESET_B | input | 0.00226958 | 0.4 | - |
| ACK | output | - | 0.0608529 | IQ3 |
| VALID | output | - | 0.0488032 | (IQ2&!IQ3) |

Leakage (cell_leakage_power): 996.228.

Minimum clock period (minimum_period): 0.738281.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.156657, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.368327, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0256898, 0.0256038, 0.0256088 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0345639, 0.0345742, 0.0346909 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0846852, 0.0846789, 0.085087 |
| CLK -> REQ | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> REQ | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0109375, -0.071875 |
| CLK -> REQ | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> REQ | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0046875, 0.08125 |
|  -> REQ | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000654223, 0.00145234, 0.0076142 |
|  -> REQ | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.021282, 0.0290365, 0.0571556 |
|  -> REQ | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145681, -0.00147576, -0.000960708 |
|  -> REQ | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448946, 0.0049422, 0.00547879 |
|  -> REQ | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00143707, -0.00146981, -0.000944184 |
|  -> REQ | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449452, 0.00496019, 0.00548845 |
|  -> REQ | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145284, -0.00147644, -0.000960744 |
|  -> REQ | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448652, 0.00494369, 0.00547878 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.403125, 0.426563 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.401465, -0.426367 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.341781, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0295466, 0.0294026, 0.0293434 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0515952, 0.0515321, 0.0516588 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000253354, -0.00038253, -0.000331387 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.014334, 0.0142979, 0.0144715 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> ACK | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.260867, 0.282867, 0.349667, 0.680767 |
| CLK -> ACK | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0499, 0.0725, 0.158, 0.6318 |
| CLK -> ACK | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.214967, 0.237367, 0.298667, 0.573367 |
| CLK -> ACK | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0521, 0.0701, 0.1328, 0.4879 |
| RESET_B -> ACK | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.49914, 0.52299, 0.58559, 0.8611 |
| RESET_B -> ACK | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.05877, 0.07577, 0.13568, 0.4882 |
| CLK -> ACK | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0357996, 0.0358094, 0.0358708, 0.0367236 |
| CLK -> ACK | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0340978, 0.0341935, 0.0342678, 0.0343764 |
| RESET_B -> ACK | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.217429, 0.217016, 0.216854, 0.217034 |
| CLK -> VALID | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.343633, 0.366933, 0.448533, 0.878333 |
| CLK -> VALID | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0288, 0.0578, 0.1703, 0.7706 |
| CLK -> VALID | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.313367, 0.338167, 0.423167, 0.862367 |
| CLK -> VALID | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0392, 0.0687, 0.1815, 0.7881 |
| RESET_B -> VALID | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.5974, 0.6232, 0.7076, 1.1505 |
| RESET_B -> VALID | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02922, 0.05791, 0.17031, 0.7766 |
| CLK -> VALID | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0422322, 0.0423625, 0.0424135, 0.0424668 |
| CLK -> VALID | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0358426, 0.0359477, 0.0360287, 0.0368336 |
| RESET_B -> VALID | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.194084, 0.194356, 0.194273, 0.194401 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_ack | 114.31 | 296.4 / 250.9 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 499.1 / 403.1 / -401.5 | 46.52 / 185.65 | 996 |
| irqsync_reqack_ack | 114.31 | 380.3 / 351.7 | – / – | – / – | RESET_B: 597.4 / – / – | 46.52 / 185.65 | 996 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_ack | 114.31 | 463.9 / 390.9 | -50.0 / 14.1 | 70.3 / -3.1 | RESET_B: 830.4 / 631.6 / -630.6 | 36.65 / 145.16 | 5767 |
| irqsync_reqack_ack | 114.31 | 600.2 / 558.4 | – / – | – / – | RESET_B: 990.4 / – / – | 36.65 / 145.16 | 5767 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_ack | 114.31 | 203.1 / 172.1 | -15.6 / 7.8 | 25.0 / -3.1 | RESET_B: 332.7 / 269.8 / -267.0 | 58.20 / 236.66 | 1763 |
| irqsync_reqack_ack | 114.31 | 256.6 / 239.0 | – / – | – / – | RESET_B: 395.3 / – / – | 58.20 / 236.66 | 1763 |
