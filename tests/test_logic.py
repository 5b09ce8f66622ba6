# ==============================================================================
#  test_logic.py
#  Icarus testbenches of the calibration logic
# ==============================================================================
import importlib.util
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
RTL   = [ROOT / "rtl" / "ossad_cal.sv"]
COSIM = ROOT / "rtl" / "ossad_cal_cosim.sv"
CASES = ROOT / "tests" / "cases"
NETGEN = ROOT / "scripts" / "spice_from_yosys.py"

# Rising CLK edges counted from EN rising: 2 synchroniser, 11 WAKE,
# 6 x 4 search, then READY 3 edges into TRACK
TRACK_EDGE = 37
READY_EDGE = 40

# Hang guard only, since every testbench ends itself after a fixed count
TIMEOUT_S = 600

SCENARIOS = ["powerup", "offsets", "clock_stop", "en_fall", "runt"]

WAKE_LINE = re.compile(r"wake x=(-?\d+\.\d+) code=(\d+) trim=(\d+) "
                       r"track_edge=(\d+) ready_edge=(\d+)")


class SimulationError(AssertionError):
    pass


# ------------------------------------------------------------------------------
#  Build and run
# ------------------------------------------------------------------------------
def compile_bench(sources, top, image, tool="iverilog"):
    path = shutil.which(tool)
    if path is None:
        raise SimulationError(f"{tool} is not installed")
    result = subprocess.run([path, "-g2012", "-Wall", "-s", top, "-o", str(image),
                             *map(str, sources)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not Path(image).is_file():
        raise SimulationError(f"iverilog failed for {top}:\n{result.stderr}")
    return image


def run_bench(image, *plusargs, tool="vvp"):
    path = shutil.which(tool)
    if path is None:
        raise SimulationError(f"{tool} is not installed")
    result = subprocess.run([path, "-n", str(image), *plusargs],
                            capture_output=True, text=True, timeout=TIMEOUT_S,
                            cwd=Path(image).parent)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}:\n"
                              f"{result.stdout}\n{result.stderr}")
    return result.stdout


# ------------------------------------------------------------------------------
#  Verdicts
# ------------------------------------------------------------------------------
def verdict(output, name):
    """Return the check count of the single PASS line for name, or raise."""
    lines = output.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    if failures:
        raise SimulationError("\n".join(failures))

    pattern = re.compile(rf"PASS {re.escape(name)} checks=(\d+)(?: wakes=(\d+))?")
    passes = [pattern.fullmatch(line.strip()) for line in lines]
    passes = [match for match in passes if match]
    if len(passes) != 1:
        raise SimulationError(f"expected one PASS line for {name}, "
                              f"found {len(passes)} in:\n{output}")

    checks = int(passes[0].group(1))
    if checks == 0:
        raise SimulationError(f"{name} passed without a single check")
    return checks


def wakes(output):
    """Parse every wake line into (x, code, trim, track edge, ready edge)."""
    rows = []
    for line in output.splitlines():
        if not line.startswith("wake"):
            continue
        match = WAKE_LINE.fullmatch(line.strip())
        if not match:
            raise SimulationError(f"unparsed wake line: {line!r}")
        x, *numbers = match.groups()
        rows.append((float(x), *map(int, numbers)))
    if not rows:
        raise SimulationError("no wake line in the output")
    return rows


# ------------------------------------------------------------------------------
#  Fixtures
# ------------------------------------------------------------------------------
@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return compile_bench([*RTL, CASES / "ossad_cal_tb.sv"], "ossad_cal_tb",
                         folder / "ossad_cal_tb.vvp")


@pytest.fixture(scope="session")
def outputs(bench):
    cache = {}

    def get(scenario):
        if scenario not in cache:
            cache[scenario] = run_bench(bench, f"+scenario={scenario}")
        return cache[scenario]
    return get


# ------------------------------------------------------------------------------
#  Sequence
# ------------------------------------------------------------------------------
def test_powerup_outputs_are_zero_without_clock(outputs):
    verdict(outputs("powerup"), "powerup")


def test_outputs_fall_when_clock_stops_with_en(outputs):
    verdict(outputs("clock_stop"), "clock_stop")


def test_search_rounds_to_nearest_code(outputs):
    output = outputs("offsets")
    verdict(output, "offsets")
    rows = wakes(output)

    for x, code, trim, _, _ in rows:
        assert code == trim
        assert abs(code - min(max(x, 0.0), 63.0)) <= 0.5, (x, code)

    # n + 0.45 and n + 0.55 on both sides of mid-scale, and both end codes
    offsets = {x for x, *_ in rows}
    assert {26.45, 26.55, 41.45, 41.55} <= offsets
    assert {0, 63} <= {code for _, code, *_ in rows}


def test_ready_three_cycles_after_track(outputs):
    output = outputs("offsets")
    verdict(output, "offsets")

    for _, _, _, track_edge, ready_edge in wakes(output):
        assert track_edge == TRACK_EDGE
        assert ready_edge - track_edge == 3
        assert ready_edge == READY_EDGE


@pytest.mark.parametrize("scenario", SCENARIOS)
def test_strobe_and_switch_edges(outputs, scenario):
    # Edge monitors run in every scenario: STROBE moves only on falling edges
    # and is high on the edge that registers CMP, switches only on rising edges
    verdict(outputs(scenario), scenario)


