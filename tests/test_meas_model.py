# ==============================================================================
# test_meas_model.py : model bench fits and readers
# ==============================================================================
import math

import numpy as np
import pytest

from ossad_meas import loop, model
from ossad_meas.table import MeasureError


# ------------------------------------------------------------------------------
# Loop fit
# ------------------------------------------------------------------------------
def synthetic_loop(a0=6000.0, gbw=9e6, f2=25e6, q2=1.1):
    hz = np.logspace(0, 9, 721)
    return hz, model.loop_gain(a0, gbw, f2, q2, hz)


def unity_gain(hz, gains):
    return float(np.interp(0.0, -20 * np.log10(np.abs(gains)), hz))


@pytest.mark.parametrize("gbw, f2, q2", [(9e6, 25e6, 1.1), (6e6, 30e6, 0.7), (12e6, 20e6, 1.5)])
def test_loop_fit_recovers_known_loop(gbw, f2, q2):
    hz, gains = synthetic_loop(gbw=gbw, f2=f2, q2=q2)
    params, rms = model.loop_fit(hz, gains, 6000.0, unity_gain(hz, gains))
    # the fit reads the table between its points, hence the small residue
    assert rms < 1e-3
    assert params["gbw"] == pytest.approx(gbw, rel=5e-3)
    assert params["f2"] == pytest.approx(f2, rel=5e-3)
    assert params["q2"] == pytest.approx(q2, rel=5e-3)
    assert params["a0"] == 6000.0


def test_loop_fit_rejects_no_loop():
    hz, gains = synthetic_loop()
    with pytest.raises(MeasureError):
        model.loop_fit(hz, gains, 6000.0, 0.0)
    with pytest.raises(MeasureError):
        model.loop_fit(hz, gains, 0.5, 9e6)


def test_loop_fit_needs_the_band():
    hz, gains = synthetic_loop()
    keep = hz < 5e6
    with pytest.raises(MeasureError, match="span"):
        model.loop_fit(hz[keep], gains[keep], 6000.0, 9e6)


def test_fitted_margin_known_loops():
    # double real pole (q2 = 0.5) taking 30 degrees at a 10 MHz crossing
    crossing = 10e6
    f2 = crossing / math.tan(math.radians(15))
    gbw = crossing / math.cos(math.radians(15)) ** 2
    assert model.fitted_margin({"a0": 6000.0, "gbw": gbw, "f2": f2, "q2": 0.5}) == pytest.approx(60.0, abs=0.1)

    # pole pair far out: the dominant pole alone
    assert model.fitted_margin({"a0": 6000.0, "gbw": 9e6, "f2": 1e12, "q2": 0.5}) == pytest.approx(90.0, abs=0.1)


def test_fitted_margin_rejects_bad_fits():
    with pytest.raises(MeasureError, match="no fitted q2"):
        model.fitted_margin({"a0": 6000.0, "gbw": 9e6, "f2": 25e6})
    with pytest.raises(MeasureError, match="not finite"), np.errstate(invalid="ignore"):
        model.fitted_margin({"a0": 6000.0, "gbw": 9e6, "f2": 25e6, "q2": float("nan")})
    with pytest.raises(MeasureError, match="never falls"):
        model.fitted_margin({"a0": 6000.0, "gbw": 1e13, "f2": 1e14, "q2": 0.5})


# ------------------------------------------------------------------------------
# Trim fit
# ------------------------------------------------------------------------------
def offsets_of(vos, lsb, errors, half=0.5):
    table = {code: vos - lsb * model.trim_sum(code, errors) for code in model.TRIM_CODES}
    return table, table[32] + lsb * half


