# irqsync_rstsync3_l

**Function.** reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 3rd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC_B | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| RST_B | not in LEF | - | input | - |

## Schematic

- Subckt `irqsync_rstsync3_l CLK RST_B RST_SYNC_B VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 16.94 um NMOS / 24.42 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_rstsync3_l/irqsync_rstsync3_l__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
