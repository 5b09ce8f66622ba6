# ==============================================================================
# test_meas_startup.py : bias start-up on the enable edge and the ramp
# ==============================================================================
import math

import numpy as np
import pytest

from ossad_meas.measure import startup
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_post


ENABLE = 0.201e-6
RAMP = 0.105e-6
TWENTY = math.log(20)


def enable_run(current_tau, line_tau):
    t = np.arange(0, 6001) * 1e-9
    en = np.interp(t, [0.2e-6, 0.202e-6], [0, 1.8])
    current = 10e-6 * (1 - np.exp(-np.maximum(t - 0.25e-6, 0) / current_tau))
    line = np.where(t < 0.22e-6, 1.8, 1.1 + 0.7 * np.exp(-np.maximum(t - 0.22e-6, 0) / line_tau))
    return {"time": t, "en": en, "s_iopa": current, "s_line": line}


def ramp_run(current_tau, line_tau):
    t = np.arange(0, 6001) * 1e-9
    vdda = np.interp(t, [0.1e-6, 0.6e-6], [0, 1.8])
    current = 10e-6 * (1 - np.exp(-np.maximum(t - 0.3e-6, 0) / current_tau))
    line = 1.1 * (1 - np.exp(-np.maximum(t - 0.15e-6, 0) / line_tau))
    return {"time": t, "vdda": vdda, "s_iopa": current, "s_line": line}


def enable_line_us(tau):
    return (0.22e-6 + tau * math.log(0.7 / 0.055) - ENABLE) * 1e6


def enable_current_us(tau):
    return (0.25e-6 + tau * TWENTY - ENABLE) * 1e6


def ramp_line_us(tau):
    return (0.15e-6 + tau * TWENTY - RAMP) * 1e6


def ramp_current_us(tau):
    return (0.3e-6 + tau * TWENTY - RAMP) * 1e6


# ------------------------------------------------------------------------------
# Start-up times
# ------------------------------------------------------------------------------
def test_ramp_worst():
    figures = startup(enable_run(100e-9, 50e-9), ramp_run(150e-9, 30e-9))
    assert figures["start_iopa_us"] == pytest.approx(ramp_current_us(150e-9), abs=2e-3)
    assert figures["start_line_us"] == pytest.approx(enable_line_us(50e-9), abs=2e-3)
    assert figures["start_us"] == pytest.approx(ramp_current_us(150e-9), abs=2e-3)


def test_enable_worst():
    figures = startup(enable_run(300e-9, 20e-9), ramp_run(100e-9, 60e-9))
    assert figures["start_iopa_us"] == pytest.approx(enable_current_us(300e-9), abs=2e-3)
    assert figures["start_line_us"] == pytest.approx(ramp_line_us(60e-9), abs=2e-3)
    assert figures["start_us"] == pytest.approx(enable_current_us(300e-9), abs=2e-3)


def test_figure_order():
    figures = startup(enable_run(100e-9, 50e-9), ramp_run(150e-9, 30e-9))
    assert list(figures) == ["start_us", "start_iopa_us", "start_line_us", "start_ripple_pct"]


# ------------------------------------------------------------------------------
# Ripple that lasts
# ------------------------------------------------------------------------------
def rippled(run, depth, frequency=21e6, after=1e-6):
    """The run's s_iopa with a sine of relative depth (peak) added from after on, its
    phase set so that the last sample sits on a peak."""
    t = run["time"]
    phase = np.pi / 2 - 2 * np.pi * frequency * t[-1]
    sine = np.sin(2 * np.pi * frequency * t + phase) * (t >= after)
    return {**run, "s_iopa": run["s_iopa"] * (1 + depth * sine)}


def test_sustained_ripple_never_starts():
    # +-10% on the current from 1 us to the end: it leaves its 5% band until the end
    enable = rippled(enable_run(100e-9, 50e-9), 0.10)
    figures = startup(enable, ramp_run(100e-9, 60e-9))
    end = (enable["time"][-1] - ENABLE) * 1e6
    assert figures["start_iopa_us"] == pytest.approx(end, abs=0.03)
    assert figures["start_ripple_pct"] == pytest.approx(20.0, rel=0.02)


