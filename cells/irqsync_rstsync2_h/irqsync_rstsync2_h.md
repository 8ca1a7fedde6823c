# irqsync_rstsync2_h

**Function.** reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 2nd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.370, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.130, 1.535) - (18.630, 1.825) |
| RST | INPUT | SIGNAL | input | (18.640, 1.955) - (19.065, 2.670) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.120, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.120, 1.420) |

## Schematic

- Subckt `irqsync_rstsync2_h RST_SYNC CLK RST VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.88 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST high: RST_SYNC goes high at once, with or without a clock; after RST falls, RST_SYNC falls on the 2nd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.54u diode P / 0.5u N; set pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave output slew imbalance +5.8/+5.6/+5.7/+8.1 % and async assertion 241/282/320/405 ps: 1.5 is as balanced as any (the async-driven rise sets it) and keeps the assertion fast. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC fall 194.1 ps; RST->RST_SYNC rise 269.4 ps; output slews rise 55.3 ps, fall 53.2 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC fall 302.4 ps; RST->RST_SYNC rise 457.6 ps; slews rise 89.5 ps, fall 85.2 ps rise/fall imbalance: output slew rise 3.9 % slower than fall at typ (5.0 % at slow).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_rstsync2_h.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync2_h__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294061 | 0.4 | - |
| RST | input | 0.00871533 | 0.4 | - |
| RST_SYNC | output | - | 0.0648534 | IQ2 |

Leakage (cell_leakage_power): 620.213.

Minimum clock period (minimum_period): 0.60026.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.137288, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.301921, 0.5 |
|  -> CLK | internal_power when RST|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0146655, 0.0145844, 0.0145939 |
|  -> CLK | internal_power when RST|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0244737, 0.0244806, 0.0246598 |
|  -> CLK | internal_power when !(RST|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(RST|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0509057, 0.0508841, 0.051441 |
| CLK -> RST | recovery_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.283008, 0.303516 |
| CLK -> RST | removal_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.281934, -0.301855 |
| RST -> RST | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.276351, 0.551953 |
|  -> RST | internal_power when !CLK&IQ1&IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0492072, 0.0496709, 0.0568873 |
|  -> RST | internal_power when !CLK&IQ1&IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0510679, 0.050917, 0.0517129 |
|  -> RST | internal_power when CLK&IQ1&IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -0.00145213, -0.00146719, -0.00147338 |
|  -> RST | internal_power when CLK&IQ1&IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.00148878, 0.00147786, 0.00147697 |
|  -> RST | internal_power when !(IQ1&IQ2) | rise_power | - | - | 0 |
|  -> RST | internal_power when !(IQ1&IQ2) | fall_power | - | - | 0 |
| CLK -> RST_SYNC | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.174427, 0.201557, 0.266507, 0.540977 |
| CLK -> RST_SYNC | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03147, 0.05368, 0.1183, 0.47258 |
| RST -> RST_SYNC | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.29223, 0.31779, 0.38295, 0.71338 |
| RST -> RST_SYNC | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03616, 0.0551, 0.1354, 0.60722 |
| CLK -> RST_SYNC | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0249841, 0.025119, 0.0252414, 0.0253513 |
| RST -> RST_SYNC | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.12819, 0.128096, 0.127747, 0.127854 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_h | 79.83 | – / 214.9 | – / – | – / – | RST: 292.2 / 283.0 / -281.9 | 35.70 / – | 620 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_h | 79.83 | – / 333.5 | – / – | – / – | RST: 522.0 / 435.4 / -433.0 | 28.19 / – | 3475 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_h | 79.83 | – / 147.7 | – / – | – / – | RST: 202.5 / 190.7 / -189.0 | 44.69 / – | 1119 |
