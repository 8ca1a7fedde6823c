# Figures and gates not yet met

One row per figure or gate not yet met, with its measured value, its target and who measured it.
`.ci/run` prints this table at its very end, after the test summary (`python -m irqsync.notmet`), and
`make release VERSION=x.y.z` refuses to tag while it holds a row. Nothing else is skipped or xfailed:
a skipped or xfailed test fails the run (`tests/conftest.py`).

The clock-to-Q rows are held to the committed files by `tests/test_notmet.py`: for every cell with a
CLK arc in its slow Liberty, the worst CLK->output delay (rise or fall, every output; bilinear in the
cell_rise/cell_fall tables at 100 ps clock slew) is computed from `cells/<cell>/<cell>__slow_1p08V_125C.lib`
and the kit Liberty `sg13g2_stdcell_slow_1p08V_125C.lib` (`_x1` and single-drive cells at 10 fF
against `sg13g2_dfrbpq_1`, `_x2` cells at 20 fF against `sg13g2_dfrbpq_2`: issue 17, point 2). A cell
that misses the target must have a row with that value (within 0.005 ps; the list prints 0.01 ps), a cell that meets it must
have none; `python -m irqsync.notmet --clkq` prints the rows the committed Liberty calls for.
Other rows are edited in the commit that meets their figure, which removes the row.

