# ---------------------------------------------------------------------------
# spice.py: batch decks, ngspice runs, cache and job pool
# ---------------------------------------------------------------------------
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


class RunError(Exception):
    def __init__(self, message, values=None):
        super().__init__(message)
        self.values = values or {}


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------

def _spice_number(value):
    return f"{float(value):.6e}"


PWL_RESOLUTION = 1e-4


def _spice_pwl(values):
    """Flattened PWL pairs, each followed by a space. Seven digits serve until a ramp is short
    against the time before it, where rounding would move its corners by a share of the ramp that
    the applied-slew check notices; such a list is written with eleven digits. The share is taken
    of the shortest ramp, a run of corners whose level changes, and not of the spacing of corners,
    because corners that round together at seven digits are left as they are."""
    values = [float(value) for value in values]
    times, levels = values[0::2], values[1::2]
    runs, start = [], None
    for k in range(len(times) - 1):
        sloped = levels[k + 1] != levels[k]
        if sloped and start is None:
            start = times[k]
        if not sloped and start is not None:
            runs.append(times[k] - start)
            start = None
    if start is not None:
        runs.append(times[-1] - start)
    runs = [run for run in runs if run > 0]
    rounding = max((abs(float(f"{time:.6e}") - time) for time in times), default=0.0)
    digits = 10 if runs and rounding > PWL_RESOLUTION * min(runs) else 6

    # A shaped edge has sloped corners far closer than its run, and ngspice warns where their
    # times stop increasing, so such a list is written with eleven digits too.
    rounded = [float(f"{time:.{digits}e}") for time in times]
    if any(rounded[k + 1] <= rounded[k] and levels[k + 1] != levels[k] for k in range(len(times) - 1)):
        digits = 10
    return "".join(f"{value:.{digits}e} " for value in values)


def _compose_values(values):
    """Numbers for ngspice's compose, which reads "0 -1" as a difference, so a negative one is
    written in parentheses."""
    return " ".join(f"({item})" if item.startswith("-") else item for item in _spice_pwl(values).split())


@lru_cache(maxsize=None)
def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    env.filters["n"] = _spice_number
    env.filters["pwl"] = _spice_pwl
    env.filters["values"] = _compose_values
    return env


def render(template, **context):
    return environment().get_template(template).render(**context)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass
class Deck:
    title:    str
    text:     str
    includes: list
    # point -> keys that must be echoed
    expect:   dict = field(default_factory=dict)
    # (point, key) -> (requested value, absolute tolerance)
    applied:  dict = field(default_factory=dict)
    spinit:   Path = None
    # (point, key) -> (greatest magnitude, what a larger one means)
    bounds:   dict = field(default_factory=dict)


@lru_cache(maxsize=None)
def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise RunError(f"cannot read the ngspice version from {result.stdout[:200]!r}")
    return match.group(1)


@lru_cache(maxsize=None)
def _file_digest(path, size, mtime):
    digest = hashlib.sha256()
    path = Path(path)
    files = sorted(p for p in path.rglob("*") if p.is_file()) if path.is_dir() else [path]
    for item in files:
        digest.update(str(item.relative_to(path) if path.is_dir() else item.name).encode())
        digest.update(item.read_bytes())
    return digest.hexdigest()


def file_digest(path):
    path = Path(path)
    if not path.exists():
        raise RunError(f"missing include {path}")
    stat = path.stat()
    return _file_digest(str(path), stat.st_size, stat.st_mtime_ns)


