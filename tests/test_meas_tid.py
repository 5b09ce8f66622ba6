# ==============================================================================
# test_meas_tid.py : NMOS list and deck of the total-dose command bench
# ==============================================================================
import pytest

from ossad_meas import tid
from meas_cli import run_module

CELLS = """
.subckt ossad_opamp VDDA VSSA OUT IN
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=8 w=21.175 l=2.5
X1 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=21.175 l=2.5
X2 OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1
Cw0 OUT VSSA 1f
.ends ossad_opamp
.subckt ossad_calsw A B G VSSA
xs1 A G B VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends ossad_calsw
.subckt ossad_top VDDA VSSA A B
XAMP VDDA VSSA A B ossad_opamp
XSW1 A B VDDA VSSA ossad_calsw
XSW2 B A VDDA VSSA ossad_calsw
XINV A VSSA VSSA VDDA VDDA B kit_inv
.ends ossad_top
.subckt kit_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kit_inv
"""


def test_every_nmos_once_with_its_path():
    paths = tid.nmos_paths(tid.read_subckts(CELLS, "cells"), "ossad_top", "xtop")
    assert paths == [
        "@m.xtop.xamp.x0.msky130_fd_pr__nfet_01v8_lvt[delvto]",
        "@m.xtop.xamp.x1.msky130_fd_pr__nfet_01v8_lvt[delvto]",
        "@m.xtop.xsw1.xs1.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xtop.xsw2.xs1.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xtop.xinv.x0.msky130_fd_pr__nfet_01v8[delvto]",
    ]


def test_continuation_lines():
    text = ".subckt top A B\nX0 A B 0 0\n+ sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert tid.nmos_paths(tid.read_subckts(text, "cells"), "top", "xtop") == [
        "@m.xtop.x0.msky130_fd_pr__nfet_01v8[delvto]"]


def test_unknown_subcircuit_fails():
    text = CELLS.replace("XAMP VDDA VSSA A B ossad_opamp", "XAMP VDDA VSSA A B ossad_missing")
    with pytest.raises(SystemExit, match="no subcircuit ossad_missing"):
        tid.nmos_paths(tid.read_subckts(text, "cells"), "ossad_top", "xtop")


def test_unclosed_subcircuit_fails():
    with pytest.raises(SystemExit, match="has no .ends"):
        tid.read_subckts(".subckt top A\nX0 A A 0 0 sky130_fd_pr__nfet_01v8\n", "cells")


def test_shift_block_counts_each_device():
    paths = [f"@m.x{index}.msky130_fd_pr__nfet_01v8[delvto]" for index in range(6)]
    block = tid.shift_block(paths)
    assert block.count("foreach device") == 2
    assert sum(line.count("@m.x") for line in block.splitlines()) == 6
    assert "alter $device = threshold - 0.06" in block
    assert block.endswith("print shifted\n")


def test_deck_needs_its_marker(tmp_path):
    template = tmp_path / "tid.sp"
    template.write_text("title\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="expected one"):
        tid.deck("header.spice", "cells.spice", [], tid.expand(template, "/pdk"), template)


def test_include_is_found_beside_the_deck_first(tmp_path):
    (tmp_path / "variant.inc").write_text(".param vmid = 1.2\n")
    deck = tmp_path / "tid.sp"
    deck.write_text("title\n.include variant.inc\n")
    assert tid.expand(deck, "/pdk") == "title\n.param vmid = 1.2\n"


def test_printed_value_and_missing():
    assert tid.printed("x\nshifted = 85\n", "shifted") == 85
    with pytest.raises(tid.MeasureError, match="printed no startup_su_mv"):
        tid.printed("shifted = 85\n", "startup_su_mv")


def test_simulation_errors_include_cosimulator_failures():
    log = ("Circuit: tid\n"
           "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
           "/tmp/x/build/rtl/ossad_cal_cosim.vvp: Unable to open input file.\n"
           "Error: no such vector ready\n"
           "shifted = 85\n")
    assert len(tid.simulation_errors(log)) == 3
    assert tid.simulation_errors("Circuit: tid\nshifted = 85\n") == []


def test_project_root_reaches_the_deck_as_a_link(tmp_path):
    source = tmp_path / "logic.inc"
    source.write_text('.model calibration d_cosim sim_args=["$ROOT/build/rtl/ossad_cal_cosim.vvp"]\n')
    assert tid.expand(source, "/pdk") == \
        '.model calibration d_cosim sim_args=["./root/build/rtl/ossad_cal_cosim.vvp"]\n'


def test_command_line_without_signoff_dir():
    result = run_module("ossad_meas.tid", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
