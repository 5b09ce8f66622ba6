# ==============================================================================
# test_yield.py : yield run on draws of known offset
# ==============================================================================
import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "model" / "typical.spice"
MODEL   = ROOT / "model" / "ossad_buffer.va"
TOOLS   = ["ngspice", "verilator", "g++", "openvaf"]

spec = importlib.util.spec_from_file_location("yield_run", ROOT / "scripts" / "yield.py")
yield_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_run)

# The model bench's tt header, written out
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""

# Offsets in LSB, each at least 0.3 LSB from a decision, and latch offsets (V)
KNOWN  = [(3.572, 0.0), (10.3, 0.0), (-20.8, 0.0), (0.1, 0.0), (5.3, 2e-3)]
BEYOND = [45.0, -45.0]
MARGIN_V = 20e-6


# ------------------------------------------------------------------------------
# One worker over the known draws
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def typical():
    return yield_run.read_params(TYPICAL)


@pytest.fixture(scope="module")
def outcome(tmp_path_factory, typical):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit is missing")

    folder = tmp_path_factory.mktemp("yield")
    osdi = folder / "ossad_buffer.osdi"
    subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], check=True,
                   capture_output=True)
    logic = yield_run.build_logic(folder / "logic")
    header = folder / "header.spice"
    header.write_text(HEADER.format(kit=Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"))

    draws = []
    for index, (offset, latch) in enumerate(KNOWN + [(x, 0.0) for x in BEYOND]):
        values = {"vos": offset * typical["lsb"], "vos_latch": latch, "half_lsb": 0.5}
        values.update((f"e{bit}", 0.0) for bit in range(yield_run.BITS))
        draws.append((index, values))
    results, errors, _ = yield_run.run_worker(folder, "known", header, TYPICAL, osdi, logic, draws)
    assert not errors
    return results


# ------------------------------------------------------------------------------
# Residuals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("index", range(len(KNOWN)))
def test_search_leaves_half_an_lsb(outcome, typical, index):
    offset, _ = KNOWN[index]
    lsb = typical["lsb"]
    result = outcome[index]

    # the nearest code puts code - 31.5 on the half-integer nearest the offset
    code = math.floor(offset) + 32
    assert result["code"] == code

    at_vmid = result["residuals_mv"][2] * 1e-3
    assert at_vmid == pytest.approx(lsb * (offset - (code - 31.5)), abs=MARGIN_V)
    gain_error = 0.2 / typical["a0"]
    assert result["residual_mv"] * 1e-3 <= 0.5 * lsb + gain_error + MARGIN_V


@pytest.mark.parametrize("number", range(len(BEYOND)))
def test_offset_beyond_span_is_left(outcome, typical, number):
    offset = BEYOND[number]
    result = outcome[len(KNOWN) + number]
    assert result["code"] == (63 if offset > 0 else 0)
    left = typical["lsb"] * (abs(offset) - 31.5)
    assert result["residual_mv"] * 1e-3 == pytest.approx(left, rel=0.02)
    assert result["residual_mv"] > yield_run.LIMIT_MV


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------
def test_draws_repeat(typical):
    sigma = {"vos": 1e-3, "latch": 1.5e-3, "unit": 0.03}
    first = yield_run.draw("ss_cold", 17, typical, sigma)
    assert yield_run.draw("ss_cold", 17, typical, sigma) == first
    assert yield_run.draw("ss_cold", 18, typical, sigma) != first
    assert yield_run.draw("ff_hot", 17, typical, sigma) != first


# ------------------------------------------------------------------------------
# Latch sigma from the latch bench
# ------------------------------------------------------------------------------
def test_latch_sigmas_read_each_corner(tmp_path):
    log = tmp_path / "latch.log"
    log.write_text("latch tt mismatch: kick_mv=0.2..0.22(sigma 0.0034), offset_mv=-2.9..3.3(sigma 1.6), "
                   "i_on_ua=19.8..20.9(sigma 0.207)\n"
                   "latch ff_hot mismatch: offset_mv=-3.9001..6.2999(sigma 2.33)\n"
                   "row latch_offset, met\n")
    assert yield_run.latch_sigmas(log) == {"tt": pytest.approx(1.6e-3), "ff_hot": pytest.approx(2.33e-3)}


def test_latch_sigmas_refuse_garbled(tmp_path):
    log = tmp_path / "latch.log"
    log.write_text("latch tt mismatch: offset_mv=-2.9..3.3(sigma l.6)\n")
    with pytest.raises(RuntimeError, match="not a number"):
        yield_run.latch_sigmas(log)
    with pytest.raises(RuntimeError, match="cannot be read"):
        yield_run.latch_sigmas(tmp_path / "missing.log")