def deck_hash(deck):
    """Key of a deck: its text with each included file named by its base name, the bytes of
    every include and the ngspice version. A copy of the project at another path, as signoff
    makes for a fault, then finds the same entries."""
    text = deck.text
    for include in deck.includes:
        if Path(include).is_file():
            text = text.replace(str(include), Path(include).name)
    digest = hashlib.sha256()
    digest.update(text.encode())
    for include in deck.includes:
        digest.update(file_digest(include).encode())
    if deck.spinit:
        digest.update(file_digest(deck.spinit).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Log scan
# ---------------------------------------------------------------------------
# Each allowed line carries its reason. Anything else that says error, warning
# or skipped fails the run, because ngspice skips a misspelt alterparam with
# exit code 0.

ALLOWED = [
    (re.compile(r"^\s*warning: can't find the initialization file spinit", re.I),
     "ngspice looks for its system spinit first; the kit's .spiceinit beside the deck is read"),
    (re.compile(r"^Note: Simulation executed from \.control section", re.I),
     "ngspice's normal closing note"),
]

SUSPECT = re.compile(r"error|warning|skipped", re.I)


def scan_log(text):
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("@@ "):
            continue
        if SUSPECT.search(line) and not any(pattern.search(line) for pattern, _ in ALLOWED):
            problems.append(f"line {number}: {line.strip()[:200]}")
    return problems


# ---------------------------------------------------------------------------
# Echo lines
# ---------------------------------------------------------------------------

ECHO = re.compile(r"^@@ (\S+) (\S+) (\S+) (\S+)\s*$")


def parse_echo(text, deck):
    values = {}
    problems = []
    for line in text.splitlines():
        if not line.startswith("@@"):
            continue
        match = ECHO.match(line)
        if not match:
            problems.append(f"unparsed echo line {line.strip()[:200]!r}")
            continue
        group, point, key, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"value of {group} {point} {key} is {raw!r}")
            continue
        values.setdefault(point, {})[key] = value

    return values, problems + check_values(values, deck)


def check_values(values, deck):
    """Problems of a deck's values: a missing or non-finite key, or an applied value away from
    its request. Fresh runs and cache entries are judged alike."""
    problems = []
    for (point, key), (limit, meaning) in deck.bounds.items():
        got = values.get(point, {}).get(key)
        if isinstance(got, (int, float)) and math.isfinite(got) and abs(got) > limit:
            problems.append(f"point {point} {key} = {got:.3g}, over {limit:.3g}: {meaning}")
    for point, keys in deck.expect.items():
        for key in keys:
            got = values.get(point, {}).get(key)
            if got is None:
                problems.append(f"point {point} has no {key}")
            elif not isinstance(got, (int, float)) or isinstance(got, bool) or not math.isfinite(got):
                problems.append(f"point {point} {key} is {got!r}")
    for (point, key), (requested, tolerance) in deck.applied.items():
        got = values.get(point, {}).get(key)
        if got is None:
            problems.append(f"point {point} has no applied {key}")
        elif not isinstance(got, (int, float)) or not math.isfinite(got) or abs(got - requested) > tolerance:
            problems.append(f"point {point} applied {key} = {got!r}, requested {requested:.6g}")
    return problems


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def build_dir():
    return Path(os.environ.get("GAPIN_BUILD", ROOT / "build"))


