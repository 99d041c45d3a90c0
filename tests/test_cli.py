# ---------------------------------------------------------------------------
# test_cli.py: wrong names end in one line and leave nothing behind
# ---------------------------------------------------------------------------
import pytest

from gapin import cli


@pytest.mark.parametrize("argv, message", [
    (["build", "--corner", "tt_025C_1v8"], "unknown corner tt_025C_1v8; the corners are tt_025C_1v80"),
    (["build", "--cell", "nand9_1"], "unknown cell nand9_1; the cells are inv_8, a21oi_1"),
    (["check", "holdout", "--corner", "tt_025C_1v8"], "unknown corner"),
])
def test_wrong_name(argv, message, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path / "build"))
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert message in err and len(err.strip().splitlines()) == 1
    assert not (tmp_path / "build").exists()


def test_unknown_kit(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["build", "--kit", "nokit"])
    assert stopped.value.code == 2 and "invalid choice: 'nokit'" in capsys.readouterr().err


def test_second_deck_fails_on_a_left_out_cell(monkeypatch, tmp_path, capsys):
    # the cells written pass, but a cell the build left out is a miss, printed with its reason
    from gapin import checks
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    row = checks.Row("hd", "tt_025C_1v80", "inv_8", "A", "rise_capacitance", 2.0, 2.0, 0.1)
    monkeypatch.setattr(checks, "second_deck", lambda kit, corner, root: [row])
    monkeypatch.setattr(checks, "left_out", lambda kit, corner: [
        {"cell": "ebufn_2", "reason": "driver-off assertion failed, 0.000352 A at rest"}])
    assert cli.main(["check", "second", "--kit", "hd"]) == 1
    printed = capsys.readouterr().out
    assert "FAIL  second hd tt_025C_1v80: ebufn_2 was left out by the build" in printed
    assert "driver-off assertion failed" in printed and "PASS  second hd tt_025C_1v80: 1 of 1" in printed
    monkeypatch.setattr(checks, "left_out", lambda kit, corner: [])
    assert cli.main(["check", "second", "--kit", "hd"]) == 0
