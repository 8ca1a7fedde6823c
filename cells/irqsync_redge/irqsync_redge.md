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

Not yet characterised: no `cells/irqsync_redge/irqsync_redge__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