def write_atomic(path, text):
    temporary = path.with_name(path.name + f".tmp{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def cached(deck, cache):
    """Values of a cache entry that passes the checks of a fresh run, else None. A bad entry is
    reported and removed, so that its deck runs again."""
    if not cache.exists():
        return None
    try:
        values = json.loads(cache.read_text())["values"]
        problems = check_values(values, deck)
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        problems = [f"unreadable: {error}"]
    if not problems:
        return values
    print(f"cache entry {cache.name[:12]} of {deck.title} is bad ({problems[0]}); it is removed and the "
          f"deck runs again", flush=True)
    cache.unlink(missing_ok=True)
    return None


# the ngspice process of this worker, ended by stop_child on an interrupt
_child = None


def stop_child(*_):
    """End this process's ngspice run and exit; a worker's SIGTERM handler."""
    if _child is not None:
        try:
            os.killpg(_child.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    os._exit(1)


def run(deck):
    global _child
    key = deck_hash(deck)
    cache = build_dir() / "cache" / f"{key}.json"
    values = cached(deck, cache)
    if values is not None:
        return values

    folder = build_dir() / "runs" / key
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        values = cached(deck, cache)
        if values is not None:
            return values
        (folder / "deck.sp").write_text(deck.text)
        if deck.spinit:
            shutil.copyfile(deck.spinit, folder / ".spiceinit")
        started = time.monotonic()
        with open(folder / "deck.log", "w") as log:
            # ngspice gets a session of its own, so that a terminal's interrupt reaches only
            # Gapin, which then ends it
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True)
            _child = process
            finished = False
            try:
                _, status, usage = os.wait4(process.pid, 0)
                finished = True
            finally:
                _child = None
                if not finished:
                    os.killpg(process.pid, signal.SIGKILL)
                    os.waitpid(process.pid, 0)
            process.returncode = code = os.waitstatus_to_exitcode(status)
        cost = {"wall_s": time.monotonic() - started, "peak_mb": usage.ru_maxrss / 1024,
                "transients": len(re.findall(r"^tran ", deck.text, re.M))}
        text = (folder / "deck.log").read_text(errors="replace")
        values, parse_problems = parse_echo(text, deck)
        problems = [f"{node} not settled within the doubling limit; its last levels were {found['mid']:.4g} V "
                    f"mid-run and {found['end']:.4g} V at the end" for node, found in values.items()
                    if set(found) == {"mid", "end"}]
        problems += [] if code == 0 else [f"ngspice exit code {code}"]
        problems += scan_log(text)
        problems += parse_problems
        if problems:
            shown = "\n  ".join(problems[:20])
            raise RunError(f"{deck.title}: run {key[:12]} failed ({len(problems)} problems)\n  {shown}",
                           values)
        cache.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(cache, json.dumps({"title": deck.title, "cost": cost, "values": values}))
        return values


def _run_safely(deck):
    started = time.monotonic()
    try:
        return run(deck), None, time.monotonic() - started
    except RunError as error:
        return None, str(error), time.monotonic() - started


def _worker_signals():
    # A worker leaves SIGINT to the main process, and on SIGTERM ends its ngspice run.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, stop_child)


def default_jobs():
    if os.environ.get("GAPIN_JOBS"):
        return max(1, int(os.environ["GAPIN_JOBS"]))
    free = 0
    with open("/proc/meminfo") as meminfo:
        for line in meminfo:
            if line.startswith("MemAvailable:"):
                free = int(line.split()[1]) * 1024
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, free // (2 << 30)))


class Interrupted(Exception):
    pass


def _interrupt(signum, _):
    raise Interrupted(signal.Signals(signum).name)


def progress(deck, seconds, error, left):
    verdict = "failed" if error else f"{seconds:.0f} s"
    print(f"  {deck.title}: {verdict}, {left} decks left", flush=True)


def run_all(decks, jobs=None):
    """Results in deck order: (values, None) or (None, error text). A line is printed as each
    deck finishes. SIGINT or SIGTERM ends every ngspice run of this call and raises Interrupted;
    finished decks stay in the cache, so that a rerun resumes from them."""
    jobs = jobs or default_jobs()
    results = [None] * len(decks)
    previous = signal.signal(signal.SIGTERM, _interrupt)
    try:
        if jobs == 1 or len(decks) <= 1:
            for index, deck in enumerate(decks):
                try:
                    values, error, seconds = _run_safely(deck)
                except KeyboardInterrupt:
                    raise Interrupted("SIGINT") from None
                results[index] = (values, error)
                progress(deck, seconds, error, len(decks) - index - 1)
            return results
        pool = ProcessPoolExecutor(max_workers=min(jobs, len(decks)), initializer=_worker_signals)
        try:
            futures = {pool.submit(_run_safely, deck): index for index, deck in enumerate(decks)}
            left = len(decks)
            for future in as_completed(futures):
                index = futures[future]
                values, error, seconds = future.result()
                results[index] = (values, error)
                left -= 1
                progress(decks[index], seconds, error, left)
        except (KeyboardInterrupt, Interrupted) as error:
            for process in list(pool._processes.values()):
                process.terminate()
            pool.shutdown(wait=True, cancel_futures=True)
            raise Interrupted(str(error) or "SIGINT") from None
        pool.shutdown(wait=True)
        return results
    finally:
        signal.signal(signal.SIGTERM, previous)
