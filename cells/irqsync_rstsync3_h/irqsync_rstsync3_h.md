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

- Subckt `irqsync_rstsync3_h CLK RST RST_SYNC VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.82 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST high: RST_SYNC goes high at once, with or without a clock; after RST falls, RST_SYNC falls on the 3rd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.54u diode P / 0.5u N; set pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): as irqsync_rstsync2_h (same stage and output stage; swept there).
- CDL header: Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC fall 207.7 ps; RST->RST_SYNC rise 256.5 ps; output slews rise 54.9 ps, fall 52.7 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC fall 325.3 ps; RST->RST_SYNC rise 421.6 ps; slews rise 87.5 ps, fall 84.7 ps rise/fall imbalance: output slew rise 4.1 % slower than fall at typ (3.3 % at slow).

## Size

29.760 x 3.780 um = 112.493 um2 (62 sites of CoreSite 0.48 um), from `irqsync_rstsync3_h.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync3_h__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00267872 | - |
| RST | input | 0.010263 | - |
| RST_SYNC | output | - | IQ3 |

Leakage (cell_leakage_power): 5439.7.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.0213089 |
|  -> CLK | internal_power | fall_power | - | - | 0.0258475 |
| CLK -> RST | recovery_rising | fall_constraint | 0.05 | 0.05 | 0.347461 |
| CLK -> RST | removal_rising | fall_constraint | 0.05 | 0.05 | -0.34502 |
| CLK -> RST_SYNC | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19233, 0.21864, 0.28373 |
| CLK -> RST_SYNC | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03233, 0.0535, 0.11731 |
| RST -> RST_SYNC | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.22321, 0.24963, 0.31725 |
| RST -> RST_SYNC | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03859, 0.05707, 0.1354 |
| CLK -> RST_SYNC | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0305305, 0.0306572, 0.0308383 |
| RST -> RST_SYNC | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.131054, 0.130996, 0.131024 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 232.8 | – / – | – / – | RST: 223.2 / 347.5 / -345.0 | 47.16 / – | 5440 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 361.4 | – / – | – / – | RST: 411.1 / 533.5 / -531.0 | 37.15 / – | 8254 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 160.2 | – / – | – / – | RST: 150.9 / 233.2 / -232.1 | 77.97 / – | 5998 |
