# Specification

What the library holds its cells to, each limit with its reason and its source. A number that
comes from the kit is read from the kit's files by code and shown in the report named here; it is
not typed into this page.

## Cell edges: abutment as a placer makes it

**Reason.** A placer puts any kit cell beside ours with no tap between, in R0 as much as in any
other orientation, and OpenROAD's detailed placement mirrors cells about the y axis (MY beside R0,
R180 beside MX) to shorten wires. So a cell's side edge must suit every kit cell of the row and its
own mirror image, whatever stands on the other side of the seam.

**Rule** (`irqsync/kit/edges.py`; the numbers: `reports/edges.md`, held to a fresh render by
`tests/test_edges.py`):

- *Device layers* (Activ, GatPoly, Cont, Metal1; Via1 and Metal2 where a cell has them) stop inside
  the cell. Leaving out what runs through every cell of a row (the Metal1 rails, the Activ and Cont
  of the tie strips), every shape keeps from each side edge at least
  `limit = max(space / 2, space - kit least)`, rounded up to the manufacturing grid, where
  - `space` is the layer's space rule: Act.b, Gat.b, Cnt.b, M1.b, V1.b and M2.b (the JSON's
    Mn.b) (SG13G2 Layout Rules, sections 5.5, 5.8, 5.14, 5.16, 5.19, 5.17), read from the kit's
    rule JSON;
  - `kit least` is the least distance any of the kit's CORE cells keeps on that layer from either
    of its side edges (a kit cell may stand mirrored too), measured from the kit's GDS and LEF.

  `space / 2` lets a cell meet its own mirror image and every other cell of ours; `space - kit
  least` lets it meet the kit cell that comes nearest its edge. In the kit each layer's least is at
  least half its space rule, so the limit is `space / 2` on every layer today.
- *Row layers* (NWell, pSD) run through the row. Outside each side edge a cell draws exactly the
  kit's common edge (`irqsync.kit.facts`: the most frequent NWell band and pSD tie and PMOS bands of
  the kit's cells, each reaching the kit's side overhang past the edge), so every seam it makes is
  one the kit's own cells make with each other: no notch (pSD.b, NW.b) and no pSD island under the
  minimum area (pSD.k) opens at the seam. A one-site cell's tie pSD alone is under pSD.k, as the
  kit's `sg13g2_fill_1`'s is; beside any cell of a row it is joined.

**Checks.**

- The grid checker (`irqsync.verify.grid`, check `edges`) holds every cell to the rule; planted
  copies (`tests/planted/edge_shape.py`) with a GatPoly or an Activ shape one grid inside the limit,
  on either side, fail, and the same copies at the limit pass; a row layer one grid past or short of
  the kit's overhang, or a tie pSD band left out, fails on that side.
- The kit's DRC deck on the abutment array as a placer makes it (`irqsync.verify.abut`, in the DRC
  sheet of `make drc` and, in three parts that overlap by a row pair, `tests/test_signoff.py`): every cell of ours directly
  between kit cells (no tap between; a tap at each row end, the deck's LU.a checking the tie
  distance) in all four orientations against both of the neighbour's orientations of that row, on
  both sides; every cell beside itself and beside every other cell of ours of its height, every pair
  of side edges once, in R0 / MY pairs. The kit neighbours: every filler, decap, tie and antenna
  cell of the kit, and for each layer and side the kit cell that comes nearest that edge, on the
  row layers and wherever it comes within the layer's space rule (on Cont, Via1 and Metal2 no kit
  cell does: none could meet a shape of ours across the seam). Copies of `irqsync_sync2r_x1` with the GatPoly shape nearest an edge
  moved 0.05 um from its right edge, or one grid inside the limit at its left edge, must fail
  there, under Gat.b; a copy with it at the limit passes, as does every other cell.

## CI: the test suite on two cores

**Reason.** The project's CI runs `bash .ci/run` (the venv, `make cells`, then `make test`) on a
machine of two cores, and every change is proven by such a run on a clean clone. The suite is bound
by CPU, so its wall time is its work divided by two cores,
plus the time a worker waits at the end for the other.

**Limits.**

- A clean clone, an empty HOME, two cores (`taskset -c 0,1`): at most **60 minutes** from
  `bash .ci/run` to its last line; the aim is to stay near 30, so that a run of checks added later
  fits.
- No single test holds a worker for more than **5 minutes** on two cores: a check longer than that
  is split by cell or by part, so the two workers end together.
- Each piece of work once a run: a cell's extraction, a deck's simulation, a part of the DRC sheet,
  a step of the block's flow (`tests/runstore.py`); every gate keeps its fixed list on every cell.

**Checks.** `reports/ci_time.md` holds the measured runs (command, commit, date, user time, the
slowest tests and the CPU time per module); the row "CI wall time" of `reports/not_met.md` holds a
run past the 60-minute limit. `tests/test_ci_order.py` holds the order the work is handed out in.

## The synchroniser stage

**Reason.** A user picks a synchroniser cell instead of two kit flops for its MTBF per unit of
area and of clock power. MTBF = exp(t_r / tau) / (T0 f_clk f_data): the stage's tau sets it, and the
cell must not pay for it with more area, more clock load or a slower launch than the two kit flops
it replaces. Its D pin is driven by an asynchronous source, so it stays one small gate.

**Limits** (each against the kit's own files, read by code; `reports/flop_sizing.md`, "The
synchroniser stage, v3", shows the numbers and what was tried):

- width: at most two `sg13g2_dfrbpq_1` (kit LEF);
- CLK capacitance at typ: at most two `sg13g2_dfrbp_1`'s (kit Liberty, typ);
- stage-1 tau, on the whole extracted cell and read where stage 2 reads stage 1: at most 0.5x
  `sg13g2_dfrbp_1`'s tau, at typ and at slow, from the same benches (`reports/performance.md`);
- clock-to-Q at slow (100 ps CLK slew, 10 fF, the Liberty's bilinear value): no worse than
  `sg13g2_dfrbpq_1`'s in the kit's slow Liberty (`python -m irqsync.notmet --clkq`);
- D capacitance at typ: at most 3 fF;
- every inverter's PMOS/NMOS ratio chosen by simulation for balanced rise and fall, and stated in
  the CDL header and the datasheet.

**Checks.** A missed limit is a row of `reports/not_met.md` with its value; the clock-to-Q rows are
computed from the committed Liberty by `tests/test_notmet.py`.
