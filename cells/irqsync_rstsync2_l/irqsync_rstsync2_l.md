# irqsync_rstsync2_l

**Function.** reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 2nd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC_B | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.565, 1.535) - (19.065, 1.825) |
| RST_B | INPUT | SIGNAL | input | (17.390, 1.535) - (18.045, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.120, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.120, 1.420) |

## Schematic

- Subckt `irqsync_rstsync2_l RST_SYNC_B CLK RST_B VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.10 um NMOS / 17.31 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST_B low: RST_SYNC_B goes low at once, with or without a clock; after RST_B rises, RST_SYNC_B rises on the 2nd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.36u diode N / 0.75u P; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave output slew imbalance +2.9/0.0/-3.1/-4.2 % and async assertion 366/374/401/461 ps: 1.5 balances the slews and keeps the assertion fast. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC_B rise 209.8 ps; RST_B->RST_SYNC_B fall 359.6 ps; output slews rise 53.2 ps, fall 55.0 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC_B rise 328.3 ps; RST_B->RST_SYNC_B fall 590.6 ps; slews rise 84.7 ps, fall 89.3 ps rise/fall imbalance: output slew rise 3.3 % faster than fall at typ (5.1 % at slow).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_rstsync2_l.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync2_l__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294662 | 0.4 | - |
| RST_B | input | 0.00227082 | 0.4 | - |
| RST_SYNC_B | output | - | 0.0646441 | IQ2 |

Leakage (cell_leakage_power): 698.033.

Minimum clock period (minimum_period): 0.606771.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.127604, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.304687, 0.5 |
|  -> CLK | internal_power when !RST_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0150162, 0.0149568, 0.0150402 |
|  -> CLK | internal_power when !RST_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0242793, 0.0242796, 0.0244388 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0506663, 0.050647, 0.0511488 |
| CLK -> RST_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.363574, 0.376758 |
| CLK -> RST_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.363281, -0.374902 |
| RST_B -> RST_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.292708, 0.5 |
|  -> RST_B | internal_power when !CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.049121, 0.0489749, 0.0489754 |
|  -> RST_B | internal_power when !CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0593854, 0.0592942, 0.0599035 |
|  -> RST_B | internal_power when CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -0.00029653, -0.000416555, -0.000318906 |
|  -> RST_B | internal_power when CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0111573, 0.0111142, 0.0113348 |
|  -> RST_B | internal_power when !(!IQ1&!IQ2) | rise_power | - | - | 0 |
|  -> RST_B | internal_power when !(!IQ1&!IQ2) | fall_power | - | - | 0 |
| CLK -> RST_SYNC_B | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.201717, 0.227537, 0.296817, 0.627777 |
| CLK -> RST_SYNC_B | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03049, 0.05406, 0.13737, 0.60799 |
| RST_B -> RST_SYNC_B | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.42457, 0.45259, 0.51728, 0.79227 |
| RST_B -> RST_SYNC_B | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03496, 0.05612, 0.11917, 0.47265 |
| CLK -> RST_SYNC_B | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0256366, 0.0257089, 0.0257747, 0.0259308 |
| RST_B -> RST_SYNC_B | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.136768, 0.136842, 0.136669, 0.136866 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_l | 79.83 | 240.9 / – | – / – | – / – | RST_B: 424.6 / 363.6 / -363.3 | 35.22 / – | 698 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_l | 79.83 | 376.4 / – | – / – | – / – | RST_B: 711.2 / 556.9 / -555.9 | 27.82 / – | 3907 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_l | 79.83 | 166.1 / – | – / – | – / – | RST_B: 283.0 / 246.4 / -245.4 | 44.10 / – | 1257 |
