# ==============================================================================
# test_meas_powerdown.py : power-down supply current
# ==============================================================================

import numpy as np
import pytest

from ossad_meas.measure import powerdown
from ossad_meas.table import MeasureError, write_table
from meas_cli import run_post


FALL = 5.0005e-6


def powerdown_run(end=8e-6, rise_again=None):
    coarse = np.arange(0, round(end / 20e-9) + 1) * 20e-9
    fine = np.concatenate([np.arange(0, 1601) * 1e-9 + 4.9e-6, np.arange(0, 5001) * 0.1e-9 + 7e-6])
    corners = [5e-6, 5.001e-6, 7.0e-6, 7.5e-6, 7.5001e-6]
    t = np.unique(np.round(np.concatenate([coarse, fine, corners]), 15))
    t = t[t <= end]

    en = np.interp(t, [0.5e-6, 0.501e-6, 5e-6, 5.001e-6], [0, 1.8, 1.8, 0])
    if rise_again is not None:
        en = np.where(t < rise_again, en, 1.8)

    # 300 uA decaying after EN falls, a 2 uA pulse inside the first 1 us,
    # 0.15 uA leakage and a 0.5 uA pulse from 7.0 to 7.5 us
    since = np.maximum(t - FALL, 0)
    current = np.where(t < FALL, 300e-6, 300e-6 * np.exp(-since / 50e-9) + 0.15e-6)
    current += np.interp(t, [5.3e-6, 5.3001e-6, 5.6e-6, 5.6001e-6], [0, 2e-6, 2e-6, 0])
    current += np.interp(t, [7.0e-6, 7.0001e-6, 7.5e-6, 7.5001e-6], [0, 0.5e-6, 0.5e-6, 0])
    return {"time": t, "en": en, "i_vdda": current}


def expected_ua(end=8e-6):
    start = FALL + 1e-6
    pulse = min(end, 7.5e-6) - 7.0e-6
    return (0.15e-6 + 0.5e-6 * pulse / (end - start)) * 1e6


def measure(columns):
    return powerdown(columns["time"], columns["en"], columns["i_vdda"])["pd_ua"]


# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------
def test_time_average_from_one_us_after_fall():
    assert measure(powerdown_run()) == pytest.approx(expected_ua(), abs=1e-4)


def test_shorter_run():
    assert measure(powerdown_run(end=7.2e-6)) == pytest.approx(expected_ua(7.2e-6), abs=1e-4)


def test_data_end_early():
    with pytest.raises(MeasureError, match="less than 2 us after en falls"):
        measure(powerdown_run(end=6.9e-6))


def test_en_rises_again():
    with pytest.raises(MeasureError, match="en rises again at 7.2 us"):
        measure(powerdown_run(rise_again=7.2e-6))


def test_en_never_falls():
    columns = powerdown_run()
    columns["en"] = np.interp(columns["time"], [0.5e-6, 0.501e-6], [0, 1.8])
    with pytest.raises(MeasureError, match="en never falls"):
        measure(columns)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line(tmp_path):
    write_table(tmp_path / "powerdown.dat", powerdown_run())
    result = run_post(tmp_path, "powerdown")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "pd_ua"
    assert float(value) == pytest.approx(expected_ua(), abs=1e-4)


def test_command_line_time_reversed(tmp_path):
    columns = powerdown_run()
    write_table(tmp_path / "powerdown.dat", {name: values[::-1] for name, values in columns.items()})
    result = run_post(tmp_path, "powerdown")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "time does not increase at line 3" in result.stderr


def test_command_line_empty(tmp_path):
    (tmp_path / "powerdown.dat").write_text("")
    result = run_post(tmp_path, "powerdown")
    assert result.returncode != 0
    assert "powerdown.dat: file is empty" in result.stderr
