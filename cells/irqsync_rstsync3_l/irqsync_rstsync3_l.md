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

- Subckt `irqsync_rstsync3_l CLK RST_B RST_SYNC_B VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.04 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST_B low: RST_SYNC_B goes low at once, with or without a clock; after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.36u diode N / 0.75u P; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): as irqsync_rstsync2_l (same stage and output stage; swept there).
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC_B rise 237.6 ps; RST_B->RST_SYNC_B fall 382.0 ps; output slews rise 55.1 ps, fall 55.1 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC_B rise 373.0 ps; RST_B->RST_SYNC_B fall 625.5 ps; slews rise 86.1 ps, fall 90.2 ps rise/fall imbalance: output slews equal at typ (rise 4.5 % faster at slow).

## Size

29.280 x 3.780 um = 110.678 um2 (61 sites of CoreSite 0.48 um), from `irqsync_rstsync3_l.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync3_l__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293749 | - |
| RST_B | input | 0.00226704 | - |
| RST_SYNC_B | output | - | IQ3 |

Leakage (cell_leakage_power): 945.426.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RST_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.02076, 0.0207194, 0.0207197 |
|  -> CLK | internal_power when !RST_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256577, 0.0256085, 0.0255919 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0256577, 0.0256085, 0.0255919 |
| CLK -> RST_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.45 |
| CLK -> RST_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.447949 |
| CLK -> RST_SYNC_B | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.2375, 0.26387, 0.33385 |
| CLK -> RST_SYNC_B | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03407, 0.05649, 0.1375 |
| RST_B -> RST_SYNC_B | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.47621, 0.50438, 0.57092 |
| RST_B -> RST_SYNC_B | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03706, 0.05726, 0.11909 |
| CLK -> RST_SYNC_B | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0315328, 0.0315796, 0.0316954 |
| RST_B -> RST_SYNC_B | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.218114, 0.218156, 0.218311 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_l | 110.68 | 278.1 / – | – / – | – / – | RST_B: 476.2 / 450.0 / -447.9 | 46.38 / – | 945 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_l | 110.68 | 435.5 / – | – / – | – / – | RST_B: 795.3 / 694.6 / -692.0 | 42.62 / – | 5292 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_l | 110.68 | 191.1 / – | – / – | – / – | RST_B: 316.1 / 303.5 / -301.9 | 77.96 / – | 1748 |
