"""Corner headers and ngspice runs for the project's own make targets and block runs.

Inside `signoff run` the header comes from $SIGNOFF_HEADER; this module makes the
same model lines from the corners of signoff/lane.limits.toml for runs outside it, and
from the crossings of benches/crossings.toml, which only the block runs of make crossings use.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
CELLS = ROOT / "build" / "cells"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT must point at a folder holding ihp-sg13g2")
    return Path(root)


def corners():
    """The locked corners, then the crossings that only make crossings runs."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        for entry in tomllib.loads(path.read_text())["corner"]:
            if entry["name"] in found:
                raise SimulationError(f"corner {entry['name']!r} is named twice ({path.name})")
            found[entry["name"]] = entry
    return found


def corner(name):
    found = corners()
    if name not in found:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(found)}")
    return found[name]


def header(name, mismatch=False):
    """Model, temperature and supply lines for one corner."""
    entry = corner(name)
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}",
        "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']}")
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def cell_includes(names=None):
    """.include lines for the netlisted leaf cells (all of them, or those named)."""
    paths = sorted(CELLS.glob("*.spice")) if names is None else [CELLS / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing or not paths:
        raise SimulationError(f"netlists missing, run make cells: {', '.join(missing) or CELLS}")
    return "".join(f".include {path}\n" for path in paths)


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such command|^undefined parameter", re.I | re.M)


def run(deck, folder, name="run", timeout=None):
    """Run one deck (full text, title line first) in its own folder. Returns the log text.

    A run is bounded by the simulated time its deck asks for, not by the wall clock, which
    depends on the machine's load; under signoff the bench's own limit applies. A timeout
    in seconds may still be given for a deck that could hang."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path} failed (exit {done.returncode}): {'; '.join(bad[:3]) or log[-400:]}")
    return log


def values(log):
    """Every 'name = number' line of a log, as {name: [numbers]}."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log, re.M):
        try:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
        except ValueError:
            continue
    return found
