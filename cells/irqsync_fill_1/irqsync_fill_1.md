# irqsync_fill_1

**Function.** filler, 1 site, no logic.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| VDD | INOUT | POWER | not in model (supply) | (0.000, 3.560) - (0.480, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (0.480, 0.220) |

## Schematic

Subckt `irqsync_fill_1 VDD VSS`: 0 transistors (0 NMOS, 0 PMOS), total W 0.00 um NMOS / 0.00 um PMOS.

## Size

0.480 x 3.780 um = 1.814 um2 (1 sites of CoreSite 0.48 um), from `irqsync_fill_1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_fill_1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|

Leakage (cell_leakage_power): 0.

## Metastability (tau, MTBF)

Not applicable: the cell stores no state.
