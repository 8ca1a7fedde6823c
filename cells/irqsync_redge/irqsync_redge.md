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

- Subckt `irqsync_redge P CLK D RESET_B VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.28 um NMOS / 25.62 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); rst inverter 0.36u/0.54u; rst pull-downs 0.5u; output NOR2: series PMOS 1.2u each (the row limit), parallel NMOS 0.30u each.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): the NOR2's PMOS is capped at 1.2u per series device, so its NMOS width was swept instead: 0.30/0.25/0.22/0.20u gave P slew imbalance +14.8/+6.8/+1.4/-1.8 % (sweep run with the NOR fed by s2 and an earlier clock generator: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set).
- CDL header: The layout needs a contact column on each NMOS and 0.30u is the narrowest Activ that holds a contact (Cnt.a plus Cnt.c on both sides), so the NOR2 keeps 0.30u (effective ratio 0.6u/0.30u = 2.0) and states its imbalance below; the rest of the cell keeps 1.5.
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C), final cell: CLK->P rise 317.4 ps, fall 286.1 ps; RESET_B->P fall 430.8 ps; P slews rise 55.8 ps, fall 50.2 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 503.3 ps, fall 455.3 ps; RESET_B->P fall 713.6 ps; slews rise 86.9 ps, fall 84.0 ps rise/fall imbalance: P slew rise 11 % slower than fall at typ (3.5 % at slow); CLK->P rise 11 % slower than fall.

## Size

30.240 x 3.780 um = 114.307 um2 (63 sites of CoreSite 0.48 um), from `irqsync_redge.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_redge__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294277 | 0.4 | - |
| D | input | 0.0429371 | 0.236842 | - |
| RESET_B | input | 0.0022689 | 0.4 | - |
| P | output | - | 0.0489039 | (IQ2&!IQ3) |

Leakage (cell_leakage_power): 996.29.

Minimum clock period (minimum_period): 0.736979.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.156657, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.368327, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | rise_power | - | 0.02, 0.1, 0.4 | 0.02886, 0.02877, 0.0287765 |
|  -> CLK | internal_power when !RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0407459, 0.0407532, 0.0408994 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0894868, 0.0894805, 0.0899239 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0109375, -0.071875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0046875, 0.08125 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000653962, 0.00145206, 0.0076139 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0212826, 0.0290371, 0.0571562 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145703, -0.001476, -0.00096096 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448981, 0.00494258, 0.00547916 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00143732, -0.00147007, -0.000944463 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449489, 0.00496055, 0.00548881 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145306, -0.00147668, -0.000960996 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448687, 0.00494406, 0.00547914 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.403125, 0.426563 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.401465, -0.426367 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.341781, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0295468, 0.0294027, 0.0293435 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0515939, 0.0515309, 0.0516575 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000253019, -0.000382187, -0.000331041 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0143334, 0.0142973, 0.0144709 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> P | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.343333, 0.366533, 0.448133, 0.878033 |
| CLK -> P | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0283, 0.0573, 0.1697, 0.7701 |
| CLK -> P | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.307367, 0.331967, 0.416767, 0.855867 |
| CLK -> P | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0382, 0.0678, 0.1808, 0.7874 |
| RESET_B -> P | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.59695, 0.62283, 0.7073, 1.1502 |
| RESET_B -> P | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02878, 0.05746, 0.16985, 0.7762 |
| CLK -> P | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.042139, 0.0422712, 0.0423233, 0.0423768 |
| CLK -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0354025, 0.0354991, 0.0355676, 0.0363552 |
| RESET_B -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.194077, 0.194352, 0.194272, 0.1944 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 380.0 / 345.4 | -25.0 / – | – / -4.7 | RESET_B: 597.0 / 403.1 / -401.5 | 46.51 / 185.28 | 996 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 599.6 / 548.3 | -50.0 / – | – / -3.1 | RESET_B: 989.7 / 631.6 / -630.6 | 36.65 / 144.85 | 5567 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 256.4 / 235.0 | -15.6 / – | – / -3.1 | RESET_B: 395.0 / 269.8 / -267.0 | 58.20 / 236.26 | 1779 |
