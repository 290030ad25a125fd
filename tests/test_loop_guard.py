import shutil
import subprocess
from pathlib import Path

import pytest

from maltau import kit

ROOT = Path(__file__).resolve().parents[1]


def test_loop_bench_prints_no_figure_without_its_dc_path(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "loop.sp", copy / "benches" / "loop.sp")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/loop_no_dc_path.patch")],
                   cwd=copy, check=True)
    deck = (copy / "benches" / "loop.sp").read_text()
    assert "rdc " not in deck
    with pytest.raises(kit.SimulationError):
        kit.run(deck, "tt", tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "no loop figure" in log
    assert "pm_deg =" not in log
