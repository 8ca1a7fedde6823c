# irqsync_fill_8

**Function.** filler, 8 sites, no logic.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| VDD | INOUT | POWER | not in model (supply) | (0.000, 3.560) - (3.840, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (3.840, 0.220) |

## Schematic

Subckt `irqsync_fill_8 VDD VSS`: 0 transistors (0 NMOS, 0 PMOS), total W 0.00 um NMOS / 0.00 um PMOS.

## Size

3.840 x 3.780 um = 14.515 um2 (8 sites of CoreSite 0.48 um), from `irqsync_fill_8.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_fill_8__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|

Leakage (cell_leakage_power): 0.

## Metastability (tau, MTBF)

Not applicable: the cell stores no state.
