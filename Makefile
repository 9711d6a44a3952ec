# Mutrim build
#
#   make setup                    installs the Debian packages the build and tests need, if missing
#   make layout CELL=mu_exor2_1   build/cells, build/mag and build/lef for one cell, checked in the DRC frame
#   make build                    every cell of cells/*.mag into build/ only
#   make extract                  after make build: build/extracted, the netlists the benches run on
#   make disturb                  after make extract: the held-input disturbance, reports/disturbance.md
#   make views CELL=mu_exor2_1    after make extract and make disturb: build/views/CELL, by bin/mutrim views
#   make views-all                make views for every cell, then the merged Liberty in build/lib
#   make lib                      build, extract, disturb and views-all, then the views copied to lib/
#   make lib-copy                 after make views-all: the views copied to lib/
#   make fifo4                    after make build and make views-all: fifo4 placed and routed into build/fifo4
#   make fifo4-delays             the matched-delay run of fifo4 on the routed block, build/fifo4/delays.md (MODE=check: the lines as routed)
#   make fifo4-clear              the master clear run of fifo4 on the routed block, build/fifo4/clear.md
#   make test                     the project's own tests
#   make fifo4-setup              build/venv with the pinned Python packages of fifo4/requirements.txt
#   make fifo4-test               fifo4's reference tests, its SDF at tt and ss and the cocotb handshake test at each
#   make signoff                  signoff run signoff/mutrim.toml, whole
#   make ci                       every stage that CI runs, timed (JOBS=N: ngspice runs at once)
#
# JOBS=N gives make views -jobs N, and runs N cells side by side in make views-all and make lib,
# each with -jobs N.

