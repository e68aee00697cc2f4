"""The corner, models and netlists that a bench script works with.

Under the sign-off tool a command bench gets $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR. Run by hand (make targets), the same files are written here from the
corner's entry in signoff/lane.limits.toml and from build/cells.
"""
import os
import resource
import time
from pathlib import Path

from rxlane import lanedeck, spice


class Context:
    def __init__(self, corner=None, folder=None):
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        self.entry = spice.corner(self.corner)
        channel = lanedeck.channel_name()
        default = f"lane_{self.corner}" if channel == "bench" else f"lane_{self.corner}_{channel}"
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "work" / default)
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(spice.header(self.corner))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(path.read_text() for path in sorted(spice.CELLS.glob("*.spice"))))
        for path in (self.header, self.netlist):
            if not path.is_file() or not path.stat().st_size:
                raise spice.SimulationError(f"{path} is missing or empty")
        self.vdd = float(self.entry["vdd"])
        self.vcc = float(self.entry["params"]["vcc"])
        self.cpu = {}
        # block runs that fell back to a transient operating point
        self.transient_ops = []

    def deck(self, title, body, klu=True):
        solver = ".options klu\n" if klu else ""
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                f".param vdd={self.vdd} vcc={self.vcc}\n{solver}{body}\n.end\n")

    def run(self, name, title, body, timeout=None, klu=True):
        """Run one block or lane deck in its own sub-folder; returns (log, folder). CPU seconds go to self.cpu."""
        folder = self.folder / name
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        log = spice.run(self.deck(title, body, klu), folder, name, timeout)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, time.monotonic() - start)
        return log, folder
