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

- Subckt `irqsync_redge CLK D RESET_B P VDD VSS`: 75 transistors (39 NMOS, 36 PMOS), total W 17.28 um NMOS / 25.62 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); rst inverter 0.36u/0.54u; rst pull-downs 0.5u; output NOR2: series PMOS 1.2u each (the row limit), parallel NMOS 0.30u each.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): the NOR2's PMOS is capped at 1.2u per series device, so its NMOS width was swept instead: 0.30/0.25/0.22/0.20u gave P slew imbalance +14.8/+6.8/+1.4/-1.8 % (sweep run with the NOR fed by s2 and an earlier clock generator: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set).
- CDL header: The layout needs a contact column on each NMOS and 0.30u is the narrowest Activ that holds a contact (Cnt.a plus Cnt.c on both sides), so the NOR2 keeps 0.30u (effective ratio 0.6u/0.30u = 2.0) and states its imbalance below; the rest of the cell keeps 1.5.
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C), final cell: CLK->P rise 317.4 ps, fall 286.1 ps; RESET_B->P fall 430.8 ps; P slews rise 55.8 ps, fall 50.2 ps. slow (mos_ss 1.08 V 125 C): CLK->P rise 503.3 ps, fall 455.3 ps; RESET_B->P fall 713.6 ps; slews rise 86.9 ps, fall 84.0 ps rise/fall imbalance: P slew rise 11 % slower than fall at typ (3.5 % at slow); CLK->P rise 11 % slower than fall.

## Size

30.240 x 3.780 um = 114.307 um2 (63 sites of CoreSite 0.48 um), from `irqsync_redge.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_redge__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00264799 | - |
| D | input | 0.0044776 | - |
| RESET_B | input | 0.00204616 | - |
| P | output | - | (IQ2&!IQ3) |

Leakage (cell_leakage_power): 5446.81.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.0212069 |
|  -> CLK | internal_power | fall_power | - | - | 0.025305 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.403125 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> P | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.34354, 0.36665, 0.448 |
| CLK -> P | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03033, 0.05801, 0.16977 |
| CLK -> P | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.30682, 0.33147, 0.41665 |
| CLK -> P | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03988, 0.06851, 0.18083 |
| RESET_B -> P | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.53382, 0.5595, 0.64475 |
| RESET_B -> P | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03052, 0.05794, 0.16985 |
| CLK -> P | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0420949, 0.0422122, 0.0422802 |
| CLK -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0353324, 0.0354169, 0.0355186 |
| RESET_B -> P | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.122352, 0.122614, 0.123348 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 381.0 / 345.8 | -25.0 / – | -4.7 / – | RESET_B: 533.8 / 403.1 / -401.5 | 48.12 / 168.68 | 5447 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 595.5 / 543.8 | -46.9 / – | -6.2 / – | RESET_B: 899.3 / 631.6 / -630.6 | 47.91 / 137.93 | 10888 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_redge | 114.31 | 258.0 / 236.2 | -15.6 / – | -3.1 / – | RESET_B: 350.4 / 269.8 / -267.0 | 60.20 / 215.08 | 5983 |