def test_trim_fit_known_dac():
    errors = [0.02, -0.01, 0.0, 0.005, -0.003, 0.001]
    table, half = offsets_of(3.5e-3, 0.9e-3, errors, half=0.47)
    result = model.trim_fit(table, half)
    lsb = (table[0] - table[63]) / 63
    assert result["lsb"] == pytest.approx(lsb, rel=1e-9)
    assert result["half_lsb"] == pytest.approx(0.47 * 0.9e-3 / lsb, rel=1e-9)
    fitted = [result[f"e{bit}"] for bit in range(6)]
    assert model.trim_sum(32, fitted) * result["lsb"] == pytest.approx(result["vos"] - table[32], rel=1e-9)
    # an exact DAC comes back exact
    table, half = offsets_of(-2e-3, 0.8e-3, [0.0] * 6)
    result = model.trim_fit(table, half)
    assert result["vos"] == pytest.approx(-2e-3, abs=1e-12)
    assert result["lsb"] == pytest.approx(0.8e-3, rel=1e-12)
    assert all(abs(result[f"e{bit}"]) < 1e-9 for bit in range(6))


def test_trim_fit_rejects_reversed_dac():
    table, half = offsets_of(0.0, -0.9e-3, [0.0] * 6)
    with pytest.raises(MeasureError, match="lower"):
        model.trim_fit(table, half)


def test_trim_control_sets_every_bit():
    text = model.trim_control(1.62)
    block = text.split("print offset_63")[0].split("print offset_32")[1]
    assert all(f"alter vb{bit} dc = 1.62" in block for bit in range(6))
    first = text.split("print offset_0")[0]
    assert all(f"alter vb{bit} dc = 0" in first for bit in range(6))
    half = text.split("alter vhalf")[0].rsplit("print offset_63", 1)[1]
    assert "alter vb5 dc = 1.62" in half and "alter vb0 dc = 0" in half
    assert "alter vhalf dc = 1.62" in text


def test_read_params_round_trip(tmp_path):
    path = tmp_path / "model_params.spice"
    model.write_params(path, {"a0": 6125.4712, "q2": 1.0911684})
    assert model.read_params(path, ("a0", "q2")) == {"a0": 6125.4712, "q2": 1.0911684}
    with pytest.raises(MeasureError, match="no model_gbw"):
        model.read_params(path, ("a0", "gbw"))
    path.write_text(".param model_a0 = 6l25\n")
    with pytest.raises(MeasureError, match="is '6l25'"):
        model.read_params(path)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def loop_table(hz, gains):
    """A loop bench table whose two injections combine to gains."""
    ratio = 2 * np.asarray(gains, dtype=complex) + 1
    rows = [f" {f:.12e}" + f" {r.real:.12e} {r.imag:.12e}" * 4 for f, r in zip(hz, ratio)]
    return " frequency " + " ".join(loop.COLUMNS) + "\n" + "\n".join(rows) + "\n"


def test_loop_data_combines_both_injections(tmp_path):
    (tmp_path / "loop.dat").write_text(loop_table([1, 10, 100], [100 - 1j, 50 - 20j, 1 - 3j]))
    hz, gains = model.loop_data(tmp_path)
    assert list(hz) == [1, 10, 100]
    assert gains[1] == pytest.approx(50 - 20j)


@pytest.mark.parametrize("text, message", [
    (" frequency lg_re lg_im\n 1 100 -1\n 10 50 -20\n", "missing column"),
    (" frequency tv_re tv_im ti_re ti_im cl_re cl_im fb_re fb_im\n 1 1 0 1 0 1 0 1 0\n"
     " 10 1 0 1 0 1 O 1 0\n", "not a number"),
    (" frequency tv_re tv_im ti_re ti_im cl_re cl_im fb_re fb_im\n 1 1 0 1 0 1 0 1 0\n"
     " 10 1 0 1 0 1 0 1\n", "fields"),
    (" frequency tv_re tv_im ti_re ti_im cl_re cl_im fb_re fb_im\n 10 1 0 1 0 1 0 1 0\n"
     " 1 1 0 1 0 1 0 1 0\n", "does not increase"),
    (" frequency tv_re tv_im ti_re ti_im cl_re cl_im fb_re fb_im\n", "fewer than two rows"),
])
def test_loop_data_rejects_garbled(tmp_path, text, message):
    (tmp_path / "loop.dat").write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.loop_data(tmp_path)


def test_loop_data_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.loop_data(tmp_path)


