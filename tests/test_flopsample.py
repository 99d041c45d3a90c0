# ---------------------------------------------------------------------------
# test_flopsample.py: the committed flip-flop sample
# ---------------------------------------------------------------------------
import pytest

from gapin import flopsample

TEXT = """library ("x") {
    time_unit : "1ns";

    cell ("lib__inv_8") {
        area : 1.0;
    }

    cell ("lib__dfrtp_1") {
        ff ("IQ", "IQ_N") {
            next_state : "D";
        }
    }
}
"""


def test_cut_keeps_the_header_and_the_flop():
    text = flopsample.cut(TEXT, "lib__dfrtp_1", ["lib__inv_8", "lib__dfrtp_1"])
    assert 'cell ("lib__inv_8")' not in text
    assert 'cell ("lib__dfrtp_1")' in text and 'time_unit : "1ns";' in text
    assert text.count("{") == text.count("}")


def test_cut_keeps_the_header_alone_without_the_flop():
    text = flopsample.cut(TEXT, "lib__dfrtp_2", ["lib__inv_8", "lib__dfrtp_1"])
    assert "cell (" not in text and 'time_unit : "1ns";' in text


def test_cut_fails_on_a_named_cell_that_is_missing():
    with pytest.raises(flopsample.SampleError):
        flopsample.cut(TEXT, "lib__dfrtp_1", ["lib__inv_8", "lib__buf_1", "lib__dfrtp_1"])
