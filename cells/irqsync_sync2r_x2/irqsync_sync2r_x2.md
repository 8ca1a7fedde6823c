# irqsync_sync2r_x2

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| D | not in LEF | - | input | - |
| RESET_B | not in LEF | - | input | - |

## Schematic

No CDL schematic yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_sync2r_x2/irqsync_sync2r_x2__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
