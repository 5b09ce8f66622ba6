# ==============================================================================
# test_meas_offset.py : offset before trim and residual offset
# ==============================================================================

import numpy as np
import pytest

from ossad_meas.measure import pretrim, reset_residue, residual
from ossad_meas.post import pedestal_units
from ossad_meas.table import MeasureError, write_table
from meas_cli import printed, run_post


PLATEAUS = [(0.0, 6.0e-6), (6.002e-6, 7.5e-6), (7.502e-6, 10e-6)]
BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]
PEDESTAL = 8


def code_bits(t, spans):
    """b5 to b0 and half at 1.8 V, from (start, code, half) spans in time order."""
    bits = {name: np.zeros_like(t) for name in BITS + ["half"]}
    for start, code, half in spans:
        after = t >= start
        for k, name in enumerate(BITS):
            bits[name][after] = 1.8 * ((code >> (5 - k)) & 1)
        bits["half"][after] = 1.8 * half
    return bits


def offset_run(offsets, pretrim_offset=12.5e-3, end=10e-6, trimmed_code=38):
    t = np.arange(0, round(end / 2e-9) + 1) * 2e-9
    en = np.interp(t, [0.5e-6, 0.502e-6], [0, 1.8])
    # ZERO: one INTEGRATE a bit, the first starting at the end of WAKE
    wake_end = np.zeros_like(t)
    for bit in range(6):
        wake_end[(t >= 1.8e-6 + bit * 0.4e-6) & (t < 2.1e-6 + bit * 0.4e-6)] = 1.8
    ready = np.interp(t, [4.599e-6, 4.601e-6], [0, 1.8])

    # vout - vcal: 40 mV, then the pretrim offset for the 120 ns before
    # wake_end, then -20 mV
    vcal = np.full_like(t, 0.4)
    vout = vcal + np.interp(t, [1.68e-6, 1.682e-6, 1.8e-6, 1.802e-6],
                            [40e-3, pretrim_offset, pretrim_offset, -20e-3])

    # each plateau: a 50 mV settling tail, a 5 mV bump 450 to 250 ns before
    # its end, and its own offset over the last 200 ns
    vin = np.interp(t, [0, 6.0e-6, 6.002e-6, 7.5e-6, 7.502e-6], [0.4, 0.4, 0.2, 0.2, 0.6])
    error = np.zeros_like(t)
    for (begin, stop), offset in zip(PLATEAUS, offsets):
        inside = (t >= begin) & (t <= stop)
        bump = 5e-3 * ((t > stop - 450e-9) & (t < stop - 250e-9))
        tail = 50e-3 * np.exp(-np.maximum(t - begin, 0) / 30e-9)
        error[inside] = (offset + bump + tail)[inside]

    # WAKE code 32 with the half cell, a trial code in the search, then the
    # trimmed code without it
    bits = code_bits(t, [(0.0, 32, 1), (2.0e-6, 48, 1), (4.6e-6, trimmed_code, 0)])
    return {"time": t, "en": en, "ready": ready, "vin": vin, "vsamp": vin + error,
            "vout": vout, "vcal": vcal, "wake_end": wake_end, **bits}


def measure_residual(columns):
    return residual(columns["time"], columns["en"], columns["ready"], columns["vin"],
                    columns["vsamp"])["residual_mv"]


def measure_pretrim(columns, pedestal=PEDESTAL):
    return pretrim(columns["time"], columns["en"], columns["ready"], columns["vin"],
                   columns["vsamp"], columns["vout"], columns["vcal"], columns["wake_end"],
                   [columns[bit] for bit in BITS], columns["half"], pedestal)


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------
def test_residual_negative_worst():
    assert measure_residual(offset_run([0.3e-3, -0.9e-3, 0.5e-3])) == pytest.approx(0.9, abs=1e-3)


def test_residual_last_plateau_worst():
    assert measure_residual(offset_run([-0.2e-3, 0.4e-3, 1.1e-3])) == pytest.approx(1.1, abs=1e-3)


def test_residual_first_plateau_worst():
    assert measure_residual(offset_run([-0.7e-3, 0.4e-3, 0.1e-3])) == pytest.approx(0.7, abs=1e-3)


def test_two_plateaus_only():
    with pytest.raises(MeasureError, match="2 vin plateaus .* 3 are needed"):
        measure_residual(offset_run([0.1e-3, 0.2e-3, 0.3e-3], end=8e-6))


def test_ready_never_rises():
    columns = offset_run([0.1e-3, 0.2e-3, 0.3e-3])
    columns["ready"] = np.where(columns["time"] < 0.3e-6, 1.8, 0.0)
    with pytest.raises(MeasureError, match="ready never rises after"):
        measure_residual(columns)


