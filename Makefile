# ----------------------------------------------------------------------
# Makefile              library, tests and sign-off of tumble
# ----------------------------------------------------------------------

MAGIC    := magic -dnull -noconsole -rcfile tumble.magicrc
CONFIG   := signoff/tumble.toml
SOURCES  := tumble.magicrc tcl/build.tcl $(wildcard tcl/tumble/*.tcl)
LOGS     := build/log

.PHONY: all cells extracted views test ci pending clean

all: cells extracted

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

# Copy the built abstracts over the committed ones
views: cells
	cp build/cells/*.lef lef/

# Own tests
test: cells extracted
	tclsh tests/all.tcl

# Tests, library and sign-off, each stage timed
STAGES := $(LOGS)/stages

ci:
	@mkdir -p $(LOGS) && rm -f $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory all && \
	    echo "cells, LEF and extraction $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); $(MAKE) --no-print-directory test && \
	    echo "own tests $$(( $$(date +%s) - start )) s" >> $(STAGES)
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	    echo "signoff run $$(( $$(date +%s) - start )) s" >> $(STAGES); \
	    $(MAKE) --no-print-directory pending; \
	    echo "Stage times on $$(nproc) cores:"; sed 's/^/  /' $(STAGES); \
	    exit $$status

pending:
	@echo "Pending (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' | sed 's/^/  /'

clean:
	rm -rf build
