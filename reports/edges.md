# The edge rule, and the distances our cells keep

Written by `python -m irqsync.verify.grid --edges-report` from the kit's rule JSON, GDS and LEF (`irqsync/kit/edges.py`, which states the rule) and from `build/gds`; `tests/test_edges.py` holds this file to a fresh render. Distances in um from the cell's side edge (negative: past it); device layers leave out the rails and the tie strips.

## The kit's cells (CORE macros) and the limit

| layer | space rule (um) | kit least, left edge (um) | kit least, right edge (um) | limit (um) |
|---|---|---|---|---|
| Activ | Act.b 0.21 | 0.11 (`sg13g2_nand2b_2`) | 0.11 (`sg13g2_xor2_1`) | **0.105** |
| GatPoly | Gat.b 0.18 | 0.105 (`sg13g2_and2_1`) | 0.16 (`sg13g2_a22oi_1`) | **0.09** |
| Cont | Cnt.b 0.18 | 0.18 (`sg13g2_nand2b_2`) | 0.18 (`sg13g2_xor2_1`) | **0.09** |
| Metal1 | M1.b 0.18 | 0.105 (`sg13g2_and2_1`) | 0.125 (`sg13g2_and2_1`) | **0.09** |
| Via1 | V1.b 0.22 | 1.79 (`sg13g2_sdfbbp_1`) | 3.52 (`sg13g2_sdfbbp_1`) | **0.11** |
| Metal2 | Mn.b 0.21 | 1.645 (`sg13g2_sdfbbp_1`) | 3.48 (`sg13g2_sdfbbp_1`) | **0.105** |
| NWell | (row layer) | -0.3 (`sg13g2_slgcp_1`) | -0.3 (`sg13g2_dlhq_1`) | the kit's common edge: 1.75..4.17, 0.24 past the edge |
| pSD | (row layer) | -0.3 (`sg13g2_ebufn_2`) | -0.3 (`sg13g2_ebufn_2`) | the kit's common edge: tie -0.18..0.18 and PMOS 1.76..3.6, 0.07 past the edge |

## Our cells (26 in `build/gds`)

| layer | least, left edge | least, right edge | limit |
|---|---|---|---|
| Activ | 0.11 (`irqsync_reqack_req`) | 0.11 (`irqsync_sync3s_x2`) | 0.105 |
| GatPoly | 0.24 (`irqsync_dff_x2`) | 0.21 (`irqsync_sync3s_x2`) | 0.09 |
| Cont | 0.18 (`irqsync_reqack_req`) | 0.18 (`irqsync_sync3s_x2`) | 0.09 |
| Metal1 | 0.12 (`irqsync_dff_x2`) | 0.155 (`irqsync_sync3s_x2`) | 0.09 |
| Via1 | 0.575 (`irqsync_togglesync`) | 0.165 (`irqsync_sync3s_x2`) | 0.11 |
| Metal2 | 0.185 (`irqsync_sync3r_x1_dh`) | 0.16 (`irqsync_sync3s_x2`) | 0.105 |
| NWell | -0.24 (`irqsync_dff_x1`) | -0.24 (`irqsync_dff_x1`) | the kit's common edge |
| pSD | -0.07 (`irqsync_dff_x1`) | -0.07 (`irqsync_dff_x1`) | the kit's common edge |
