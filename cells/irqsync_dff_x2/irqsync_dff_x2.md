# irqsync_dff_x2

**Function.** rising-edge D flip-flop, no reset (double drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| D | not in LEF | - | input | - |

## Schematic

No CDL schematic yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_dff_x2/irqsync_dff_x2__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