def test_printed_reads_last_value():
    log = "slew_up = 1e6\nslew_up = 7.15e+06\nslew_down = 8e6\n"
    assert model.printed(log, "slew_up", "slew") == 7.15e6
    with pytest.raises(MeasureError, match="no pm_deg"):
        model.printed(log, "pm_deg", "loop")
    with pytest.raises(MeasureError, match="not a number"):
        model.printed("pm_deg = 7O\n", "pm_deg", "loop")
    with pytest.raises(MeasureError, match="not finite"):
        model.printed("pm_deg = nan\n", "pm_deg", "loop")


# ------------------------------------------------------------------------------
# Agreement and decks
# ------------------------------------------------------------------------------
def test_agreement_both_orders():
    assert model.agreement(120.0, 150.0) == pytest.approx(20.0)
    assert model.agreement(180.0, 150.0) == pytest.approx(20.0)
    assert model.agreement(150.0, 120.0) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        model.agreement(100.0, 0.0)


def test_model_deck_swaps_the_top(tmp_path):
    params = tmp_path / "model_params.spice"
    text = model.model_deck("step.sp", "/run/header.spice", "/kit", params)
    title, rest = text.split("\n", 1)
    assert title.startswith("OSSAD step")
    assert rest.startswith(".include /run/header.spice\n")
    assert f".include {params}\n.include {model.MODEL_TOP}" in text
    assert "spice/ossad_top.spice" not in text
    assert "sky130_fd_sc_hd.spice" not in text


def test_model_deck_needs_the_variant(tmp_path, monkeypatch):
    (tmp_path / "odd.sp").write_text("title\n.include other.spice\n.end\n")
    (tmp_path / "variant.inc").write_text(".include spice/ossad_top.spice\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(MeasureError, match="expected one '.include variant.inc'"):
        model.model_deck("odd.sp", "h", "/kit", tmp_path / "p")


def test_model_deck_needs_the_top(tmp_path, monkeypatch):
    (tmp_path / "odd.sp").write_text("title\n.include variant.inc\n.end\n")
    (tmp_path / "variant.inc").write_text(".include other.spice\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(MeasureError, match="expected one '.include spice/ossad_top.spice'"):
        model.model_deck("odd.sp", "h", "/kit", tmp_path / "p")


def test_slew_loop_keeps_unit_gain_of_dominant_pole():
    # at ten times the dominant pole the gain is a0 / 10 to within 1 %
    gain = abs(model.loop_gain(6000.0, 9e6, 25e6, 1.1, 10 * 9e6 / 6000.0))
    assert gain == pytest.approx(6000.0 / math.sqrt(101), rel=1e-2)


# ------------------------------------------------------------------------------
# Loop-only bench
# ------------------------------------------------------------------------------
def loop_only(tmp_path, monkeypatch, table):
    def fake_run(folder, name, text):
        (folder / "loop.dat").write_text(table)
        return ""

    monkeypatch.setattr(model, "run", fake_run)
    monkeypatch.setattr(model, "transistor_deck", lambda *args, **keys: "deck")
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("PDK_ROOT", "/kit"), ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(name, value)
    return model.main(["--loop"])


def test_loop_only_prints_the_fitted_margin(tmp_path, monkeypatch, capsys):
    crossing = 10e6
    f2 = crossing / math.tan(math.radians(15))
    gbw = crossing / math.cos(math.radians(15)) ** 2
    hz = np.logspace(0, 9, 721)
    table = loop_table(hz, model.loop_gain(6000.0, gbw, f2, 0.5, hz))
    assert loop_only(tmp_path, monkeypatch, table) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_model_deg"]) == pytest.approx(60.0, abs=0.2)
    assert float(printed["model_gbw"]) == pytest.approx(gbw, rel=5e-3)
    assert "settle_model_ns" not in printed


def test_loop_only_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    assert loop_only(tmp_path, monkeypatch, " frequency lg_re lg_im\n 1 100 -1\n 10 50 -20\n") == 1
    assert "missing column" in capsys.readouterr().err
