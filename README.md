# Gapin

Gapin characterises the input and three-state pin capacitance of sky130_fd_sc_hd cells and their
sky130_fd_sc_hdll twins, from ngspice runs on the kits' transistor netlists, and writes Liberty and a
pin-capacitance datasheet. NLDM delay, slew, leakage and internal-energy tables are written beside the
capacitance so that timing checks close. Every number in a written file comes from Gapin's own runs.

## 1. Setting up and running

On a fresh machine of this project's kind, two commands suffice. The first runs the main job, the second
runs the tests, as CI does.

    bash .ci/run       # venv, tools and the test command below
    make               # inv_8 and a21oi_1 in both kits at tt_025C_1v80

`make` writes build/lib/hd/tt_025C_1v80.lib, build/lib/hdll/tt_025C_1v80.lib and the datasheet in
build/reports/datasheet_extracted.rst. The test command is

    make test

It runs the unit tests, builds the CI sample of ci/sample.mk, runs the project's own checks, runs
`signoff run` on the four CI configurations and prints the pending list.

## 2. Tools

The table below lists the tools that the project needs on the PATH. .ci/run fails by name when one is
missing.

| tool | use |
|------|-----|
| ngspice 45 | every simulation |
| signoff | the project's sign-off, and `signoff extract` for the extracted netlists |
| sta, yosys | read the written Liberty inside `signoff run` |
| iverilog, magic | specify-block checks and layout extraction |
| python3 3.11 | the characteriser, with the packages of requirements.txt |

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending.

## 3. Packages

requirements.txt pins numpy, scipy, pandas, matplotlib, liberty-parser, jinja2 and pytest with their
dependencies. Every package named by the plan is served by PyPI, so no substitute is used.

## 4. Layout

The table below shows where things live.

| path | contents |
|------|----------|
| gapin/ | the Python package |
| templates/decks, templates/liberty | jinja2 templates for SPICE decks and Liberty |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | pytest files, cases/ written here, faults/ for fault patches |
| doc/ | method, datasheet notes and the design-review table |
| reports/ | short committed reports, each naming its run |
| lib/samples/ | committed Liberty samples, compared with each build by `signoff run` |

## 5. Environment

GAPIN_JOBS sets the number of ngspice processes (default: the smaller of the core count and free memory
over 2 GiB). GAPIN_BUILD moves the build folder. Each ngspice run is single-threaded.
