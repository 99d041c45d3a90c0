# ---------------------------------------------------------------------------
# test_datasheet.py: datasheet CSV round trip and refusals
# ---------------------------------------------------------------------------
import csv

import pytest

from gapin import datasheet

ROW = {"kit": "hd", "corner": "tt_025C_1v80", "variant": "extracted", "cell": "a21oi_1", "pin": "A1",
       "rise_ff": 2.26, "fall_ff": 2.35, "capacitance_ff": 2.305,
       "rise_min_ff": 2.01, "rise_max_ff": 2.62, "fall_min_ff": 2.13, "fall_max_ff": 2.71,
       "switching_rise_ff": 2.26, "switching_fall_ff": 2.20, "holding_rise_ff": 2.35, "holding_fall_ff": 2.28,
       "settled_switching_ff": 2.60, "settled_holding_ff": 2.29, "miller_ff": 0.31, "holding_kind": "holding",
       "rise_state": "A1_holding_A20B11", "fall_state": "A1_switching_A21B10",
       "reference_slew_ps": 120.0, "reference_load_ff": 9.123456, "max_capacitance_ff": 69.1,
       "kit_max_capacitance_ff": 74.168, "note": "none"}


def test_round_trip(tmp_path):
    path = tmp_path / "reports" / "pincap.csv"
    datasheet.write_csv(path, [ROW])
    (found,) = datasheet.read_csv(path)
    assert list(found) == datasheet.COLUMNS
    for column, value in ROW.items():
        if isinstance(value, float):
            assert float(found[column]) == pytest.approx(value, rel=1e-4)
        else:
            assert found[column] == value


def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


@pytest.mark.parametrize("case", ["missing column", "empty value", "no rows"])
def test_refused(tmp_path, case):
    path = tmp_path / "pincap.csv"
    if case == "missing column":
        columns = [column for column in datasheet.COLUMNS if column != "miller_ff"]
        write(path, columns, [{column: ROW[column] for column in columns}])
    elif case == "empty value":
        write(path, datasheet.COLUMNS, [{**ROW, "reference_load_ff": ""}])
    else:
        write(path, datasheet.COLUMNS, [])
    with pytest.raises(ValueError):
        datasheet.read_csv(path)


def test_output_limits_table(tmp_path):
    # the cell's written max_capacitance stands beside the kit's, once a cell
    rows = [ROW, {**ROW, "pin": "A2"}, {**ROW, "corner": "tt_000C_0v50", "kit_max_capacitance_ff": datasheet.NONE}]
    path = tmp_path / "datasheet.rst"
    datasheet.write_rst(path, rows, "a test run")
    text = path.read_text()
    assert text.count("   a21oi_1, 69.10, 74.17") == 1 and "   a21oi_1, 69.10, none" in text


def test_released_output_row(tmp_path):
    # a three-state output has no Miller part, and its rule stands in the datasheet
    row = {**ROW, "cell": "ebufn_2", "pin": "Z", "holding_kind": "off", "miller_ff": datasheet.NONE,
           "switching_rise_ff": datasheet.NONE, "settled_holding_ff": datasheet.NONE,
           "note": "measured with the driver off"}
    path = tmp_path / "datasheet.rst"
    datasheet.write_rst(path, [ROW, row], "a test run")
    text = path.read_text()
    assert "   ebufn_2, Z, 2.260, 2.350, 2.305, none," in text
    assert '   ebufn_2, Z, "measured with the driver off"' in text
    assert "a21oi_1, A1, \"" not in text
