# The tiler, the Gray pointer macro and the req/ack pair

## The tiler: a synchroniser bank as a macro (`irqsync/macro/`)

```sh
make macro                                   # default: 64 channels, depth 2, RESET=low
make macro CHANNELS=16 DEPTH=3 RESET=high DRIVE=2 RESETSYNC=3
python -m irqsync.macro --channels 64 --depth 2 --reset low --out build/macro   # same, as a command
```
```python
from irqsync.macro import build
files = build(channels=64, depth=2, reset="low", out="build/macro")   # {'gds':…, 'lef':…, 'v':…, 'cdl':…}
```
Bad input (`CHANNELS=0` or `65`, `DEPTH=4`, `RESET=maybe`, a non-number) prints one line saying
what is allowed and exits 2 before anything is read or written; views are written to a scratch
folder and moved in only when all exist. Missing leaf GDS are built first (`--build-leaves`, which
`make macro` passes). Output, for bank `irqsync_bank_<N>x<D><l|h>` (`_x2`, `_rs3` when DRIVE=2,
RESETSYNC=3): `build/macro/<bank>.gds` (leaf cells as subcells), `.lef`, the Verilog wrapper `.v`
(instances of the leaf cells) and `.cdl` (the wrapper's netlist with the leaf subckts, for LVS);
`make macro` also copies the LEF to `macro/` (committed for the default 64x2 low).

**Reset mapping.** Every channel cell has an active-low asynchronous pin, and the library has no
inverter, so the bank's reset input is always `RST_B` (active low) through `irqsync_rstsync<k>_l`
(asynchronous assert, release on the k-th clock edge). `RESET` chooses what the outputs are while
reset: `low` uses the R cells (`irqsync_sync<D>r_x<drive>`, Q cleared to 0), `high` the S cells
(`irqsync_sync<D>s_x<drive>`, Q preset to 1). The `_h` reset synchronisers (active-high `RST_SYNC`)
cannot drive an active-low pin without an inverter, so the tiler does not use them.

**One reset synchroniser per channel** (the default the issue asks for): each channel's reset is
released by its own synchroniser, so a channel never shares a release edge decided elsewhere, and
the row stays one short local net. A group-shared synchroniser would save its area per channel
(about a third of the row), at the cost of a reset net fanning out over rows.

**Floorplan.** One channel per 3.78 um row, rows mirrored in pairs so they share rails; every row is
`tap | power column | trunk column | rstsync | sync | power column | tap` (sync before rstsync if
that order is the one that routes), so the macro is a rectangle, a multiple of the 0.48 um site
wide and of the row high. Every leaf cell carries its own ties; the taps close each row end. Where
two neighbours' Metal1/Metal2 would come under the spacing rule across their shared edge (a pin's
via landing may reach past a cell's boundary), fill sites go between them (`bank.gap_sites`).

**Routing** (`bank.py`, `access.py`; all values from `irqsync.kit.rules`). CLK and RST_B run on
Metal2 trunks on Metal2 tracks in the trunk column; in every row each net (CLK, RST_B, D[i], the
row's synchronised reset, Q[i]) takes one horizontal Metal3 track, found by a small backtracking
assignment that keeps every net's shapes a spacing apart. A leaf pin reaches its track through
Via1 on its Metal1 net (with a Metal1 pad where the net is narrower than the via's enclosure; the
pad must overlap the net, not merely sit near it), a Metal2 jog kept a spacing clear of the cell's own Metal2, and Via2. Pins
sit on track intersections at the edges: `D[i]` on Metal3 at the left edge, `Q[i]` on Metal3 at the
right edge, CLK and RST_B on Metal2 at the top edge. Power: the cells' Metal1 rails are joined by
Metal2 straps (a VSS and a VDD strap in each power column, Via1 pairs on every rail of their net),
and over each Metal2 pair a Metal4 VSS and VDD strap, joined to its Metal2 strap in every row by a
Via2/Metal3/Via3 stack on a Metal3 track no route uses there (`bank.add_stacks`). The Metal4 straps
are 1.9 um wide (`bank.strap4_width`: a TopVia2 with its TopMetal1 enclosure, so pdngen's via stack
from TopMetal2 fits). Both are the LEF's VDD/VSS pins; a block's grid connects to Metal4. Nothing on
Metal2 and up reaches past the outline (the edge rails' strap vias sit inside it), and the LEF
obstructs Metal1..Metal3 except around the pins (Metal1 half a rail past the bottom and top edges,
where the leaves' rails reach); Metal4 besides the straps, and up, stay free for the block.

**Into an OpenROAD block**: the recipe `make block` runs (`irqsync/block/`, a 2x2 low bank
`u_irqsync_bank_2x2l` among the row cells; `tests/test_block.py` checks that the bank is placed,
routed, powered, timed, DRC clean and LVS matched). ORFS variables (`config.mk` plus the
`cells.mk` the flow writes):
```make
export ADDITIONAL_LEFS      = .../irqsync_bank_2x2l.lef              # + the row cells' LEF
export ADDITIONAL_GDS       = .../irqsync_bank_2x2l.gds              # + build/gds/irqsync_*.gds
export ADDITIONAL_TYP_LIBS  = .../irqsync_bank_2x2l__typ_1p20V_25C.lib   # ETM, below; on ihp-sg13g2
export ADDITIONAL_SLOW_LIBS = .../irqsync_bank_2x2l__slow_1p08V_125C.lib # ADDITIONAL_LIBS alone is
export ADDITIONAL_FAST_LIBS = .../irqsync_bank_2x2l__fast_1p32V_m40C.lib # ignored (recipes sec. 4)
export MACRO_PLACEMENT_TCL  = irqsync/block/macro_place.tcl   # place_macro ... -exact, on sites and rows
export MACRO_PLACE_HALO     = 5 5
export MAKE_TRACKS          = irqsync/block/make_tracks.tcl   # the tech LEF's track pitches
export PDN_TCL              = irqsync/block/pdn.tcl
```
Instantiate the bank in the RTL (`irqsync_bank_2x2l u_bank (.CLK(clk), .RST_B(rst_n), .D({..}),
.Q({..}))`; the wrapper `.v` is its simulation model) and list it in `DONT_USE_CELLS`. Place it on
the site/row grid: its Metal2/Metal3 pins are on the LEF track pitches from its origin, and
`make_tracks.tcl` keeps the tech LEF's tracks (the platform's swapped Metal2 pitch left a router
Via1 0.175 um from a neighbour's pin, M1.b). The PDN part of `pdn.tcl`: a TopMetal2 VDD/VSS stripe
pair centred on each macro, ring to ring (TopMetal2 runs parallel to the rails and meets no rail
via), and a macro grid that drops TopMetal2 -> TopMetal1 -> Metal5 -> Metal4 stacks onto the
bank's Metal4 pins:
```tcl
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.2 -spacing 2.2 -pitch 8.8 \
  -offset <macro y - core y + (h - 2.2 - 2.2)/2> -number_of_straps 1 -extend_to_core_ring
define_pdn_grid -macro -name macros -instances {u_irqsync_bank_2x2l} -halo {1.0 1.0} \
  -grid_over_pg_pins -voltage_domains {CORE}
add_pdn_connect -grid macros -layers {Metal4 TopMetal2}
```
(pdngen's `-offset` is to the first stripe's centre line.) The pair is there because the block's
2-channel bank (7.56 um) is far shorter than the platform's 75.6 um stripe pitch; a 64-channel
bank (242 um) would be crossed by a regular TopMetal2 pitch too, but that has not been run here
(it does not fit the 100 um test core). Sign-off of the routed block: `write_cdl` with the kit's CDL, our cells'
and the bank's (its leaf subckts taken once, `flow.merged_cdl`), kit LVS deep, kit DRC.
**Liberty** (`liberty.py`): `make macro` / `python -m irqsync.macro` also writes
`build/macro/<bank>__<corner>.lib` for every corner whose leaf Liberty
(`cells/<leaf>/<leaf>__<corner>.lib` of the sync and rstsync cells) exists, and prints a line for
each corner left out. It is an extracted timing model: OpenSTA reads the leaf Liberty, links the
wrapper and runs `write_timing_model`, giving CLK->Q[i] (`rising_edge`), setup/hold of D[i] and of
RST_B (the reset synchroniser's recovery/removal seen at the port), the asynchronous RST_B->Q[i]
arc, and the clock tree path of CLK. Two things OpenSTA does not do on its own: it searches no
path through a leaf's clear/preset arc unless `sta_preset_clear_arcs_enabled` is set (without it
the model had no RST_B->Q arc), and `write_timing_model` writes what it finds as plain
`combinational` / `setup_rising` / `hold_rising` arcs; `liberty.async_types` gives the reset port
back its meaning: `recovery_rising`/`removal_rising`, and `clear` (positive_unate; only Q falls, a
reset-low bank) or `preset` (negative_unate, reset-high), so a block's STA treats the bank's reset
like a kit flop's (async path group; clear arcs off unless enabled). Two things the ETM lacks
come from the tiler's and the leaves' own files. `area` is the LEF's SIZE, width x height, read from
the LEF beside the wrapper (64x2 low: 56.64 x 241.92 = 13702.3 um2; OpenSTA writes the leaves' sum,
without taps, power columns, trunk and fill). Power (`power.py`) is summed from the leaf Liberty over every
leaf instance, in the leaf headers' units (leakage pW, energy V x pF = pJ): `cell_leakage_power` = the
leaves' `cell_leakage_power` x instances (taps and fill have none; no `leakage_power` groups: the bank
has no pg_pin and no state of its own to condition one on); `internal_power` of `CLK` = every leaf's
CLK pin energy; of `Q[i]`, related to CLK = the channel leaf's Q-from-CLK tables (transition x load);
of `RST_B`: fall (assert) = the leaves' asynchronous arcs (the reset synchroniser's output falls, Q[i]
goes to its reset value), rise (release) = the reset synchroniser's clocked release of its output,
over RST_B's transition, at which every reset-path table is read (the model has no inner-net or CLK
transition for a RST_B event; the inner net's load is its leaf pins' capacitance, Q's the table's
smallest); of `D[i]` = the channel leaf's D pin energy (none so far). A leaf pin with several `when`
states counts the **mean over its states** (the bank cannot see a leaf's inner state; a default group
without `when` beside them is left out); tables on different index points are summed on the union of
their points (exact under linear interpolation). The leaf's `operating_conditions` are copied in, so
the bank's outputs switch at the corner's voltage (OpenSTA took 0 V). Each bank Liberty states these
rules in a comment. OpenSTA derives no activity for the model's Q (it has no function): a block
annotates it (VCD/SAIF or `set_power_activity -pins`), else Q's internal and switching power count 0.
`tests/test_bank_liberty.py`: area = LEF SIZE (the leaves' sum must fail), leakage = leaf sum (one
leaf short must fail), and OpenSTA `report_power` of a design around the 2x2 low/high and 64x2 low
banks at every corner equal, within 1e-5, to the sum the test computes from the leaf Liberty for the
same activity (measured at most 1.4e-6; a doubled CLK, Q or RST_B energy must fail), also with leaf
CLK pins of several `when` states with 1-D tables on different index points. Measured, 64x2 low, the
test's activity (100 MHz clock, 0.05 ns; inputs 0.07 ns; 8 fF on each Q; per ns 0.02 on D, 0.004 on
RST_B, 0.03 on Q), on the leaf Liberty of issue 14 (settled leakage, CLK power with its `when`,
internal power flat with slew; the run before them gave 529.1 / 11.06 / 0.652 uW typ):
internal / switching / leakage 438.6 / 11.06 / 0.0862 uW typ, 347.2 / 8.958 / 0.484 uW slow,
550.4 / 13.38 / 0.1538 uW fast (`python` with `tests/test_bank_liberty.report_power` on `make macro`'s
Liberty). `python -m irqsync.macro.liberty` writes it
for an already-built bank. Tested on stand-in leaf Liberty (the kit's `sg13g2_dfrbp_1` group renamed
at test time, `tests/test_macro.py::test_liberty_etm_*`), with a damaged leaf (setup arc removed)
that must show in the model; the same test runs on our own leaf Liberty at every corner.

