# ----------------------------------------------------------------------
# config.mk             OpenROAD flow of the routed block
# ----------------------------------------------------------------------

TUMBLE_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
TUMBLE_BLOCK := $(TUMBLE_ROOT)/build/block

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

export DESIGN_NAME          = tumble_block
export PLATFORM             = ihp-sg13g2
export WORK_HOME            = $(TUMBLE_BLOCK)

# The netlist is already mapped, so synthesis is skipped and every
# instance reaches the floorplan as tumble::block wrote it.
export VERILOG_FILES        = $(TUMBLE_BLOCK)/tumble_block.v
export SYNTH_NETLIST_FILES  = $(VERILOG_FILES)
export SDC_FILE             = $(TUMBLE_ROOT)/flow/block/block.sdc

# ----------------------------------------------------------------------
# Library views
# ----------------------------------------------------------------------

# The platform reads ADDITIONAL_TYP_LIBS, not ADDITIONAL_LIBS.
export ADDITIONAL_LEFS      = $(sort $(wildcard $(TUMBLE_ROOT)/build/cells/*.lef))
export ADDITIONAL_GDS       = $(sort $(wildcard $(TUMBLE_ROOT)/build/cells/*.gds))
export ADDITIONAL_LIBS      = $(TUMBLE_ROOT)/build/lib/tumble_tt.lib
export ADDITIONAL_TYP_LIBS  = $(ADDITIONAL_LIBS)

# ----------------------------------------------------------------------
# Floorplan, placement and routing
# ----------------------------------------------------------------------

# The platform's TopMetal straps need a core over 54 um wide, which a
# small block reaches only at a low utilization.
export CORE_UTILIZATION     = 10
export PLACE_DENSITY        = 0.60

export MAKE_TRACKS          = $(TUMBLE_ROOT)/flow/block/tracks.tcl
export FASTROUTE_TCL        = $(TUMBLE_ROOT)/flow/block/fastroute.tcl

# Liberty's fanout limit of 8 holds in the clock tree too.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

# Hardened cells are dont_touch before the floorplan's buffer removal,
# the first repair step of the flow. The clock tree must reach the
# library's flip-flops, so it is built with their dont_touch lifted and
# without the repair of that step, and dont_touch is set again after it.
export POST_SYNTH_TCL         = $(TUMBLE_ROOT)/flow/dont_touch.tcl
export PRE_CTS_TCL            = $(TUMBLE_ROOT)/flow/clock_release.tcl
export POST_CTS_TCL           = $(TUMBLE_ROOT)/flow/dont_touch.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Decap cells break M1.b, so the rows are filled with filler cells alone.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED              = 1
export NUM_CORES           := $(shell nproc)

# yosys-abc hangs under a long TMPDIR, should a netlist ever need synthesis.
export TMPDIR               = /tmp
