# ---------------------------------------------------------------------------
# Makefile: Gapin builds, checks and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
GAPIN     = $(PYTHON) -m gapin.cli
export PYTHONPATH := $(CURDIR)

include ci/sample.mk

KITS     ?= hd hdll
CORNERS  ?= tt_025C_1v80
CELLS    ?= $(ALL_CELLS)
FLOP_SAMPLES ?= lib/samples/flop
CONSTRAINT_CORNERS ?= tt_025C_1v80

kit_flags    = $(foreach k,$(KITS),--kit $(k))
corner_flags = $(foreach c,$(CORNERS),--corner $(c))
cell_flags   = $(foreach c,$(CELLS),--cell $(c))
ci_cell_flags = $(foreach c,$(CI_CELLS),--cell $(c))

.PHONY: all lib characterise characterise-ci gate plain checks test unit sample signoff pending probes bench flight \
        check-second samples ranges scalars predriver stepcheck twins cells check-cold check-cells \
        check-limits check-order check-median check-cross check-predriver check-mapping check-disable \
        check-edge edges edge-study flop-samples check-constraints check-clear

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

all: lib

lib: characterise
	$(MAKE) --no-print-directory gate

characterise:
	$(GAPIN) build $(kit_flags) $(corner_flags) $(cell_flags)

# the fault entries rebuild the CI cells alone
characterise-ci:
	$(GAPIN) build $(kit_flags) $(corner_flags) $(ci_cell_flags)

# the path gate writes build/lib from the characterised libraries, leaving out
# each cell or corner whose paths miss
gate:
	$(PYTHON) -m gapin.paths $(kit_flags) $(corner_flags) $(cell_flags)

plain:
	$(GAPIN) build --variant plain $(kit_flags) --corner tt_025C_1v80 $(cell_flags)

# ---------------------------------------------------------------------------
# Tests, the command that CI calls
# ---------------------------------------------------------------------------

# the pending list is printed even when a step before it fails
test:
	@status=0; $(MAKE) --no-print-directory -k unit sample checks signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

unit:
	$(PYTHON) -m pytest -q

sample:
	$(GAPIN) build $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) $(ci_cell_flags)
	$(GAPIN) build --variant plain $(kit_flags) --corner tt_025C_1v80 $(ci_cell_flags)
	$(MAKE) --no-print-directory gate CORNERS="$(CI_CORNERS)" CELLS="$(CI_CELLS)"

# each check is its own target, so that make -k runs every one after a failure
checks: check-cells check-edge check-limits check-order check-median check-cross check-predriver check-cold check-mapping \
        check-constraints check-clear

check-cells:
	$(GAPIN) check holdout second $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c))

# The three-state disable time at one grid point of each edge, by the driver
# current. ebufn_2 is outside the CI sample, so make cells runs it.
check-disable:
	$(PYTHON) -m gapin.disable $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) --report disable.json

# the edge that drove each corner's tables against the one declared to signoff
check-edge:
	$(PYTHON) -m gapin.edge $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c))

check-limits:
	$(PYTHON) -m gapin.limits $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c))

check-order:
	$(PYTHON) -m gapin.ordercheck $(ci_cell_flags)

check-median:
	$(PYTHON) -m gapin.median --variant extracted
	$(PYTHON) -m gapin.median --variant plain

check-cross:
	$(PYTHON) -m gapin.crosscheck
	$(PYTHON) -m gapin.casecheck

check-predriver:
	$(PYTHON) -m gapin.predriver --report build/reports/predriver.md

# dfrtp_1 is outside the CI sample, so CI simulates again the constraints of the
# committed samples of make cells (lib/samples/flop), each side of the written value
# at the first grid point and at points between grid points that no table was
# built from.
# At 0.5 V the clock-to-Q delay keeps falling the longer D has stood, so the
# check's relaxed runs disagree there (gapin:crosscheck:constraints_0v50), and CI
# runs it at tt_025C_1v80 alone; make cells runs both corners.
check-constraints:
	$(PYTHON) -m gapin.constraintcheck $(kit_flags) $(foreach c,$(CONSTRAINT_CORNERS),--corner $(c)) \
	  --liberty-root $(FLOP_SAMPLES) --report build/reports/constraints.md

# signoff simulates no clear arc, so dfrtp_1's RESET_B to Q delay and transition
# run here at one grid point, on the same samples
check-clear:
	$(PYTHON) -m gapin.clearcheck $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) --liberty-root $(FLOP_SAMPLES)

# ABC needs a buffer and a two-input gate, which buf_1 and nand2_1 give every library
check-mapping:
	$(PYTHON) -m gapin.mapping $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c))

# the settle rule of the cell decks, on hd a21oi_1 A1 at -40 C and 0.5 V
check-cold:
	$(PYTHON) -m gapin.coldcase

