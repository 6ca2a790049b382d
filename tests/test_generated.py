"""Generated netlists match their generators"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_dac_netlist_is_the_generators(tmp_path):
    written = tmp_path / "trim_dac.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_dac.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "netlist" / "trim_dac.sp").read_text()
