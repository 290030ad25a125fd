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
    assert len(direct) == 3 and len(tian) == 3, result.stdout[-2000:]
    # one case near 75 degrees and one near 20, so a sign slip cannot pass both
    assert direct[0] > 60 and direct[1] < 30
    # the third is the first at 85 C, where the break wire is 23 % above its 27 C
    # value; its own margin moves only a little
    assert direct[2] > 60 and direct[2] != pytest.approx(direct[0], abs=0.05)
    for expected, measured in zip(direct, tian):
        assert measured == pytest.approx(expected, abs=0.5)
