# ---------------------------------------------------------------------------
# sample.mk: the CI cell and corner sample
# ---------------------------------------------------------------------------
# Set from reports/bench.md: this sample builds in 1043 s at GAPIN_JOBS=2 on
# 2 cores. One cell, kit and corner costs, in ngspice seconds of one core with its
# own probe deck, about 90 s for inv_8 and 220 s for a21oi_1 at 1.8 V, and 80 s
# and 340 s to 350 s at 0.5 V, where refinement and stretched windows add decks.
# Each kit and corner adds a corner deck of 20 s to 40 s at 1.8 V and about 95 s
# at 0.5 V. A new cell joins the sample only while the whole CI run stays within
# 60 minutes on 2 cores.
#
# The cells built by make cells cost, in the same measure, about 190 s for o21ai_1,
# 155 s to 180 s for xor2_1 and 250 s to 275 s for mux2_1 at 1.8 V, and 255 s to
# 285 s each at 0.5 V (the deck costs in the cache of make cells at commit 3fb114a,
# whose decks ran with GAPIN_JOBS=4 on four cores).
# Any one of them would add some 8 minutes to CI on 2 cores before its checks. CI
# took 2013 s at commit 59a765e, but its cold corner deck alone has taken from 519 s
# to over 11 minutes as the machine's speed drifts, so they stay outside the sample
# for that margin and are judged by make cells.

CI_CELLS        = inv_8 a21oi_1 buf_1 nand2_1
ALL_CELLS       = inv_8 a21oi_1 buf_1 nand2_1 o21ai_1 xor2_1 mux2_1
CI_CORNERS      = tt_025C_1v80 tt_000C_0v50
SIGNOFF_CONFIGS = hd hdll hd_lowv hdll_lowv
FLIGHT_CORNERS  = tt_n40C_1v80 tt_000C_1v80 tt_100C_1v80 tt_125C_1v80 \
                  tt_n40C_0v50 tt_025C_0v50 tt_100C_0v50 tt_125C_0v50
