"""Command of bench lane: block runs at the corner, two loop-open runs of lane_core that
give the thermal start, then the whole transistor lane with PRBS7. The corner comes from
SIGNOFF_CORNER and the cores from OMP_NUM_THREADS, as signoff sets them."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import lanerun  # noqa: E402

if __name__ == "__main__":
    for name, value in lanerun.main().items():
        print(f"{name} = {value:.6g}")
