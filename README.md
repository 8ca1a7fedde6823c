# irqsync-macro

Metastability-hardened synchroniser cells for the IHP SG13G2 open PDK (3.78 um rows, 0.48 um site),
and (coming) a tiler that builds a synchroniser bank of 1..64 channels from them.

## Set-up (a fresh machine of kind `chip`, with `$PDK_ROOT/ihp-sg13g2`)

```sh
make          # main job: creates .venv, installs the pinned packages, builds every cell into build/gds, writes the kit reports
make test     # the tests: grid checker, rule reader, kit DRC / LVS / XOR sign-off and the fault tests
```

`.ci/run` calls `make test`.

Other targets: `make cells`, `make drc`, `make lvs`, `make xor`, `make grid`, `make reports`, `make clean`.

## Where things are

| folder | what |
|---|---|
| `irqsync/kit/` | kit rules read from the kit's own files (`rules.py`), kit cell geometry measured from its GDS/LEF (`facts.py`), Metal2 pitch derived from the rules (`m2pitch.py`) |
| `irqsync/layout/` | the 3.78 um row canvas on `klayout.db`: rails, wells, pSD, ties, diffusion columns, gates, contacts, Metal1 |
| `irqsync/cells/` | cell generators, one module per family (`physical.py`: tap, tie, fill; `flop.py`: flops and synchronisers) |
| `irqsync/verify/` | grid checker, kit DRC sheet, kit LVS, XOR against every kit cell, damage helpers for fault tests |
| `irqsync/char/` | ngspice benches (clock-to-Q, tau) |
| `cells/<name>/` | each cell's hand-written CDL schematic (and, later, its LEF, Liberty, Verilog, datasheet) |
| `reports/` | short committed reports: `kit_facts.md`, `m2_pitch.md` |
| `tests/` | pytest; `tests/cases/` holds inputs we write, `tests/fixtures/` files copied from elsewhere at test time |

## Packages and what each does

| package | role |
|---|---|
| `klayout` (PyPI, `klayout.db`) | draws every cell (the 3.78 um canvas), reads the kit GDS for kit facts and the XOR |
| `PDKMaster` + `c4m-pdk-ihpsg13g2` | a second, independent source of the SG13G2 rule values: a test checks every value we could take from it equals the kit JSON's |
| `c4m-flexcell` | installed and evaluated, not used for layout: its SG13G2 canvas is 5.31 um tall and cannot reach 3.78 um (`../shared/recipes.md` section 6), so `irqsync/layout/canvas.py` on `klayout.db` stands in for it |
| `numpy`, `scipy`, `matplotlib` | characterisation fits (tau) and plots |
| `pytest`, `pytest-xdist` | the test runner, parallel across cores |

The kit's own tools are used where they lie: KLayout DRC/LVS decks (`run_drc.py`, `run_lvs.py`, run with
`$PYTHON_EXE`), ngspice with the kit's models, Magic/netgen. No kit file is copied into the repository;
no rule value, layer number or pitch is typed into the code (see `irqsync/kit/rules.py`).

## Cells so far

| cell | what | notes |
|---|---|---|
| `irqsync_dff_x1` | high-gain rising-edge D flop | unclocked cross-coupled master pair written differentially by two transmission gates; 24 devices, 22 sites (10.56 um); uses a few Metal2 jumpers inside the cell (cn/cp clock lines and two crossings), declared as Metal2 OBS in its LEF |
| `irqsync_tap` | well and substrate tie, 2 sites | every cell also carries the kit's tie strips under its rails, so taps are for row ends |
| `irqsync_tiehi`, `irqsync_tielo` | tie cells | a diode-connected device biases the output device's gate |
| `irqsync_fill_1/2/4/8` | fill | keep rails, NWell and pSD continuous |

Sign-off (`make test`, or per step `make grid drc lvs xor`): the grid checker, the kit's `run_drc.py
--no_density` on one sheet holding every cell between taps plus an abutment array with kit cells in
both orders and mirrored rows, the kit's KLayout LVS (`--run_mode=deep`) against each hand-written CDL,
and the XOR of Activ/GatPoly/Metal1 against every kit cell.

Schematic bench of the flop (`python -m irqsync.char.schematic_tau cells/irqsync_dff_x1/irqsync_dff_x1.cdl irqsync_dff_x1 --corner typ`,
and the same on `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice sg13g2_dfrbp_1`), see the issue notes for numbers; extracted-netlist figures come with characterisation.