**Sign-off** (`tests/test_macro.py`, 1x2, 64x2 and 64x3 on every run): bad
input, LEF pins on tracks at the edges, the committed LEF equal to a fresh build, kit DRC
`--no_density` with zero markers and kit LVS (deep) of the GDS against the wrapper's CDL for 1x2,
64x2 and 64x3, and an Icarus simulation of the wrapper with the cells' Verilog models against a
set-valued model (`irqsync/macro/sim.py`): random data edges (some exactly on a clock edge), random
reset assert/release, Q checked at every falling edge and 1 ps after every assertion, seeded, at
least 10,000 edges per size, 0 mismatches. Each checker is also run on a damaged copy and must fail.

**Measured** (1x2 and 64x2: 2026-12-20, on the leaves of the commit carrying this table, parent
003bb9d (the v3 synchroniser stage), `python -m irqsync.macro --channels N --depth 2 --reset low`
then `irqsync.verify.drc.run_drc` (mp 2) and `lvs.run_lvs` on an 8-core machine busy with a
characterisation (load about 10); 64x3: 2026-12-16, leaves of commit 1fa9422, one core `taskset -c
7` on a machine at load 15-25):

| bank | size (um) | area (um2) | build GDS+LEF+V+CDL | kit DRC `--no_density` | kit LVS deep |
|---|---|---|---|---|---|
| 1x2 low | 55.20 x 3.78 | 208.7 | 7.0 s (with its Liberty) | 0 markers (161 s, mp 2) | match (12 s) |
| 64x2 low | 55.20 x 241.92 | 13354.0 | 9.8 s (`make macro`, with its Liberty) | 0 markers (147 s, mp 2) | match (12 s) |
| 64x3 low | 57.60 x 241.92 | 13934.6 | 6.8 s (4.2-4.9 s at load 16) | 0 markers (214 s) | match (30 s) |

