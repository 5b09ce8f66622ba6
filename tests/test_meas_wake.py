# ==============================================================================
# test_meas_wake.py : wake-up time, sampled errors and the wake plot
# ==============================================================================
import math
import struct

import numpy as np
import pytest

from ossad_meas.measure import wake
from ossad_meas.plot import dac_code
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_module


ENABLE = 0.501e-6
SETTLE_START = 4.0e-6
SETTLE_TAU = 30e-9
SETTLED = SETTLE_START + SETTLE_TAU * math.log(0.4 / 0.4e-3)
SIGNAL = 6.0e-6


def wake_run(ready_at=4.1e-6, reset_error=0.8e-3, signal_error=1.2e-3, end=8e-6, third=None,
             drift=(0.0, 0.0)):
    t = np.arange(0, round(end / 1e-9) + 1) * 1e-9
    en = np.interp(t, [0.5e-6, 0.502e-6], [0, 1.8])
    ready = np.interp(t, [ready_at - 1e-9, ready_at + 1e-9], [0, 1.8])

    # reset 0.6 V, signal 0.25 V with a 0.8 mV tail that has gone by the end
    since = np.maximum(t - SIGNAL, 0)
    vin = np.where(t <= SIGNAL, 0.6,
                   0.25 + 0.35 * np.exp(-since / 3e-9) + 0.8e-3 * np.exp(-since / 400e-9))
    if third is not None:
        vin = np.where(t < third, vin, 0.5)

    # vsamp follows 5 ns behind vin, each level with a slow drift from READY
    # and from the signal edge
    reset = 0.6 + reset_error
    signal = 0.25 + signal_error
    vsamp = np.where(t < SETTLE_START, 0.0,
                     reset + 0.4 * np.exp(-np.maximum(t - SETTLE_START, 0) / SETTLE_TAU))
    vsamp += np.where(t < ready_at, 0.0, drift[0] * np.exp(-np.maximum(t - ready_at, 0) / 300e-9))
    lag = np.maximum(t - SIGNAL - 5e-9, 0)
    vsamp = np.where(t <= SIGNAL + 5e-9, vsamp, signal + (reset - signal) * np.exp(-lag / 20e-9)
                     + drift[1] * np.exp(-lag / 300e-9))

    bits = {f"b{bit}": np.where((t > 2e-6) & (t < 4.1e-6), 1.8 * ((45 >> bit) & 1), 0.0)
            for bit in range(6)}

    # ZERO high in each bit's INTEGRATE; VOUT - VCAL is 1.5 mV at every RESET
    # end and runs away 2 ns after ZERO rises
    zero = np.zeros_like(t)
    runaway = np.zeros_like(t, dtype=bool)
    for bit in range(6):
        start = 1.7e-6 + bit * 0.4e-6
        zero[(t >= start) & (t < start + 0.3e-6)] = 1.8
        runaway |= (t >= start + 2e-9) & (t < start + 0.3e-6)
    vcal = np.full_like(t, 0.4)
    vout = vcal + np.where(runaway, 0.2, 1.5e-3)
    return {"time": t, "en": en, "ready": ready, "vin": vin, "vsamp": vsamp,
            "vout": vout, "vcal": vcal, "zero": zero, **bits}


def measure(columns):
    return wake(columns["time"], columns["en"], columns["ready"], columns["vin"],
                columns["vsamp"])


# ------------------------------------------------------------------------------
# Wake time
# ------------------------------------------------------------------------------
def test_settling_later_than_ready():
    figures = measure(wake_run(ready_at=4.1e-6))
    assert figures["wake_us"] == pytest.approx((SETTLED - ENABLE) * 1e6, abs=1e-3)


def test_ready_later_than_settling():
    figures = measure(wake_run(ready_at=4.5e-6))
    assert figures["wake_us"] == pytest.approx((4.5e-6 - ENABLE) * 1e6, abs=1e-3)


