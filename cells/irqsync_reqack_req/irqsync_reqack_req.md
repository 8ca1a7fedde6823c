# irqsync_reqack_req

**Function.** request side of the four-phase req/ack pair (reset by RESET_B=0): REQ is a flop of SEND; ACK (from the other clock) is synchronised by 2 stages to ACK_S.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| REQ | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| ACK_S | OUTPUT | SIGNAL | output | (8.015, 1.160) - (8.520, 2.790) |
| CLK | INPUT | SIGNAL | input | (25.570, 1.535) - (26.070, 1.825) |
| SEND | INPUT | SIGNAL | input | (4.310, 1.160) - (5.150, 2.790) |
| ACK | INPUT | SIGNAL | input | (20.670, 1.160) - (21.510, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (24.375, 1.535) - (25.050, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (28.320, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (28.320, 1.420) |

## Schematic

- Subckt `irqsync_reqack_req REQ ACK_S CLK SEND ACK RESET_B VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Four-phase protocol (the sender's next-state logic, one gate outside the cell): SEND = ~ACK_S & (REQ | START): REQ rises on START, holds until ACK_S, then falls; a new request waits for ACK_S low.

## Size

28.320 x 3.780 um = 107.050 um2 (59 sites of CoreSite 0.48 um), from `irqsync_reqack_req.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_reqack_req__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294552 | 0.4 | - |
| ACK | input | 0.0429783 | 0.240362 | - |
| SEND | input | 0.0429271 | 0.236819 | - |
| RESET_B | input | 0.00228463 | 0.4 | - |
| ACK_S | output | - | 0.0643475 | IQ2 |
| REQ | output | - | 0.0646353 | IQ3 |

Leakage (cell_leakage_power): 917.522.

Minimum clock period (minimum_period): 0.735677.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.15389, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.368327, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0187205, 0.0186732, 0.0186779 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0240524, 0.0240391, 0.0240974 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0713776, 0.0713363, 0.0717103 |
| CLK -> ACK | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> ACK | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0109375, -0.071875 |
| CLK -> ACK | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> ACK | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0046875, 0.08125 |
|  -> ACK | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000585738, 0.00143743, 0.00759331 |
|  -> ACK | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0213057, 0.0290576, 0.0571758 |
|  -> ACK | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151407, -0.00148132, -0.000967192 |
|  -> ACK | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450382, 0.00496774, 0.00549366 |
|  -> ACK | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00150667, -0.00148326, -0.000962453 |
|  -> ACK | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450486, 0.00496857, 0.00549886 |
|  -> ACK | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151021, -0.00148199, -0.000967225 |
|  -> ACK | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450103, 0.00496921, 0.00549365 |
| CLK -> SEND | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.021875, -0.125 |
| CLK -> SEND | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0203125, -0.0625 |
| CLK -> SEND | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0796875, 0.171875 |
| CLK -> SEND | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.003125, 0.0828125 |
|  -> SEND | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000644492, 0.00144387, 0.00761209 |
|  -> SEND | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0212717, 0.0289802, 0.0570933 |
|  -> SEND | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00146252, -0.00148223, -0.000966658 |
|  -> SEND | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00453301, 0.00494036, 0.00548034 |
|  -> SEND | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145513, -0.00147861, -0.000960898 |
|  -> SEND | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00453443, 0.00494359, 0.00548385 |
|  -> SEND | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145871, -0.00148291, -0.000966692 |
|  -> SEND | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00453024, 0.00494184, 0.00548033 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.40166, 0.425098 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.399805, -0.424707 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.335238, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0347976, 0.0346525, 0.0345662 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0659981, 0.0659132, 0.0661349 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000252024, -0.00037807, -0.000330247 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0142526, 0.0141962, 0.0143734 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> ACK_S | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.24226, 0.26812, 0.33742, 0.66864 |
| CLK -> ACK_S | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03342, 0.05648, 0.13927, 0.60961 |
| CLK -> ACK_S | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.19748, 0.22376, 0.28802, 0.56265 |
| CLK -> ACK_S | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03276, 0.05432, 0.11887, 0.47391 |
| RESET_B -> ACK_S | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.47792, 0.50573, 0.57071, 0.8461 |
| RESET_B -> ACK_S | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03693, 0.05798, 0.12071, 0.47417 |
| CLK -> ACK_S | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0320196, 0.0320717, 0.032147, 0.0323088 |
| CLK -> ACK_S | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0309802, 0.0310986, 0.0312137, 0.0313338 |
| RESET_B -> ACK_S | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.148316, 0.14839, 0.14826, 0.148435 |
| CLK -> REQ | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.239497, 0.265527, 0.334687, 0.665677 |
| CLK -> REQ | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03159, 0.0547, 0.13743, 0.60798 |
| CLK -> REQ | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.192687, 0.219007, 0.282847, 0.556867 |
| CLK -> REQ | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03068, 0.05233, 0.11705, 0.47245 |
| RESET_B -> REQ | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.47742, 0.50527, 0.57023, 0.84484 |
| RESET_B -> REQ | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03446, 0.05586, 0.11875, 0.47255 |
| CLK -> REQ | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0319919, 0.0320458, 0.0321283, 0.0322956 |
| CLK -> REQ | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0304823, 0.030607, 0.0307349, 0.0308551 |
| RESET_B -> REQ | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0856715, 0.085751, 0.0857254, 0.08592 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_req | 107.05 | 281.6 / 237.2 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 477.9 / 401.7 / -399.8 | 46.47 / 128.51 | 918 |
| irqsync_reqack_req | 107.05 | 279.0 / 232.4 | -21.9 / 20.3 | 79.7 / -3.1 | RESET_B: 477.4 / – / – | 46.57 / 78.09 | 921 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_req | 107.05 | 441.6 / 369.7 | -50.0 / 14.1 | 70.3 / -3.1 | RESET_B: 796.7 / 628.7 / -627.2 | 36.60 / 100.63 | 5289 |
| irqsync_reqack_req | 107.05 | 437.2 / 361.9 | -45.3 / 29.7 | 128.1 / 1.6 | RESET_B: 791.8 / – / – | 36.68 / 61.41 | 5180 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_req | 107.05 | 192.8 / 162.6 | -15.6 / 9.4 | 25.0 / -3.1 | RESET_B: 318.3 / 268.4 / -267.0 | 58.16 / 163.60 | 1585 |
| irqsync_reqack_req | 107.05 | 191.2 / 159.6 | -14.1 / 14.1 | 54.7 / -3.1 | RESET_B: 318.5 / – / – | 61.42 / 101.80 | 1615 |
