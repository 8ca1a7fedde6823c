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

## Cells v2: the flop on the Metal1-only row engine

`irqsync_dff_x1` / `_x2` are drawn by `irqsync.cells.flop.dff_m1_plan` with no shape above Metal1
(README, Cells). A transmission-gate write needs cn on its NMOS gate and cp on its PMOS gate; on
one row the two clock lines can only run along the two edges, and a data signal must cross the
master pair to reach its far node. Two drafts on the way, measured with the same benches:
- the old circuit with D buffered (D -> db -> dt, TGs into m and mb) on the new engine: the nets
  that cross the pair's supply columns took GatPoly jumpers over the PMOS of the data inverters,
  which limited those to 0.53 um; the write then fights the pair through the TGs, and a pair at 2x
  unit was not written at all (neither D value captured); at unit size it was, with tau 59.5 ps;
- NMOS-stack writes with a weak unclocked keeper in the slave: the keeper won against the master
  through T3 (the slave did not follow).
The committed circuit: cn along the top edge, cp along the bottom under the slave and dt along the
bottom under the master; the pair is written by two NMOS stacks (a clock device on cn, whose stripe
runs up through the free PMOS row, in series with a data device), the slave keeper is clocked (an
NMOS and a PMOS stack, each in a row of its own). Measured on the extracted layout with the
characteriser's benches (`python -m irqsync.char.sizing --m1 [--cq] [--tau] [--setup]`, variants
over `flop.V2_SIZES`; typ unless named), 2026-12-17:

```sh
python -m irqsync.char.sizing --m1 --cq --tau --setup base: far72:Wc2=0.72/0,Wd2=0.72/0 t3big:T3=0.72/1.0 \
  p45:I4=0.5/0.45,I5=0.5/0.45 p75:I4=0.5/0.75,I5=0.5/0.75 i3:I3=0.33/1.0
```

| variant (over `flop.V2_SIZES`) | max toggle (GHz) | tau, D rise (ps) | clk->Q slow 100 ps 10 fF rise / fall (ps) | D (fF) | setup rise / fall (ps) |
|---|---|---|---|---|---|
| **`base`: committed** (pair 0.5 / 0.54; stacks 0.72 on m, 0.96 on mb; T3 0.5 / 0.75) | 2.445 | 44.9 | 319.3 / 322.7 | 2.29 | 168.8 / 215.6 |
| `far72`: the mb stack at 0.72 too | 2.416 | 45.8 | 317.4 / 320.6 | 2.29 | 209.4 / 204.7 |
| `t3big`: slave TG 0.72 / 1.0 | 2.406 | 50.2 | 313.7 / 315.6 | 2.29 | 171.9 / 225.0 |
| `p45`: pair PMOS 0.45 | 2.425 | 49.3 | 319.4 / 337.8 | 2.29 | 164.1 / 208.6 |
| `p75`: pair PMOS 0.75 | 1.812 | 43.9 | 319.3 / 301.0 | 2.29 | 190.6 / 295.3 |
| `i3`: D inverter PMOS 1.0 | 2.455 | 48.5 | 319.3 / 322.6 | 3.08 | 172.7 / 194.5 |

