# irqsync_rstsync3_l

**Function.** reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC_B | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.725, 1.535) - (27.225, 1.825) |
| RST_B | INPUT | SIGNAL | input | (25.570, 1.535) - (26.205, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.280, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.280, 1.420) |

## Schematic

- Subckt `irqsync_rstsync3_l RST_SYNC_B CLK RST_B VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.04 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST_B low: RST_SYNC_B goes low at once, with or without a clock; after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.36u diode N / 0.75u P; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): as irqsync_rstsync2_l (same stage and output stage; swept there).
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC_B rise 237.6 ps; RST_B->RST_SYNC_B fall 382.0 ps; output slews rise 55.1 ps, fall 55.1 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC_B rise 373.0 ps; RST_B->RST_SYNC_B fall 625.5 ps; slews rise 86.1 ps, fall 90.2 ps rise/fall imbalance: output slews equal at typ (rise 4.5 % faster at slow).

## Size

29.280 x 3.780 um = 110.678 um2 (61 sites of CoreSite 0.48 um), from `irqsync_rstsync3_l.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync3_l__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.0029408 | 0.4 | - |
| RST_B | input | 0.00226841 | 0.4 | - |
| RST_SYNC_B | output | - | 0.0646259 | IQ3 |

Leakage (cell_leakage_power): 945.426.

Minimum clock period (minimum_period): 0.736979.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.152507, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.371094, 0.5 |
|  -> CLK | internal_power when !RST_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0234835, 0.0234052, 0.0234812 |
|  -> CLK | internal_power when !RST_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0373169, 0.0373249, 0.0374183 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0607204, 0.0606736, 0.060884 |
| CLK -> RST_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.45, 0.454395 |
| CLK -> RST_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.447949, -0.45293 |
| RST_B -> RST_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.335238, 0.5 |
|  -> RST_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0591889, 0.0590659, 0.0590278 |
|  -> RST_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0733705, 0.0732934, 0.0736793 |
|  -> RST_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000274378, -0.000378716, -0.00033169 |
|  -> RST_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0146927, 0.0146551, 0.0148255 |
|  -> RST_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RST_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> RST_SYNC_B | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.23853, 0.26462, 0.33385, 0.66486 |
| CLK -> RST_SYNC_B | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03169, 0.05482, 0.1375, 0.60797 |
| RST_B -> RST_SYNC_B | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.47807, 0.50624, 0.57092, 0.8462 |
| RST_B -> RST_SYNC_B | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03533, 0.05634, 0.11909, 0.4728 |
| CLK -> RST_SYNC_B | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0315766, 0.0316302, 0.0317038, 0.0318708 |
| RST_B -> RST_SYNC_B | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.218486, 0.21856, 0.218312, 0.218489 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_l | 110.68 | 278.1 / – | – / – | – / – | RST_B: 478.1 / 450.0 / -447.9 | 46.38 / – | 945 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_l | 110.68 | 435.9 / – | – / – | – / – | RST_B: 797.2 / 694.6 / -692.0 | 36.55 / – | 5292 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_l | 110.68 | 190.5 / – | – / – | – / – | RST_B: 318.1 / 303.5 / -301.9 | 77.96 / – | 1748 |
