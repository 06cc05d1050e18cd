# ---------------------------------------------------------------------------
# test_stage.py           stage schematic against its script
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_stage_schematic_is_its_script_output(tmp_path):
    target = tmp_path / "stage.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "stage.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / "stage.sch").read_text()