A stronger pair PMOS speeds the slave's Q fall but slows the write (p75: setup fall 295 ps); a
weaker one the reverse (p45: Q fall 337.8 ps at slow, past `sg13g2_dfrbpq_1`'s 328.19 ps); the D
inverter's PMOS helps setup fall but takes D past 3 fF (i3).

Chosen: the committed sizes (`base`). The master write is the slow part of this flop: a stack
pulls one node down against the pair's PMOS and the other node rises through the pair's PMOS
alone, so setup is 169 / 216 ps at typ (the earlier flop's 25 / 46 ps) and max toggle 1.17x the
kit flop's, under its 1.25x target (the not-met list); tau (0.54x) and the slow clock-to-Q (below
`sg13g2_dfrbpq_1`) are met, D is one inverter's gate. The near stack (on m) stays at 0.72 um: the dt
line runs under it to the far stack, and a wider device's stripe would come within Gat.b of it.

## Cells v2: `irqsync_sync2r_x1` on the Metal1-only row engine

`irqsync_sync2r_x1` is drawn by `irqsync.cells.sync.sync_m1r_plan` with no shape above Metal1. The
flop's stage runs cn along the top edge and cp and dt along the bottom; a synchroniser also needs
its reset at every stage, from a clock generator at one end, and a stage left no line for it. So
in this cell cn runs along the top and rst along the bottom, both the whole cell, and nothing of a
stage crosses its master pair on a line:
- each stage makes its own cp = inv(cn) (the flop's cn -> cp inverter) between slave and master; its
  output has a strap per row (a `"split"` column): the NMOS drain reaches the slave TG's NMOS gate
  below the NMOS, the PMOS drain the keeper's clocked PMOS above the PMOS, the two gates one GatPoly
  (a bridge under the TG's s column), so mb passes over the inverter in the gap;
- both master write stacks sit right of the pair: m leaves it in the gap, mb through I5's gate (a
  second pad below the NMOS, its tail under the supply column), db reaches its stack through Ib's
  gate (a bridge in the gap), dt runs above the PMOS;
- a reset NMOS pulls m low while cn = NOR(CLK, rst) = 0 holds every master (reset: every slave open,
  Q = 0; release: the stages see cn = inv(CLK) again, as in normal clocking).
An NMOS stripe keeps Gat.b from the bottom line, so an NMOS is at most 0.72 um here: the far write
stack is 0.72 um (0.96 um in the flop). The stages are otherwise the flop's (`flop.V2_SIZES`).

cn drives both stages, so the NOR's drive decided the design. Drafts of the clock generator,
measured with the same benches and not kept: one CLK NMOS left slow clock-to-Q about a fifth over
`sg13g2_dfrbpq_1`; three CLK NMOS with one PMOS chain met it, but raised cn so slowly that at slow,
with 0.3 ns clock ramps, the capture benches' 1.5 ns clock no longer wrote the master (the
characteriser's recovery search failed); two mirrored NOR fingers (two PMOS chains, two CLK NMOS)
ended some percent over. The committed generator has both: two mirrored fingers with two more CLK
NMOS between them (four in all, `sync.clock_gen_m1`). Measured on the extracted layout with the
characteriser's benches, 2026-12-17 (variants over `sync.M1R_SIZES`; stage tau on the plan cut to one
stage, `sync_m1r_plan(1)`; clock-to-Q at slow, 100 ps CLK slew, 10 fF; setup at typ unless named):

```sh
python -m irqsync.char.sizing --sync2r --setup --tau --corner typ --corner slow base: \
  wide:gA=0.72/1.0,gB=0.3/0.9 narrow:gA=0.5/0.7 wc6:Wc=0.6/0,Wc2=0.6/0
python -m irqsync.char.sizing --sync2r --tau --corner typ --corner slow base:   # base's D rise at typ, after
#   measure.fine_balance: the first run's fine balance search missed its 2 ps bracket there
```

| variant (over `sync.M1R_SIZES`) | clk->Q slow rise / fall (ps) | D (fF) | stage tau typ, D rise / fall (ps) | stage tau slow (ps) | setup typ rise / fall (ps) | setup slow (ps) |
|---|---|---|---|---|---|---|
| **`base`: committed** (NOR CLK NMOS 4 x 0.6, PMOS chains 0.7 / 0.7) | 312.0 / 313.4 | 2.32 | 49.1 / 49.0 | 93.6 / 93.8 | 214.8 / 192.2 | 370.3 / 328.1 |
| `wide`: NOR CLK NMOS 0.72, PMOS 1.0 / 0.9 | 305.2 / 306.9 | 2.32 | 49.9 / 49.7 | 93.4 / 93.6 | 215.6 / 192.2 | 369.5 / 328.1 |
| `narrow`: NOR CLK NMOS 0.5, PMOS 0.7 | 321.6 / 322.7 | 2.32 | 49.6 / 48.1 | 89.5 / 94.2 | 212.5 / 189.1 | 366.4 / 324.2 |
| `wc6`: write clocks Wc, Wc2 0.6 (less on cn) | 310.6 / 311.8 | 2.33 | 48.4 / 46.3 | 91.1 / 92.9 | 239.1 / 213.3 | 423.4 / 378.1 |

Chosen: `base`. The wider NOR gains 7 ps of clock-to-Q for 1.1 um more CLK gate (CLK already reads
8.8 fF at typ in the committed Liberty, against one inverter's gate in the flop); a narrower one
comes within 6 ps of `sg13g2_dfrbpq_1`'s 328.19 ps; lighter write clocks cost 25-50 ps of setup. The
stage tau is the flop's (0.60x / 0.62x `sg13g2_dfrbp_1`'s 82.2 / 151.7 ps at typ / slow), over the
0.5x target of a synchroniser's stage (the not-met list). Max toggle is a flop's figure (Q fed back
to D through an inverter), not run on a synchroniser; its Liberty gives `minimum_period`. The cell is 28.80 um wide (60 sites; the
earlier cell 20.16 um), as two `sg13g2_dfrbp_1` (27.84 um) and a site or two: each stage carries the
flop's 26 transistors less its clock buffer (22) plus a cp inverter and a reset NMOS, and the
generator an inverter and a NOR of ten transistors (62 in all).

## The synchroniser stage, v3 (`irqsync_sync2r_x1`)

The v2 cell above bought its MTBF with 11 % more width and 57 % more CLK load than two kit flops,
and a stage tau of 0.6x `sg13g2_dfrbp_1`'s. Targets of the v3 stage (`docs/specification.md`, "The synchroniser stage"): width at most
54 sites (two `sg13g2_dfrbpq_1`), CLK capacitance at most 5.6 fF at typ, stage-1 tau at most 0.5x
`sg13g2_dfrbp_1`'s at typ and slow, slow clock-to-Q (100 ps CLK slew, 10 fF) no worse than
`sg13g2_dfrbpq_1` (328.19 ps, kit Liberty), D capacitance at most 3 fF. What changed:
- **Stage 2 has no input buffer of its own**: its write stacks read stage 1 directly, db2 = s1 (a
  GatPoly bridge to stage 1's output-inverter gate) and dt2 = q1 (above the PMOS): four devices and
  three sites less (60 -> 57 sites).
- **The NOR** was first cut to one PMOS chain and two CLK NMOS (0.96u / 0.96u, the widest the cn
  line tap beside the chain allows, and 2 x 0.72u, the widest the rst line allows: 2.40 um of gate on
  CLK instead of 3.8, 57 -> 54 sites; `sync.START_PLAN`), and the search below ran on that. It
  failed at the end (below): it raises cn too slowly. The committed NOR keeps the v2 cell's two
  fingers (two PMOS chains of 0.7u) with four CLK NMOS of 0.45u (3.2 um of gate on CLK, 57 sites).
  cn falls more slowly than in v2, so what cn drives was made lighter.
- **Stage 1 sized for tau**: tau ~ C / gm of the master pair, and the master nodes carry more than
  the pair (stack drains, the reset drain, the slave TG and through it s1 with its inverters and
  wires: in `b` Magic gives m1 1.7 fF, mb1 2.6 fF, s1 2.4 fF of wire alone). Stage 1's pair PMOS 0.6u (its
  NMOS stays 0.5u: see below), its reset pull-down 0.36u, its slave TG 0.3u / 0.42u, its q1 inverter
  0.36u / 0.5u (it drives one stack gate), its cp inverter 0.4u / 0.5u (one TG device and one keeper
  device); stage 2's clock devices 0.6u (less on cn; its write has the whole low phase).
- Stage-1 tau is now measured by the characteriser on the whole extracted cell, read at q1 where
  stage 2 reads it (a GatPoly text names the net for the extraction; `bench.Cell.probe`), not on a
  plan cut to one stage.

Measured on the extracted layout (Magic RC) with the characteriser's benches, 2026-12-20, on the
tree of 003bb9d with the v3 changes; variants over `sync.M1R_V3_START` on the one-chain NOR (the
v3 circuit with the earlier stages' widths: `--plan start`), each naming the CDL transistors it
changes (a name with the stage number changes that stage only):

```sh
python -m irqsync.char.sizing --sync2r --plan v2 --tau --corner typ --corner slow v2:   # the v2 cell's stage-1 tau
#   (run as measure.tau on the extraction this draws, read at q1; its clock-to-Q and setup: the table above)
python -m irqsync.char.sizing --sync2r --plan start --tau --corner typ b: pn:MNM1=0.72,MNM2=0.72 \
  q:MNQ1=0.36,MPQ1=0.5 t:MNS11=0.36,MPS11=0.54 w:MNWC1=0.6,MNWC2=0.6 pp:MPM1=0.42,MPM2=0.42 qtw:$Q$T$W
python -m irqsync.char.sizing --sync2r --plan start --tau --corner typ A:$QTW$P B:$QTW,MNM11=0.6,MPM11=0.66,MNM21=0.6,MPM21=0.66 \
  C:$QTW$P,MNR1=0.36 D:$Q,MNS11=0.3,MPS11=0.42$W$P E:$QTW$P,MNCP1=0.5,MPCP1=0.66
python -m irqsync.char.sizing --sync2r --plan start --tau --setup --corner typ --corner slow F:$F G:$F,MNM11=0.66,MPM11=0.72,MNM21=0.66,MPM21=0.72 \
  H:$F,MNCP1=0.4,MPCP1=0.5 I:$F,MPM11=0.66,MPM21=0.66
python -m irqsync.char.sizing --sync2r --plan start --tau --setup --corner typ --corner slow J:$J K:$J,MNM11=0.56,MPM11=0.58,MNM21=0.56,MPM21=0.58 L:$J,MPM11=0.54,MPM21=0.54
python -m irqsync.char.sizing --sync2r --plan start --setup --corner slow J2:$J,MNWC12=0.72,MNWC22=0.72 J3:$J,MNWC12=0.6,MNWC22=0.6
python -m irqsync.char.sizing --sync2r --corner slow base: qp6:MPQ2=0.6 qp10:MPQ2=1.0 q1p7:MPQ1=0.7   # the ratio, over the committed sizes
# Q=MNQ1=0.36,MPQ1=0.5, T=,MNS11=0.36,MPS11=0.54, W=,MNWC1=0.6,MNWC2=0.6, QTW=$Q$T$W, P=,MNM11=0.6,MPM11=0.6,MNM21=0.6,MPM21=0.6
# F=$Q,MNS11=0.3,MPS11=0.42$W$P,MNR1=0.36,MNCP1=0.5,MPCP1=0.66
# J=$Q,MNS11=0.3,MPS11=0.42,MNWC11=0.72,MNWC21=0.72,MNWC12=0.5,MNWC22=0.5$P,MNR1=0.36,MNCP1=0.4,MPCP1=0.5
```

Tau is stage 1's, D rise / fall, read at q1 (ps); clock-to-Q at slow, 100 ps CLK slew, 10 fF (ps);
CLK and D capacitance at typ, 20 ps slew, the worse edge (fF); setup D rise / fall and recovery of
RESET_B at 50 ps slews (ps); every v3 variant is 54 sites.

| variant | tau typ | tau slow | clk->Q slow | CLK | setup typ | setup slow | recovery typ / slow |
|---|---|---|---|---|---|---|---|
| v2 cell (60 sites) | 48.9 / 50.1 | 93.3 / 93.0 | 312.0 / 313.4 | 8.78 (Liberty) | 214.8 / 192.2 | 370.3 / 328.1 | 411.9 / 672.7 (Liberty) |
| stage 2 unbuffered, v2's NOR (57 sites) | 49.5 / 49.2 | 92.5 / 93.9 | 311.7 / 313.1 | | | | |
| `b`: start (54 sites) | 49.2 / 48.5 | | 332.7 / 333.7 | 5.52 | | | |
| `pn`: pair NMOS 0.72 | no balance | | not written | 5.52 | | | |
| `q`: q1 inverter 0.36 / 0.5 | 48.4 / 40.8 | | 332.6 / 333.7 | 5.52 | | | |
| `t`: stage-1 TG 0.36 / 0.54 | 46.6 / 46.9 | | 332.1 / 333.0 | 5.52 | | | |
| `w`: clock devices 0.6 | 43.1 / 48.3 | | 330.6 / 331.4 | 5.52 | | | |
| `pp`: pair PMOS 0.42 | 47.3 / 56.5 | | 332.8 / 354.2 | 5.52 | | | |
| `qtw` | 45.2 / 44.9 | | 330.1 / 330.7 | 5.52 | | | |
| `A`: qtw, stage-1 pair 0.6 / 0.6 | 41.6 / 42.4 | | 330.1 / 330.7 | 5.52 | | | |
| `B`: qtw, pair 0.6 / 0.66 | 40.5 / 42.3 | | 330.1 / 330.7 | 5.52 | | | |
| `C`: A, reset 0.36 | 37.5 / 41.9 | | 330.1 / 330.7 | 5.52 | | | |
| `D`: A, TG 0.3 / 0.42 | 40.6 / 41.5 | | 329.8 / 330.3 | 5.52 | | | |
| `E`: A, cp1 inverter 0.5 / 0.66 | 39.4 / 42.8 | | 327.7 / 328.4 | 5.52 | | | |
| `F`: C + D + E | 40.5 / 39.7 | no balance (setup over the search's 0.5 ns) | 327.4 / 328.0 | 5.52 | 261.7 / 235.2 | 484.4 / 437.5 | 511.5 / not released in the bench |
| `G`: F, pair 0.66 / 0.72 | 35.5 / 34.1 | no balance | not written at slow | 5.52 | 390.6 / 361.7 | | 664.6 / – |
| `H`: F, cp1 0.4 / 0.5 | 36.2 / 40.0 | no balance | 325.9 / 326.6 | 5.52 | 260.9 / 235.2 | 484.4 / 436.7 | 503.5 / – |
| `I`: F, pair PMOS 0.66 | 39.8 / 40.0 | no balance | 327.4 / 328.0 | 5.52 | 307.0 / 279.7 | 618.0 / 565.6 | 569.4 / – |
| `J`: H, stage-1 stacks 0.72, stage-2 clock devices 0.5 | 40.5 / 40.6 | 73.7 / 77.9 | 326.1 / 326.5 | 5.52 | 227.3 / 203.1 | 400.8 / 357.8 | 454.4 / stage 2 not written |
| `K`: J, pair 0.56 / 0.58 | 41.8 / 43.6 | 79.7 / 80.9 | 326.1 / 326.5 | 5.52 | 218.8 / 195.3 | 382.8 / 341.4 | 442.7 / – |
| `L`: J, pair PMOS 0.54 | 37.5 / 41.6 | 75.7 / 80.0 | 326.1 / 326.5 | 5.52 | 210.9 / 186.7 | 362.5 / 320.3 | 429.5 / – |
| `J2`: J, stage-2 clock devices 0.72 | | | 328.0 / 328.9 | 5.52 | | 400.0 / 357.8 | – / 773.0 |
| **`J3`: J, stage-2 clock devices 0.6 (committed)** | | | 327.0 / 327.6 | 5.52 | | 400.8 / 357.8 | – / 764.2 |

"No balance": the tau bench's coarse search (D -0.3 .. 0.5 ns before the edge) found no capture
boundary; "not written": no settled D reached Q; "not released": the recovery bench's settled
release (0.8 ns, then 1.4 ns before the edge) did not capture, so it has no limit to search; in `J`
stage 1 took the new value and stage 2, its clock devices at 0.5u, did not (probed at q1). The tau
fit scatters by a few ps between neighbouring variants (`q`: 48.4 / 40.8), so single steps under
that are not read as gains; the pair, the lighter slave and the reset pull-down together gave about
a fifth. A wider pair PMOS fights the NMOS-stack write (setup +45 ps for 0.6 -> 0.66), a narrower
one lowers the pair's gain (`pp`); the 0.72u stacks are the widest the rst line allows, so the pair
stops at 1.2x.

The kit's DRC then ruled most of these out: a stage-1 pair NMOS of 0.6u draws 3 Gat.d and 3
Cnt.e markers at the pair's pads below the NMOS (a gate pad at the B level holds at most 0.50u of
NMOS, the limit the flop's table above names), and the NOR's PMOS chain at 1.0u one Gat.d and one
Cnt.e at the cn line tap beside it (8 markers in `J3`, `python -m irqsync.verify.drc
irqsync_sync2r_x1`). The rows above were measured with that chain at 1.0u; `sync.M1R_V3_START` now
holds it at 0.96u, so `--plan start` draws the DRC-clean NOR. Two DRC-clean candidates, the pair
NMOS at 0.5u (kit DRC of the lone cell: 0 markers for both):

```sh
B=MNQ1=0.36,MPQ1=0.5,MNS11=0.3,MPS11=0.42,MNWC12=0.6,MNWC22=0.6,MNR1=0.36,MNCP1=0.4,MPCP1=0.5
python -m irqsync.char.sizing --sync2r --plan start --tau --setup --corner typ --corner slow M1:$B,MPM11=0.6,MPM21=0.6 M2:$B
```

| variant | tau typ | tau slow | clk->Q slow | CLK | setup typ | setup slow | recovery typ / slow |
|---|---|---|---|---|---|---|---|
| **`M1`: stage-1 pair 0.5u / 0.6u (committed)** | 43.3 / 42.7 | 78.4 / 82.1 | 326.6 / 327.3 | 5.45 | 221.9 / 199.2 | 391.4 / 351.6 | 461.0 / 767.9 |
| `M2`: stage-1 pair 0.5u / 0.54u | 41.8 / 45.1 | 83.7 / 85.5 | 326.7 / 327.3 | 5.45 | 205.5 / 182.8 | 353.9 / 314.8 | 436.1 / no limit within the search's 1.2 ns |

`M1` then failed the characteriser: at slow, with 0.3 ns clock ramps, its recovery bench found
no release that the cell took (neither 0.8 ns nor 1.4 ns before the edge, within the 1.5 ns
clock): probed, cn (one PMOS chain) rose from 1.40 ns and reached 0.95 V only at 2.00 ns, as CLK
rose again, so the master write (mb1 0.70 V at 2.00 ns) never finished. The same bench on copies of
`M1` (`/tmp` scripts over `sync.sync_m1r_plan`, not kept): a stronger rst inverter, a narrower rst
NMOS or narrower CLK NMOS did not take the release; the v2 cell and `M1` with two PMOS chains did.
So the committed NOR has two chains of 0.7u and four CLK NMOS; their width set by clock-to-Q at slow
(100 ps, 10 fF) and the worst CLK capacitance of the three Liberty slews at typ, with `M1`'s stages
(`measure.clk_to_q`, `measure.pin_cap` and the recovery bench's settled release, `measure.async_deck`,
run by a script over `sync.sync_m1r_plan(2, sizes, chains=2, clk_nmos=4)`, not kept):

| NOR (two chains, 57 sites) | recovery bench, 0.3 ns clock ramps | clk->Q slow | CLK worst (fF) |
|---|---|---|---|
| CLK NMOS 4 x 0.36u, chains 0.7u | released | 335.6 / 336.1 | 6.60 |
| CLK NMOS 4 x 0.36u, chains 0.6u | released | 333.7 / 334.2 | 6.21 |
| **CLK NMOS 4 x 0.45u, chains 0.7u (committed)** | released | 322.4 / 323.1 | 7.42 |

Chosen: `M1`'s stages with that NOR: width 57 sites and CLK 7.4 fF miss their targets (the
not-met list), clock-to-Q meets the kit's; the characteriser's figures (stage-1 tau, MTBF, Liberty)
are in the tables above and in `cells/irqsync_sync2r_x1/irqsync_sync2r_x1.md`.
The output inverter's PMOS/NMOS ratio 1.11 balances clock-to-Q, over the committed sizes
(`python -m irqsync.char.sizing --sync2r --corner slow base: qp6:MPQ2=0.6 qp10:MPQ2=1.0 q1p7:MPQ1=0.7`):
committed 322.4 / 323.1 ps, `qp6` (0.83) 344.4 / 313.7 ps, `qp10` (1.39) 312.9 / 329.8 ps; the q1
inverter's ratio does not show on Q (`q1p7`: 322.4 / 323.1 ps). Kit DRC of the committed cell (the
sheet: alone and in the abutment array): 0 markers (`python -m irqsync.verify.drc irqsync_sync2r_x1`).
