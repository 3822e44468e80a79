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

export VERILOG_FILES        = $(TUMBLE_BLOCK)/tumble_block.v
export SDC_FILE             = $(TUMBLE_ROOT)/flow/block/block.sdc

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

# Registers map onto the TMR flip-flops, as tumble::block expects
TUMBLE_MAP = tumble_tdff_1 tumble_tdfr_1
include $(TUMBLE_ROOT)/flow/tumble.mk

# ----------------------------------------------------------------------
# Floorplan, placement and routing
# ----------------------------------------------------------------------

export CORE_UTILIZATION     = 20

export OR_SEED              = 1
export NUM_CORES           := $(shell nproc)

# yosys-abc hangs under a long TMPDIR
export TMPDIR               = /tmp
