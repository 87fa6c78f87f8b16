# eurus-span: build the cell netlists from the xschem schematics, run the lane, run the tests.
# Two commands from a fresh clone: `make lane` (the main job) and `make test`.

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     := signoff/eurus_span.toml
CELLS      := rx_term rx_iso ctle_stage la_gain la_out os_dac sampler ckrx pi cml_lim c2mos tspc_div2 demux14 bias
NETDIR     := build/cells
XSCHEM_HOME := $(CURDIR)/build/xschem_home
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all tools netlists lane test own-tests signoff pending channel clean

all: netlists

tools:
	@for t in ngspice xschem verilator signoff openroad yosys iverilog vvp $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "error: required tool '$$t' is not on PATH" >&2; exit 1; }; done

# One netlist a leaf cell, written by xschem from cells/NAME.sch; the port order is the order of the
# pins in the schematic, which follows the architecture's port list.
netlists: $(NETLISTS)

$(NETDIR)/%.spice: cells/%.sch cells/sym/nfet.sym cells/sym/pfet.sym | tools
	@mkdir -p $(NETDIR) $(XSCHEM_HOME)/.xschem
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x -o $(NETDIR) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > $(NETDIR)/$*.log 2>&1 || \
	  { cat $(NETDIR)/$*.log; echo "error: xschem failed on $<" >&2; exit 1; }
	@if grep -qi "not found\|error" $(NETDIR)/$*.log; then cat $(NETDIR)/$*.log; \
	  echo "error: xschem reported a problem with $<" >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }
	@echo "netlist $@"

# The main job: the whole lane in transistors at typical (errors, bits, eye, energy), the one lane at tt:
# the bench `lane`'s script by hand with its own header for tt (as `make lane20`; `signoff sim ... lane`
# runs every corner its rows name), a line of progress at each phase (block runs,
# training, the transient with its simulated time, the comparison), in build/lane_run.
lane: netlists
	$(PYTHON) model/run.py lane --corner tt --progress

channel: tools
	$(PYTHON) channel/check.py

# The logic through the stock OpenROAD flow on ASAP7 cells (bench `flow`, flow/flow.py), run alone by
# hand in build/flow, then the routed layout's picture docs/flow_layout.png (flow/layout_png.py, with
# KLayout's Python module from $(KLAYOUT_PY)). FLOW_CORES sets the flow's NUM_CORES (default: nproc).
FLOW_CORES ?=
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py $(if $(FLOW_CORES),--cores $(FLOW_CORES))
	$(KLAYOUT_PY) flow/layout_png.py build/flow docs/flow_layout.png

# The logic through the same flow up to placement (bench `place`, flow/place.py), run alone by hand in
# build/place: the placed layout's setup slack at WC and BC (ideal clocks). PLACE_CORES sets the flow's
# NUM_CORES (default: 1, as signoff runs it).
PLACE_CORES ?=
.PHONY: place
place:
	$(PYTHON) flow/place.py $(if $(PLACE_CORES),--cores $(PLACE_CORES))

# A stretch run outside CI, recorded (failures too: the record is written whatever the run's exit status,
# and the target then fails if the run failed): $(1) the arguments of model/run.py, $(2) the record, with
# the command, commit and date, then every figure the run printed.
define record_run
	@mkdir -p build docs/recorded
	@set -o pipefail; rc=0; $(PYTHON) model/run.py $(1) 2>&1 | tee build/$@.log || rc=$$?; \
	  { echo "# recorded by make $@: python3 model/run.py $(1), exit status $$rc"; \
	    echo "# commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!docs' || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)"; \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/$@.log; } > $(2); \
	  echo "recorded in $(2)"; exit $$rc
endef

# The 20 Gb/s stretch, outside CI (the whole CI's CPU budget does not hold it beside the flow): the lane
# bench at 20 Gb/s at tt, by hand (the script writes signoff's header form for the corner), recorded in
# docs/recorded/lane20_tt.txt.
.PHONY: lane20
lane20: netlists
	$(call record_run,lane20 --corner tt,docs/recorded/lane20_tt.txt)

