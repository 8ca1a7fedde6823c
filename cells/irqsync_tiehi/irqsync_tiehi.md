# irqsync_tiehi

**Function.** tie-high: L_HI = 1.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| L_HI | OUTPUT | SIGNAL | output | (0.690, 2.080) - (0.850, 2.680) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 3.560) - (1.440, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (1.440, 0.220) |

## Schematic

- Subckt `irqsync_tiehi L_HI VDD VSS`: 2 transistors (1 NMOS, 1 PMOS), total W 0.64 um NMOS / 0.64 um PMOS.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

1.440 x 3.780 um = 5.443 um2 (3 sites of CoreSite 0.48 um), from `irqsync_tiehi.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_tiehi/irqsync_tiehi__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not applicable: the cell stores no state.
