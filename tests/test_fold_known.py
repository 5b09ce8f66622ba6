# ==============================================================================
# test_fold_known.py : the fold bench's recovery measure on a known answer
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "folded" / "fold.sp"
KNOWN = ROOT / "tests" / "cases" / "fold_known.sp"
BEGIN = "* -- recovery measure"
END = "* -- end of recovery measure --"


def measure_lines(text):
    """The lines between the recovery measure's two markers."""
    start = text.index(BEGIN)
    return text[text.index("\n", start):text.index(END)]


def test_known_deck_holds_the_bench_lines():
    assert measure_lines(KNOWN.read_text()) == measure_lines(BENCH.read_text())


def test_recovery_of_known_shapes(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run([ngspice, "-b", str(KNOWN)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = dict(re.findall(r"^(fold_recover_\w+_ns) = ([-0-9.e+]+)", run.stdout, re.M))
    assert set(figures) == {"fold_recover_rise_ns", "fold_recover_fall_ns"}, run.stdout + run.stderr
    # closed forms 10n ln 20 and 5n ln 40; the measure may read one 0.2 ns step early
    assert 29.96 - 0.25 <= float(figures["fold_recover_rise_ns"]) <= 29.96 + 0.05
    assert 18.44 - 0.25 <= float(figures["fold_recover_fall_ns"]) <= 18.44 + 0.05
