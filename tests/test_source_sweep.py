# ==============================================================================
# test_source_sweep.py : source resistance sweep of the step bench
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("source_sweep", ROOT / "scripts" / "source_sweep.py")
source_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(source_sweep)

OUTPUT = """\
step ss_cold source_length=2.0: source_kohm=1.1322, settle_ns=159.03, settle_rise_ns=159.03, settle_fall_ns=130.44, ring_mv=0.39839
step ss_cold source_length=8.0: source_kohm=4.3, settle_ns=310.5, settle_rise_ns=310.5, settle_fall_ns=290.1, ring_mv=0.2
step ff_hot source_length=2.0: source_kohm=0.91467, settle_ns=84.508, settle_rise_ns=84.508, settle_fall_ns=76.061, ring_mv=6.6867
step ff_hot source_length=8.0: source_kohm=3.5, settle_ns=250.0, settle_rise_ns=250.0, settle_fall_ns=240.0, ring_mv=1.0
row settle, met on the schematic: 159.035 ns (at most 300) at ss_cold source_length=2.0
"""


def test_copy_sweeps_the_pixel_resistor_only():
    text = source_sweep.sweep_deck((ROOT / "benches" / "step.sp").read_text())
    assert "XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l={source_length}" in text
    assert "XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2" in text
    assert "XRPROBE probe_a probe_b 0 sky130_fd_pr__res_high_po w=1 l={source_length}" in text
    assert text.index("print source_kohm") < text.index("tran ")


def test_deck_without_pixel_resistor_fails():
    with pytest.raises(source_sweep.SweepError, match="XRSRC"):
        source_sweep.sweep_deck("step\n.control\nset num_threads=1\n.endc\n.end\n")


def test_config_points_step_at_the_copy():
    text = source_sweep.sweep_config((ROOT / "signoff" / "ossad.toml").read_text(), "/tmp/copy.sp")
    assert 'deck = "/tmp/copy.sp"' in text and 'deck = "benches/step.sp"' not in text
    with pytest.raises(source_sweep.SweepError):
        source_sweep.sweep_config("[[bench]]\nname = \"loop\"\n", "/tmp/copy.sp")


def test_runs_are_read_and_bracketed():
    points = source_sweep.parse_runs(OUTPUT, ["ss_cold", "ff_hot"], [2, 8])
    assert points["ss_cold", 2.0]["source_kohm"] == pytest.approx(1.1322)
    assert points["ff_hot", 8.0]["settle_ns"] == pytest.approx(250.0)
    assert source_sweep.bracket(points, "ss_cold") == (2.0, 8.0)
    assert source_sweep.bracket(points, "ff_hot") == (8.0, None)
    assert source_sweep.worst_corner(points, ["ss_cold", "ff_hot"]) == "ss_cold"

    lines = source_sweep.table(points, "ss_cold", "test").splitlines()
    assert lines[4].startswith("ss_cold") and lines[-1].startswith("# ff_hot")
    assert lines[-2] == "# ss_cold: settles up to 1.13 kohm (l = 2 um, 159.0 ns), fails at 4.30 kohm (l = 8 um, 310.5 ns)."


def test_pass_beyond_first_failure_is_not_the_limit():
    points = {("ss_cold", 2.0): {"settle_ns": 150.0}, ("ss_cold", 4.0): {"settle_ns": 301.0},
              ("ss_cold", 6.0): {"settle_ns": 290.0}, ("ss_cold", 8.0): {"settle_ns": 320.0}}
    assert source_sweep.bracket(points, "ss_cold") == (2.0, 4.0)
    with pytest.raises(source_sweep.SweepError, match="every length settles"):
        source_sweep.worst_corner({("ff_hot", 2.0): {"settle_ns": 90.0, "source_kohm": 0.9}}, ["ff_hot"])
    with pytest.raises(source_sweep.SweepError, match="shortest length"):
        source_sweep.bracket({("ss_cold", 2.0): {"settle_ns": 310.0}}, "ss_cold")


def test_missing_or_failed_point_fails():
    with pytest.raises(source_sweep.SweepError, match="no result at ss_cold, l=4"):
        source_sweep.parse_runs(OUTPUT, ["ss_cold"], [2, 4])
    failed = "step ss_cold source_length=4.0: ngspice: Error: timestep too small\n"
    with pytest.raises(source_sweep.SweepError, match="timestep"):
        source_sweep.parse_runs(failed, ["ss_cold"], [4])
