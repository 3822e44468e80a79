# ----------------------------------------------------------------------
# Makefile              library, tests and sign-off of tumble
# ----------------------------------------------------------------------

MAGIC    := magic -dnull -noconsole -rcfile tumble.magicrc
CONFIG   := signoff/tumble.toml
SOURCES  := tumble.magicrc tcl/build.tcl \
            $(filter-out %/views.tcl %/block.tcl,$(wildcard tcl/tumble/*.tcl))
CHAR     := tcl/views.tcl $(wildcard char/*.tcl)
LOGS     := build/log

.PHONY: all cells extracted views area pins copy-views test block seu ci release pending clean

all: cells extracted views area

# Cells and their views
cells: build/cells/.built

build/cells/.built: $(SOURCES)
	@mkdir -p $(LOGS) build/cells
	$(MAGIC) tcl/build.tcl > $(LOGS)/cells.log 2>&1 || { tail -20 $(LOGS)/cells.log; exit 1; }
	@grep '^build: ' $(LOGS)/cells.log
	@touch $@

# Extracted netlists, matched to the schematics
extracted: build/extracted/.built

build/extracted/.built: build/cells/.built $(CONFIG)
	signoff extract $(CONFIG)
	@touch $@

# Characterisation, Liberty, Verilog and datasheet pages
views: build/lib/.built

# Progress goes to the terminal as well as the log
build/lib/.built: build/extracted/.built $(CHAR) signoff/tumble.limits.toml
	@mkdir -p $(LOGS)
	@rm -f $(LOGS)/views.status
	{ tclsh tcl/views.tcl 2>&1 || echo $$? > $(LOGS)/views.status; } | tee $(LOGS)/views.log | grep --line-buffered '^char: '
	@test ! -e $(LOGS)/views.status || { tail -20 $(LOGS)/views.log; exit 1; }
	@touch $@

# Area against the kit's constructions
area: cells
	tclsh char/area.tcl

# Router pin access against the kit's cells
pins: cells
	tclsh flow/pin_report.tcl

# Copy the built views over the committed ones
copy-views: views
	cp build/cells/*.lef lef/
	cp build/lib/tumble_tt.lib build/lib/tumble_ss.lib lib/
	cp build/verilog/*.v verilog/

# Own tests
test: cells extracted views
	tclsh tests/all.tcl

# Placed and routed block of every row cell, synthesised through
# flow/tumble.mk
BLOCK  := build/block
ROUTED := $(BLOCK)/results/ihp-sg13g2/tumble_block/base

block: views
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK)
	tclsh tcl/block.tcl
	$(MAKE) -C $(BLOCK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	    > $(BLOCK)/flow.log 2>&1 || { tail -30 $(BLOCK)/flow.log; exit 1; }
	@awk '/^Log +Elapsed/ {table = ""} /^Log +Elapsed/,/^Total/ {table = table "  " $$0 "\n"} \
	    END {printf "block: flow steps\n%s", table}' $(BLOCK)/flow.log
	cp $(ROUTED)/6_final.odb $(ROUTED)/6_final.gds $(BLOCK)/
	tclsh flow/compare_cells.tcl $(ROUTED)/1_2_yosys.v $(ROUTED)/6_final.v

# Tests, library and sign-off, each stage timed
STAGES := $(LOGS)/stages

ci:
	@mkdir -p $(LOGS) && rm -f $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory cells extracted && \
	    echo "cells, LEF and extraction $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory views && \
	    echo "characterisation, tt and ss $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory area && \
	    echo "area report $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory test && \
	    echo "own tests $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory pins && \
	    echo "pin access $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory block && \
	    echo "block $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	    echo "signoff run $$(( $$(date +%s) - start )) s" >> $(STAGES); \
	    $(MAKE) --no-print-directory pending; \
	    echo "Stage times on $$(nproc) cores:"; sed 's/^/  /' $(STAGES); \
	    exit $$status

# Everything CI runs, then what does not fit in it: the critical charge
# study, the joined-copy cases against the injection bench, pin access at
# all eight row phases, and the release bars with every node struck at the
# CLK edges, which fail while signoff/pending holds a row
release: ci
	$(MAKE) --no-print-directory seu
	tclsh benches/joins.tcl -edges all
	tclsh flow/pin_report.tcl -phases 8
	signoff run $(CONFIG) --release -D edges=all

# Critical charge and storage node spacing of the flip-flops, into doc/
seu: extracted
	tclsh benches/seu.tcl

pending:
	@echo "Pending (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' | sed 's/^/  /'

clean:
	rm -rf build
