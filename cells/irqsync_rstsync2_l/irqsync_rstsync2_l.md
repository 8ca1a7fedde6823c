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

- Subckt `irqsync_rstsync2_l CLK RST_B RST_SYNC_B VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.10 um NMOS / 17.31 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: RST_B low: RST_SYNC_B goes low at once, with or without a clock; after RST_B rises, RST_SYNC_B rises on the 2nd rising CLK edge.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P; cp inverter 0.5u/1.2u); tie 0.36u diode N / 0.75u P; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
- CDL header: Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews): whole-cell ratio 1.25/1.5/1.75/2.0 gave output slew imbalance +2.9/0.0/-3.1/-4.2 % and async assertion 366/374/401/461 ps: 1.5 balances the slews and keeps the assertion fast. (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40 lines of the vector set.
- CDL header: Measured below: final cell.) Measured schematic, typ (mos_tt 1.20 V 25 C): CLK->RST_SYNC_B rise 209.8 ps; RST_B->RST_SYNC_B fall 359.6 ps; output slews rise 53.2 ps, fall 55.0 ps. slow (mos_ss 1.08 V 125 C): CLK->RST_SYNC_B rise 328.3 ps; RST_B->RST_SYNC_B fall 590.6 ps; slews rise 84.7 ps, fall 89.3 ps rise/fall imbalance: output slew rise 3.3 % faster than fall at typ (5.1 % at slow).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_rstsync2_l.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_rstsync2_l__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293436 | - |
| RST_B | input | 0.00227015 | - |
| RST_SYNC_B | output | - | IQ2 |

Leakage (cell_leakage_power): 698.033.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RST_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0151876, 0.0151532, 0.0152124 |
|  -> CLK | internal_power when !RST_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0200465, 0.0200179, 0.0200299 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RST_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0200465, 0.0200179, 0.0200299 |
| CLK -> RST_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.363574 |
| CLK -> RST_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.363281 |
| CLK -> RST_SYNC_B | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.201057, 0.226987, 0.296817 |
| CLK -> RST_SYNC_B | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03298, 0.05549, 0.13737 |
| RST_B -> RST_SYNC_B | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.42273, 0.45069, 0.51728 |
| RST_B -> RST_SYNC_B | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03647, 0.05718, 0.11917 |
| CLK -> RST_SYNC_B | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0255847, 0.025644, 0.0257666 |
| RST_B -> RST_SYNC_B | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.136453, 0.136506, 0.136669 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_l | 79.83 | 241.2 / – | – / – | – / – | RST_B: 422.7 / 363.6 / -363.3 | 35.22 / – | 698 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_l | 79.83 | 376.1 / – | – / – | – / – | RST_B: 709.2 / 556.9 / -555.9 | 31.92 / – | 3907 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_rstsync2_l | 79.83 | 167.1 / – | – / – | – / – | RST_B: 281.2 / 246.4 / -245.4 | 47.41 / – | 1257 |
