# ============================================================================
# test_leaves.py   committed leaf schematics match their script
# ============================================================================

import pathlib
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "xschem" / "draw_leaves.py"


def test_schematics_are_as_written(tmp_path):
    subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], check=True, timeout=60)
    for name in ("cicada_core.sch", "mode_driver.sch"):
        written = (tmp_path / name).read_text()
        committed = (ROOT / "xschem" / name).read_text()
        assert written == committed, f"xschem/{name} differs from draw_leaves.py"
