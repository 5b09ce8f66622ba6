#!/usr/bin/env python3
# ==============================================================================
# mim_lone.py : lone cap_mim_m3_1, Magic extraction against the kit
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402
import pmos  # noqa: E402
from drawing import label  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from extract_opamp import EXTRACT, shielded_tech  # noqa: E402

BUILD   = ROOT / "build" / "mim"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
TECH    = KIT / "magic" / "sky130A.tech"
MAGICRC = KIT / "magic" / "sky130A.magicrc"
MODELS  = KIT / "combined" / "continuous"
FREQ    = 1e6

# The combined tt section, cut to what the MIM model reads
DECK = """* {title}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {models}/parameters_fet_tt.spice
.include {models}/parameters_res_nom.spice
.include {models}/parameters_cap_nom.spice
.include {models}/models_global.spice
.include {models}/models_capacitors.spice
{body}
VTOP TOP 0 dc 0 ac 1
VBOT BOT 0 dc 0
VSUB SUB 0 dc 0
.control
set num_threads=1
ac lin 1 {freq} {freq}
let cc = imag(i(vbot)) / (2 * pi * {freq})
print cc
.endc
.end
"""


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def draw(side):
    cell_name = f"mim_lone_{side:g}"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    plates = pmos.mim_cap(cell, 0.0, 0.0, side, side)

    # Bottom label on the met3 rim, clear of the capm
    x1, y1, x2, y2 = plates["top"]
    label(cell, "met4", "TOP", (x1 + x2) / 2, (y1 + y2) / 2)
    top_area, top_edge = (x2 - x1) * (y2 - y1), 2 * (x2 - x1 + y2 - y1)
    x1, y1, x2, y2 = plates["bottom"]
    label(cell, "met3", "BOT", x1 + 0.1, (y1 + y2) / 2)

    folder = BUILD / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell_name}.gds"
    layout.write(str(gds))
    return cell_name, gds, top_area, top_edge


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
def extract(cell_name, gds, folder, tech=None):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    load = f"tech load {tech}\n" if tech else ""
    script.write_text(EXTRACT.format(tech=load, gds=gds, cell=cell_name))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    with open(folder / "extract.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    netlist = (folder / f"{cell_name}.spice").read_text()
    if "sky130_fd_pr__cap_mim_m3_1" not in netlist:
        sys.exit(f"{cell_name}: no MIM in the extraction, see {folder}/extract.log")
    return netlist


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def parts(netlist):
    device = next(line for line in netlist.splitlines() if "cap_mim_m3_1" in line)
    parasitics = re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", netlist, re.M)
    return device, [(a, b, farads(value)) for a, b, value in parasitics]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def simulate(folder, name, title, body):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(title=title, models=MODELS, body=body, freq=FREQ))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, check=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^cc\s*=\s*(\S+)", result.stdout, re.M)
    if not match:
        sys.exit(f"{deck}: no result, see {name}.log")
    return float(match.group(1))


def extracted_body(netlist):
    # The labels are not ports, so the cell's body is simulated flat with Magic's VSUBS as SUB
    lines = [line for line in netlist.splitlines() if line[:1] in ("X", "C")]
    return "\n".join(re.sub(r"\bVSUBS\b", "SUB", line) for line in lines)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def fit(rows):
    """Area (aF/um2) and edge (aF/um) terms through two sizes."""
    (area_1, edge_1, c_1), (area_2, edge_2, c_2) = rows[:2]
    per_edge = (c_2 * area_1 - c_1 * area_2) / (edge_2 * area_1 - edge_1 * area_2)
    per_area = (c_1 - per_edge * edge_1) / area_1
    return round(per_area * 1e18, 2) + 0.0, round(per_edge * 1e18, 2) + 0.0


def main(sides):
    shielded = BUILD / "shielded"
    shielded.mkdir(parents=True, exist_ok=True)
    tech = shielded_tech(TECH, shielded)
    plates = {"kit": [], "shielded": []}
    for side in sides:
        cell_name, gds, top_area, top_edge = draw(side)
        folder = gds.parent
        kit = simulate(folder, "kit", f"kit cap_mim_m3_1 w={side:g} l={side:g}",
                       f"X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")
        print(f"{cell_name}  {gds.relative_to(ROOT)}")
        print(f"  kit C (combined tt, 1 MHz)  {kit * 1e15:10.3f} fF")

        for style in ("kit", "shielded"):
            netlist = extract(cell_name, gds, folder / style, tech if style == "shielded" else None)
            device, parasitics = parts(netlist)
            total = simulate(folder / style, "extracted", f"{cell_name}, {style} tech",
                             extracted_body(netlist))
            between = sum(value for a, b, value in parasitics if {a, b} == {"TOP", "BOT"})
            plates[style].append((top_area, top_edge, between))

            print(f"  {style} tech: {device}")
            for a, b, value in parasitics:
                print(f"    C {a:>5} {b:<5} {value * 1e15:10.3f} fF")
            print(f"    TOP-BOT simulated         {total * 1e15:10.3f} fF, "
                  f"{100 * (total / kit - 1):+.3f} % on the kit")

    if len(sides) >= 2:
        for style, rows in plates.items():
            per_area, per_edge = fit(rows)
            print(f"{style} tech TOP-BOT parasitic: {per_area:.2f} aF/um2 of met4 plate "
                  f"+ {per_edge:.2f} aF/um of its edge")


if __name__ == "__main__":
    main([float(side) for side in sys.argv[1:]] or [50.0])
