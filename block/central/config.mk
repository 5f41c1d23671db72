# ORFS design of the central block: the phase controller driving a chain of TDPL gates, a
# C-element and kit cells. PIVOTRAIL is the repository root, given by the top Makefile.

export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(PIVOTRAIL)/block/central/central.v
export SDC_FILE = $(PIVOTRAIL)/block/central/central.sdc

# our cells, as built from this tree
PVR_CELLS = pvr_tdpl_and2_1 pvr_tdpl_xor2_1 pvr_cel2_1 pvr_phase3_1
export ADDITIONAL_LEFS = $(PIVOTRAIL)/build/lef/pvr_site_dh.lef $(foreach cell,$(PVR_CELLS),$(PIVOTRAIL)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(PVR_CELLS),$(PIVOTRAIL)/build/gds/$(cell).gds)
# the platform reads extra Liberty only from these two, and the slow one only when CORNERS is set
export ADDITIONAL_TYP_LIBS = $(PIVOTRAIL)/build/lib/pivotrail_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PIVOTRAIL)/build/lib/pivotrail_ss_1p08V_125C.lib
export CORNERS = typ slow
export ADDITIONAL_SITES = pvr_site_dh

# tracks of the double-height template, a PDN with straps across the rows, and placement
# blockages under the straps' via stacks
export MAKE_TRACKS = $(PIVOTRAIL)/block/common/tracks.tcl
export PDN_TCL = $(PIVOTRAIL)/block/central/pdn.tcl
export POST_PDN_TCL = $(PIVOTRAIL)/block/common/strap_blockages.tcl

# the core origin sits on the Metal2 x pitch (0.48) and on a kit row (3.78)
export DIE_AREA = 0 0 58.56 45.36
export CORE_AREA = 4.80 3.78 53.76 41.58
export PLACE_DENSITY = 0.35

export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
