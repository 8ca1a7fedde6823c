# irqsync_rstsync2_l

**Function.** reset synchroniser, active low. RST_B=0 asserts RST_SYNC_B=0 at once (no clock); after RST_B rises, RST_SYNC_B rises on the 2nd rising CLK edge.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| RST_SYNC_B | not in LEF | - | output | - |
| CLK | not in LEF | - | input | - |
| RST_B | not in LEF | - | input | - |

## Schematic

- Subckt `irqsync_rstsync2_l CLK RST_B RST_SYNC_B VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.00 um NMOS / 17.76 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

No LEF yet.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

Not yet characterised: no `cells/irqsync_rstsync2_l/irqsync_rstsync2_l__typ_1p20V_25C.lib` (timing and power come from it).

## Metastability (tau, MTBF)

Not yet characterised: no tau data in `build/char/*.json` and no row for this cell in `reports/performance.md`.
