## Max toggle of irqsync_dff_x1: what limits it, what was tried (issue 4)

Target: max toggle ≥ 1.25x `sg13g2_dfrbp_1` at typ and slow with tau ≤ 0.70x, on Magic RC extractions.
The first flop (every clock buffer and slave device at 0.36u / 0.54u) measured 1.007x / 1.031x.

### Before / after (extracted, same benches for both flops, held rule, new tau fit)

| corner | max toggle ours / kit (GHz) before → after | ratio before → after | tau ours / kit (ps) before → after | ratio before → after | clk→Q rise / fall (ps) before → after |
|---|---|---|---|---|---|
| typ | 2.236 → 2.721 / 2.082 | 1.074 → 1.307 | 44.5 → 44.5 / 82.2 | 0.542 → 0.541 | 222.5 / 191.6 → 182.4 / 161.7 |
| slow | 1.454 → 1.802 / 1.356 | 1.072 → 1.329 | 83.6 → 85.0 / 151.7 | 0.551 → 0.560 | 346.5 / 296.3 → 279.1 / 246.2 |
| fast | 3.232 → 4.006 / 3.052 | 1.059 → 1.313 | 24.4 → 22.4 / 44.0 | 0.554 → 0.509 | 153.1 / 131.6 → 126.3 / 110.9 |

