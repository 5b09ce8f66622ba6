# ==============================================================================
# test_meas_loop.py : double-injection loop gain and margins
# ==============================================================================
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ossad_meas import loop
from ossad_meas.table import MeasureError
from meas_cli import printed, run_post

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.sp"
CASES = ROOT / "tests" / "cases" / "loop"
SOURCES = ("VSRC", "VINJ", "IINJ")


# ------------------------------------------------------------------------------
# Known loop
# ------------------------------------------------------------------------------
def known_gain(hz):
    """Return ratio of the loop in known_loop.sp, from its element values."""
    s = 2j * math.pi * np.asarray(hz, dtype=float)
    stage = 1e-3 * 1e6 / (1 + s * 1e6 * 15.9155e-12)
    feedback = 1e3 + 1 / (s * 20e-12)
    load = 1 / (1 / 10e3 + s * 2e-12 + 1 / feedback)
    return stage * load / (2e3 + load) / (1 + s * 1e3 * 20e-12)


def bench_parts(bench):
    """The bench's source lines and its control block."""
    lines = bench.read_text().splitlines()
    sources = [line for line in lines if line.split()[:1] and line.split()[0].upper() in SOURCES]
    start = lines.index(".control")
    end = lines.index(".endc")
    return sources, lines[start:end + 1]


def run_known(folder, bench=BENCH):
    sources, control = bench_parts(bench)
    deck = (CASES / "known_loop.sp").read_text().splitlines() + sources + control + [".end"]
    (folder / "known.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return loop.read(folder / "loop.dat")


def agrees(hz, tv, ti):
    """True where the combined gain is the known one within 0.1% at every frequency."""
    try:
        gain = loop.combine(tv, ti)
    except MeasureError:
        return False
    known = known_gain(hz)
    return bool(np.all(np.abs(gain / known - 1) < 1e-3))


def test_bench_measures_known_loop(tmp_path):
    hz, tv, ti, _, _ = run_known(tmp_path)
    assert agrees(hz, tv, ti)

    # the lone voltage injection is not the loop gain here
    assert not np.all(np.abs(tv / known_gain(hz) - 1) < 1e-3)
    measured = loop.margins(hz, loop.combine(tv, ti))
    expected = loop.margins(hz, known_gain(hz))
    assert measured["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.05)
    assert measured["gm_db"] == pytest.approx(expected["gm_db"], abs=0.05)
    assert measured["gain_db"] == pytest.approx(60 + 20 * math.log10(10 / 12), abs=0.01)


@pytest.mark.parametrize("patch", ["double_current", "swapped_injection", "wrong_sign"])
def test_known_loop_catches_planted_bench_bug(tmp_path, patch):
    bench = tmp_path / "loop.sp"
    shutil.copy(BENCH, bench)
    result = subprocess.run(["patch", "-s", str(bench), str(CASES / f"{patch}.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    hz, tv, ti, _, _ = run_known(tmp_path, bench)
    assert not agrees(hz, tv, ti)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
def three_poles(hz, a0=1e4, dominant=1e3, second=20e6):
    s = 2j * math.pi * np.asarray(hz)
    return a0 / (1 + s / (2 * math.pi * dominant)) / (1 + s / (2 * math.pi * second)) ** 2


def test_margins_of_three_pole_loop():
    hz = np.logspace(0, 9, 3601)
    figures = loop.margins(hz, three_poles(hz))

    # phase -180 where the two equal poles give 90 degrees, at 20 MHz
    assert figures["phase180_hz"] == pytest.approx(20e6 * math.tan(math.radians(45)), rel=2e-3)
    unity = figures["ugf_hz"]
    assert abs(three_poles(unity)) == pytest.approx(1, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(three_poles(unity))), abs=0.05)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(abs(three_poles(20e6))), abs=0.05)
    assert figures["gain_db"] == pytest.approx(80, abs=1e-3)


def test_least_margin_over_every_crossing():
    hz = np.logspace(0, 9, 3601)
    s = 2j * math.pi * hz
    bump = (1 + s / (2 * math.pi * 30e6)) / (1 + s / (2 * math.pi * 60e6))
    gain = three_poles(hz, second=200e6) * 8 * bump / (1 + s / (2 * math.pi * 8e6))
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)) >= 1
    figures = loop.margins(hz, gain)
    crossings = np.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]
    margins = [180 + math.degrees(np.unwrap(np.angle(gain))[index]) for index in crossings]
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.5)


@pytest.mark.parametrize("gain, message", [
    (lambda hz: -three_poles(hz), "positive or an injection is reversed"),
    (lambda hz: three_poles(hz, a0=0.5), "below unity"),
    (lambda hz: three_poles(hz, second=1e12), "never reaches -180"),
])
def test_margins_refuse_loops_they_cannot_read(gain, message):
    hz = np.logspace(0, 9, 361)
    with pytest.raises(MeasureError, match=message):
        loop.margins(hz, gain(hz))


def test_margins_need_crossing_in_sweep():
    hz = np.logspace(0, 3, 121)
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        loop.margins(hz, three_poles(hz))


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------
def write_bench_table(folder, hz, gain, text=None):
    # voltage and current ratios that combine to gain
    gain = np.asarray(gain, dtype=complex)
    voltage = 2 * gain
    current = 2 * gain + 2 + 1 / gain
    closed = gain / (1 + gain)
    header = " frequency " + " ".join(loop.COLUMNS)
    rows = [f" {f:.12e} {v.real:.12e} {v.imag:.12e} {i.real:.12e} {i.imag:.12e} "
            f"{c.real:.12e} {c.imag:.12e} {c.real:.12e} {c.imag:.12e}"
            for f, v, i, c in zip(hz, voltage, current, closed)]
    (folder / "loop.dat").write_text(text if text is not None else header + "\n" + "\n".join(rows) + "\n")


def test_post_prints_margins_and_peaking(tmp_path):
    hz = np.logspace(0, 9, 361)
    gain = three_poles(hz)
    write_bench_table(tmp_path, hz, gain)
    result = run_post(tmp_path, "loop")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    expected = loop.margins(hz, gain)
    for name in ("gain_db", "ugf_hz", "pm_deg", "gm_db"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-4)
    assert figures["peak_db"] == pytest.approx(figures["peak_loop_db"], abs=1e-9)
    assert figures["peak_db"] > 0


@pytest.mark.parametrize("text, message", [
    (" frequency tv_re tv_im\n 1 1 0\n 2 1 0\n", "missing column"),
    (" frequency " + " ".join(loop.COLUMNS) + "\n 1 1 0 1 0 1 0 1 0\n 2 1 0 1 O 1 0 1 0\n", "not a number"),
    ("", "empty"),
])
def test_post_refuses_garbled_table(tmp_path, text, message):
    write_bench_table(tmp_path, [], [], text=text)
    result = run_post(tmp_path, "loop")
    assert result.returncode != 0
    assert message in result.stderr


def test_post_without_table_fails(tmp_path):
    result = run_post(tmp_path, "loop")
    assert result.returncode != 0
    assert "no such file" in result.stderr
