# irqsync_dff_x1

**Function.** rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (7.880, 1.535) - (8.505, 1.825) |
| D | INPUT | SIGNAL | input | (4.310, 1.160) - (5.150, 2.790) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (10.080, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (10.080, 1.420) |

## Schematic

- Subckt `irqsync_dff_x1 CLK D Q VDD VSS`: 24 transistors (12 NMOS, 12 PMOS), total W 5.54 um NMOS / 7.83 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Pair, write TGs, data inverter and output inverter 2x unit (0.5u / 0.75u), PMOS/NMOS ratio 1.5; slave input TG and sb->f inverter 0.36u / 0.54u.
- CDL header: Sized for toggle rate (reports/flop_sizing.md): the loop CLK -> cn -> cp -> slave TG -> s -> Q -> D -> master write is shortened by a strong clock input inverter (0.72u / 0.75u, ratio 1.04: a wider PMOS would need a second finger), the cp inverter at 0.5u / 0.75u and a light s: slave inverter s->sb 0.30u / 0.33u (ratio 1.1), feedback TG 0.30u / 0.42u (ratio 1.4).
- CDL header: Extracted (Magic RC) at typ: max toggle 1.31x, tau 0.54x of sg13g2_dfrbp_1 figures (1.07x / 0.54x with the clock buffer and slave at 0.36u / 0.54u); clk->Q (50 ps slew, 5 fF) rise 182.4 ps, fall 161.7 ps.

## Size

10.080 x 3.780 um = 38.102 um2 (21 sites of CoreSite 0.48 um), from `irqsync_dff_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00351275 | 0.4 | - |
| D | input | 0.0424156 | 0.232518 | - |
| Q | output | - | 0.0646893 | IQ1 |

Leakage (cell_leakage_power): 318.624.

Minimum clock period (minimum_period): 0.238281.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.0930176, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.12207, 0.5 |
|  -> CLK | internal_power when !((D)^(IQ1)) | rise_power | - | 0.02, 0.1, 0.4 | 0.0078282, 0.00739312, 0.00784328 |
|  -> CLK | internal_power when !((D)^(IQ1)) | fall_power | - | 0.02, 0.1, 0.4 | 0.0119668, 0.0118104, 0.0122995 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0232441, 0.0231542, 0.0251207 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.025, -0.0375 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.046875, 0.009375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.028125, 0.0859375 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.025, 0.0078125 |
|  -> D | internal_power when !CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.000457724, 0.0013214, 0.00747394 |
|  -> D | internal_power when !CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.0210133, 0.0287792, 0.0568744 |
|  -> D | internal_power when CLK | rise_power | - | 0.02, 0.1, 0.4 | -0.00145777, -0.00148417, -0.000967949 |
|  -> D | internal_power when CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.00452291, 0.00493876, 0.00547912 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.144273, 0.168283, 0.236723, 0.567703 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0284, 0.05159, 0.13654, 0.60816 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.123233, 0.148753, 0.211523, 0.484843 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02954, 0.05078, 0.11598, 0.47238 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0170404, 0.0171178, 0.0172614, 0.0174048 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0167476, 0.0169129, 0.0170797, 0.0171547 |

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.

Monte Carlo spread of tau (local mismatch, typ), from `reports/montecarlo.md`:

| flop | netlist | method | samples (seeds) | tau nominal (ps) | mean (ps) | sigma (ps) | mean + 3 sigma (ps) | median, min / max (ps) | fits with a residual > 1 ps: their share; the others' mean / sigma (ps) | median T0 (s) | MTBF 2-stage: nominal / mean / +3 sigma | MTBF 3-stage: nominal / mean / +3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 4ca6c28, extracted (build/E) | offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s | 190 (1..200), 10 without tau | 44.07 | 40.70 | 7.65 | 63.66 | 42.33, 14.27 / 74.02 | 64%; 43.64 / 2.64 | 8.79e-10 | 10^4.3 y / 10^5.7 y / 10^-1.8 y | 10^21.8 y / 10^24.6 y / 10^10.3 y |

![tau histogram, Monte Carlo](irqsync_dff_x1_mc_tau.svg)