Under the cycled rule (below) the same layouts give typ 3.115 → 3.377 GHz against the kit's 2.314
(1.347 → 1.460x), slow 1.960 → 2.133 against 1.433 (1.368 → 1.489x), fast 4.693 → 5.089 against
3.578 (1.312 → 1.422x). Costs of the new sizing at typ: CLK capacitance 2.15 → 3.40 fF (kit 4.13),
D 5.69 → 6.14 fF, energy per clock with D static 17.2 → 19.5 fJ (kit 24.6), setup D rise / fall
3.9 / 34.4 → 25.0 / 46.1 ps (the faster clock buffer closes the write TGs sooner after CLK rises;
hold -18.0 / 47.7 → -25.0 / 28.1 ps). "Before" is the first layout, drawn again by `python -m
irqsync.char.sizing --corner typ --corner slow --corner fast 'old:*'` (its max toggle under the old
single-run rule is the first report's 2.236 / 1.454 GHz exactly), its tau re-run with the new fit.

### What limits the toggle rate

Probed on the schematic at typ just above the limit (node crossings after each rising CLK, first
flop): cn +49..57 ps, cp +97 ps, s +117..137 ps, Q +161..183 ps, D (through the kit inverter)
+203..223 ps, and the master pair flips only +337..357 ps, against the next edge at +380..400 ps. The
**master write** is the last thing to finish: it starts when the write TGs open after the falling
edge (cn rises about 50 ps after CLK falls, cp falls about 100 ps after) and must overpower the
unclocked pair, and it continues past the next rising edge until cp closes the TGs. The whole loop
CLK → cn → cp → slave TG → s → Q → D → master write sets the period, so anything in it counts, and
the pair also drives s through the slave TG (a weaker pair writes faster but slows s).

**A bench finding.** The divide-by-two run ended with CLK held high after its last edge and sampled Q
half a period later. Near the limit the master is still mid-level at each edge; on the other edges
the falling edge closes the slave latch, which resolves it, but after the last edge Q stalled
mid-rail (0.2 V or 0.6-0.8 V at typ), and whether that passed (< 30 % or > 70 % VDD) depended on the
direction of that one edge, i.e. on the power-up state of the layout's DC solution. Sizings close to
each other fell on two branches (typ 2.6-2.8 or 3.0-3.2 GHz). `measure.divides` now requires the
held last edge in both directions (runs of 8 and 9 edges): the "held" rule, reported as max toggle.
It is stricter than the single run for both flops (kit typ 2.220 → 2.082 GHz; ours first layout
2.236 → 2.236, its other direction 2.570). The "cycled" rule (every edge judged after its whole
cycle, the slave resolving what the master left) is shown beside it (`python -m irqsync.char.toggle`).

### Variants tried

Schematic (`cells/*.cdl` sizes varied, single-run rule of the old bench, typ unless noted; scratch
scripts, not committed). `ck` = both clock inverters, `t3` = slave input TG, `w` = write TGs, pair =
master pair, Wn / Wp in um:

| variant | max toggle typ (GHz) | slow | tau typ (ps, the old fit: 11 offsets 1e-15 .. 1e-10 s) |
|---|---|---|---|
| first flop (all 0.36 / 0.54 clock and slave, 0.5 / 0.75 pair, TGs) | 2.559 | 1.851 | 37.5 |
| ck 0.54 / 0.81 | 2.797 | | |
| ck 0.72 / 1.08 | 3.037 | | |
| ck 1.0 / 1.5 | 3.131 | | |
| w 0.75 / 1.1 (wider write TGs) | 2.771 | | |
| pair PMOS 0.5 (weaker pair) | 2.685 | | |
| pair 0.36 / 0.54 | 2.709 | | |
| ck 0.72 / 1.08 + pair PMOS 0.5 | 2.933 | | |
| ck 0.72 / 1.08 + t3 0.5 / 0.75 | 3.250 | | |
| ck 0.72 / 1.08, t3 0.72 / 1.08, pair 0.6 / 0.9 | 3.416 | 2.212 | 41.6 (fit rms 3.9) |
| same + inverter m → x driving the slave TG (slave off the master node) | 3.148 | 2.060 | |
| write TG PMOS gates on CLK instead of cp (opens at once, but also closes at once) | 3.099 | 2.005 | |
| coordinate search over all widths, slow (clock input inverter 1.2 / 1.4, data inverter 0.65 / 0.98) | | 2.396 | |
| the same search within one-finger limits: I1 0.72 / 0.75, t3 0.5 / 0.75, slave inverter 0.22 / 0.33, feedback TG 0.28 / 0.42, data inverter 0.6 / 0.9 | 3.232 | 2.359 | 36.6 |

The one-finger limits come from the layout: a TG or inverter with its gate pad below the NMOS / above
the PMOS (B / T level) holds at most 0.50 / 0.75 (the pad's poly keeps Gat.d from the wider Activ;
the data inverter at 0.6 / 0.9 drew 4 Gat.d / Cnt.e errors next to the write TG's pad), and a
contacted diffusion needs W ≥ 0.30 (0.22 and 0.28 drew Cnt.c errors). The clock input inverter has
its pad in the gap and takes 0.72 NMOS.

Extracted (layout drawn with each sizing, Magic RC, held rule; `python -m irqsync.char.sizing --corner
typ --corner slow [--tau] NAME:DEV=WN/WP,...` over the committed `flop.FAST`). Candidate A was I1
0.72 / 0.75, I2 and T3 0.50 / 0.75, I6 0.30 / 0.33, T4 0.30 / 0.42; each other row changes one device
of A (`A:T3=0.5/0.75`, `a_i1:T3=0.5/0.75,I1=0.36/0.54`, ...):

| variant | max toggle typ (GHz) | slow (GHz) | tau typ (ps) |
|---|---|---|---|
| first flop (`'old:*'`) | 2.236 | 1.454 | 44.5 |
| A | 2.797 | 1.863 | 46.4 |
| A, I1 back to 0.36 / 0.54 | 2.465 | 1.609 | |
| A, I2 back to 0.36 / 0.54 | 2.673 | 1.770 | |
| **A, T3 back to 0.36 / 0.54 (committed, `base:`)** | **2.721** | **1.802** | **44.5** |
| A, I6 0.36 / 0.54 | 2.746 | 1.818 | |
| A, T4 0.36 / 0.54 | 2.759 | 1.829 | |
| A, I1 PMOS 1.08 (needs a second finger) | 2.771 | 1.840 | |
| A, pair PMOS 0.60 | 2.797 | 1.863 | |
| A, sb → f inverter 0.30 / 0.42 | 2.797 | 1.863 | |
| A, output inverter 0.36 / 0.54 | 2.734 | 1.818 | |

A met the toggle target with more margin (1.344x typ, 1.374x slow, 1.358x fast) but its wider slave
input TG T3 loads the master node mb while it resolves: tau 46.4 ps at typ (+4 %), 89.3 at slow (+7 %).
Since tau is what a synchroniser flop is for, T3 went back to unit size; the other changes cost no
tau. With the single-run rule the same layouts scattered between the two branches (A 2.797 typ,
"A, I2 0.42 / 0.63" 3.164, "A, I2 0.40 / 0.60" 2.721), which is what exposed the bench finding above.

### The synchronisers

The sync cells (`sync.py`, also `doubleheight.py`, `reqack.py`) reuse `flop.stage()` with its default
sizes and are unchanged (their layouts are byte-for-byte the same geometry). The committed dff sizing
would suit their stages as far as tau goes (T3 at unit size: tau unchanged, 44.5 ps at typ), and its
faster clock-to-Q (-40 ps typ) would add resolution time to a 3-stage chain (t_r = 2 (T - t_su) -
t_clk→Q); but their clock generator is a NOR with the reset (not the dff's inverter pair), their
max toggle is no figure (D is asynchronous), and the larger setup only matters to a flop. Not
re-laid out or re-characterised here.

## Cells v2 candidate: the flop on the Metal1-only row engine (not yet the library's cell)

`irqsync.cells.flop.dff_m1_plan` draws the flop with no shape above Metal1 (cn and cp on GatPoly lines
along the edges, gate tails and a GatPoly jumper where the gap is taken) and a buffered D (D -> db ->
dt, TGs dt -> m and db -> mb). Its CDL is `tests/cases/cells_v2/irqsync_dff_x1.cdl`;
`tests/test_rowplan_m1.py` draws it and runs the kit DRC (clean), LVS (match) and the grid check.
Width 21 sites (10.08 um, as the library's `irqsync_dff_x1`).

Run (Magic RC extraction of each variant, the characteriser's benches: max toggle and tau at typ,
clock-to-Q at slow with a 100 ps CLK slew and 10 fF for a settled D, D's worst-state capacitance at
typ with a 20 ps slew), on the commit that adds `--m1` to `irqsync.char.sizing`, 2026-12-17:

```sh
python -m irqsync.char.sizing --m1 --cq --tau base: \
  first:I1=0.72/0.75,I2=0.5/0.75,I3=0.36/0.5,Ib=0.5/0.5,I4=0.5/0.75,I5=0.5/0.75,T3=0.36/0.54,I8=0.5/0.75 \
  p54:I4=0.5/0.54,I5=0.5/0.54  p54t:I4=0.5/0.54,I5=0.5/0.54,T1=0.72/0.75,T2=0.72/0.75
```

| variant (over `flop.V2_SIZES`) | max toggle typ (GHz) | tau typ (ps) | clk->Q slow rise / fall (ps) | D (fF) |
|---|---|---|---|---|
| **`base`: committed** (pair 0.36 / 0.54; I3 0.50 / 0.50, Ib 0.72 / 0.50; T3 0.72 / 1.00; I8 0.50 / 0.80) | 2.581 | 59.5 | 343.7 / 315.9 | 2.48 |
| `first`: the first draw (pair 0.50 / 0.75, I3 0.36 / 0.50, Ib 0.50 / 0.50, FAST-like clock and slave) | 1.223 | none: no balance point | no capture / no capture | 2.18 |
| `p54`: pair 0.50 / 0.54 | 2.517 | 51.4 | 326.3 / no capture | 2.48 |
| `p54t`: pair 0.50 / 0.54, T1, T2 0.72 / 0.75 | 2.378 | none | no capture / no capture | 2.85 |

Findings: (1) the write is a ratio fight: the data inverters drive the pair through the TGs, and
their PMOS lie under the GatPoly jumper J1 (at most 0.53 um), so a pair with 0.5 um NMOS is not
written (one or both D values fail); at unit size it is, at the cost of tau (59.5 ps, 0.72x of
`sg13g2_dfrbp_1`'s 82.5 ps in `reports/performance.md`, against the 0.70 target; the library flop's is
44.5 ps). (2) Clock-to-Q at slow, 343.7 ps, misses the kit Liberty's `sg13g2_dfrbpq_1` 328.19 ps by
4.7 %. (3) The D pin's pad at level b lies between Metal1 tracks (`tracks: pin D covers no track
crossing`). Next: a write that does not fight (clocked NMOS pull-downs on m and mb gated by the
data, which leave the PMOS row above them free for the jumpers), then the swap into the library
with its characterisation.
