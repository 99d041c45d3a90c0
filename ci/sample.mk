# ---------------------------------------------------------------------------
# sample.mk: the CI cell and corner sample
# ---------------------------------------------------------------------------
# Set from reports/bench.md: this sample builds in 1671 s at GAPIN_JOBS=2 on
# 2 cores, which leaves room in CI's 60 minutes for the checks and signoff.

CI_CELLS        = inv_8 a21oi_1
CI_CORNERS      = tt_025C_1v80 tt_000C_0v50
SIGNOFF_CONFIGS = hd hdll hd_lowv hdll_lowv
FLIGHT_CORNERS  = tt_n40C_1v80 tt_000C_1v80 tt_100C_1v80 tt_125C_1v80 \
                  tt_n40C_0v50 tt_025C_0v50 tt_100C_0v50 tt_125C_0v50
