"""Layout driver: a block that can't be drawn must stop make"""

import os
import shutil
import subprocess
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "layout"


def draw(tmp_path, kit_path, cells="vco_pair"):
    shutil.copytree(LAYOUT, tmp_path / "layout")
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "TMPDIR": str(tmp_path),
           "KLAYOUT_PATH": str(kit_path)}
    return subprocess.run(["klayout", "-zz", "-rd", f"cells={cells}", "-r", "layout/draw.py"],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)


def test_missing_kit_library_fails_without_a_gds(tmp_path):
    empty = tmp_path / "nokit"
    empty.mkdir()
    result = draw(tmp_path, empty)
    assert result.returncode != 0
    assert "SG13_dev did not load" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / "vco_pair.gds").exists()


def test_unknown_block_fails(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    result = draw(tmp_path, kit, cells="vco_nothing")
    assert result.returncode != 0
    assert "unknown block vco_nothing" in result.stdout + result.stderr
