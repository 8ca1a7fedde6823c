# irqsync_tiehi

**Function.** tie-high: L_HI = 1.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| L_HI | OUTPUT | SIGNAL | output | (0.615, 2.080) - (1.105, 2.680) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (1.440, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (1.440, 1.420) |

## Schematic

- Subckt `irqsync_tiehi L_HI VDD VSS`: 2 transistors (1 NMOS, 1 PMOS), total W 0.64 um NMOS / 0.64 um PMOS.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

1.440 x 3.780 um = 5.443 um2 (3 sites of CoreSite 0.48 um), from `irqsync_tiehi.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_tiehi__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| L_HI | output | - | - | 1 |

Leakage (cell_leakage_power): 9.86623.

## Metastability (tau, MTBF)

Not applicable: the cell stores no state.
