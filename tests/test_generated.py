import runpy
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_vi_stage_schematic_is_its_generator_output(tmp_path):
    generator = runpy.run_path(str(ROOT / "cells" / "vi_stage_sch.py"))
    generator["emit"](str(tmp_path / "vi_stage.sch"))
    assert (tmp_path / "vi_stage.sch").read_text() == (ROOT / "cells" / "vi_stage.sch").read_text()
