# ORFS configuration of the irqsync block. BLOCK_BUILD (build/block) holds the generated
# Verilog and cells.mk: the per-cell LEF/Liberty/GDS lists and DONT_USE_CELLS of our cells.
BLOCK_SRC := $(dir $(lastword $(MAKEFILE_LIST)))
export DESIGN_NAME   = irqsync_block
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(BLOCK_BUILD)/irqsync_block.v
export SDC_FILE      = $(BLOCK_SRC)constraint.sdc
include $(BLOCK_BUILD)/cells.mk

# core of 100 um, 20 um inside the die so the platform's power ring fits (recipes section 4)
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
# few cells on a 100 um core: high target density packs them together, so global placement
# converges quickly and kit cells end up abutting ours in the rows
export PLACE_DENSITY = 0.60
# our own PDN (pdn.tcl says why): rails fed from the core ring, no TopMetal stripes over the cells
export PDN_TCL = $(BLOCK_SRC)pdn.tcl
# routing tracks on the tech LEF's pitches, not the platform's swapped ones (make_tracks.tcl says why)
export MAKE_TRACKS = $(BLOCK_SRC)make_tracks.tcl
# the bank: fixed in the middle of the core (macro_place.tcl); no standard cell within the halo
export MACRO_PLACEMENT_TCL = $(BLOCK_SRC)macro_place.tcl
# double-height cells: onto R0 rows, fixed, before detailed placement (dh_place.tcl)
export PRE_DETAIL_PLACE_TCL = $(BLOCK_SRC)dh_place.tcl
export MACRO_PLACE_HALO = 5 5
# kit fill only (recipes section 4): our fill cells are instantiated in the RTL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 0
# run time: no timing- or routability-driven placement passes on this tiny block
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 100
# OpenMP threads spinning while they wait made global placement of these ~50 instances take 60-90 s
# on 8 threads against 0.03 s on one; passive waiting brings it to 0.14 s (measured here)
export OMP_WAIT_POLICY = passive
