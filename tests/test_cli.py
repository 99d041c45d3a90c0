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