| figure or gate | cell(s) | corner / condition | measured | target | how to reproduce / source | issue |
|---|---|---|---|---|---|---|
| clock-to-Q | irqsync_dff_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 377.42 ps (1.08x) | <= 350.83 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_redge | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 666.00 ps (2.03x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_reqack_ack | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 666.53 ps (2.03x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_reqack_req | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 501.42 ps (1.53x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync2_h | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 392.37 ps (1.20x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync2_l | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 436.08 ps (1.33x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync3_h | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 421.84 ps (1.29x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync3_l | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 495.66 ps (1.51x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2r_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 470.40 ps (1.34x) | <= 350.83 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2s_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 435.53 ps (1.33x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2s_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 470.97 ps (1.34x) | <= 350.83 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3r_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 494.57 ps (1.51x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3r_x1_dh | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 503.73 ps (1.53x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3r_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 529.63 ps (1.51x) | <= 350.83 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3s_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 495.60 ps (1.51x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3s_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 530.53 ps (1.51x) | <= 350.83 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_togglesync | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 790.47 ps (2.41x) | <= 328.19 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| stage-1 tau | irqsync_sync2r_x1 | typ, slow; extracted, stage 1 on the whole cell read at q1 | 43.8 ps at typ (0.533x `sg13g2_dfrbp_1`'s 82.2 ps), 82.2 ps at slow (0.542x its 151.7 ps), the worse D edge; MTBF given at 500 MHz only (f_data 100 MHz: 10^2.4 y at typ, 10^-6.7 y at slow) | <= 0.5x `sg13g2_dfrbp_1`'s tau (as `reports/performance.md` shows it: its 2026-12-18 run, not run again here), with MTBF at 100/250/500/1000 MHz | `IRQSYNC_JOBS=8 python -m irqsync.char --cells irqsync_sync2r_x1 --no-ref` (`reports/performance.md`, the stage-1 tau tables; what was tried: `reports/flop_sizing.md`, "The synchroniser stage, v3") | 39 |
| stage-1 tau | every other synchroniser, reset synchroniser, pulse and handshake cell (16, `irqsync_sync3r_x1_dh` included) | typ, slow; extracted | not measured: their layouts name no stage-1 output for the tau bench (`irqsync.char.run.tau_stage`), none is yet drawn on the v3 stage | <= 0.5x `sg13g2_dfrbp_1`'s tau, with MTBF at 100/250/500/1000 MHz | `reports/performance.md` (read for this list) | 14, 17 |
| cell width | irqsync_sync2r_x1 | layout (LEF SIZE) | 57 sites, 27.36 um (1.06x) | <= 54 sites, 25.92 um (two `sg13g2_dfrbpq_1`) | `reports/cells.md`; the 54-site cell (a NOR of one PMOS chain) raised cn too slowly at slow (`reports/flop_sizing.md`, "The synchroniser stage, v3") | 39 |
| CLK capacitance | irqsync_sync2r_x1 | typ_1p20V_25C (Liberty `capacitance`, the worst of the 0.02 / 0.1 / 0.4 ns slews) | 7.42 fF (1.33x) | <= 5.6 fF (two `sg13g2_dfrbp_1`, 2.80 fF each in the kit Liberty) | `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__typ_1p20V_25C.lib`; the NOR of two PMOS chains and four 0.45u CLK NMOS (`reports/flop_sizing.md`) | 39 |
| PMOS/NMOS ratio statement | `irqsync_tiehi`, `irqsync_tielo` | CDL header | none: their datasheets say "no PMOS/NMOS ratio or rise/fall statement yet" | a ratio chosen by simulation, stated in the CDL header and the datasheet | `grep -l "no PMOS/NMOS ratio" cells/*/*.md` (run for this list) | 39 |
| no Metal2 in a row cell | `irqsync_redge`, `irqsync_reqack_ack`, `irqsync_reqack_req`, `irqsync_rstsync2_h`, `irqsync_rstsync2_l`, `irqsync_rstsync3_h`, `irqsync_rstsync3_l`, `irqsync_sync2r_x2`, `irqsync_sync2s_x1`, `irqsync_sync2s_x2`, `irqsync_sync3r_x1`, `irqsync_sync3r_x2`, `irqsync_sync3s_x1`, `irqsync_sync3s_x2`, `irqsync_togglesync` | layout | each carries Via1 and Metal2 (15 of the 25 single-height cells; not yet redrawn on the Metal1-only row engine, which `irqsync_dff_x1`, `irqsync_dff_x2` and `irqsync_sync2r_x1` are drawn on) | no shape on Via1, Metal2 or above in a single-height cell | `tests/test_metal1_only.py` (`irqsync.verify.grid.above_metal1` on build/gds, `make cells`) | 16, 27 |
| max toggle | irqsync_dff_x1 | typ, slow; extracted, held rule | 2.435 GHz (1.170x `sg13g2_dfrbp_1`), slow 1.508 GHz (1.113x) | >= 1.25x `sg13g2_dfrbp_1` (the design target of `reports/performance.md`) | `python -m irqsync.char.toggle --corner typ --corner slow --cells irqsync_dff_x1 sg13g2_dfrbp_1`; the Cells v2 NMOS-stack write is slow (setup 168.8 / 215.6 ps typ; `reports/flop_sizing.md`) | 27 |
| block on the platform's own PDN | `irqsync_redge`, `irqsync_reqack_ack`, `irqsync_reqack_req`, `irqsync_rstsync2_h`, `irqsync_rstsync2_l`, `irqsync_rstsync3_h`, `irqsync_rstsync3_l`, `irqsync_sync3r_x1`, `irqsync_sync3r_x1_dh`, `irqsync_sync3r_x2`, `irqsync_sync3s_x1`, `irqsync_sync3s_x2`, `irqsync_togglesync` (cells with in-cell Metal2) | ORFS, platform `pdn.tcl` (TopMetal1/TopMetal2 stripes) | kit LVS of the routed block (every cell of ours, `python -m irqsync.block.flow --without_bank` with the platform's `pdn.tcl` in place of `irqsync/block/pdn.tcl`, 2026-12-18, on the cells of the commit carrying this row; with the bank in, PSM-0069: the bank's VDD is fed by our `pdn.tcl` only): these 13 cells' circuits do not match (Metal2 beside their rails meets the stripes' via stacks; which cells lie under a stripe follows the placement: at 067f5ac 11 did, `irqsync_sync2r_x1` among them, then on in-cell Metal2); `irqsync_dff_x1`, `_x2` and `irqsync_sync2r_x1` (Metal1-only) match; earlier, a 32-bit 8-deep Gray FIFO on `irqsync_sync2r_x1`: `cn` shorted to VSS in the 5 of 8 instances under a TopMetal1 stripe | LVS match with every cell type under a stripe | issue 16 (a FIFO design the project did not write, with the platform's own `pdn.tcl`) | 16, 27 |
| pins on the platform's tracks | every logic cell | ORFS `MAKE_TRACKS` as installed | the library needs its own `irqsync/block/make_tracks.tcl` (the platform's Metal2 pitch gave an M1.b at a `irqsync_sync3r_x1` pin) | every pin reachable on the platform's grid | README (the block); issue 16 | 16 |
| LEF antenna and abutment entries | every cell | LEF | 0 `ANTENNA*` entries, 0 `SHAPE ABUTMENT` in the committed LEF | ANTENNAGATEAREA / ANTENNADIFFAREA per signal pin, SHAPE ABUTMENT on rails | `grep -c ANTENNA cells/*/*.lef` (run for this list); issue 16 | 16 |
| pSD between kit fillers | `irqsync_fill_1` between two `sg13g2_fill_1` | MX/R0, MX/MY, MY/R180 | pSD islands 0.62 x 0.36 um (0.22 um2) at both seams | pSD.k 0.25 um2 | issue 16 (independent abutment array) | 16 |
| every gate at its limit | grid, pins, Liberty re-simulation, XOR, LEF equality, block | test cases | one failing case on one side: height +1 grid only; pins shifted a quarter pitch, not 1 grid unit in x and y; re-simulation damaged by -50 % only; a mirrored `sg13g2_nand2_1` under our name passes the XOR; the committed-LEF check never fed a damaged LEF | a failing case just past each limit, on each side, and a passing one just inside | issue 18 (each gate read against its limits) | 18 |
| block slack is a gate | the block | 0.30 ns clock | worst setup slack -0.856 ns (typ), -1.409 ns (slow), and the flow named no slack problem; `irqsync_sync3r_x1_dh` vanished from `6_final.def`; at the default 2.0 ns clock (`tests/test_block.py`'s run, 2026-12-18, the cells of 13f778a): worst hold slack -0.014 ns at slow on `din -> src[0]` (an input port to a kit flop, no cell of ours), and the block passed (`reports/block.md`) | a negative setup or hold slack fails the block | issue 18 | 18 |
| block constraints from one spec, per-corner RC | the block | typ, slow | SDC values are literals typed again in `irqsync/macro/compare.py`; STA reads one SPEF for typ and slow | one spec file; typ/slow/fast with nom/max/min RC | issue 18 | 18 |
| hygiene and a fresh machine | the repository | `make test`, `make lib`, `pip install .`, `.ci/run` | `make test` rewrote `reports/block.md` (since 13f778a `tests/test_block.py` has the flow write its report to a scratch file, `--report`; no test holds that); `PDK=nokit` silently ignored; a wrong `PDK_ROOT` gives a 28-line traceback from `make lib`; GDS not byte-identical between builds; `pip install .` installs only `irqsync/__init__.py`; `.ci/run` installs and checks no tool; `.gitignore` lacks `*.spef`, `*.def`, `*.log`; limits in seconds (e.g. `tests/test_macro.py::test_build_time` < 60 s) | each fixed, with a test | issue 19; `.gitignore` and the test read for this list | 19 |
| imports run downward | `irqsync/` | code | `char/` imports `verify/drc.py` (ROOT) and `verify/pex.py`; `layout/rowplan.py`, `cells/doubleheight.py` import `verify/access.py`; `parse_liberty` lives in `views/datasheet.py` | kit -> layout -> cells -> char/views -> macro/block, verify reads all | issue 19; `grep -rn 'from irqsync.verify' irqsync/char` (run for this list) | 19 |
| README read in five minutes | `README.md` | – | 22,700 bytes at e4ae236; links to a file outside a clone | what the library is, set-up with run times, targets, the ORFS recipe, the cell table; internals in `docs/` | `wc -c README.md` (run for this list); issue 19 | 19 |
| IR drop of the 64-channel bank in a block | `irqsync_bank_64x2l` | typ, ring-only PDN, 340 um core | worst IR drop 182 mV (15 % of 1.2 V), measured while the bank Liberty had no power groups (the bank counted as 0 W; it has them since issue 14) | < 5 % of VDD, bank power in the analysis | issue 20 (the bank placed in a block with a ring-only PDN) | 20 |
| the 64-channel bank in a block in CI | `irqsync_bank_64x2l` | typ, slow | not run: the CI block holds a 2x2 bank; bank power against ngspice not measured | placed, routed, timed, signed off; power within 15 % of ngspice | issue 20; `tests/test_block.py` | 20 |
| six Liberty corners | every characterised cell | typ/fast/slow at 1.5 V | 3 of the kit's 6 corners (no `typ_1p50V_25C`, `fast_1p65V_m40C`, `slow_1p35V_125C`) | all 6, OpenSTA reads each | `ls cells/*/*.lib` (run for this list); issue 21 | 21 |
| library growth | reset synchronisers; drop-ins; symbols | – | rstsync in one drive (no `_x2`, `_x4`); no drop-in RTL for pulp `sync`, `prim_flop_2sync`, `la_dsync`/`la_drsync`/`la_rsync`; no xschem symbols, no power-pin Verilog, no layout images in the datasheets | as issue 21 lists | issue 21 | 21 |
| independent bench against the kit flop: three kit energy groups | sg13g2_dfrbp_1 | typ, slow, fast; CLK falling (D = Q = 1; D = 0, Q = 1), RESET_B falling (CLK = D = 1, Q = 0) | kit Liberty at typ, 18.6 ps: 20.7 fJ, 40.4 fJ, 29.9 fJ; the bench: 10.0, 17.6, 1.9 fJ (30.0 fJ when the assertion resets Q from 1) | inside the kit band of `tests/test_xbench_kit.py` (RATIO / ABSOLUTE) | left out of the band check (`KIT_HISTORY`): the kit's numbers follow its characteriser's input sequence, not a settled state; `tests/cases/xbench/kit_sg13g2_dfrbp_1__typ.json` | 26 |
| reported figures of pulse and handshake cells | irqsync_togglesync, irqsync_redge, irqsync_reqack_req, irqsync_reqack_ack | typ, slow (`reports/performance.md`) | not re-derived: the figures bench (`irqsync/verify/xbench/figures.py`) models plain chains only | every reported figure re-derived by the independent bench | `python -m irqsync.verify.xbench.figures` lists the cells it takes (`figures.fixed_cells`); their Liberty entries are in the fixed list (`reports/xbench/`) | 26 |
| reported-figure damages below the check's resolution | irqsync_dff_x1, every synchroniser | typ (`reports/performance.md`, datasheets) | a setup under 14 ps halved (under 7 ps doubled) moves less than twice the 3.5 ps limit (e.g. irqsync_sync2r_x2 setup rise -8.6 ps); irqsync_dff_x1's two D edges lie close in tau (47.4 / 47.3 ps at typ), and irqsync_sync2r_x1's stage 1's (43.4 / 43.8 ps), so swapping tau / T0 between them or taking the better edge for the worse may move less than two limits (irqsync_sync2r_x1's tau swapped: 0.31 limits); the flop's held and cycled max toggle lie 2.9 % apart (2.435 / 2.506 GHz), so swapping them moves 1.45 limits; irqsync_sync2r_x1's clock-to-Q rise and fall lie 2.7 % apart (169.8 / 174.4 ps), so swapping them moves 1.80 limits | every damage of a shown figure caught | not caught: `tests/test_xbench_figures.py` (`UNRESOLVABLE`) lists them; a finer setup figure (the report prints 0.1 ps, the bench resolves 0.25 ps) would be needed | 26, 39 |
| Liberty max-for-min damage below the check's resolution | irqsync_dff_x1, irqsync_dff_x2 | x1 typ and fast, x2 typ, slow and fast (`reports/xbench/`) | every worst-over-conditions entry lies within twice its limit of its best condition (typ: D capacitance 2.34 / 2.28 fF, 0.62 limits; CLK min_pulse_width fall 212.6 / 187.5 ps, 1.53 limits), so the best case written in place of the worst is not caught | every such damage caught | `tests/test_xbench.py::test_max_for_min_from_the_report_fails` (`FLAT`: it fails if a point becomes distinguishable) | 27 |
| independent bench: reported figure T0 | irqsync_dff_x1 | typ | `T0 [quantity table]`, `T0 [datasheet]`, `T0_rise [datasheet]`: shown 2.25e-10 s (the characteriser's fit of the D-rise edge, tau 47.41 ps, 7 offsets 1e-16..1e-14 s), independent bench 2.151e-10 s (tau 47.31 ps, its fit over 5 offsets 1e-16..2.15e-15 s); the two (tau, T0) pairs predict clock-to-Q 3.4 ps apart at the independent window's centre. The D-rise curve bends slightly below 1e-14 s, so the linear region each bench finds differs by two offsets (the D-fall edge's T0 agrees to 0.04 %) | within 3 ps of clock-to-Q at the fit window's centre (`figures.TOLERANCES`) | `pytest -s tests/test_xbench_figures.py -k "figures_match and dff_x1"` | 37 |
| independent bench: internal_power | irqsync_dff_x1 | slow | `Q<-CLK internal_power fall @ (4e-10, 1e-13)`: Liberty 12.76 fJ, independent bench 11.89 fJ (error 0.8702 fJ, limit 0.6757 fJ) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 --corners slow` (`reports/xbench/irqsync_dff_x1__slow.md`) | 27 |
| independent bench: internal_power | irqsync_dff_x2 | slow | `Q<-CLK internal_power fall @ (4e-10, 1e-13)`: Liberty 15.65 fJ, independent bench 14.85 fJ (error 0.7963 fJ, limit 0.794 fJ; the flop's x1 misses the same point by more) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_dff_x2 --corners slow` (`reports/xbench/irqsync_dff_x2__slow.md`) | 37 |
| independent bench: min_pulse_width | irqsync_dff_x2 | slow | `CLK min_pulse_width rise @ (5e-11)`: Liberty 156.7 ps, independent bench 186.9 ps (error -30.27 ps, limit 14.35 ps) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_dff_x2 --corners slow` (`reports/xbench/irqsync_dff_x2__slow.md`) | 27 |
| independent bench: min_pulse_width | irqsync_dff_x2 | typ | `CLK min_pulse_width rise @ (5e-11)`: Liberty 101.3 ps, independent bench 120 ps (error -18.63 ps, limit 11 ps) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_dff_x2 --corners typ` (`reports/xbench/irqsync_dff_x2__typ.md`) | 27 |
| independent bench: max_capacitance | irqsync_redge | slow | `P max_capacitance`: Liberty 27.41 fF, independent bench - (no value: BenchError: irqsync_redge P: not at rest around the fall within 3 runs) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_redge --corners slow` (`reports/xbench/irqsync_redge__slow.md`) | 26 |
| independent bench: internal_power | irqsync_redge | slow | `P<-CLK internal_power fall @ (4e-10, 1e-13)`: Liberty 30.86 fJ, independent bench 28.43 fJ (error 2.436 fJ, limit 1.337 fJ) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_redge --corners slow` (`reports/xbench/irqsync_redge__slow.md`) | 26 |
| independent bench: leakage_power | irqsync_reqack_ack | slow | `(cell) leakage_power when ACK&!CLK&!REQ&RESET_B&!VALID`: Liberty 5608 pW, independent bench 5806 pW (error -198.5 pW, limit 117.1 pW); `(cell) leakage_power when ACK&!CLK&REQ&RESET_B&!VALID`: Liberty 5895 pW, independent bench 6085 pW (error -190.3 pW, limit 122.7 pW); `(cell) leakage_power when ACK&CLK&!REQ&RESET_B&!VALID`: Liberty 6163 pW, independent bench 6355 pW (error -192.6 pW, limit 128.1 pW); `(cell) leakage_power when ACK&CLK&REQ&RESET_B&!VALID`: Liberty 6245 pW, independent bench 6436 pW (error -190.3 pW, limit 129.7 pW). Not the stage values: every net of the extraction sits within 0.2 mV in both benches' state, yet the same deck draws 4.628 nA from VDD after the characteriser's set-up sequence and 4.809 nA after the independent bench's (the difference leaves through no source: a history-dependent solution inside the device models, untraced). | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_reqack_ack --corners slow` (`reports/xbench/irqsync_reqack_ack__slow.md`) | 26 |
| independent bench: max_capacitance | irqsync_reqack_ack | slow | `ACK max_capacitance`: Liberty 37.35 fF, independent bench - (no value: TimestepTooSmall: timestep too small); `VALID max_capacitance`: Liberty 27.31 fF, independent bench - (no value: BenchError: irqsync_reqack_ack VALID: not at rest around the fall within 3 runs) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_reqack_ack --corners slow` (`reports/xbench/irqsync_reqack_ack__slow.md`) | 26 |
| independent bench: internal_power | irqsync_reqack_ack | slow | `VALID<-CLK internal_power fall @ (4e-10, 1e-13)`: Liberty 31.26 fJ, independent bench 28.81 fJ (error 2.45 fJ, limit 1.352 fJ) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_reqack_ack --corners slow` (`reports/xbench/irqsync_reqack_ack__slow.md`) | 26 |
| independent bench: min_pulse_width | irqsync_sync2r_x2 | slow | `CLK min_pulse_width rise @ (5e-11)`: Liberty 203.7 ps, independent bench 222.4 ps (error -18.69 ps, limit 16.12 ps); `RESET_B min_pulse_width fall @ (5e-11)`: Liberty 514.1 ps, independent bench 553.7 ps (error -39.61 ps, limit 32.68 ps) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x2 --corners slow` (`reports/xbench/irqsync_sync2r_x2__slow.md`) | 26 |
| independent bench: min_pulse_width | irqsync_sync2r_x2 | typ | `RESET_B min_pulse_width fall @ (5e-11)`: Liberty 299.3 ps, independent bench 321.7 ps (error -22.48 ps, limit 21.09 ps) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x2 --corners typ` (`reports/xbench/irqsync_sync2r_x2__typ.md`) | 26 |
| independent bench: min_pulse_width | irqsync_sync2s_x2 | slow | `CLK min_pulse_width rise @ (5e-11)`: Liberty 203.7 ps, independent bench 222.4 ps (error -18.69 ps, limit 16.12 ps) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_sync2s_x2 --corners slow` (`reports/xbench/irqsync_sync2s_x2__slow.md`) | 26 |
| independent bench: max_capacitance | irqsync_sync3r_x1 | slow | `Q max_capacitance`: Liberty 40.66 fF, independent bench - (no value: TimestepTooSmall: timestep too small) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_sync3r_x1 --corners slow` (`reports/xbench/irqsync_sync3r_x1__slow.md`) | 26 |
| independent bench: leakage_power | irqsync_sync3r_x2 | typ | `(cell) leakage_power when !CLK&D&Q&RESET_B`: Liberty 969 pW, independent bench - (no value: TimestepTooSmall: timestep too small) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_sync3r_x2 --corners typ` (`reports/xbench/irqsync_sync3r_x2__typ.md`) | 26 |
| independent bench: cell_leakage_power | irqsync_sync3r_x2 | typ | `(cell) cell_leakage_power`: Liberty 961.9 pW, independent bench - (no value: TimestepTooSmall: timestep too small) | within `compare.TOLERANCE` | `python -m irqsync.verify.xbench --cells irqsync_sync3r_x2 --corners typ` (`reports/xbench/irqsync_sync3r_x2__typ.md`) | 26 |
| independent bench: internal_power | irqsync_sync2r_x1 | slow | `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)`: Liberty -0.07566 fJ, independent bench 0.1295 fJ (error -0.2052 fJ, limit 0.2052 fJ) | within `compare.TOLERANCE` | `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` (`reports/xbench/irqsync_sync2r_x1__slow.md`) | 27, 39 |
| independent bench: hold_rising | irqsync_sync2r_x1 | slow | `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)`: Liberty -409.4 ps, independent bench -437.1 ps (error 27.71 ps, limit 26.85 ps) | within `compare.TOLERANCE` | `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` (`reports/xbench/irqsync_sync2r_x1__slow.md`) | 39 |
| independent bench: internal_power | irqsync_sync2r_x1 | typ | `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)`: Liberty -0.06283 fJ, independent bench 0.1504 fJ (error -0.2132 fJ, limit 0.206 fJ) | within `compare.TOLERANCE` | `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` (`reports/xbench/irqsync_sync2r_x1__typ.md`) | 27, 39 |
| independent bench: internal_power | irqsync_rstsync3_l | typ | Liberty -0.2744 fJ, independent bench -0.05424 fJ | within 0.2022 fJ | `RST_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (2e-11)`: `make xcheck SEED=turn5-review-e81` | 26 |
| LVS alone of a .SUBCKT line with VDD and VSS swapped | `irqsync_fill_1`, `irqsync_fill_2`, `irqsync_fill_4`, `irqsync_fill_8`, `irqsync_tap` | a copy of the cell's CDL with the two supply ports exchanged in its .SUBCKT line (`tests/planted/cdl_faults.py`) | LVS passes: a cell without devices extracts to no circuit, so no net inside it takes the swapped binding (the harness compares the kit inverters beside it); `tests/test_lvs_limits.py::test_cdl_takes_the_verilog_port_order` fails the copy, by its text | LVS alone fails the copy, as it does for every cell with devices | `python -m pytest tests/test_lvs_limits.py -k deviceless` | 28 |
| CI wall time | the test suite (`.ci/run`) | a clean clone, empty HOME, 2 cores (`taskset -c 0,1`), this machine | 78 min 37 s at a113981 and 74 min 37 s at c7ba1d0, side by side on 2026-12-20 (2332 and 2444 passed), 77 min 11 s at c7ba1d0 alone (1 failed, since mended; the machine ran the same work at about 2.2x the CPU seconds of 2026-12-19, when a113981 took 35 min 32 s); 57 min 10 s at 083d94c, 60 min 18 s at cb6a1a6, 53 min 24 s at e3bf003 | <= 60 min on 2 cores (the aim: near 30) | `reports/ci_time.md` (its command) | 28 |
| Longest single test | `tests/test_signoff.py::test_drc_sheet_part[1]` | the CI run above at c7ba1d0 | 497 s (`test_drc_sheet_part[2]` 458 s, `[0]` 318 s); 226 s in the 2026-12-19 run that wrote `tests/cases/ci/seconds.tsv`; six parts: longest 307 s, eight: 291 s, each adding CPU seconds to the run | <= 5 min a test on 2 cores | `reports/ci_time.md` | 48 |