def test_en_falling_in_every_phase(outputs):
    output = outputs("en_fall")
    verdict(output, "en_fall")
    assert len(wakes(output)) == 2


def test_runt_en_pulses(outputs):
    output = outputs("runt")
    verdict(output, "runt")
    assert len(wakes(output)) == 2


def test_unknown_scenario_fails(bench):
    with pytest.raises(SimulationError):
        verdict(run_bench(bench, "+scenario=none"), "none")


# ------------------------------------------------------------------------------
#  Co-simulation wrapper
# ------------------------------------------------------------------------------
def test_cosim_wrapper_bit_order(tmp_path):
    image = compile_bench([*RTL, COSIM, CASES / "ossad_cal_cosim_tb.sv"],
                          "ossad_cal_cosim_tb", tmp_path / "cosim_tb.vvp")
    verdict(run_bench(image), "cosim")


# ------------------------------------------------------------------------------
#  Checker itself
# ------------------------------------------------------------------------------
GOOD = "wake x=41.45 code=41 trim=41 track_edge=38 ready_edge=41\n" \
       "PASS offsets checks=120 wakes=1\n"


def test_verdict_accepts_good_output():
    assert verdict(GOOD, "offsets") == 120
    assert wakes(GOOD) == [(41.45, 41, 41, 38, 41)]


@pytest.mark.parametrize("output", [
    "",
    "PASS",
    "PASS offsets",
    "PASS offsets checks=0 wakes=1",
    "PAS offsets checks=120 wakes=1",
    "PASS powerup checks=120 wakes=1",
    "PASS offsets checks=120 wakes=1 trailing",
    GOOD + "FAIL 12.000 ns: ready is 0, expected 1\n",
    GOOD + GOOD,
    "garbage\x00\x01",
])
def test_verdict_rejects_garbled_output(output):
    with pytest.raises(SimulationError):
        verdict(output, "offsets")


@pytest.mark.parametrize("output", [
    "",
    "PASS offsets checks=120 wakes=1",
    "wake x=41.45 code=4l trim=41 track_edge=38 ready_edge=41",
    "wake x=41.45 code=41 trim=41 track_edge=38",
])
def test_wake_parser_rejects_garbled_lines(output):
    with pytest.raises(SimulationError):
        wakes(output)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(SimulationError):
        compile_bench(RTL, "ossad_cal", tmp_path / "x.vvp", tool="no-such-iverilog")
    with pytest.raises(SimulationError):
        run_bench(tmp_path / "x.vvp", tool="no-such-vvp")


def test_missing_image_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path / "missing.vvp")


# ------------------------------------------------------------------------------
#  Netlist writer
# ------------------------------------------------------------------------------
def load_netgen():
    spec = importlib.util.spec_from_file_location("spice_from_yosys", NETGEN)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


KIT = """* two cells, one with a continued .subckt line
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB
+ VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""


def tiny_design(input_bits=(2, 3), inverter_input=3, kind="sky130_fd_sc_hd__inv_1"):
    library = {"ports": {"A": {"direction": "input", "bits": [2]},
                         "Y": {"direction": "output", "bits": [3]}}}
    top = {
        "ports": {"a":  {"direction": "input",  "bits": list(input_bits)},
                  "ya": {"direction": "output", "bits": [4]}},
        "cells": {"$abc$1": {"hide_name": 1, "type": kind,
                             "connections": {"A": [inverter_input], "Y": [4]}}},
        "netnames": {},
    }
    return {"modules": {"top": top, "sky130_fd_sc_hd__inv_1": library,
                        "sky130_fd_sc_hd__fill_1": {"ports": {}}}}


def write_tiny(tmp_path, design):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "top.json").write_text(json.dumps(design))
    return tmp_path / "top.json", tmp_path / "kit.spice"


def test_netlist_follows_kit_pin_order(tmp_path):
    netgen = load_netgen()
    design, kit = write_tiny(tmp_path, tiny_design())
    text = netgen.convert(design, kit, "top", ["VDD", "VSS", "A1", "A0", "YA"],
                          "VDD", "VSS")
    assert ".subckt top VDD VSS A1 A0 YA" in text
    assert "X1 A1 VSS VSS VDD VDD YA sky130_fd_sc_hd__inv_1" in text


@pytest.mark.parametrize("design, pins", [
    (tiny_design(inverter_input="0"), ["VDD", "VSS", "A1", "A0", "YA"]),
    (tiny_design(input_bits=(4, 3)),  ["VDD", "VSS", "A1", "A0", "YA"]),
    (tiny_design(kind="sky130_fd_sc_hd__nand9_1"), ["VDD", "VSS", "A1", "A0", "YA"]),
    (tiny_design(kind="sky130_fd_sc_hd__fill_1"),  ["VDD", "VSS", "A1", "A0", "YA"]),
    (tiny_design(), ["VDD", "VSS", "A0", "YA"]),
    (tiny_design(inverter_input=9), ["VDD", "VSS", "A1", "A0", "YA"]),
])
def test_netlist_writer_rejects_bad_input(tmp_path, design, pins):
    netgen = load_netgen()
    design, kit = write_tiny(tmp_path, design)
    with pytest.raises(netgen.NetlistError):
        netgen.convert(design, kit, "top", pins, "VDD", "VSS")
