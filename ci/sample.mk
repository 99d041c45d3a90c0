# ---------------------------------------------------------------------------
# sample.mk: the CI cell and corner sample
# ---------------------------------------------------------------------------
# Set from the timings in reports/bench.md, so that CI stays under 60 minutes
# on a 2-core machine.

CI_CELLS        = inv_8 a21oi_1
CI_CORNERS      = tt_025C_1v80 tt_000C_0v50
SIGNOFF_CONFIGS = hd hdll hd_lowv hdll_lowv
FLIGHT_CORNERS  = tt_n40C_1v80 tt_000C_1v80 tt_100C_1v80 tt_125C_1v80 \
                  tt_n40C_0v50 tt_025C_0v50 tt_100C_0v50 tt_125C_0v50