A row of the 64x2 bank is 118 sites: rstsync2_l 44, sync2r_x1 57 (the v3 stage; 60 in Cells v2, 42 before), 2 taps of 2,
2 power columns of 5, a trunk column of 3; no gap site with these leaves (`gap_sites` gave 1 per row
with the leaves of bcce163, whose Q via landing reached past the cell edge). The 64x3 bank's
sync3r_x1 (59 sites) is not yet redrawn. Reproduce: `make cells macro`, then
`tests/test_macro.py` (build time, DRC, LVS) or `irqsync.verify.drc.run_drc` / `lvs.run_lvs` on
`build/macro/<bank>.gds` and `.cdl`.

**Against the kit way** (`python -m irqsync.macro.compare --channels 64 --depth 2 --util U`):
ORFS (synth, floorplan, global + detailed placement, aspect 1) of 64 channels x 2
`sg13g2_dfrbp_1` plus one 2-flop reset synchroniser (130 flops, 6847.5 um2 of cells after
synthesis; the resizer adds 150 `buf_1` on ports and the 128-sink reset net, 7938.0 um2 placed):

| CORE_UTILIZATION | core area (um2) | 64x2 bank / core |
|---|---|---|
| 70 % | 9298.8 (98.40 x 94.50) | 1.47 |
| 80 % | 8360.8 (92.16 x 90.72) | 1.64 |
| 85 % | detailed placement fails (DPL-0036) | – |

