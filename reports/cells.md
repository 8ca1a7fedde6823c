# Cells beside the kit's nearest cells

Written by `python -m irqsync.views.cellreport` (`make reports`) from each cell's LEF SIZE and
hand-written CDL, and the kit's `sg13g2_stdcell.lef` / `.cdl` read the same way. T = transistor
count; P/N = median PMOS/NMOS width ratio over complementary pairs (same gate and drain). A
synchroniser of N stages is set beside N x `sg13g2_dfrbp_1`.

| cell | width um | area um² | T | P/N | kit nearest | kit width | kit area | kit T | kit P/N | area ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| `irqsync_dff_x1` | 12.48 | 47.17 | 26 | 1.11 | sg13g2_dfrbp_1 | 13.92 | 52.62 | 34 | 1.51 | 0.90 |
| `irqsync_dff_x2` | 12.96 | 48.99 | 28 | 1.11 | sg13g2_dfrbp_1 | 13.92 | 52.62 | 34 | 1.51 | 0.93 |
| `irqsync_fill_1` | 0.48 | 1.81 | 0 | – | sg13g2_fill_1 | 0.48 | 1.81 | 0 | – | 1.00 |
| `irqsync_fill_2` | 0.96 | 3.63 | 0 | – | sg13g2_fill_2 | 0.96 | 3.63 | 0 | – | 1.00 |
| `irqsync_fill_4` | 1.92 | 7.26 | 0 | – | sg13g2_fill_4 | 1.92 | 7.26 | 0 | – | 1.00 |
| `irqsync_fill_8` | 3.84 | 14.52 | 0 | – | sg13g2_fill_8 | 3.84 | 14.52 | 0 | – | 1.00 |
| `irqsync_redge` | 30.24 | 114.31 | 75 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.72 |
| `irqsync_reqack_ack` | 30.24 | 114.31 | 75 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.72 |
| `irqsync_reqack_req` | 28.32 | 107.05 | 71 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.68 |
| `irqsync_rstsync2_h` | 21.12 | 79.83 | 50 | 1.50 | 2 x sg13g2_dfrbp_1 | 27.84 | 105.24 | 68 | 1.51 | 0.76 |
| `irqsync_rstsync2_l` | 21.12 | 79.83 | 52 | 1.50 | 2 x sg13g2_dfrbp_1 | 27.84 | 105.24 | 68 | 1.51 | 0.76 |
| `irqsync_rstsync3_h` | 29.76 | 112.49 | 71 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.71 |
| `irqsync_rstsync3_l` | 29.28 | 110.68 | 73 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.70 |
| `irqsync_sync2r_x1` | 27.36 | 103.42 | 58 | 1.25 | 2 x sg13g2_dfrbp_1 | 27.84 | 105.24 | 68 | 1.51 | 0.98 |
| `irqsync_sync2r_x2` | 20.64 | 78.02 | 52 | 1.50 | 2 x sg13g2_dfrbp_1 | 27.84 | 105.24 | 68 | 1.51 | 0.74 |
| `irqsync_sync2s_x1` | 21.12 | 79.83 | 50 | 1.50 | 2 x sg13g2_dfrbp_1 | 27.84 | 105.24 | 68 | 1.51 | 0.76 |
| `irqsync_sync2s_x2` | 21.60 | 81.65 | 52 | 1.50 | 2 x sg13g2_dfrbp_1 | 27.84 | 105.24 | 68 | 1.51 | 0.78 |
| `irqsync_sync3r_x1` | 28.32 | 107.05 | 71 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.68 |
| `irqsync_sync3r_x1_dh` | 18.24 | 137.89 | 71 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.87 |
| `irqsync_sync3r_x2` | 28.80 | 108.86 | 73 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.69 |
| `irqsync_sync3s_x1` | 29.76 | 112.49 | 71 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.71 |
| `irqsync_sync3s_x2` | 29.76 | 112.49 | 73 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.71 |
| `irqsync_tap` | 0.96 | 3.63 | 0 | – | (none: the kit has no tap cell) | – | – | – | – | – |
| `irqsync_tiehi` | 1.44 | 5.44 | 2 | – | sg13g2_tiehi | 1.92 | 7.26 | 4 | – | 0.75 |
| `irqsync_tielo` | 1.44 | 5.44 | 2 | – | sg13g2_tielo | 1.92 | 7.26 | 4 | – | 0.75 |
| `irqsync_togglesync` | 32.64 | 123.38 | 81 | 1.50 | 3 x sg13g2_dfrbp_1 | 41.76 | 157.85 | 102 | 1.51 | 0.78 |

## Redrawn on the Metal1-only row engine (Cells v2)

No shape above Metal1 (README, Cells); the width before is the LEF SIZE at the last commit with
the cell on in-cell Metal2.

| cell | width um (Metal1-only) | width um (before) | sites added | before: LEF SIZE at |
|---|---|---|---|---|
| `irqsync_dff_x1` | 12.48 | 10.08 | +5 | 8b6777f |
| `irqsync_dff_x2` | 12.96 | 10.56 | +5 | 8b6777f |
| `irqsync_sync2r_x1` | 27.36 | 20.16 | +15 | bfc5a4c |
