# ==============================================================================
# test_meas_step.py : settling of the step bench
# ==============================================================================
import math

import numpy as np
import pytest

from ossad_meas.measure import settle
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_post


RISE = 1.001e-6
FALL = 3.501e-6
DECADES = math.log(0.4 / 0.4e-3)


def step_run(rise_tau, fall_tau, end=6e-6):
    t = np.arange(0, round(end / 0.5e-9) + 1) * 0.5e-9
    vin = np.interp(t, [0, 1e-6, 1.002e-6, 3.5e-6, 3.502e-6, 6e-6],
                    [0.2, 0.2, 0.6, 0.6, 0.2, 0.2])
    vsamp = np.where(t < RISE, 0.2, 0.6 - 0.4 * np.exp(-(t - RISE) / rise_tau))
    vsamp = np.where(t < FALL, vsamp, 0.2 + 0.4 * np.exp(-(t - FALL) / fall_tau))
    return t, vin, vsamp


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_rise_slower():
    figures = settle(*step_run(20e-9, 10e-9))
    assert figures["settle_rise_ns"] == pytest.approx(20 * DECADES, abs=0.3)
    assert figures["settle_fall_ns"] == pytest.approx(10 * DECADES, abs=0.3)
    assert figures["settle_ns"] == pytest.approx(20 * DECADES, abs=0.3)


def test_fall_slower():
    figures = settle(*step_run(10e-9, 25e-9))
    assert figures["settle_rise_ns"] == pytest.approx(10 * DECADES, abs=0.3)
    assert figures["settle_fall_ns"] == pytest.approx(25 * DECADES, abs=0.3)
    assert figures["settle_ns"] == pytest.approx(25 * DECADES, abs=0.3)


def test_late_excursion_counts():
    t, vin, vsamp = step_run(10e-9, 10e-9)

    # 1 mV bump 600 to 620 ns after the rising edge, with 0.5 ns edges
    vsamp = vsamp + np.interp(t - RISE, [600e-9, 600.5e-9, 620e-9, 620.5e-9], [0, 1e-3, 1e-3, 0])
    figures = settle(t, vin, vsamp)
    assert figures["settle_rise_ns"] == pytest.approx(620.3, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(620.3, abs=0.1)
    assert figures["ring_mv"] == pytest.approx(1.0, abs=1e-3)


def test_ringing_after_first_entry():
    t, vin, vsamp = step_run(10e-9, 10e-9)
    assert settle(t, vin, vsamp)["ring_mv"] <= 0.4

    # decaying 20 MHz ring of 0.8 mV after the rising edge
    after = np.clip(t - RISE, 0, None)
    ring = 0.8e-3 * np.sin(2 * np.pi * 20e6 * after) * np.exp(-after / 100e-9)
    figures = settle(t, vin, vsamp + np.where(t > RISE, ring, 0))
    assert 0.4 < figures["ring_mv"] < 0.8


def test_no_falling_edge():
    t, vin, vsamp = step_run(10e-9, 10e-9)
    vin = np.where(t > 3.5e-6, 0.6, vin)
    with pytest.raises(MeasureError, match="vin has no falling edge"):
        settle(t, vin, vsamp)


def test_data_end_early():
    with pytest.raises(MeasureError, match="data cover 0 us to 5 us, not the falling edge.s final value at 5.501 us"):
        settle(*step_run(10e-9, 10e-9, end=5e-6))


def test_flat_input():
    t, vin, vsamp = step_run(10e-9, 10e-9)
    with pytest.raises(MeasureError, match="vin does not step"):
        settle(t, np.full_like(t, 0.4), vsamp)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line(tmp_path):
    t, vin, vsamp = step_run(20e-9, 10e-9)
    write_table(tmp_path / "step.dat", {"time": t, "vin": vin, "vsamp": vsamp, "i_vdda": 0 * t})
    result = run_post(tmp_path, "step")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["settle_ns", "settle_rise_ns", "settle_fall_ns", "ring_mv"]
    assert figures["settle_ns"] == pytest.approx(20 * DECADES, abs=0.3)


def test_command_line_named_file(tmp_path):
    t, vin, vsamp = step_run(10e-9, 20e-9)
    write_table(tmp_path / "other.dat", {"time": t, "vin": vin, "vsamp": vsamp})
    result = run_post(tmp_path, "step", str(tmp_path / "other.dat"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["settle_fall_ns"] == pytest.approx(20 * DECADES, abs=0.3)


def test_command_line_missing_file(tmp_path):
    result = run_post(tmp_path, "step")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "step.dat: no such file" in result.stderr


def test_command_line_garbled(tmp_path):
    (tmp_path / "step.dat").write_text(" time vin vsamp\n 0 0.2 0.2\n 1e-9 0.2 *\n")
    result = run_post(tmp_path, "step")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 3: '*' is not a number" in result.stderr


def test_command_line_usage(tmp_path):
    assert run_post(tmp_path, "ladder").returncode == 2
    result = run_post(None, "step")
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr
