import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_tian_matches_a_direct_break():
    result = subprocess.run(
        ["ngspice", "-b", str(ROOT / "tests/cases/loop_gain_toy.sp")],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    direct = [float(x) for x in re.findall(r"direct_margin_deg = (\S+)", result.stdout)]
    tian = [float(x) for x in re.findall(r"tian_margin_deg = (\S+)", result.stdout)]
    assert len(direct) == 2 and len(tian) == 2, result.stdout[-2000:]
    # one case near 75 degrees and one near 13, so a sign slip cannot pass both
    assert direct[0] > 60 and direct[1] < 30
    for expected, measured in zip(direct, tian):
        assert measured == pytest.approx(expected, abs=0.5)
