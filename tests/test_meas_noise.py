# ==============================================================================
# test_meas_noise.py : output noise and its band
# ==============================================================================
import numpy as np
import pytest

from ossad_meas import measure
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


def run_noise_post(folder, density):
    """The noise post on a flat output density and the device summary DEVICES."""
    hz = np.linspace(10, 1e8, 1001)
    write_table(folder / "noise.dat", {"frequency": hz, "onoise": np.full_like(hz, density)})
    (folder / "noise_summary.txt").write_text(summary_lines(DEVICES, 50e-6))
    result = run_post(folder, "noise")
    assert result.returncode == 0, result.stderr
    return result


def test_command_line(tmp_path):
    result = run_noise_post(tmp_path, 10e-9)
    assert printed(result.stdout)["noise_uv"] == pytest.approx(100, rel=1e-3)


# ------------------------------------------------------------------------------
# Contributors by block
# ------------------------------------------------------------------------------
def summary_lines(devices, total):
    """An ngspice noise2 print: each device with its thermal part, and the total."""
    lines = [f"onoise_total = {total:.12e}", f"inoise_total = {total * 3:.12e}"]
    for name, value in devices.items():
        if name.startswith("m."):
            lines += [f"onoise_total.{name} = {value:.12e}", f"onoise_total.{name}.id = {value:.12e}",
                      f"onoise_total.{name}.1overf = 0.000000000000e+00"]
        else:
            lines += [f"onoise_total_{name} = {value:.12e}",
                      f"onoise_total_{name}_thermal = {value:.12e}"]
    return "\n".join(lines) + "\n"


DEVICES = {
    "m.xdut.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8": 30e-6,
    "m.xdut.xtop.xamp.x7.msky130_fd_pr__pfet_01v8":    40e-6,
    "r.xdut.xtop.xbias.xrs.rbody":                     0.0,
    "r.xrs.rbody":                                0.0,
    "m.xdut.xtop.xnb5.x0.msky130_fd_pr__nfet_01v8":    0.0,
}


def test_shares_of_a_known_sum():
    summary = {}
    for line in summary_lines(DEVICES, 50e-6).splitlines():
        name, value = line.split(" = ")
        summary[name] = float(value)
    shares, ranked, listed = measure.noise_contributors(summary)
    assert shares["bias"] == pytest.approx(36.0)
    assert shares["opamp"] == pytest.approx(64.0)
    assert shares["interface"] == shares["outside"] == 0
    assert listed == pytest.approx(100.0)
    assert ranked[0] == (pytest.approx(64.0), "m.xdut.xtop.xamp.x7.msky130_fd_pr__pfet_01v8")


def test_groups():
    assert measure.noise_group("m.xdut.xtop.xlat.xsa_na.msky130_fd_pr__nfet_01v8") == "latch"
    assert measure.noise_group("m.xdut.xtop.xgtrk.x1.msky130_fd_pr__nfet_01v8") == "interface"
    assert measure.noise_group("r.xrsrc.rbody") == "outside"


def test_refuses_a_summary_short_of_the_total():
    summary = {"onoise_total": 100e-6, "onoise_total.m.xdut.xtop.xbias.x1.m": 50e-6,
               "onoise_total.m.xdut.xtop.xbias.x1.m.id": 50e-6}
    with pytest.raises(MeasureError, match="listed devices"):
        measure.noise_contributors(summary)


def test_refuses_a_summary_without_devices():
    with pytest.raises(MeasureError):
        measure.noise_contributors({"onoise_total": 100e-6})


def test_command_line_shares(tmp_path):
    result = run_noise_post(tmp_path, 5e-9)
    figures = printed(result.stdout)
    assert figures["bias_pct"] == pytest.approx(36.0, rel=1e-4)
    assert figures["opamp_pct"] == pytest.approx(64.0, rel=1e-4)
    ranked = (tmp_path / "noise_contributors.txt").read_text().splitlines()
    assert ranked[1].split() == ["64.000", "opamp", "m.xdut.xtop.xamp.x7.msky130_fd_pr__pfet_01v8"]


def test_command_line_refuses_a_garbled_summary(tmp_path):
    hz = np.linspace(10, 1e8, 1001)
    write_table(tmp_path / "noise.dat", {"frequency": hz, "onoise": np.full_like(hz, 5e-9)})
    (tmp_path / "noise_summary.txt").write_text(summary_lines(DEVICES, 50e-6) + "onoise_total.m.x\n")
    result = run_post(tmp_path, "noise")
    assert result.returncode != 0
    assert "not 'name = value'" in result.stderr


def test_command_line_refuses_a_missing_summary(tmp_path):
    hz = np.linspace(10, 1e8, 1001)
    write_table(tmp_path / "noise.dat", {"frequency": hz, "onoise": np.full_like(hz, 5e-9)})
    result = run_post(tmp_path, "noise")
    assert result.returncode != 0