SHELL := bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:
MAKEFLAGS += --no-print-directory

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.mag))))
VIEWS_ORDER = $(filter $(CELLS),$(basename $(notdir $(shell ls -S build/extracted/*.spice 2>/dev/null)))) \
    $(filter-out $(basename $(notdir $(wildcard build/extracted/*.spice))),$(CELLS))
CI_TOOLS := magic ngspice netgen klayout signoff tclsh openroad sta iverilog vvp stdbuf python3
SIGNOFF_RUN = signoff run signoff/mutrim.toml
# make ci JOBS=4 runs at most 4 ngspice runs at once; the default is one a processor
BENCH_JOBS = $(if $(JOBS),-jobs $(JOBS))

# mu_gdimux2_1 has levels of its own, so its Liberty is a library apart
GDI_CELLS := mu_gdimux2_1
ROW_CELLS := $(filter-out $(GDI_CELLS),$(CELLS))

.PHONY: setup layout build views views-all lib lib-copy fifo4 extract disturb fifo4-delays fifo4-clear test signoff ci FORCE

# Install missing Debian packages
#
# tcltest ships with Tcl itself (Debian's tcl), not with tcllib. The tests apply
# their planted faults to copies with patch. Magic, ngspice,
# Netgen, KLayout, signoff and the kit come with the machine; make ci's tools
# stage fails naming any that is missing.
setup:
	@missing=(); \
	command -v tclsh >/dev/null || missing+=(tcl); \
	command -v patch >/dev/null || missing+=(patch); \
	if [ $${#missing[@]} -gt 0 ]; then \
	    echo "setup: installing Debian packages: $${missing[*]}"; \
	    apt-get update; \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y "$${missing[@]}"; \
	else \
	    echo "setup: Debian packages present: make, tcl, patch"; \
	fi; \
	if ! echo 'package require tcltest' | tclsh >/dev/null 2>&1; then \
	    echo "setup: tclsh cannot load tcltest, which the tests need" >&2; exit 1; \
	fi

# Build one cell
#
# Magic exits 0 even after a Tcl error, so the outcome is read from the
# status file that tcl/layout.tcl writes, and a missing file is a failure.
# The build ends with Mutrim's DRC frame, which runs KLayout beside Magic
# and keeps its files in build/frame/CELL.
layout:
	@if [ -z "$(CELL)" ]; then echo "make layout: name the cell, as in make layout CELL=mu_exor2_1" >&2; exit 1; fi
	@if [ ! -f cells/$(CELL).mag ]; then echo "no cell $(CELL): cells/$(CELL).mag is missing" >&2; exit 1; fi
	@if [ ! -f cells/$(CELL).spice ]; then echo "no cell $(CELL): cells/$(CELL).spice is missing" >&2; exit 1; fi
	@if [ ! -f "$(MAGIC_RC)" ]; then echo "make layout: no Magic rc file for sky130A at $(MAGIC_RC) (is PDK_ROOT set?)" >&2; exit 1; fi
	@tclsh tcl/schematic.tcl $(CELL)
	@mkdir -p build/log
	@rm -f build/log/$(CELL).layout.status
	@MUTRIM_CELL=$(CELL) $(MAGIC) tcl/layout.tcl </dev/null >build/log/$(CELL).layout.log 2>&1
	@status=build/log/$(CELL).layout.status; \
	if [ ! -s $$status ]; then \
	    echo "layout $(CELL): Magic stopped before tcl/layout.tcl finished; its output is in build/log/$(CELL).layout.log" >&2; \
	    exit 1; \
	fi; \
	cat $$status; \
	if [ "$$(tail -n 1 $$status)" != "layout $(CELL): ok" ]; then \
	    echo "layout $(CELL): failed; Magic's output is in build/log/$(CELL).layout.log" >&2; \
	    exit 1; \
	fi

# Build every cell into build/ only
#
# CI builds this way, so that signoff's rebuilt check compares the committed
# lib/ with what was just built rather than with a fresh copy of it.
build:
	@if [ -z "$(CELLS)" ]; then echo "make build: cells/ holds no .mag" >&2; exit 1; fi
	@for cell in $(CELLS); do $(MAKE) layout CELL=$$cell; done
	@echo "build: $(words $(CELLS)) cells: $(CELLS)"

# Write one cell's views
#
# bin/mutrim runs Magic and fails unless tcl/mutrim.tcl's status file ends
# with the ok line. CORNERS=tt_025C_1v80,... and JOBS=N pass -corners and
# -jobs.
views:
	@if [ -z "$(CELL)" ]; then echo "make views: name the cell, as in make views CELL=mu_exor2_1, or run make views-all" >&2; exit 1; fi
	@bin/mutrim views $(CELL) $(if $(CORNERS),-corners $(CORNERS)) $(if $(JOBS),-jobs $(JOBS))

# Write every cell's views and merge the Liberty
#
# JOBS=N runs N cells side by side, each with one ngspice run at a time.
# The cells start largest extracted netlist first, so that the longest
# session does not start last. The row cells merge into
# build/lib/mutrim__CORNER.lib and the GDI cells into
# build/lib/mutrim_gdi__CORNER.lib, at the five locked corners.
views-all:
	@if [ -z "$(CELLS)" ]; then echo "make views-all: cells/ holds no .mag" >&2; exit 1; fi
	@$(MAKE) $(if $(JOBS),-j$(JOBS)) $(VIEWS_ORDER:%=views-cell-%)
	@rm -rf build/lib
	@tclsh tcl/merge.tcl mutrim $(ROW_CELLS)
	@tclsh tcl/merge.tcl mutrim_gdi $(GDI_CELLS)

$(CELLS:%=views-cell-%): views-cell-%: FORCE
	@bin/mutrim views $* $(if $(JOBS),-jobs $(JOBS))

# Build the library
#
# Builds and extracts every cell, writes the views and copies them to lib/:
# LEF, CDL and Verilog a cell, and the merged Liberty a corner.
lib: setup
	@if [ -z "$(CELLS)" ]; then echo "make lib: cells/ holds no .mag" >&2; exit 1; fi
	@$(MAKE) build
	@$(MAKE) extract
	@$(MAKE) disturb
	@$(MAKE) views-all
	@$(MAKE) lib-copy

# Copy the built views to lib/
lib-copy:
	@mkdir -p lib/lef lib/cdl lib/verilog doc/datasheets
	@for cell in $(CELLS); do \
	    cp build/lef/$$cell.lef lib/lef/$$cell.lef; \
	    cp build/views/$$cell/$$cell.cdl lib/cdl/$$cell.cdl; \
	    cp build/views/$$cell/$$cell.v lib/verilog/$$cell.v; \
	    cp build/views/$$cell/$$cell.md doc/datasheets/$$cell.md; \
	    echo "lib $$cell: wrote lib/lef/$$cell.lef, lib/cdl/$$cell.cdl, lib/verilog/$$cell.v and doc/datasheets/$$cell.md"; \
	done
	@for path in build/lib/*.lib; do cp $$path lib/; echo "lib: wrote lib/$$(basename $$path)"; done
	@echo "lib: $(words $(CELLS)) cells: $(CELLS)"

FORCE:

# Place and route fifo4
#
# ORFS runs on the netlist as written, in build/fifo4/flow, with the Mutrim cells'
# LEF and GDS from make build and their tt Liberty from make views-all. The routed
# database, GDS, DEF, SPEF and netlist are copied to build/fifo4 for signoff's routed
# check and the fifo4 benches, and a picture of the block goes beside them.
FIFO4_RESULTS = build/fifo4/flow/results/sky130hd/fifo4/base
FIFO4_REPORT = build/fifo4/flow/logs/sky130hd/fifo4/base/6_report.json
fifo4:
	@if [ -z "$$FLOW_HOME" ] || [ ! -f "$$FLOW_HOME/Makefile" ]; then echo "make fifo4: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder" >&2; exit 1; fi
	@tclsh fifo4/block.tcl inputs fifo4/fifo4.v
	@rm -rf build/fifo4
	@mkdir -p build/fifo4
	@echo "fifo4: place and route with ORFS in build/fifo4/flow, log in build/fifo4/flow.log"
	@if ! $(MAKE) -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(CURDIR)/fifo4/config.mk \
	        WORK_HOME=$(CURDIR)/build/fifo4/flow MUTRIM_ROOT=$(CURDIR) NUM_CORES=$$(nproc) \
	        >build/fifo4/flow.log 2>&1; then \
	    tail -n 20 build/fifo4/flow.log >&2; \
	    echo "make fifo4: the flow failed; its log is build/fifo4/flow.log" >&2; exit 1; \
	fi
	@for suffix in odb gds def spef v; do cp $(FIFO4_RESULTS)/6_final.$$suffix build/fifo4/6_final.$$suffix; done
	@echo "fifo4: wrote build/fifo4/6_final.odb, .gds, .def, .spef and .v"
	@tclsh fifo4/block.tcl kept fifo4/fifo4.v build/fifo4/6_final.v
	@tclsh fifo4/block.tcl summary $(FIFO4_REPORT) | tee build/fifo4/summary.txt
	@"$$PYTHON_EXE" scripts/layout_picture.py build/fifo4/6_final.gds fifo4 build/fifo4/fifo4.png 1200

# Extract every built cell
#
# signoff writes build/extracted/CELL.spice from build/mag, flat, with the
# schematic's ports. The cell bench and the long-hold check run on these.
extract:
	signoff extract signoff/mutrim.toml

# Measure the held-input disturbance
#
# Every input of every cell, driven by the kit's inv_1 and held while another
# switches, at tt_025C_1v80 and ss_100C_1v60 on the extracted netlists. The
# datasheets read the figures it writes to build/disturb.
disturb:
	tclsh benches/disturb/run.tcl $(BENCH_JOBS)

# Run fifo4's matched-delay run
#
# Writes the routed block's netlist from build/fifo4/6_final.odb and its SPEF,
# then chooses and checks the delay cells at the five locked corners.
fifo4-delays:
	tclsh benches/fifo4/netlist.tcl
	tclsh benches/fifo4/delays.tcl $(if $(MODE),-mode $(MODE)) $(BENCH_JOBS)

# Run fifo4's master clear
fifo4-clear:
	tclsh benches/fifo4/netlist.tcl
	tclsh benches/fifo4/clear.tcl $(BENCH_JOBS)

# Run the project's own tests
test:
	@tclsh tests/all.tcl

# Install the fifo4 test packages
#
# build/venv is made again whenever fifo4/requirements.txt differs from the copy kept in
# it. pip keeps no cache and skips its version check, so that an empty HOME serves.
.PHONY: fifo4-setup fifo4-test
fifo4-setup:
	@if [ -x build/venv/bin/python ] && cmp -s fifo4/requirements.txt build/venv/fifo4-requirements.txt; then \
	    echo "fifo4-setup: build/venv has the packages of fifo4/requirements.txt"; \
	else \
	    echo "fifo4-setup: making build/venv with the packages of fifo4/requirements.txt"; \
	    rm -rf build/venv; \
	    python3 -m venv build/venv; \
	    PIP_DISABLE_PIP_VERSION_CHECK=1 build/venv/bin/pip install --no-cache-dir --quiet -r fifo4/requirements.txt; \
	    PIP_DISABLE_PIP_VERSION_CHECK=1 build/venv/bin/pip check; \
	    cp fifo4/requirements.txt build/venv/fifo4-requirements.txt; \
	fi; \
	build/venv/bin/python -c 'import cocotb, pytest; print("fifo4-setup: cocotb", cocotb.__version__, "and pytest", pytest.__version__)'

# Test fifo4
#
# Needs the routed netlist and SPEF in build/fifo4. Writes the SDF at each corner of
# FIFO4_CORNERS, then runs the handshake test with each; every step fails the target.
FIFO4_CORNERS := tt_025C_1v80 ss_100C_1v60
fifo4-test:
	@for path in build/fifo4/6_final.v build/fifo4/6_final.spef; do \
	    if [ ! -f $$path ]; then echo "fifo4-test: missing $$path, the routed fifo4" >&2; exit 1; fi; \
	done
	@$(MAKE) fifo4-setup
	@echo "fifo4-test: reference FIFO and annotation tests"
	@build/venv/bin/python -m pytest -p no:cacheprovider -q tests/test_reference.py tests/test_annotation.py
	@for corner in $(FIFO4_CORNERS); do \
	    echo "fifo4-test: SDF at $$corner"; \
	    FIFO4_CORNER=$$corner sta -no_init -no_splash -exit fifo4/sdf.tcl; \
	done
	@for corner in $(FIFO4_CORNERS); do \
	    echo "fifo4-test: handshake at $$corner"; \
	    build/venv/bin/python fifo4/run_handshake.py $$corner; \
	done
	@echo "fifo4-test: passed at $(FIFO4_CORNERS)"

# Run the whole sign-off
#
# make turns any failing status into its own 2; make ci runs the command
# itself so that its summary shows signoff's own exit status.
signoff:
	$(SIGNOFF_RUN)

# Run the timed CI stages
#
# The stages run in one shell so that the summary can list them all; the
# first failing stage stops the run and is named.
ci:
	@names=(); seconds=(); results=(); \
	summary() { \
	    echo; echo "CI stages"; \
	    printf '%-10s %8s  %s\n' stage seconds result; \
	    for i in "$${!names[@]}"; do printf '%-10s %8s  %s\n' "$${names[$$i]}" "$${seconds[$$i]}" "$${results[$$i]}"; done; \
	}; \
	stage() { \
	    local name=$$1; shift; \
	    echo; echo "=== stage $$name: $$*"; \
	    local start=$$(date +%s%N) status=0; \
	    "$$@" || status=$$?; \
	    local elapsed=$$(( ($$(date +%s%N) - start + 500000000) / 1000000000 )); \
	    echo "stage $$name: $$elapsed s"; \
	    names+=("$$name"); seconds+=("$$elapsed"); \
	    if [ $$status -ne 0 ]; then \
	        results+=("failed (exit $$status)"); summary; \
	        echo "make ci: stage $$name failed" >&2; exit $$status; \
	    fi; \
	    results+=(passed); \
	}; \
	tools() { \
	    local tool missing=0; \
	    for tool in $(CI_TOOLS); do \
	        if command -v $$tool >/dev/null; then echo "tool $$tool: $$(command -v $$tool)"; \
	        else echo "tool $$tool: missing" >&2; missing=1; fi; \
	    done; \
	    if [ -f "$(MAGIC_RC)" ]; then echo "kit sky130A: $(MAGIC_RC)"; \
	    else echo "kit sky130A: missing, no $(MAGIC_RC) (is PDK_ROOT set?)" >&2; missing=1; fi; \
	    if [ -n "$$FLOW_HOME" ] && [ -f "$$FLOW_HOME/Makefile" ]; then echo "ORFS flow: $$FLOW_HOME"; \
	    else echo "ORFS flow: missing, FLOW_HOME does not name OpenROAD-flow-scripts' flow folder" >&2; missing=1; fi; \
	    if [ -n "$$PYTHON_EXE" ] && "$$PYTHON_EXE" -c 'import klayout.lay' 2>/dev/null; then \
	        echo "python with klayout: $$PYTHON_EXE"; \
	    else echo "python with klayout: missing, PYTHON_EXE does not name a Python with the klayout module" >&2; missing=1; fi; \
	    return $$missing; \
	}; \
	pending() { echo "Open items (signoff/pending)"; cat signoff/pending; }; \
	stage setup $(MAKE) setup; \
	stage tools tools; \
	stage build $(MAKE) build; \
	stage extract $(MAKE) extract; \
	stage disturb tclsh benches/disturb/run.tcl $(BENCH_JOBS); \
	stage views $(MAKE) views-all JOBS=$(or $(JOBS),$(shell nproc)); \
	stage fifo4 $(MAKE) fifo4; \
	stage handshake $(MAKE) fifo4-test; \
	stage delays $(MAKE) fifo4-delays MODE=check; \
	stage clear $(MAKE) fifo4-clear; \
	stage test $(MAKE) test; \
	stage bench tclsh benches/cells/run.tcl $(BENCH_JOBS); \
	stage hold tclsh benches/hold/run.tcl $(BENCH_JOBS); \
	pending; \
	stage signoff $(SIGNOFF_RUN); \
	stage pending pending; \
	summary