# ------------------------------------------------------------------------------
# Offset before trim
# ------------------------------------------------------------------------------
# An op-amp offset of 4 mV and 0.5 mV a unit: WAKE (code 32 with the half
# cell) is 8 units below zero net trim and reads 8 mV, and code 39 is 7 units
# above it and reads 0.5 mV.
def test_pretrim_at_zero_net_trim():
    figures = measure_pretrim(offset_run([0.5e-3, 0.2e-3, 0.3e-3], pretrim_offset=8e-3,
                                         trimmed_code=39))
    assert figures["pretrim_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["pedestal_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["lsb_mv"] == pytest.approx(1.0, abs=1e-3)


# -3 mV and 0.4 mV a unit: WAKE reads 0.2 mV, and code 32 without the half
# cell, one unit above WAKE, reads -0.2 mV.
def test_pretrim_trimmed_one_unit_from_wake():
    figures = measure_pretrim(offset_run([-0.2e-3, 0.2e-3, 0.3e-3], pretrim_offset=0.2e-3,
                                         trimmed_code=32))
    assert figures["pretrim_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["lsb_mv"] == pytest.approx(0.8, abs=1e-3)


def test_pretrim_counts_the_pedestal():
    # with 4 pedestal units WAKE is 4 units below zero net trim: 8 - 4 * 0.5 mV
    figures = measure_pretrim(offset_run([0.5e-3, 0.2e-3, 0.3e-3], pretrim_offset=8e-3,
                                         trimmed_code=39), pedestal=4)
    assert figures["pretrim_mv"] == pytest.approx(6.0, abs=1e-3)


def test_level_spread():
    figures = residual(*(offset_run([0.3e-3, -0.9e-3, 0.5e-3])[name]
                         for name in ("time", "en", "ready", "vin", "vsamp")))
    assert figures["level_spread_mv"] == pytest.approx(1.4, abs=1e-3)


# Reset residue: with 4 mV of own offset and 0.5 mV a unit, the first RESET
# ends at WAKE's 8 mV, all settled, and the later ones at -20 mV with trial
# code 48 and the half cell (24 units, -8 mV), so 12 mV is left.
def measure_residue(columns, own=4e-3, unit=0.5e-3):
    return reset_residue(columns["time"], columns["en"], columns["vout"], columns["vcal"],
                         columns["wake_end"], [columns[bit] for bit in BITS], columns["half"],
                         PEDESTAL, own, unit)["reset_residue_mv"]


def test_reset_residue():
    columns = offset_run([0.5e-3, 0.2e-3, 0.3e-3], pretrim_offset=8e-3, trimmed_code=39)
    assert measure_residue(columns) == pytest.approx(12.0, abs=1e-3)
    # a unit of 1 mV: the later RESETs end settled at -20 mV, and the first
    # 4 mV under WAKE's 12 mV
    assert measure_residue(columns, unit=1e-3) == pytest.approx(4.0, abs=1e-3)


def test_reset_residue_without_zero():
    columns = offset_run([0.5e-3, 0.2e-3, 0.3e-3])
    columns["wake_end"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="zero never reaches logic 1"):
        measure_residue(columns)


def test_pretrim_wrong_direction():
    # the trimmed code above WAKE with a larger offset: a unit raises VOUT
    with pytest.raises(MeasureError, match="do not lower the offset"):
        measure_pretrim(offset_run([20e-3, 0.2e-3, 0.3e-3], pretrim_offset=5e-3))


def test_pretrim_same_code():
    columns = offset_run([0.1e-3, 0.2e-3, 0.3e-3])
    columns.update(code_bits(columns["time"], [(0.0, 32, 1)]))
    with pytest.raises(MeasureError, match="same -8 units"):
        measure_pretrim(columns)


def test_pretrim_without_wake_end():
    columns = offset_run([0.1e-3, 0.2e-3, 0.3e-3])
    columns["wake_end"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="wake_end never reaches logic 1"):
        measure_pretrim(columns)


def test_pretrim_without_plateau_at_vcal():
    columns = offset_run([0.1e-3, 0.2e-3, 0.3e-3])
    columns["vcal"] = np.full_like(columns["time"], 0.45)
    with pytest.raises(MeasureError, match="no vin plateau at VCAL"):
        measure_pretrim(columns)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line_offset(tmp_path):
    write_table(tmp_path / "offset.dat", offset_run([0.5e-3, -0.9e-3, 0.3e-3], 8e-3, trimmed_code=39))
    result = run_post(tmp_path, "offset")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["residual_mv", "level_spread_mv", "pretrim_mv", "pedestal_mv", "lsb_mv",
                             *[f"reset{bit}_mv" for bit in range(1, 7)], "reset_residue_mv"]
    assert figures["level_spread_mv"] == pytest.approx(1.4, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.9, abs=1e-3)
    # 7.5 mV over the 15 units from WAKE to code 39, whatever the pedestal
    assert figures["pretrim_mv"] == pytest.approx(8.0 - 0.5 * pedestal_units(), abs=1e-3)


def test_pedestal_units_of_the_schematic(tmp_path):
    assert pedestal_units() == 8
    garbled = tmp_path / "dac.spice"
    garbled.write_text("XU0_0 U0 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6\n")
    with pytest.raises(MeasureError, match="no pedestal units"):
        pedestal_units(garbled)
    with pytest.raises(MeasureError, match="missing"):
        pedestal_units(tmp_path / "missing.spice")


def test_command_line_short_run(tmp_path):
    write_table(tmp_path / "offset.dat", offset_run([0.1e-3, 0.2e-3, 0.3e-3], end=8e-6))
    result = run_post(tmp_path, "offset")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "3 are needed" in result.stderr


def test_command_line_missing_column(tmp_path):
    columns = offset_run([0.1e-3, 0.2e-3, 0.3e-3])
    del columns["wake_end"]
    write_table(tmp_path / "offset.dat", columns)
    result = run_post(tmp_path, "offset")
    assert result.returncode != 0
    assert "missing column wake_end" in result.stderr
