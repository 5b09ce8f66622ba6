# ==============================================================================
# test_meas_noise.py : output noise and its band
# ==============================================================================
import numpy as np
import pytest

from ossad_meas.measure import noise_bands
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_post


def test_white_noise_quartiles():
    hz = np.linspace(1, 1e8, 100001)
    figures = noise_bands(hz, np.full_like(hz, 10e-9))
    assert figures["noise_uv"] == pytest.approx(100, rel=1e-6)
    assert figures["band_low_hz"] == pytest.approx(25e6, rel=1e-3)
    assert figures["median_hz"] == pytest.approx(50e6, rel=1e-3)
    assert figures["band_high_hz"] == pytest.approx(75e6, rel=1e-3)


def test_single_pole_noise_total():
    # white density through one pole: total is density * sqrt(pi / 2 * corner)
    hz = np.logspace(0, 11, 22001)
    corner = 1e6
    figures = noise_bands(hz, 10e-9 / np.sqrt(1 + (hz / corner) ** 2))
    assert figures["noise_uv"] == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * corner) * 1e6, rel=1e-3)
    assert figures["median_hz"] == pytest.approx(corner, rel=1e-2)


@pytest.mark.parametrize("density", [[0, 0, 0], [1, np.nan, 1], [1, 1]])
def test_refuses_unreadable_density(density):
    with pytest.raises(MeasureError):
        noise_bands(np.arange(len(density)) + 1.0, density)


def test_command_line(tmp_path):
    hz = np.linspace(10, 1e8, 1001)
    write_table(tmp_path / "noise.dat", {"frequency": hz, "onoise": np.full_like(hz, 10e-9)})
    result = run_post(tmp_path, "noise")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["noise_uv"] == pytest.approx(100, rel=1e-3)
