# ---------------------------------------------------------------------------
# headers.py: Liberty header stand-ins for the tests
# ---------------------------------------------------------------------------
from types import SimpleNamespace


def ramp_header(lower=20, upper=80, derate=1.0, full_scale=0.6):
    """Thresholds in percent, and a straight ramp whose slew spans full_scale of its time."""
    return SimpleNamespace(
        slew_lower_threshold_pct_rise=lower,
        slew_upper_threshold_pct_rise=upper,
        slew_derate_from_library=derate,
        input_threshold_pct_rise=50,
        output_threshold_pct_rise=50,
        ramp_full_scale=lambda slew: slew / full_scale,
    )
