# irqsync_rstsync3_h

**Function.** reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 3rd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.535, 1.535) - (27.270, 1.825) |
| RST | INPUT | SIGNAL | input | (27.255, 1.955) - (27.705, 2.670) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.760, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.760, 1.420) |

## Schematic

- Subckt `irqsync_rstsync3_h RST_SYNC CLK RST VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.82 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST high: RST_SYNC goes high at once, with or without a clock; after RST falls, RST_SYNC falls on the 3rd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.54u diode P / 0.5u N; set pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): as irqsync_rstsync2_h (same stage and output stage; swept there).
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC fall 207.7 ps; RST->RST_SYNC rise 256.5 ps; output slews rise 54.9 ps, fall 52.7 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC fall 325.3 ps; RST->RST_SYNC rise 421.6 ps; slews rise 87.5 ps, fall 84.7 ps rise/fall imbalance: output slew rise 4.1 % slower than fall at typ (3.3 % at slow).

## Size

29.760 x 3.780 um = 112.493 um2 (62 sites of CoreSite 0.48 um), from `irqsync_rstsync3_h.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync3_h__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00297633 | 0.4 | - |
| RST | input | 0.0117903 | 0.4 | - |
| RST_SYNC | output | - | 0.0648546 | IQ3 |

Leakage (cell_leakage_power): 862.847.

Minimum clock period (minimum_period): 0.723958.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.15389, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.364176, 0.5 |
|  -> CLK | internal_power when RST|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0227866, 0.0226934, 0.0226402 |
|  -> CLK | internal_power when RST|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0375146, 0.0375281, 0.0376398 |
|  -> CLK | internal_power when !(RST|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(RST|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0608321, 0.0607972, 0.0610208 |
| CLK -> RST | recovery_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.347461, 0.360645 |
| CLK -> RST | removal_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.34502, -0.358301 |
| RST -> RST | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.300342, 0.572461 |
|  -> RST | internal_power when !CLK&IQ1&IQ2&IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0596653, 0.0600512, 0.0647266 |
|  -> RST | internal_power when !CLK&IQ1&IQ2&IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0613504, 0.0612001, 0.061593 |
|  -> RST | internal_power when CLK&IQ1&IQ2&IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.00185459, -0.00188076, -0.00188842 |
|  -> RST | internal_power when CLK&IQ1&IQ2&IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.00190266, 0.00189361, 0.00189253 |
|  -> RST | internal_power when !(IQ1&IQ2&IQ3) | rise_power | - | - | 0 |
|  -> RST | internal_power when !(IQ1&IQ2&IQ3) | fall_power | - | - | 0 |
| CLK -> RST_SYNC | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.19342, 0.21977, 0.28378, 0.55801 |
| CLK -> RST_SYNC | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03068, 0.05242, 0.1173, 0.47252 |
| RST -> RST_SYNC | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.31834, 0.34368, 0.40882, 0.7393 |
| RST -> RST_SYNC | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03615, 0.05506, 0.1354, 0.6072 |
| CLK -> RST_SYNC | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0306559, 0.0307804, 0.0309019, 0.0310228 |
| RST -> RST_SYNC | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.208685, 0.208583, 0.207878, 0.208038 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 233.2 | – / – | – / – | RST: 318.3 / 347.5 / -345.0 | 47.16 / – | 863 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 363.3 | – / – | – / – | RST: 562.8 / 533.5 / -531.0 | 37.15 / – | 4859 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 160.1 | – / – | – / – | RST: 220.9 / 233.2 / -232.1 | 59.00 / – | 1586 |
