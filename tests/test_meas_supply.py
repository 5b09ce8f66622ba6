# ==============================================================================
# test_meas_supply.py : active supply current in search and tracking
# ==============================================================================

import numpy as np
import pytest

from ossad_meas.measure import supply
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_post


SEARCH = (0.8005e-6, 3.5005e-6)
TRACK = (3.7005e-6, 8e-6)


def pwl(points):
    return [time for time, value in points], [value for time, value in points]


def supply_run(search_step=300e-6, track_fall=None):
    en = pwl([(0, 0), (0.5e-6, 0), (0.501e-6, 1.8)])
    cal = pwl([(0, 0), (0.7e-6, 0), (0.701e-6, 1.8), (3.5e-6, 1.8), (3.501e-6, 0)])
    trk = pwl([(0, 0), (3.6e-6, 0), (3.601e-6, 1.8)]
              + ([(track_fall, 1.8), (track_fall + 1e-9, 0)] if track_fall else []))

    # 5 mA spikes on both window edges, a step in the search and a pulse in
    # tracking, sampled 100 times finer inside the step
    vdda = pwl([(0, 0), (0.7e-6, 0), (0.7001e-6, 5e-3), (0.75e-6, 5e-3), (0.7501e-6, 200e-6),
                (1.0e-6, 200e-6), (1.0001e-6, search_step), (1.5e-6, search_step),
                (1.5001e-6, 200e-6), (3.5e-6, 200e-6), (3.5001e-6, 230e-6),
                (3.6e-6, 230e-6), (3.6001e-6, 5e-3), (3.65e-6, 5e-3), (3.6501e-6, 230e-6),
                (5.0e-6, 230e-6), (5.0001e-6, 400e-6), (5.1e-6, 400e-6), (5.1001e-6, 230e-6)])
    vddd = pwl([(0, 20e-6), (3.55e-6, 20e-6), (3.5501e-6, 15e-6)])

    corners = np.concatenate([en[0], cal[0], trk[0], vdda[0], vddd[0]])
    t = np.unique(np.round(np.concatenate([np.arange(0, 801) * 10e-9,
                                           np.arange(0, 5001) * 0.1e-9 + 1e-6, corners]), 15))
    t = t[t <= 8e-6]
    return {"time": t, "en": np.interp(t, *en), "cal": np.interp(t, *cal),
            "trk": np.interp(t, *trk), "i_vdda": np.interp(t, *vdda),
            "i_vddd": np.interp(t, *vddd)}


def measure(columns):
    return supply(columns["time"], columns["en"], columns["cal"], columns["trk"],
                  columns["i_vdda"], columns["i_vddd"])


def search_ua(step):
    length = SEARCH[1] - SEARCH[0]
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


def test_command_line_missing_column(tmp_path):
    columns = supply_run()
    del columns["i_vddd"]
    write_table(tmp_path / "supply.dat", columns)
    result = run_post(tmp_path, "supply")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing column i_vddd" in result.stderr
