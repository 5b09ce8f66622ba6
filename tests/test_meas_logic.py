# ==============================================================================
# test_meas_logic.py : parsing and checks of the logic command bench
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from ossad_meas import logic
from ossad_meas.table import MeasureError, read_table
from meas_cli import run_module

CASES = Path(__file__).resolve().parent / "cases" / "logic"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "logic"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Expected code
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x, code", [(41.45, 41), (41.55, 42), (26.45, 26), (26.55, 27),
                                     (0.45, 0), (0.55, 1), (17.0, 17), (-8.0, 0),
                                     (62.55, 63), (70.0, 63)])
def test_expected_trim(x, code):
    assert logic.expected_trim(x) == code


@pytest.mark.parametrize("x, limit", [(41.45, 0.6), (17.0, 0.6), (-8.0, 8.1), (70.0, 7.1)])
def test_residual_limit(x, limit):
    assert logic.residual_limit(x) == pytest.approx(limit)


def test_parameters_known_answer(case):
    params = logic.read_params(case / "params.spice")
    assert len(params) == 12
    assert params["model_lsb"] == 0.97345e-3 and params["model_vos"] == 4.0305e-3


@pytest.mark.parametrize("old, new", [(".param model_lsb", "* .param model_lsb"),
                                      ("model_e3        = 0", "model_e3        = 0.02"),
                                      ("model_half_lsb  = 0.5", "model_half_lsb  = 1"),
                                      ("model_vos       = 4.0305e-3", "model_vos       = 4.O3e-3")])
def test_parameters_unfit_for_expected_code_fail(case, old, new):
    edit(case / "params.spice", old, new)
    with pytest.raises(MeasureError):
        logic.read_params(case / "params.spice")


# ------------------------------------------------------------------------------
# Monitor summary
# ------------------------------------------------------------------------------
def test_summary_known_answer(case):
    summary = logic.monitor_summary((case / "monitor_pass.log").read_text(), "offset_16")
    assert summary == {"checks": 83, "failures": 0, "wakes": 1, "messages": []}


def test_failures_counted(case):
    summary = logic.monitor_summary((case / "monitor_fail.log").read_text(), "clock_stop")
    assert summary["failures"] == 2 and summary["wakes"] == 3
    assert summary["messages"][1].startswith("FAIL 11450.260 ns: TRIM 63")


@pytest.mark.parametrize("old, new", [
    ("SUMMARY clock_stop checks 245 failures 2 wakes 3\n", ""),
    ("SUMMARY clock_stop checks 245 failures 2 wakes 3\n",
     "SUMMARY clock_stop checks 245 failures 2 wakes 3\n" * 2),
    ("checks 245", "checks 2A5"),
    ("wakes 3", "wakes"),
    ("failures 2", "failures 1"),
    ("SUMMARY clock_stop", "SUMMARY offset_16"),
    ("checks 245 failures 2", "checks 0 failures 2"),
    ("FAIL 4550.260 ns: TRIM 63 and B 63 at READY, expected 13\n", ""),
])
def test_garbled_summary_fails(case, old, new):
    path = case / "monitor_fail.log"
    edit(path, old, new)
    with pytest.raises(MeasureError):
        logic.monitor_summary(path.read_text(), "clock_stop")


def test_short_time_reversal_counted_long_one_voids():
    log = ("Error: time reversal (3.60652e-07->3.606457169e-07) in Icarus Shim VPI!\n"
           "Error: time reversal (3.7e-07->3.6e-07) in Icarus Shim VPI!\n"
           "Error: no such vector v(vout)\n")
    errors, reversals = logic.void_lines(log)
    assert reversals == 1
    assert len(errors) == 2 and "3.7e-07" in errors[0]


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------
def test_residual_known_answer(case):
    columns = read_table(case / "wave.dat", ["vin", "vout"])
    worst = logic.window_residuals(columns, [(1e-9, 3e-9), (4e-9, 7e-9)])
    assert worst == pytest.approx([0.3e-3, 0.5e-3])


def test_residual_worst_in_either_order(case):
    columns = read_table(case / "wave.dat", ["vin", "vout"])
    forward = logic.window_residuals(columns, [(1e-9, 3e-9), (4e-9, 7e-9)])
    backward = logic.window_residuals(columns, [(4e-9, 7e-9), (1e-9, 3e-9)])
    assert max(forward) == max(backward) == pytest.approx(0.5e-3)
    assert logic.window_residuals(columns, [(1e-9, 7e-9)]) == pytest.approx([0.5e-3])


def test_window_without_samples_fails(case):
    columns = read_table(case / "wave.dat", ["vin", "vout"])
    with pytest.raises(MeasureError):
        logic.window_residuals(columns, [(7.5e-9, 7.9e-9)])


@pytest.mark.parametrize("old, new", [("vout\n", "vcal\n"), ("3.995000000000e-01", "3.99S000000000e-01"),
                                      ("3.997000000000e-01", "")])
def test_garbled_waveform_fails(case, old, new):
    edit(case / "wave.dat", old, new)
    with pytest.raises(MeasureError):
        read_table(case / "wave.dat", ["vin", "vout"])


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def test_reset_known_answer(case):
    assert logic.unknown_bits((case / "reset_clean.log").read_text()) == 0


def test_planted_unknown_bits_counted(case):
    assert logic.unknown_bits((case / "reset_planted.log").read_text()) == 2


@pytest.mark.parametrize("old, new", [("outputs after reset: 00000000000000000000\n", ""),
                                      ("00000000000000000000", "0000000000000000000"),
                                      ("00000000000000000000", "0000000000000000000q"),
                                      ("outputs after reset: 00000000000000000000\n",
                                       "outputs after reset: 00000000000000000000\n" * 2)])
def test_garbled_reset_line_fails(case, old, new):
    edit(case / "reset_clean.log", old, new)
    with pytest.raises(MeasureError):
        logic.unknown_bits((case / "reset_clean.log").read_text())


def test_reset_of_the_logic(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_planted_unknown_output_counted(tmp_path):
    assert logic.reset_unknowns(tmp_path, rtl=CASES / "ossad_cal_unknown.sv") == 7


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def test_full_wake_has_one_ready_and_window():
    stimulus = logic.Stimulus()
    stimulus.wait(3, 30)
    stimulus.wake()
    wakes, windows = stimulus.expected()
    # EN rises at 280 ns, so the 40th rising edge is at 4250 ns
    assert wakes == 1
    assert windows == [pytest.approx((4350e-9, 4550e-9))]


def test_runt_and_late_fall_counted():
    stimulus = logic.Stimulus()
    stimulus.wait(1, 20)
    stimulus.set_en(1)
    stimulus.wait(2, 20)
    stimulus.set_en(0)
    stimulus.wait(1, 20)
    stimulus.set_en(1)
    stimulus.wait(logic.READY_EDGE + 1, 15)
    stimulus.set_en(0)
    # READY rises in the second pulse, which ends too soon for a window
    assert stimulus.expected() == (1, [])


def test_en_edge_on_clock_edge_rejected():
    stimulus = logic.Stimulus()
    stimulus.wait(1, 1)
    stimulus.set_en(1)
    stimulus.wait(1, 20)
    with pytest.raises(ValueError):
        stimulus.check_guard()


def test_every_case_clear_of_clock_edges():
    for item in logic.all_cases():
        item.stimulus.check_guard()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_missing_run_folder_fails():
    result = run_module("ossad_meas.logic", None)
    assert result.returncode == 2 and "SIGNOFF_DIR" in result.stderr
