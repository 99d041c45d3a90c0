# ---------------------------------------------------------------------------
# netlists.py: plain and extracted cell netlists
# ---------------------------------------------------------------------------

import fcntl
import os
import re
import subprocess
from pathlib import Path

from gapin.kits import Kit
from gapin.spice import build_dir


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _source_text(source: Path | str) -> str:
    if isinstance(source, Path):
        return source.read_text(encoding="utf-8")
    return source


def _joined_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_text(source: Path | str, cell_full: str) -> str:
    text = _source_text(source)
    name = re.escape(cell_full)
    starts = list(re.finditer(rf"^[ \t]*\.subckt[ \t]+{name}(?=\s|$)", text, re.IGNORECASE | re.MULTILINE))
    if len(starts) != 1:
        raise NetlistError(f"expected one subcircuit {cell_full}, found {len(starts)}")
    end = re.compile(r"^[ \t]*\.ends\b.*$", re.IGNORECASE | re.MULTILINE).search(text, starts[0].end())
    if end is None:
        raise NetlistError(f"subcircuit {cell_full} has no .ends")
    return text[starts[0].start():end.end()] + "\n"


def subckt_ports(text_or_path: Path | str, cell_full: str) -> list[str]:
    header = _joined_lines(subckt_text(text_or_path, cell_full))[0]
    words = header.split()[2:]
    ports = [word for word in words if "=" not in word]
    if not ports:
        raise NetlistError(f"subcircuit {cell_full} has no ports")
    if ports != words[:len(ports)]:
        raise NetlistError(f"subcircuit {cell_full} mixes ports and parameters: {header!r}")
    return ports


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

SCALE_SUFFIX = {
    "":    1.0,
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)


def spice_number(word: str) -> float:
    match = SPICE_NUMBER.fullmatch(word)
    if match is None:
        raise NetlistError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SCALE_SUFFIX[match.group(2).lower()]


def _parameters(words: list[str], line: str) -> dict[str, str]:
    parameters = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"malformed parameter {word!r} in {line!r}")
        key = key.lower()
        if key in parameters:
            raise NetlistError(f"parameter {key} given twice in {line!r}")
        parameters[key] = value
    return parameters


def _multiplier(parameters: dict[str, str], line: str) -> int:
    total = 1.0
    for key in ("m", "mult"):
        if key in parameters:
            total *= spice_number(parameters[key])
    if total < 1 or total != int(total):
        raise NetlistError(f"multiplier {total} is not a whole count in {line!r}")
    return int(total)


# ---------------------------------------------------------------------------
# CDL conversion
# ---------------------------------------------------------------------------

CDL_MODELS = {
    "nfet_01v8":     "sky130_fd_pr__nfet_01v8",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
}

CDL_DROPPED = {"m", "mult", "sa", "sb", "sd", "topography", "area", "perim"}


def _convert_mosfet(line: str) -> str:
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or words[1:6] != nodes:
        raise NetlistError(f"MOSFET line needs four nodes and a model: {line!r}")
    drain, gate, source, bulk, model = nodes
    if model not in CDL_MODELS:
        raise NetlistError(f"unknown device model {model!r} in {line!r}")

    parameters = _parameters(words[6:], line)
    unknown = sorted(set(parameters) - CDL_DROPPED - {"w", "l"})
    if unknown:
        raise NetlistError(f"unknown parameters {', '.join(unknown)} in {line!r}")
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"MOSFET line without w or l: {line!r}")
    for key in ("w", "l"):
        if spice_number(parameters[key]) <= 0:
            raise NetlistError(f"{key} is not positive in {line!r}")

    # w and l stay in um as written, because the combined models set scale to 1e-6.
    converted = (f"X{words[0][1:]} {drain} {gate} {source} {bulk} {CDL_MODELS[model]} "
                 f"w={parameters['w']} l={parameters['l']}")
    count = _multiplier(parameters, line)
    if count != 1:
        converted += f" m={count}"
    return converted


def convert_cdl(text: str) -> str:
    lines = _joined_lines(text)
    if not lines or not lines[0].lower().startswith(".subckt "):
        raise NetlistError("CDL text does not open with .SUBCKT")
    if lines[-1].lower().split()[0] != ".ends":
        raise NetlistError("CDL text does not close with .ENDS")

    # Device lines
    converted = [lines[0]]
    for line in lines[1:-1]:
        head = line.split()[0].lower()
        if line.startswith("*"):
            converted.append(line)
        elif head in (".subckt", ".ends"):
            raise NetlistError(f"nested or repeated {head} in CDL text: {line!r}")
        elif head.startswith("m"):
            converted.append(_convert_mosfet(line))
        else:
            raise NetlistError(f"unsupported CDL line: {line!r}")
    converted.append(".ends")
    return "\n".join(converted) + "\n"


# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

def plain_netlist(kit: Kit, cell_short: str, dest_dir: Path) -> Path:
    full = kit.cell_name(cell_short)
    text = subckt_text(kit.plain_source, full)
    if kit.plain_source.suffix.lower() == ".cdl":
        text = f"* {full}, converted from {kit.plain_source}\n" + convert_cdl(text)
    else:
        text = f"* {full}, taken from {kit.plain_source}\n" + text

    dest_dir = Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    path = dest_dir / f"{full}.spice"

    # written under another name and renamed, so that a parallel job never reads half a file
    if not path.is_file() or path.read_text(encoding="utf-8") != text:
        temporary = path.with_name(f"{path.name}.{os.getpid()}")
        temporary.write_text(text, encoding="utf-8")
        os.replace(temporary, path)
    return path


def extracted_netlist(kit: Kit, cell_short: str, root: Path) -> Path:
    """The netlist that signoff extract writes, in the build folder. signoff works in a folder of
    its own there, beside a link to the project's configurations, so that a build writes nothing
    outside the build folder."""
    full = kit.cell_name(cell_short)
    path = build_dir() / "extracted" / f"{full}.spice"
    work = build_dir() / "extract"

    # signoff refuses a second extraction into the same folder, so parallel jobs take turns
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.parent / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.is_file():
            work.mkdir(parents=True, exist_ok=True)
            if not (work / "signoff").exists():
                (work / "signoff").symlink_to(Path(root).resolve() / "signoff")
            result = subprocess.run(["signoff", "extract", f"signoff/{kit.name}.toml", full, "--to", str(path.parent)],
                                    cwd=work, capture_output=True, text=True)
            if result.returncode != 0:
                raise NetlistError(f"signoff extract of {full} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    if not path.is_file():
        raise NetlistError(f"signoff extract wrote no {path}")
    return path


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def devices(text: str) -> list[dict]:
    found = []
    for line in _joined_lines(text):
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or words[1:6] != nodes:
            raise NetlistError(f"device line needs four nodes and a model: {line!r}")
        parameters = _parameters(words[6:], line)
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"device line without w or l: {line!r}")

        # Sizes are in scaled units, and the models' scale of 1e-6 makes those um.
        found.append({
            "name":   words[0],
            "drain":  nodes[0],
            "gate":   nodes[1],
            "source": nodes[2],
            "bulk":   nodes[3],
            "model":  nodes[4],
            "w":      spice_number(parameters["w"]),
            "l":      spice_number(parameters["l"]),
            "m":      _multiplier(parameters, line),
        })
    return found
