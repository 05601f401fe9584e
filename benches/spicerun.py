"""Writes and runs ngspice decks for the project's benches, at a corner of the limits file."""
import os
import pathlib
import re
import subprocess
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gusedge.limits.toml"
CONFIG = ROOT / "signoff" / "gusedge.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines in a log that void a run. ngspice exits 0 after an aborted analysis. A singular matrix
# met during gmin or source stepping is recovered from, so it is not listed; an analysis that
# does not recover ends in 'aborted' or 'timestep too small', and its outputs are missing.
FATAL = re.compile(
    r"(\berror\b|aborted|timestep too small|could not find|unknown (subckt|model|parameter)|fatal)",
    re.IGNORECASE,
)
BENIGN = re.compile(r"(Model issue on line|sh_warn|binning|warning: .*no dc path)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def write_atomic(path, text):
    """Write a file that other runs may be reading: a whole old copy or a whole new one, never half."""
    path = pathlib.Path(path)
    if path.exists() and path.read_text() == text:
        return path
    part = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    part.write_text(text)
    os.replace(part, path)
    return path


def signoff_corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def crossings():
    """Corners of benches/crossings.toml, each its base corner with temp, vdd or params moved."""
    base = signoff_corners()
    with open(CROSSINGS, "rb") as handle:
        data = tomllib.load(handle)
    out = {}
    for entry in data["crossing"]:
        if entry["name"] in base or entry["base"] not in base:
            raise KeyError(f"crossing {entry['name']}: name taken or base {entry['base']} unknown")
        unknown = set(entry) - {"name", "base", "temp", "vdd", "params"}
        if unknown:
            raise KeyError(f"crossing {entry['name']}: unknown keys {sorted(unknown)}")
        corner = dict(base[entry["base"]], name=entry["name"], base=entry["base"])
        corner.update({key: entry[key] for key in ("temp", "vdd") if key in entry})
        corner["params"] = dict(corner["params"], **entry.get("params", {}))
        out[entry["name"]] = corner
    return out


def corners():
    """Every corner a bench can be run at: the limits file's, then the crossings."""
    return dict(signoff_corners(), **crossings())


def base_corner(name):
    """The limits file's corner that a crossing moves, or the corner itself."""
    return corners()[name].get("base", name)


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        data = tomllib.load(handle)
    return list(data["library"]["cells"])


def bench_cells(bench):
    """Cells that a bench of the signoff configuration names, which its netlist holds under signoff."""
    with open(CONFIG, "rb") as handle:
        data = tomllib.load(handle)
    for entry in data.get("bench", []):
        if entry.get("name") == bench:
            return list(entry["cell"])
    raise SimulationError(f"no bench {bench} in the signoff configuration")


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(corner=None, temp=None):
    """Model, temperature and corner parameters, as signoff writes them for a deck."""
    if under_signoff() and corner is None:
        text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if temp is not None:
            text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
        return text
    corner = corner or "tt"
    spec = corners()[corner]
    lines = [
        f"* {corner} temp={spec['temp'] if temp is None else temp}",
        f".include {PDK / 'models' / 'ngspice' / MODEL_FILES[spec['process']]}",
        ".option seed=1",
        f".temp {spec['temp'] if temp is None else temp}",
        f".param vdd={spec['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in spec.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def cells(folder, drop=(), merged=False):
    """Path of a file holding every leaf cell (signoff's copy, or one made from spice/), less those in drop,
    with parallel copies merged (merged_parallel) for decks that run without mismatch."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if under_signoff():
        text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        parts = [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in leaf_cells()]
        text = "* leaf cells, copied from spice/\n" + "\n".join(parts)
    if not drop and not merged and under_signoff():
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for name in drop:
        text, count = re.subn(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text,
                              flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if count != 1 and name in leaf_cells():
            raise SimulationError(f"cell {name} found {count} times in the netlist")
    name = "cells" + "".join("_" + cell for cell in drop) + ("_merged" if merged else "")
    return write_atomic(folder / f"{name}.spice", merged_parallel(text) if merged else text)


def merged_parallel(text):
    """The cells with every set of parallel copies of one device (same nets, model and sizes within a
    subcircuit) written as its first copy with m = the copies' total.

    Exact only with the mismatch off: each copy draws its own delvtrand, which mm = 0 (every deck
    without mismatch) zeroes. A copy that differs in any net or size stays apart, so a slip in
    one unit is still simulated as drawn.
    """
    lines, joined = [], []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    first, total = {}, {}
    for line in joined:
        words = line.split("$")[0].split()
        low = words[0].lower() if words else ""
        if low == ".subckt":
            first = {}
        if not low.startswith("n") or len(words) < 6:
            lines.append(line)
            continue
        params = [word for word in words[6:] if not word.lower().startswith("m=")]
        count = [float(word[2:]) for word in words[6:] if word.lower().startswith("m=")] or [1.0]
        key = (tuple(word.lower() for word in words[1:6]), tuple(sorted(params)))
        if key in first:
            total[first[key]] += count[0]
            continue
        first[key] = len(lines)
        total[len(lines)] = count[0]
        lines.append(" ".join([words[0], *words[1:6], *params]))
    for index, copies in total.items():
        lines[index] += f" m={copies:g}"
    return "\n".join(lines) + "\n"


def parent(name):
    """Include line for a parent level (ring, top), which signoff never lists as a cell."""
    return f".include {ROOT / 'spice' / (name + '.sp')}\n"


def run_and_write(raw, saved):
    """Control lines that run the transient, write the saved vectors to raw and print the cost."""
    vectors = " ".join(saved)
    return [f"save {vectors}", "run", f"write {raw} {vectors}", "let points = length(time)", "print points",
            "rusage time", ".endc", ".end"]


def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Raises on any sign of a failed run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Runs side by side share a folder's .spiceinit: a half-written one starts ngspice without the kit.
    write_atomic(folder / ".spiceinit", f"osdi {OSDI}\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line) and not BENIGN.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{folder / name}.sp: " + "; ".join(bad[:5] or [f"exit {result.returncode}"]))
    return log


def measures(log, names):
    """Values printed as 'name = number'; a missing or failed measure raises."""
    values = {}
    for key in names:
        match = re.search(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"measure {key} missing or failed")
        values[key] = float(match.group(1))
    return values