def test_ripple_inside_band_about_the_mean():
    # +-4% about the mean stays inside 5% of the mean, though the last sample is a peak
    enable = rippled(enable_run(100e-9, 50e-9), 0.04)
    figures = startup(enable, ramp_run(100e-9, 60e-9))
    assert figures["start_iopa_us"] == pytest.approx(ramp_current_us(100e-9), abs=2e-3)
    assert figures["start_ripple_pct"] == pytest.approx(8.0, rel=0.02)


@pytest.mark.parametrize("enable_depth, ramp_depth", [(0.02, 0.01), (0.01, 0.02)])
def test_ripple_worst_of_both_runs(enable_depth, ramp_depth):
    figures = startup(rippled(enable_run(100e-9, 50e-9), enable_depth),
                      rippled(ramp_run(100e-9, 60e-9), ramp_depth))
    assert figures["start_ripple_pct"] == pytest.approx(4.0, rel=0.02)


def test_no_ripple():
    figures = startup(enable_run(100e-9, 50e-9), ramp_run(150e-9, 30e-9))
    assert figures["start_ripple_pct"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
def test_supply_never_ramps():
    ramp = ramp_run(100e-9, 60e-9)
    ramp["vdda"] = np.full_like(ramp["time"], 1.8)
    with pytest.raises(MeasureError, match="vdda never rises through 1%"):
        startup(enable_run(100e-9, 50e-9), ramp)


def test_dead_bias():
    enable = enable_run(100e-9, 50e-9)
    enable["s_iopa"] = np.zeros_like(enable["time"])
    with pytest.raises(MeasureError, match="s_iopa ends at exactly 0"):
        startup(enable, ramp_run(100e-9, 60e-9))


def test_window_too_short():
    enable = {name: values[:4001] for name, values in enable_run(100e-9, 50e-9).items()}
    with pytest.raises(MeasureError, match="before the window of 5 us"):
        startup(enable, ramp_run(100e-9, 60e-9))


def test_column_missing_from_ramp():
    ramp = ramp_run(100e-9, 60e-9)
    del ramp["s_line"]
    with pytest.raises(MeasureError, match="ramp run lacks s_line"):
        startup(enable_run(100e-9, 50e-9), ramp)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line(tmp_path):
    write_table(tmp_path / "startup_en.dat", enable_run(300e-9, 20e-9))
    write_table(tmp_path / "startup_ramp.dat", ramp_run(100e-9, 60e-9))
    result = run_post(tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["start_us", "start_iopa_us", "start_line_us", "start_ripple_pct"]
    assert figures["start_us"] == pytest.approx(enable_current_us(300e-9), abs=2e-3)
    assert figures["start_line_us"] == pytest.approx(ramp_line_us(60e-9), abs=2e-3)


def test_command_line_named_files(tmp_path):
    write_table(tmp_path / "a.dat", enable_run(100e-9, 50e-9))
    write_table(tmp_path / "b.dat", ramp_run(150e-9, 30e-9))
    result = run_post(tmp_path, "startup", str(tmp_path / "a.dat"), str(tmp_path / "b.dat"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["start_us"] == pytest.approx(ramp_current_us(150e-9), abs=2e-3)
    assert run_post(tmp_path, "startup", str(tmp_path / "a.dat")).returncode == 2


def test_command_line_missing_ramp(tmp_path):
    write_table(tmp_path / "startup_en.dat", enable_run(100e-9, 50e-9))
    result = run_post(tmp_path, "startup")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "startup_ramp.dat: no such file" in result.stderr


def test_command_line_ramp_lacks_column(tmp_path):
    ramp = ramp_run(100e-9, 60e-9)
    del ramp["s_iopa"]
    write_table(tmp_path / "startup_en.dat", enable_run(100e-9, 50e-9))
    write_table(tmp_path / "startup_ramp.dat", ramp)
    result = run_post(tmp_path, "startup")
    assert result.returncode != 0
    assert "startup_ramp.dat: missing column s_iopa" in result.stderr


def test_command_line_no_bias_columns(tmp_path):
    enable = enable_run(100e-9, 50e-9)
    write_table(tmp_path / "startup_en.dat", {"time": enable["time"], "en": enable["en"]})
    write_table(tmp_path / "startup_ramp.dat", ramp_run(100e-9, 60e-9))
    result = run_post(tmp_path, "startup")
    assert result.returncode != 0
    assert "no s_ columns" in result.stderr