# The doubled wire loads' lane at ss (the locked stretch rows eye_height_long_wire2x and
# eye_width_long_wire2x, gating nothing), outside CI for the same reason (issue "CI within its time",
# item 5): the lane bench by hand with its own header for ss at wire = 2, recorded in
# docs/recorded/lane_wire2x_ss.txt; under signoff the bench refuses that run and says so.
.PHONY: lane-wire2x
lane-wire2x: netlists
	$(call record_run,lane --corner ss --wire 2,docs/recorded/lane_wire2x_ss.txt)

# The crossed corners (design review R4-4), outside CI: bench/crossed.py runs the block benches and the model
# at X1-X4 (ss cold; ff hot at 0.665 V; ss and ff with on-die R and C at the other end of their spread),
# and at the locked ss and ff beside them, each through signoff sim in build/h_xc2, and writes
# docs/crossed-corners.md, failures too. CROSSED_JOBS cores (at most 3).
CROSSED_JOBS ?= 3
.PHONY: crossed
crossed: netlists
	$(PYTHON) bench/crossed.py -j $(CROSSED_JOBS) --doc docs/crossed-corners.md

# The datasheet, docs/datasheet.md, written by bench/datasheet.py from a whole sign-off run's folder
# (RUN, default the last `make test`'s build/signoff/eurus_span): its report.json and every bench run's
# printed figures; a figure it needs that the run lacks fails the target. It also rewrites the README's
# table of the specification's rows (between its spec-rows markers) from the same run (R8-1).
RUN ?= build/signoff/eurus_span
.PHONY: datasheet
datasheet:
	$(PYTHON) bench/datasheet.py --run $(RUN) --out docs/datasheet.md

# The committed docs/datasheet.md and the README's table of the specification's rows against a run (design
# reviews R5-5, R8-1): bench/datasheet.py generates both from RUN in memory and compares every figure
# (tolerance and exclusions in its docstring, and printed); a difference, no figure compared, or a run,
# report or README block it cannot read fails the target.
# `make test` runs it after the sign-off run, on that run.
.PHONY: datasheet-check
datasheet-check:
	$(PYTHON) bench/datasheet.py --run $(RUN) --check docs/datasheet.md

# The project's own tests, then the sign-off run (the pending list is printed either way), then the
# committed datasheet against that run (datasheet-check), whose failure fails `make test`.
own-tests: netlists
	$(PYTHON) tests/test_compare.py
	$(PYTHON) tests/test_tables.py
	$(PYTHON) tests/test_datasheet_check.py
	$(PYTHON) tests/test_sdc_rows.py
	$(PYTHON) tests/test_regmap.py

# After the run: the CPU and wall time of each bench (budget: the whole CI within 200 CPU-minutes), then the list
# of what is not met or not built. A bench run whose CPU or wall time cannot be read fails the target. When
# sign-off neither passes nor is open, its failing lines not on signoff/pending are repeated last, where a
# CI log's tail shows them.
signoff: netlists
	@set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log; rc=$$?; \
	  echo "---- CPU and wall time of each bench ----"; cpu=0; \
	  $(PYTHON) bench/cpu_report.py build/signoff/eurus_span 2>build/cpu_report.err || cpu=1; cat build/cpu_report.err >&2; \
	  echo "---- signoff/pending ----"; cat signoff/pending; \
	  last=$$(tail -n 1 build/signoff.log); ok=0; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ok=1;; esac; \
	  [ $$ok -eq 1 ] || { \
	    echo "---- sign-off's failing items not on signoff/pending (first 20 lines, cut to 400 characters) ----" >&2; \
	    grep -E '^(FAIL|ERROR)|^ +(fail|error)' build/signoff.log | grep -v '\[open: ' | head -n 20 | cut -c1-400 >&2; }; \
	  [ $$cpu -eq 0 ] || { cat build/cpu_report.err >&2; echo "sign-off's last line: $$last" >&2; \
	    echo "the CPU or wall time of a bench could not be read" >&2; exit 1; }; \
	  [ $$ok -eq 1 ] || { echo "sign-off did not pass: $$last" >&2; exit 1; }

test: tools own-tests signoff
	@$(MAKE) --no-print-directory datasheet-check RUN=build/signoff/eurus_span

clean:
	rm -rf build