# A configuration whose every corner the path gate left out is not run, and its
# pending row says so; any other missing library fails.
signoff:
	@status=0; for name in $(SIGNOFF_CONFIGS); do \
	  $(PYTHON) -m gapin.pending signoff/pending --configuration signoff/$$name.toml; ready=$$?; \
	  [ $$ready -eq 3 ] && continue; \
	  [ $$ready -eq 0 ] || { status=1; continue; }; \
	  signoff run signoff/$$name.toml > build/signoff_$$name.txt 2>&1; code=$$?; \
	  cat build/signoff_$$name.txt; \
	  last=$$(tail -n 1 build/signoff_$$name.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	$(PYTHON) -m gapin.pending signoff/pending

# ---------------------------------------------------------------------------
# Studies and releases
# ---------------------------------------------------------------------------

probes:
	$(PYTHON) -m gapin.probes --report reports/probe.md --table reports/probe.csv

# The CI sample, timed on 2 jobs from an empty folder, sets the sample of
# ci/sample.mk. The first library's tree (e10477f, the last commit whose cell
# decks ran at a fixed step) holds neither buf_1 nor nand2_1, so the comparison
# with it is run on its own, with --baseline e10477f and the two-cell default.
bench:
	$(PYTHON) -m gapin.bench --jobs 2 $(ci_cell_flags) --outside dfrtp_1 --report reports/bench.md

# the measurement that chose the capacitance scalars, on the libraries of make cells
scalars:
	$(PYTHON) -m gapin.scalars $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) --report reports/scalars.md

# the measurement that chose the capacitance range definition, on a built CI sample
ranges:
	$(PYTHON) -m gapin.ranges $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) --report reports/ranges.md

predriver:
	$(PYTHON) -m gapin.predriver --report reports/predriver.md

# Each candidate shape drives the 0.5 V tables of every cell in turn, and the path
# set judges it; edge.SHAPE holds the one chosen.
edge-study:
	$(PYTHON) -m gapin.edge_study $(kit_flags) --corner tt_000C_0v50 $(foreach c,$(ALL_CELLS),--cell $(c)) \
	  --report reports/edge.md

# the declarations of signoff/edges, from the edges that the last build recorded
edges:
	$(PYTHON) -m gapin.edge $(kit_flags) --corner tt_000C_0v50 --write "make edges at commit $$(git rev-parse --short HEAD)"

# cell-deck figures against a finer step and the first library's deck, on a built CI sample
stepcheck:
	$(PYTHON) -m gapin.stepcheck $(ci_cell_flags) --report reports/stepcheck.md

# the hdll twin of each cell of the specification, by name in the kits' own files
twins:
	$(PYTHON) -m gapin.twins --report reports/twins.md

# The cells outside the CI sample are built and judged here, with the CI
# sample beside them, at both CI corners. The signoff configurations include
# the same locked limits files as CI's. The *_flop configurations are
# dfrtp_1's named run, on the flip-flop alone, so that its verdict does not
# wait on ebufn_2's rows.
cells:
	-$(GAPIN) build $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) $(foreach c,$(ALL_CELLS),--cell $(c))
	$(GAPIN) build --variant plain $(kit_flags) --corner tt_025C_1v80 $(foreach c,$(ALL_CELLS),--cell $(c))
	-$(GAPIN) check holdout second $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c))
	-$(MAKE) --no-print-directory gate CORNERS="$(CI_CORNERS)" CELLS="$(ALL_CELLS)"
	-$(PYTHON) -m gapin.median --variant extracted
	-$(PYTHON) -m gapin.median --variant plain
	-$(PYTHON) -m gapin.mapping $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c))
	-$(PYTHON) -m gapin.disable $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) --report disable.json
	-$(MAKE) --no-print-directory check-constraints FLOP_SAMPLES=build/lib CONSTRAINT_CORNERS="$(CI_CORNERS)"
	-$(MAKE) --no-print-directory check-clear FLOP_SAMPLES=build/lib
	-$(PYTHON) -m gapin.flopsample $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) --folder build/flop \
	  --run "make cells at commit $$(git rev-parse --short HEAD)"
	-$(MAKE) --no-print-directory signoff SIGNOFF_CONFIGS="hd_cells hdll_cells hd_lowv_cells hdll_lowv_cells \
	  hd_flop hdll_flop hd_lowv_flop hdll_lowv_flop"

# Every cell of the library is built at the flight corners and at tt_000C_0v50,
# and both lowv_cells configurations are run beside the flight ones, so that no
# cell goes unjudged at the CI sample corner.
flight:
	$(GAPIN) build --strict $(kit_flags) $(foreach c,$(FLIGHT_CORNERS) tt_000C_0v50,--corner $(c)) \
	  $(foreach c,$(ALL_CELLS),--cell $(c))
	$(MAKE) --no-print-directory gate CORNERS="$(FLIGHT_CORNERS) tt_000C_0v50" CELLS="$(ALL_CELLS)"
	$(MAKE) --no-print-directory signoff \
	  SIGNOFF_CONFIGS="hd_flight_1v80 hdll_flight_1v80 hd_flight_0v50 hdll_flight_0v50 hd_lowv_cells hdll_lowv_cells"

# ---------------------------------------------------------------------------
# Single checks, as the fault entries call them
# ---------------------------------------------------------------------------

check-second:
	$(GAPIN) check second $(kit_flags) $(corner_flags)

# ---------------------------------------------------------------------------
# Committed samples, compared with each build by signoff's rebuilt check
# ---------------------------------------------------------------------------

samples:
	for kit in hd hdll; do cp build/lib/$$kit/tt_025C_1v80.lib lib/samples/sky130_fd_sc_$${kit}__tt_025C_1v80.lib; done

# dfrtp_1 alone from the libraries of make cells, whose constraints CI simulates again
flop-samples:
	$(PYTHON) -m gapin.flopsample $(kit_flags) $(foreach c,$(CI_CORNERS),--corner $(c)) \
	  --run "make cells at commit $$(git rev-parse --short HEAD)"
