# ==============================================================================
# test_plot.py : datasheet plots of the model bench's run folder
# ==============================================================================
import numpy as np
import pytest

from ossad_meas import loop, model, plot
from ossad_meas.table import MeasureError

PNG = b"\x89PNG\r\n\x1a\n"


def model_folder(tmp_path, params=True):
    time = np.linspace(0, 7e-6, 3501)
    vin = np.where((time > 1e-6) & (time < 4e-6), 0.6, 0.2)
    for name, lag in (("step_transistor.dat", 40e-9), ("step_model.dat", 30e-9)):
        vsamp = np.interp(time - lag, time, vin)
        rows = "\n".join(f"{t:.9e} {a:.6f} {b:.6f}" for t, a, b in zip(time, vin, vsamp))
        (tmp_path / name).write_text(" time vin vsamp\n" + rows + "\n")
    hz = np.logspace(0, 9, 181)
    gains = model.loop_gain(6000.0, 9e6, 25e6, 1.1, hz)
    ratio = 2 * gains + 1
    rows = "\n".join(f"{f:.9e}" + f" {r.real:.9e} {r.imag:.9e}" * 4 for f, r in zip(hz, ratio))
    (tmp_path / "loop.dat").write_text(" frequency " + " ".join(loop.COLUMNS) + "\n" + rows + "\n")
    if params:
        (tmp_path / "model_params.spice").write_text(
            ".param model_a0 = 6000\n.param model_gbw = 9e6\n"
            ".param model_f2 = 2.5e7\n.param model_q2 = 1.1\n")
    return tmp_path


@pytest.mark.parametrize("kind", ["step", "loop"])
def test_plots_write_small_png(tmp_path, kind):
    folder = model_folder(tmp_path)
    out = tmp_path / f"{kind}.png"
    assert plot.main([kind, str(folder), str(out)]) == 0
    image = out.read_bytes()
    assert image[:8] == PNG
    assert len(image) < 150_000


def test_loop_plot_needs_the_fit(tmp_path):
    folder = model_folder(tmp_path, params=False)
    (folder / "model_params.spice").write_text(".param model_a0 = 6000\n")
    with pytest.raises(MeasureError, match="model_gbw"):
        model.read_params(folder / "model_params.spice", plot.LOOP_PARAMS)
    assert plot.main(["loop", str(folder), str(tmp_path / "loop.png")]) == 1
    assert not (tmp_path / "loop.png").exists()


def test_step_plot_needs_both_runs(tmp_path):
    folder = model_folder(tmp_path)
    (folder / "step_model.dat").unlink()
    assert plot.main(["step", str(folder), str(tmp_path / "step.png")]) == 1
