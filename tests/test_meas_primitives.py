# ==============================================================================
# test_meas_primitives.py : crossings, windows, exits and levels
# ==============================================================================
import numpy as np
import pytest

from ossad_meas.measure import (crossings, edge, last_exit, levels, logic_level,
                                time_mean, value_at)
from ossad_meas.table import MeasureError


# ------------------------------------------------------------------------------
# Crossings and edges
# ------------------------------------------------------------------------------
def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert crossings(t, y, 0.5, 1) == pytest.approx([0.5, 2.25])
    assert crossings(t, y, 0.5, -1) == pytest.approx([1.5, 3.75])
    assert crossings(t, y, 0.5) == pytest.approx([0.5, 1.5, 2.25, 3.75])


def test_edge_at_half_of_maximum():
    t = np.linspace(0, 10, 11)
    y = np.interp(t, [0, 2, 6, 8, 10], [0, 0, 1.6, 1.6, 0])
    assert edge(t, y, "en") == pytest.approx(4.0)
    assert edge(t, y, "en", -1) == pytest.approx(9.0)
    with pytest.raises(MeasureError, match="en never rises after"):
        edge(t, y, "en", 1, after=5.0)


def test_edge_needs_logic_swing():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError, match="ready never reaches logic 1"):
        edge(t, np.array([0, 1e-12, 0, 2e-12, 0]), "ready")
    assert not logic_level(np.array([0, 1e-12, 0])).any()
    assert logic_level(np.array([0, 0.7, 0.9, 1.62])).tolist() == [False, False, True, True]


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
def test_time_mean_weights_uneven_steps():
    t = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0, 2.0])
    y = np.where(t <= 0.5, 3.0, 1.0)
    y[5] = 3.0
    # 3 up to 0.5, a linear fall to 1 at 1.0, then 1
    assert time_mean(t, y, 0.0, 2.0, "w") == pytest.approx((1.5 + 1.0 + 1.0) / 2.0)
    assert time_mean(t, y, 1.0, 2.0, "w") == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="data end at"):
        time_mean(t, y, 1.0, 2.5, "w")


def test_value_at_outside_data():
    t = np.array([1.0, 2.0])
    with pytest.raises(MeasureError, match="data cover .* not x at"):
        value_at(t, t, 0.5, "x")
    assert value_at(t, 2 * t, 1.25, "x") == pytest.approx(2.5)


def test_last_exit_interpolates_band_edge():
    t = np.linspace(0, 10, 11)
    y = np.array([5, 4, 3, 2, 1, 0, 0, 0, 0, 0, 0], dtype=float)
    assert last_exit(t, y, 0.0, 0.5, 0.0, 10.0) == pytest.approx(4.5)
    assert last_exit(t, -y, 0.0, 0.5, 0.0, 10.0) == pytest.approx(4.5)
    assert last_exit(t, y, 0.0, 0.5, 6.0, 10.0) == 6.0
    assert last_exit(t, y[::-1], 0.0, 0.5, 0.0, 10.0) == 10.0


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------
def test_levels_skip_edges_and_short_runs():
    t = np.arange(0, 10001) * 1e-9
    v = np.interp(t, [0, 2e-6, 2.01e-6, 3e-6, 3.001e-6, 3.05e-6, 3.051e-6, 10e-6],
                  [0.4, 0.4, 0.2, 0.2, 0.3, 0.3, 0.6, 0.6])
    found = levels(t, v, 0.5e-6, 1e-3, 100e-9)
    assert [round(level, 6) for begin, end, level in found] == [0.4, 0.2, 0.6]
    assert found[0][0] == pytest.approx(0.5e-6)
    assert found[0][1] == pytest.approx(2e-6)
    assert found[1][1] == pytest.approx(3e-6)
    assert found[2][1] == pytest.approx(10e-6)


def test_levels_keep_a_slow_tail():
    t = np.arange(0, 3001) * 1e-9
    since = np.maximum(t - 1e-6, 0)
    v = np.where(t <= 1e-6, 0.6, 0.25 + 0.35 * np.exp(-since / 3e-9)
                 + 0.8e-3 * np.exp(-since / 400e-9))
    found = levels(t, v, 0.0, 1e-3, 100e-9)
    assert len(found) == 2
    begin, end, level = found[1]
    assert begin == pytest.approx(1.0e-6, abs=20e-9)
    assert end == pytest.approx(3e-6)
    assert level == pytest.approx(0.25 + 0.8e-3 * np.exp(-5), abs=1e-9)
