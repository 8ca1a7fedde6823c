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

- Subckt `irqsync_reqack_req CLK SEND ACK RESET_B REQ ACK_S VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Four-phase protocol (the sender's next-state logic, one gate outside the cell): SEND = ~ACK_S & (REQ | START): REQ rises on START, holds until ACK_S, then falls; a new request waits for ACK_S low.

## Size

28.320 x 3.780 um = 107.050 um2 (59 sites of CoreSite 0.48 um), from `irqsync_reqack_req.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_reqack_req__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00294261 | - |
| ACK | input | 0.0429782 | - |
| SEND | input | 0.0429269 | - |
| RESET_B | input | 0.00228463 | - |
| ACK_S | output | - | IQ2 |
| REQ | output | - | IQ3 |

Leakage (cell_leakage_power): 890.474.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0209606, 0.0209004, 0.0209082 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0255188, 0.0255097, 0.0254947 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0255188, 0.0255097, 0.0254947 |
| CLK -> ACK | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> ACK | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> ACK | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> ACK | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> SEND | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.021875, -0.125 |
| CLK -> SEND | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0203125, -0.0625 |
| CLK -> SEND | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0796875, 0.171875 |
| CLK -> SEND | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.003125, 0.0828125 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.40166 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.399805 |
| CLK -> ACK_S | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.24133, 0.26734, 0.33742 |
| CLK -> ACK_S | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03562, 0.05795, 0.13927 |
| CLK -> ACK_S | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19636, 0.22261, 0.28802 |
| CLK -> ACK_S | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03439, 0.05519, 0.11887 |
| RESET_B -> ACK_S | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.47605, 0.50387, 0.57071 |
| RESET_B -> ACK_S | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03864, 0.05878, 0.12071 |
| CLK -> ACK_S | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0319801, 0.0320254, 0.0321385 |
| CLK -> ACK_S | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0309169, 0.0310319, 0.0312053 |
| RESET_B -> ACK_S | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.14807, 0.148111, 0.14826 |
| CLK -> REQ | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.238523, 0.264803, 0.334693 |
| CLK -> REQ | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03407, 0.05638, 0.13744 |
| CLK -> REQ | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.191663, 0.217913, 0.282843 |
| CLK -> REQ | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03246, 0.05339, 0.11705 |
| RESET_B -> REQ | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.47584, 0.50368, 0.57023 |
| RESET_B -> REQ | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03608, 0.05676, 0.11875 |
| CLK -> REQ | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0319572, 0.032004, 0.0321198 |
| CLK -> REQ | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0304164, 0.0305452, 0.0307265 |
| RESET_B -> REQ | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0855199, 0.085566, 0.0857244 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_req | 107.05 | 281.6 / 236.9 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 476.0 / 401.7 / -399.8 | 47.91 / 126.01 | 890 |
| irqsync_reqack_req | 107.05 | 279.0 / 232.1 | -21.9 / 20.3 | 79.7 / -3.1 | RESET_B: 475.8 / – / – | 46.57 / 78.09 | 864 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_req | 107.05 | 441.2 / 369.1 | -46.9 / 17.2 | 68.8 / -6.2 | RESET_B: 794.7 / 628.7 / -627.2 | 36.60 / 95.37 | 4889 |
| irqsync_reqack_req | 107.05 | 436.9 / 361.4 | -42.2 / 32.8 | 126.6 / -1.6 | RESET_B: 790.0 / – / – | 36.68 / 61.41 | 4651 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_reqack_req | 107.05 | 193.4 / 162.6 | -15.6 / 9.4 | 25.0 / -3.1 | RESET_B: 316.4 / 268.4 / -267.0 | 59.73 / 163.54 | 1627 |
| irqsync_reqack_req | 107.05 | 191.4 / 160.6 | -14.1 / 14.1 | 54.7 / -1.6 | RESET_B: 316.8 / – / – | 61.42 / 101.80 | 1609 |
