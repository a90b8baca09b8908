# The operating-point record on run folders with known logs

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "operating_points"
sys.path.insert(0, str(ROOT / "scripts"))
import operating_points  # noqa: E402


def test_verdicts():
    assert operating_points.table(CASES) == [
        ("open_loop", "ff_cold", "fallback"),
        ("open_loop", "tt", "converged"),
        ("startup", "ss_cold", "failed"),
        ("startup", "tt", "converged"),
    ]


def test_any_miss_fails(capsys):
    assert operating_points.main([str(CASES)]) == 1
    assert "2 of 4 runs converged, 1 fell back to a transient operating point, 1 failed" in capsys.readouterr().out


def test_all_converged_passes(tmp_path):
    for run in ["open_loop/tt", "startup/tt"]:
        shutil.copytree(CASES / "spec" / run, tmp_path / "spec" / run)
    assert operating_points.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("damage", ["no log", "empty log", "no runs"])
def test_broken_folder_fails(tmp_path, damage):
    shutil.copytree(CASES / "spec" / "startup" / "tt", tmp_path / "spec" / "startup" / "tt")
    log = tmp_path / "spec" / "startup" / "tt" / "run.log"
    if damage == "no log":
        log.unlink()
    elif damage == "empty log":
        log.write_text("")
    else:
        shutil.rmtree(tmp_path / "spec")
    assert operating_points.main([str(tmp_path)]) == 1
