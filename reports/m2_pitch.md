# Metal2 pitch from the kit rules

Written by `python -m irqsync.kit.m2pitch`. Values in um, read from the kit's rule JSON (and the pycell JSON for Mn_c1): Mn_a = 0.2, Mn_b = 0.21, Mn_c = 0.005, Mn_c1 = 0.05, V1_a = 0.19, V1_b = 0.22; manufacturing grid 0.005. Tech LEF Metal2 pitch: 0.48.

Metal2 enclosure of Via1: side Mn_c (manual extra rule M2.c) on all sides, endcap Mn_c1 (M2.c1) on two opposite sides. Pad width across the track: 'along' (endcaps along the track) 0.2, 'across' (endcaps across the track) 0.29.

| case | pad orientation | candidates | set by | pitch (grid) | vs LEF |
|---|---|---|---|---|---|
| line-on-line | - | Mn_a + Mn_b (wire space) = 0.41 | Mn_a + Mn_b (wire space) | 0.41 | < LEF by 0.070 |
| line-on-via | along | pad/2 + Mn_b + Mn_a/2 (metal space) = 0.41 | pad/2 + Mn_b + Mn_a/2 (metal space) | 0.41 | < LEF by 0.070 |
| via-on-via | along | pad + Mn_b (metal space) = 0.41; V1_a + V1_b (via space) = 0.41 | pad + Mn_b (metal space) and V1_a + V1_b (via space) (tie) | 0.41 | < LEF by 0.070 |
| line-on-via | across | pad/2 + Mn_b + Mn_a/2 (metal space) = 0.455 | pad/2 + Mn_b + Mn_a/2 (metal space) | 0.455 | < LEF by 0.025 |
| via-on-via | across | pad + Mn_b (metal space) = 0.5; V1_a + V1_b (via space) = 0.41 | pad + Mn_b (metal space) | 0.5 | > LEF by 0.020 |
| via-on-via | mixed | (pad_along + pad_across)/2 + Mn_b (metal space) = 0.455; V1_a + V1_b (via space) = 0.41 | (pad_along + pad_across)/2 + Mn_b (metal space) | 0.455 | < LEF by 0.025 |

## Summary

- Pads 'along': every case fits a pitch of 0.41 (set by line-on-line, line-on-via, via-on-via - a tie); < LEF by 0.070.
- Pads 'across': every case fits a pitch of 0.5 (set by via-on-via); > LEF by 0.020.
- Line-on-line needs 0.41 (< LEF by 0.070).
- At the LEF pitch every case fits with pads 'along'.
- With pads 'across' on neighbouring tracks, via-on-via does not fit the LEF pitch: such pads must not sit side by side on adjacent tracks (stagger them or turn them along the track).
- No pad is wider than Mn_e_w = 0.39, so the wide-line space Mn_e does not apply.