The bank is larger because it carries 64 reset synchronisers where the kit bank has one (a
rstsync2_l row share is 44 of 118 sites), and its sync channel cell (sync2r_x1, 103.4 um2, Metal1-only)
is 0.98x two `sg13g2_dfrbp_1` (105.2 um2; 108.9 um2 in Cells v2, 76.2 um2 before). The ORFS core
also needs no power columns or taps. The ratios are this bank's LEF area over the ORFS cores above.

## Gray pointer synchroniser for an asynchronous FIFO (`irqsync/macro/gray.py`)

```sh
make gray BITS=4 DEPTH=2                     # or: python -m irqsync.macro.gray --bits 4 --depth 2 --out build/macro
```
An N-bit (2..8) Gray pointer through N synchroniser channels, tiled by the bank tiler (one bit per
row, the bank's floorplan, routing, views and Liberty ETM; only the spec `GraySpec` is its own):
`build/macro/irqsync_gray_<N>x<D>[_x2].{gds,lef,v,cdl}`, ports CLK, RST_B, D[N-1:0] (the Gray pointer,
from a source-domain flop), Q[N-1:0]. Bad BITS/DEPTH/DRIVE: one line saying what is allowed, exit 2,
nothing written. Binary<->Gray reference: `tests/cases/gray/gray_ref.v` (`irqsync_bin2gray`,
`irqsync_gray2bin`). `tests/test_gray.py`: the reference checked exhaustively for N=2..8; an Icarus
run (`tests/cases/gray/tb_gray.v`) of the wrapper with the cells' models across two unrelated clocks
with random periods (source 3..17 ns, destination 8..12 ns), 10,000 increments at random source
edges, at most one per destination period + aperture; since Icarus does not run timing checks, a bit
that changed within 2.5 ns before a destination edge is sampled as a random choice of old/new. Measured
(`pytest -s tests/test_gray.py -k pointer_moves`, 4x2 seed 1): 0 jumps over 42,106 samples, 2,454
increments sampled in the aperture, 10,000 single steps, final pointer equal to the source; the same
bench with a binary pointer (or two Q bits swapped in the wrapper) shows jumps. 4x2: kit DRC
`--no_density` 0 markers, kit LVS deep match (a CDL with D[0]/D[1] swapped fails).

## Four-phase req/ack handshake pair (`irqsync/cells/reqack.py`)

`irqsync_reqack_req` (clock A: pins CLK, RESET_B, SEND, ACK in; REQ, ACK_S out) and
`irqsync_reqack_ack` (clock B: CLK, RESET_B, REQ in; ACK, VALID out). Both crossing wires are flop
outputs. The sender's next-state logic is one gate outside the cell, `SEND = ~ACK_S & (REQ | start)`,
and it holds its data word from REQ rising until ACK_S; the receiver takes the word while VALID
(one B cycle per request) and acknowledges by itself (ACK follows the synchronised REQ one cycle
later). Sign-off as every cell (DRC, LVS, XOR, grid, access, schematic and extracted function);
models and tests: `tests/test_reqack.py`. The handshake bench (`tests/cases/reqack/tb_reqack.v`)
runs both cells' Verilog models on two clocks with random periods (A 5..15 ns, B 7..13 ns); since
Icarus does not run timing checks, a REQ/ACK change less than 2 ns before the other side's edge is
sampled as a random old/new level. Measured (`pytest -s tests/test_reqack.py -k four_phase`, seeds
1..3): 5,000 handshakes each, 0 order / data / VALID / X errors, 3,946..4,039 samples in the aperture
per run; a sender that ignores ACK_S and a VALID that is a level both fail it.
Characterisation runs per arc (`bench.ARCS`: req ACK->ACK_S and SEND->REQ, ack REQ->ACK and
REQ->VALID, labels `<cell>@<pin>`, the other inputs tied low) and `views/liberty.py` joins the arcs
into one cell group (ff IQ1..IQ3; REQ = IQ3 <- SEND). Each arc's bench flushes every chain of the
cell (`Cell.flush`: the 1-stage REQ path clocks twice, so the ACK chain is at rest when REQ moves),
and its leakage, pin and CLK energies take the tied inputs at both levels too (`measure.others`),
as a `when` that does not name them means (the independent bench found REQ's clock arc 30 % high
and RESET_B's group 15-23 % low before).
