# ---------------------------------------------------------------------------
# sample.mk: the CI cell and corner sample
# ---------------------------------------------------------------------------
# Set from reports/bench.md (run 'make bench at commit 0136595'): this sample
# builds in 524 s at GAPIN_JOBS=2 on 2 cores, within the 35 minutes that Gapin
# architecture, section 12, gives the step. Summed over both kits, in ngspice seconds of one core, the
# cell decks cost
#
#   cell       tt_025C_1v80   tt_000C_0v50
#   inv_8           76 s           68 s
#   a21oi_1        185 s          199 s
#   buf_1           24 s           20 s
#   nand2_1         49 s           39 s
#
# beside 29 s and 87 s of corner decks, 4 s of edge decks at tt_000C_0v50 and
# 29 s and 41 s of probe decks. The 0.5 V decks run with the corner's gate edge
# at their inputs and cost no more than the 1.8 V ones. buf_1 and nand2_1 add
# about 130 core-seconds, so every written library holds them and maps in CI
# without moving work to make cells. A new cell joins the sample only while the
# whole CI run stays within 60 minutes on 2 cores.
#
# dfrtp_1 stays outside the sample. The same bench built it alone after the
# sample in 1721 s, its decks costing 2635 core-seconds at tt_025C_1v80 and 774
# at tt_000C_0v50 over both kits, the first deck of each kit and corner 815 s at
# 1.8 V and 290 s at 0.5 V at a peak of 160 MB. A clean-clone CI run at the same
# commit took 1404 s on 2 cores, so the flip-flop would take the run to some
# 50 minutes. make cells is its named run, and CI simulates again the
# constraints and clear arc of its committed samples (lib/samples/flop). Its
# constraint tables are refined since (method description, section 8.2), and
# in the steps of make cells at commit a7fe58a each kit and corner took 3,100
# to 3,300 searches, about 7.5 s each at 1.8 V and 3 s at 0.5 V on one core.
#
# ebufn_2 would fit the budget. The same bench with ebufn_2 added to the sample
# (python -m gapin.bench --jobs 2 with the four cells and ebufn_2, on the tree
# of commit 0ef4ad5 before it was committed) built in 1393 s, its decks taking
# 569 s of the 1968 s of cell-deck wall time. It stays outside the sample all
# the same, because neither CI corner can write it today. At tt_000C_0v50 the
# build leaves it out in both kits, and at tt_025C_1v80 the path gate leaves it
# out in hd (method description, sections 13 and 14). In CI both would turn the
# signoff configurations open and fail the second deck on a left-out cell, so
# make cells judges it with the other cells outside the sample.
#
# The cells built by make cells cost, for one kit and corner with its own probe
# deck in ngspice seconds of one core, about 190 s for o21ai_1,
# 155 s to 180 s for xor2_1 and 250 s to 275 s for mux2_1 at 1.8 V, and 255 s to
# 285 s each at 0.5 V (the deck costs in the cache of make cells at commit 3fb114a,
# whose decks ran with GAPIN_JOBS=4 on four cores). They stay outside the sample
# and are judged by make cells.

CI_CELLS        = inv_8 a21oi_1 buf_1 nand2_1
ALL_CELLS       = inv_8 a21oi_1 buf_1 nand2_1 o21ai_1 xor2_1 mux2_1 ebufn_2 dfrtp_1
CI_CORNERS      = tt_025C_1v80 tt_000C_0v50
SIGNOFF_CONFIGS = hd hdll hd_lowv hdll_lowv
FLIGHT_CORNERS  = tt_n40C_1v80 tt_000C_1v80 tt_100C_1v80 tt_125C_1v80 \
                  tt_n40C_0v50 tt_025C_0v50 tt_100C_0v50 tt_125C_0v50
