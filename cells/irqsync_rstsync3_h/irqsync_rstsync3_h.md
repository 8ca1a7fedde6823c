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
| CLK | input | 0.00296715 | - |
| RST | input | 0.0117903 | - |
| RST_SYNC | output | - | IQ3 |

Leakage (cell_leakage_power): 862.847.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when RST|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.021078, 0.0210134, 0.0210199 |
|  -> CLK | internal_power when RST|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0261122, 0.0260828, 0.026067 |
|  -> CLK | internal_power when !(RST|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(RST|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0261122, 0.0260828, 0.026067 |
| CLK -> RST | recovery_rising | fall_constraint | 0.05 | 0.05 | 0.347461 |
| CLK -> RST | removal_rising | fall_constraint | 0.05 | 0.05 | -0.34502 |
| CLK -> RST_SYNC | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19238, 0.21868, 0.28378 |
| CLK -> RST_SYNC | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03237, 0.05349, 0.1173 |
| RST -> RST_SYNC | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.31544, 0.34144, 0.40882 |
| RST -> RST_SYNC | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0386, 0.05708, 0.1354 |
| CLK -> RST_SYNC | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0305855, 0.0307123, 0.0308934 |
| RST -> RST_SYNC | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.207872, 0.20784, 0.207877 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 232.9 | – / – | – / – | RST: 315.4 / 347.5 / -345.0 | 47.16 / – | 863 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 362.7 | – / – | – / – | RST: 560.3 / 533.5 / -531.0 | 37.15 / – | 4859 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync3_h | 112.49 | – / 160.2 | – / – | – / – | RST: 217.6 / 233.2 / -232.1 | 77.97 / – | 1586 |
