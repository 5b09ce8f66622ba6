# ==============================================================================
# test_meas_supply.py : active supply current in search and tracking
# ==============================================================================

import numpy as np
import pytest

from ossad_meas.measure import clock_period, supply
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_post


SEARCH = (0.8005e-6, 3.5005e-6)
TRACK = (3.7005e-6, 7.9005e-6)


def pwl(points):
    return [time for time, value in points], [value for time, value in points]


def clock(period):
    points = []
    for start in np.arange(0, 8e-6, period):
        points += [(start, 0), (start + 1e-9, 1.8), (start + period / 2, 1.8),
                   (start + period / 2 + 1e-9, 0)]
    return pwl(points)


def supply_run(search_step=300e-6, track_fall=None, cal_fall=3.5e-6):
    en = pwl([(0, 0), (0.5e-6, 0), (0.501e-6, 1.8)])
    clk = clock(100e-9)
    cal = pwl([(0, 0), (0.7e-6, 0), (0.701e-6, 1.8), (cal_fall, 1.8), (cal_fall + 1e-9, 0)])
    trk = pwl([(0, 0), (3.6e-6, 0), (3.601e-6, 1.8)]
              + ([(track_fall, 1.8), (track_fall + 1e-9, 0)] if track_fall else []))

    # 5 mA spikes on both window edges and past tracking's last whole cycle, a
    # step in the search and a pulse in tracking, sampled 100 times finer
    # inside the step
    vdda = pwl([(0, 0), (0.7e-6, 0), (0.7001e-6, 5e-3), (0.75e-6, 5e-3), (0.7501e-6, 200e-6),
                (1.0e-6, 200e-6), (1.0001e-6, search_step), (1.5e-6, search_step),
                (1.5001e-6, 200e-6), (3.5e-6, 200e-6), (3.5001e-6, 230e-6),
                (3.6e-6, 230e-6), (3.6001e-6, 5e-3), (3.65e-6, 5e-3), (3.6501e-6, 230e-6),
                (5.0e-6, 230e-6), (5.0001e-6, 400e-6), (5.1e-6, 400e-6), (5.1001e-6, 230e-6),
                (7.92e-6, 230e-6), (7.9201e-6, 5e-3), (7.95e-6, 5e-3), (7.9501e-6, 230e-6)])
    vddd = pwl([(0, 20e-6), (3.55e-6, 20e-6), (3.5501e-6, 15e-6)])

    corners = np.concatenate([en[0], clk[0], cal[0], trk[0], vdda[0], vddd[0]])
    t = np.unique(np.round(np.concatenate([np.arange(0, 801) * 10e-9,
                                           np.arange(0, 5001) * 0.1e-9 + 1e-6, corners]), 15))
    t = t[t <= 7.96e-6]
    return {"time": t, "en": np.interp(t, *en), "clk": np.interp(t, *clk),
            "cal": np.interp(t, *cal), "trk": np.interp(t, *trk),
            "i_vdda": np.interp(t, *vdda), "i_vddd": np.interp(t, *vddd)}


def measure(columns):
    return supply(columns["time"], columns["en"], columns["clk"], columns["cal"],
                  columns["trk"], columns["i_vdda"], columns["i_vddd"])


def search_ua(step, early=0):
    length = SEARCH[1] - SEARCH[0] - early
    return (200e-6 + (step - 200e-6) * 0.5e-6 / length + 20e-6) * 1e6


def track_ua():
    length = TRACK[1] - TRACK[0]
    return (230e-6 + 170e-6 * 0.1e-6 / length + 15e-6) * 1e6


# ------------------------------------------------------------------------------
# Window means
# ------------------------------------------------------------------------------
def test_tracking_higher():
    figures = measure(supply_run(search_step=300e-6))
    assert figures["search_ua"] == pytest.approx(search_ua(300e-6), abs=0.05)
    assert figures["track_ua"] == pytest.approx(track_ua(), abs=0.05)
    assert figures["active_ua"] == pytest.approx(track_ua(), abs=0.05)


def test_search_higher():
    figures = measure(supply_run(search_step=400e-6))
    assert figures["search_ua"] == pytest.approx(search_ua(400e-6), abs=0.05)
    assert figures["active_ua"] == pytest.approx(search_ua(400e-6), abs=0.05)
    assert figures["active_ua"] > track_ua() + 5


def test_search_edges_short_of_whole_cycles():
    figures = measure(supply_run(search_step=400e-6, cal_fall=3.5e-6 - 0.3e-9))
    assert figures["search_ua"] == pytest.approx(search_ua(400e-6, early=0.3e-9), abs=0.05)


# ------------------------------------------------------------------------------
# Clock period
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("period", [100e-9, 80e-9])
def test_clock_period(period):
    t = np.unique(np.round(np.concatenate([np.arange(0, 8001) * 1e-9, clock(period)[0]]), 15))
    assert clock_period(t, np.interp(t, *clock(period))) == pytest.approx(period, rel=1e-6)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
def test_track_window_too_short():
    with pytest.raises(MeasureError, match="trk is high for 400 ns .* 500 ns are needed"):
        measure(supply_run(track_fall=4.1e-6))


def test_cal_never_rises():
    columns = supply_run()
    columns["cal"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="cal never reaches logic 1"):
        measure(columns)


def test_clock_flat():
    columns = supply_run()
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="clk never reaches logic 1"):
        measure(columns)


def test_clock_too_short():
    columns = supply_run()
    columns["clk"] = np.where(columns["time"] < 0.15e-6, columns["clk"], 0.0)
    with pytest.raises(MeasureError, match="clk rises 2 times, at least 3 are needed"):
        measure(columns)


def test_window_before_enable():
    columns = supply_run()
    columns["en"] = np.where(columns["time"] < 4e-6, 0.0, 1.8)
    with pytest.raises(MeasureError, match="cal never rises after 3.99"):
        measure(columns)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line(tmp_path):
    write_table(tmp_path / "supply.dat", supply_run(search_step=400e-6))
    result = run_post(tmp_path, "supply")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["active_ua", "search_ua", "track_ua"]
    assert figures["active_ua"] == pytest.approx(search_ua(400e-6), abs=0.05)
    assert figures["track_ua"] == pytest.approx(track_ua(), abs=0.05)


@pytest.mark.parametrize("name", ["i_vddd", "clk"])
def test_command_line_missing_column(tmp_path, name):
    columns = supply_run()
    del columns[name]
    write_table(tmp_path / "supply.dat", columns)
    result = run_post(tmp_path, "supply")
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"missing column {name}" in result.stderr
