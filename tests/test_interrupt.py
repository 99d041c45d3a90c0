# ---------------------------------------------------------------------------
# test_interrupt.py: an interrupted run leaves no ngspice and resumes
# ---------------------------------------------------------------------------
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gapin import spice

ROOT = Path(__file__).resolve().parent.parent

SCRIPT = """
import sys
from gapin import spice
from gapin.spice import Deck

def deck(name, steps):
    text = f'''* {name}
vsupply nin 0 1
rtop nin nout 1k
cbottom nout 0 1n
.control
set num_threads=1
tran 1e-12 {steps}e-12
let v_end = v(nout)[length(v(nout)) - 1]
echo "@@ probe p0 v_end $&v_end"
.endc
.end
'''
    return Deck(name, text, [], expect={"p0": ["v_end"]})

decks = [deck("quick", 10)] + [deck(f"slow{index}", 4000000 + index) for index in range(2)]
try:
    spice.run_all(decks, jobs=int(sys.argv[1]))
except spice.Interrupted as signal_name:
    print(f"stopped by {signal_name}", file=sys.stderr)
    sys.exit(1)
"""


def ngspice_in(folder):
    """ngspice processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and \
                    str(Path(os.readlink(entry / "cwd"))).startswith(str(folder)):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


@pytest.mark.parametrize("jobs, signum", [(3, signal.SIGTERM), (1, signal.SIGTERM), (3, signal.SIGINT)])
def test_interrupt_and_resume(tmp_path, jobs, signum, batch_runs, monkeypatch):
    script = tmp_path / "decks.py"
    script.write_text(SCRIPT)
    environment = dict(os.environ, GAPIN_BUILD=str(tmp_path), PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, str(script), str(jobs)], env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # wait for the quick deck's entry and a running slow deck, at most 30 checks of 0.5 s
    for _ in range(30):
        entries = list((tmp_path / "cache").glob("*.json")) if (tmp_path / "cache").exists() else []
        if entries and ngspice_in(tmp_path):
            break
        time.sleep(0.5)
    else:
        process.kill()
        pytest.fail("the quick deck never finished while a slow one ran")
    process.send_signal(signum)
    _, err = process.communicate(timeout=30)

    assert process.returncode != 0 and "Traceback" not in err
    time.sleep(0.5)
    assert ngspice_in(tmp_path) == []
    entries = list((tmp_path / "cache").glob("*"))
    assert len(entries) == 1 and json.loads(entries[0].read_text())["values"] == {"p0": {"v_end": pytest.approx(0.0, abs=1.0)}}

    # the rerun takes the finished deck from the cache
    namespace = {}
    exec(SCRIPT.split("decks = [")[0], namespace)
    quick = namespace["deck"]("quick", 10)
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    assert spice.run(quick) == json.loads(entries[0].read_text())["values"]
    assert batch_runs == []
