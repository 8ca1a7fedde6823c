# irqsync_rstsync3_h

**Function.** reset synchroniser, active high. RST=1 asserts RST_SYNC=1 at once (no clock); after RST falls, RST_SYNC falls on the 3rd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| RST | not in LEF | - | input | - |

## Schematic

- Subckt `irqsync_rstsync3_h CLK RST RST_SYNC VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.72 um NMOS / 23.67 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_rstsync3_h/irqsync_rstsync3_h__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
