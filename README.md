# Gapin

Gapin characterises the input pin capacitance of sky130_fd_sc_hd cells and their sky130_fd_sc_hdll
twins, from ngspice runs on the kits' transistor netlists, and writes Liberty and a pin-capacitance
datasheet. NLDM delay, slew, leakage and internal-energy tables are written beside the capacitance so
that timing checks close. Every capacitance, delay, slew, leakage and energy value written comes from
Gapin's own runs. The header facts (units, thresholds, slew derate and the hd driver waveform) are
copied from the kit's Liberty, and cell areas from its LEF. The cells built now are inv_8, a21oi_1,
o21ai_1, xor2_1, mux2_1, the three-state buffer ebufn_2 and the flip-flop dfrtp_1 of the
specification, and buf_1 and nand2_1 beside them. The last two are not in the specification's list,
but every written library holds them, because Yosys's ABC maps nothing without a buffer and a
two-input gate. The library is to hold nine cells in each kit, at eleven corners. Every cell,
corner and check still to come stands on signoff/pending.

## 1. Setting up and running

On a fresh machine of this project's kind, two commands suffice. The first installs what the project
uses and runs the tests as CI does. The second runs the main job.

    bash .ci/run       # venv, tool check and the test command below
    make               # every cell of the cell table in both kits at tt_025C_1v80

`make` characterises the eight cells of the cell table, inv_8, a21oi_1, buf_1, nand2_1, o21ai_1,
xor2_1, mux2_1 and ebufn_2, into build/characterised, and then the path gate times whole paths
of them in OpenSTA against ngspice and writes build/lib/hd/tt_025C_1v80.lib and
build/lib/hdll/tt_025C_1v80.lib, leaving out each cell or corner whose paths miss 10 % (method
description, section 13). The datasheet is build/reports/datasheet_extracted.rst. The test command
is

    make test

It runs the unit tests, builds the CI sample of ci/sample.mk and passes it through the path gate, runs
the project's own checks, runs
`signoff run` on the four CI configurations and prints the pending list, which it prints even when an
earlier step failed. The results of the last full run are given in the method description, sections 12
to 14. .ci/run prints the CI time at the end of the CI log.

To set up without running the tests, make the virtual environment with the two commands below and
then run the main job.

    python3 -m venv .venv
    .venv/bin/python -m pip install -r requirements.txt
    make

On two cores with GAPIN_JOBS=2 the main job took 1698 s from an empty build folder, extraction and
the path gate included, before ebufn_2 joined the cell table. Its build of the seven cells of that
table took 1409 s (run 'make at commit b4e1352' on
this project's machine, pinned to two cores while other runs used its other cores). Each finished deck prints one line with its seconds and the decks left. An interrupt ends
Gapin's own ngspice runs, and a rerun resumes from the decks that finished.

The studies below write the committed reports in reports/, each naming its run.

| command | report | what it measures |
|---------|--------|------------------|
| `make probes` | probe.md, probe.csv | the corner deck and each cell's limits at every corner |
| `make bench` | bench.md | a clean build of the CI sample on two jobs, from which ci/sample.mk sets the sample |
| `make stepcheck` | stepcheck.md | the cell deck against a finer step and the first library's deck |
| `python -m gapin.stepcheck --steps 125 --report reports/stepcheck_125.md` | stepcheck_125.md | the same at twice the cell deck's step bound |
| `make scalars` | scalars.md | capacitance scalar definitions judged on timed paths |
| `make ranges` | ranges.md | capacitance range definitions judged on timed paths |
| `make predriver` | predriver.md | the hdll arc driven by a kit inverter against the ramp |
| `make edge-study` | edge.md | each candidate input edge of the 0.5 V tables judged on the whole path set |
| `make twins` | twins.md | the hdll twin of each cell of the specification in the kit's own views |

`make cells` builds every cell of the cell table at both CI corners, with the CI sample beside
them, and runs the project's checks and the four signoff configurations named *_cells on them.
dfrtp_1's first deck is the longest and starts first, and the constraint searches of its
refinement run in decks of 12 side by side. `make flop-samples` then cuts dfrtp_1 out of
each written library into lib/samples/flop, whose constraints and clear arc `make check-constraints`
and `make check-clear` simulate again in CI. The configurations named *_flop are dfrtp_1's own
signoff runs, on the flip-flop alone.

## 2. Tools

The table below lists the tools that the project needs on the PATH. .ci/run fails by name when one is
missing.

| tool | use |
|------|-----|
| ngspice 45 | every simulation |
| signoff | the project's sign-off, and `signoff extract` for the extracted netlists |
| sta | the path gate and the scalar and range studies, and reading the written Liberty inside `signoff run` |
| yosys | reading the written Liberty inside `signoff run`, and mapping the small design of the mapping check |
| magic | layout extraction inside `signoff extract` |
| iverilog | the specify-block check, which is not built yet |
| python3 3.11 | the characteriser, with the packages of requirements.txt |

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending.

## 3. Packages

requirements.txt pins numpy, scipy, pandas, matplotlib, liberty-parser, jinja2 and pytest with their
dependencies, all from PyPI. pandas holds the timed-path results (gapin/paths.py), and scipy the
monotone interpolation that sizes the hdll predriver edge (gapin/predriver.py).

## 4. Layout

The table below shows where things live.

| path | contents |
|------|----------|
| gapin/ | the Python package |
| templates/decks, templates/liberty | jinja2 templates for SPICE decks and Liberty |
| tcl/ | OpenSTA scripts, and the Yosys script of the mapping check |
| signoff/ | signoff configurations, the locked limits and the pending list |
| signoff/edges/ | the input edge of each 0.5 V corner, declared to signoff, written by `make edges` |
| tests/ | pytest files, cases/ written here, faults/ for fault patches |
| doc/ | the method description, the datasheet notes and the design review findings |
| reports/ | short committed reports, each naming its run |
| lib/samples/ | committed Liberty samples, compared with each build by `signoff run` |

Beside the datasheet, the build and the checks write the reports below into build/reports.

| file | contents |
|------|----------|
| left_out_extracted.json | each cell left out of a written library, with its reason |
| refinement_extracted.json | for each timing table, the count of midpoints still past the refinement target and its worst error |
| check_*.json, median_*.json, crosscheck.json, r2_case.json, cold_case.json | the results of the project's own checks |
| paths.json, paths.csv | each timed path, OpenSTA against ngspice, with the stock OpenSTA figure beside it |
| left_out_paths.json | each cell or corner that the path gate left out of a written library, with its error |
| mapping.json | the small design mapped by Yosys to each written library and timed by OpenSTA |
| limits.json | the slew floor and the design limits of each written library |
| predriver.md | the hdll arc driven by a kit inverter against the ramp |

## 5. Environment

At 0.5 V every table is driven by the falling output edge of the kit's inv_1 in a chain at a
fanout of one, mirrored for rising inputs, and at 1.8 V by a straight ramp (method description,
section 3.4). The build records the edge in build/edges, and `make checks` fails when it differs from
the one declared to signoff in signoff/edges. After a change to the edge deck, `make edges` writes
the declarations again from the last build. GAPIN_EDGE_SHAPE (ramp, rise, fall or mean) overrides
the shape for `make edge-study` and is not set otherwise.

GAPIN_JOBS sets the number of ngspice processes. By default it is the smaller of the cores available to
the process and free memory over 2 GiB. GAPIN_BUILD moves the build folder. Each ngspice run is
single-threaded.