# ------------------------------------------------------------------------------
# Sampled errors
# ------------------------------------------------------------------------------
def test_signal_error_worse():
    figures = measure(wake_run(reset_error=0.8e-3, signal_error=1.2e-3))
    assert figures["error_reset_mv"] == pytest.approx(0.8, abs=0.01)

    # vin's own level at the end, not vin 300 ns in, which is 0.38 mV higher
    assert figures["error_signal_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures["error_mv"] == pytest.approx(1.2, abs=0.01)


def test_sampled_300_ns_in():
    figures = measure(wake_run(ready_at=4.5e-6, reset_error=0.5e-3, signal_error=0.5e-3,
                               drift=(0.3e-3, 2e-3)))
    assert figures["error_reset_mv"] == pytest.approx(0.5 + 0.3 * math.exp(-1), abs=0.005)

    # the 50% point of vin is 2.09 ns after its edge, 2.91 ns ahead of vsamp's
    lag = 300e-9 - 2.91e-9
    signal = 0.5 + 2.0 * math.exp(-lag / 300e-9) - 0.8 * math.exp(-5)
    assert figures["error_signal_mv"] == pytest.approx(signal, abs=0.005)


def test_reset_error_worse():
    figures = measure(wake_run(reset_error=-1.5e-3, signal_error=-0.7e-3))
    assert figures["error_reset_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["error_signal_mv"] == pytest.approx(0.7, abs=0.01)
    assert figures["error_mv"] == pytest.approx(1.5, abs=0.01)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
def test_no_signal_level():
    columns = wake_run()
    columns["vin"] = np.full_like(columns["time"], 0.6)
    with pytest.raises(MeasureError, match="never leaves its reset level"):
        measure(columns)


def test_data_end_before_signal_sample():
    with pytest.raises(MeasureError, match="data cover 0 us to 6.2 us, not the signal sample"):
        measure(wake_run(end=6.2e-6))


def test_signal_level_too_short():
    with pytest.raises(MeasureError, match="signal level ends at"):
        measure(wake_run(third=6.25e-6))


def test_reset_level_too_short():
    with pytest.raises(MeasureError, match="leaves the reset level at .* before its sample at 6.2 us"):
        measure(wake_run(ready_at=5.9e-6))


def test_change_of_more_than_1_mv():
    columns = wake_run()
    columns["vin"] = np.where(columns["time"] < 5e-6, columns["vin"], columns["vin"] - 1.5e-3)
    with pytest.raises(MeasureError, match="0.5985 V.* equals the reset level"):
        measure(columns)


def test_ready_never_rises():
    columns = wake_run()
    columns["ready"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="ready never reaches logic 1"):
        measure(columns)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line(tmp_path):
    write_table(tmp_path / "wake.dat", wake_run(ready_at=4.5e-6))
    result = run_module("ossad_meas.post", tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["wake_us", "error_mv", "error_reset_mv", "error_signal_mv",
                             *[f"reset{bit}_mv" for bit in range(1, 7)]]
    assert figures["wake_us"] == pytest.approx(3.999, abs=1e-3)
    assert figures["reset6_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["error_mv"] == pytest.approx(1.2, abs=0.01)


def test_command_line_early_end(tmp_path):
    write_table(tmp_path / "wake.dat", wake_run(end=6.2e-6))
    result = run_module("ossad_meas.post", tmp_path, "wake")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wake: data cover 0 us to 6.2 us" in result.stderr


def test_command_line_missing_column(tmp_path):
    columns = wake_run()
    del columns["ready"]
    write_table(tmp_path / "wake.dat", columns)
    result = run_module("ossad_meas.post", tmp_path, "wake")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing column ready" in result.stderr


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def test_dac_code():
    columns = {f"b{bit}": np.array([0.0, 0.0]) for bit in range(6)}
    columns["b5"] = np.array([0.0, 1.62])
    columns["b0"] = np.array([0.9, 1.62])
    columns["b2"] = np.array([1e-12, 0.0])
    assert dac_code(columns).tolist() == [1, 33]


def test_plot(tmp_path):
    write_table(tmp_path / "wake.dat", wake_run())
    result = run_module("ossad_meas.plot", tmp_path, "wake", str(tmp_path / "wake.dat"),
                        str(tmp_path / "wake.png"))
    assert result.returncode == 0, result.stderr
    image = (tmp_path / "wake.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", image[16:24]) == (800, 600)
    assert len(image) < 100_000


def test_plot_missing_bit(tmp_path):
    columns = wake_run()
    del columns["b3"]
    write_table(tmp_path / "wake.dat", columns)
    result = run_module("ossad_meas.plot", tmp_path, "wake", str(tmp_path / "wake.dat"),
                        str(tmp_path / "wake.png"))
    assert result.returncode != 0
    assert "missing column b3" in result.stderr
    assert not (tmp_path / "wake.png").exists()
