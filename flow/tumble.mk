# ----------------------------------------------------------------------
# tumble.mk             tumble cells in an OpenROAD flow design
# ----------------------------------------------------------------------

ifeq ($(origin TUMBLE_ROOT),undefined)
  TUMBLE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
TUMBLE_VIEWS ?= $(TUMBLE_ROOT)/build

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

TUMBLE_LEFS  := $(sort $(wildcard $(TUMBLE_VIEWS)/cells/tumble_*.lef))
TUMBLE_CELLS := $(basename $(notdir $(TUMBLE_LEFS)))

ifeq ($(TUMBLE_CELLS),)
  $(error tumble.mk: no cell views under $(TUMBLE_VIEWS)/cells; run make in $(TUMBLE_ROOT) first)
endif
ifeq ($(wildcard $(TUMBLE_VIEWS)/lib/tumble_tt.lib),)
  $(error tumble.mk: no Liberty $(TUMBLE_VIEWS)/lib/tumble_tt.lib; run make in $(TUMBLE_ROOT) first)
endif

# The platform reads ADDITIONAL_TYP_LIBS, not ADDITIONAL_LIBS. The slow
# and fast Liberty files exist only after make corners.
export ADDITIONAL_LEFS      += $(TUMBLE_LEFS)
export ADDITIONAL_GDS       += $(sort $(wildcard $(TUMBLE_VIEWS)/cells/tumble_*.gds))
export ADDITIONAL_LIBS      += $(TUMBLE_VIEWS)/lib/tumble_tt.lib
export ADDITIONAL_TYP_LIBS  += $(TUMBLE_VIEWS)/lib/tumble_tt.lib
export ADDITIONAL_SLOW_LIBS += $(wildcard $(TUMBLE_VIEWS)/lib/tumble_slow_1p08V_125C.lib)
export ADDITIONAL_FAST_LIBS += $(wildcard $(TUMBLE_VIEWS)/lib/tumble_fast_1p32V_m40C.lib)

# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

# Synthesis and repair take no tumble cell of their own accord: the kit
# has no flip-flop without reset, so tumble_tdff_1 would be the only
# match of a plain register, and a filter looks like a buffer. TUMBLE_MAP
# names the tumble flip-flops that mapping may use, and the kit
# flip-flops that each replaces leave the mapping in its place. A plain
# register needs none to leave, because dfflibmap takes the exact match
# before a reset flip-flop with its reset tied.
TUMBLE_MAP ?=

TUMBLE_REPLACES_tumble_tdff_1 :=
TUMBLE_REPLACES_tumble_tdfr_1 := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

$(foreach cell,$(TUMBLE_MAP),$(if $(filter $(cell),$(TUMBLE_CELLS)),,\
  $(error tumble.mk: TUMBLE_MAP names $(cell), which is no cell of $(TUMBLE_VIEWS)/cells)))
$(foreach cell,$(TUMBLE_MAP),$(if $(filter undefined,$(origin TUMBLE_REPLACES_$(cell))),\
  $(error tumble.mk: TUMBLE_MAP names $(cell), which is no flip-flop that mapping can use)))

export DONT_USE_CELLS += $(filter-out $(TUMBLE_MAP),$(TUMBLE_CELLS)) \
                         $(foreach cell,$(TUMBLE_MAP),$(TUMBLE_REPLACES_$(cell)))

# ----------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------

# dont_touch is set as the synthesised netlist is loaded, before the
# floorplan's tie repair and timing repair. Where footprint matching is
# off, that repair resizes a filter on a failing path into a buffer. The same hook first gives every tie-driven input of a
# tumble cell a tie cell of its own. The clock tree must reach the
# flip-flops, so it is built with their dont_touch lifted and without the
# repair of that step, and dont_touch is set again after it.
TUMBLE_HOOKS := POST_SYNTH_TCL PRE_CTS_TCL POST_CTS_TCL
$(foreach hook,$(TUMBLE_HOOKS),$(if $(filter-out $(TUMBLE_ROOT)/flow/%,$($(hook))),\
  $(error tumble.mk: $(hook) is set already; source the tumble hook from it instead)))

export POST_SYNTH_TCL         = $(TUMBLE_ROOT)/flow/dont_touch.tcl
export PRE_CTS_TCL            = $(TUMBLE_ROOT)/flow/clock_release.tcl
export POST_CTS_TCL           = $(TUMBLE_ROOT)/flow/clock_restore.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Decap cells break M1.b beside kit logic, so rows take fill cells alone
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
