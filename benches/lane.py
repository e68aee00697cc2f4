"""Command of bench lane: block runs at the corner, the ring-and-detector run, then the whole lane."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import lanerun  # noqa: E402

if __name__ == "__main__":
    for name, value in lanerun.main().items():
        print(f"{name} = {value:.6g}")
