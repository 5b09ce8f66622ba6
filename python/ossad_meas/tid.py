# ==============================================================================
# tid.py : total-dose command bench on the simulated netlist
# ==============================================================================
"""Shift every NMOS threshold of the buffer by -60 mV and measure the residual offset.

The NMOS list comes from the netlist that signoff simulates ($SIGNOFF_NETLIST,
extracted where a block is drawn), the deck's own subcircuits (the variant's
top and its wrapper ossad_dut) and the kit's cells. The run fails
when the count of shifts that took effect differs from that list's length.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure
from .table import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "tid.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MARKER = "* threshold shifts\n"
ROOT_LINK = "root"
SHIFT_V = 0.06
PER_LINE = 4


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckts(text, source):
    subckts, name, body = {}, None, []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name, body = words[1].lower(), []
        elif key == ".ends":
            if name is None:
                raise SystemExit(f"{source}: .ends without .subckt")
            subckts[name] = body
            name = None
        elif name is not None and key.startswith("x"):
            model = next((word for word in reversed(words[1:]) if "=" not in word), None)
            if model is None:
                raise SystemExit(f"{source}: no subcircuit name in '{line}'")
            body.append((key, model.lower()))
    if name is not None:
        raise SystemExit(f"{source}: .subckt {name} has no .ends")
    return subckts


def nmos_paths(subckts, cell, prefix):
    paths = []
    for instance, model in subckts[cell]:
        if model.startswith("sky130_fd_pr__nfet"):
            paths.append(f"@m.{prefix}.{instance}.m{model}[delvto]")
        elif model.startswith("sky130_fd_pr__"):
            continue
        elif model in subckts:
            paths.extend(nmos_paths(subckts, model, f"{prefix}.{instance}"))
        else:
            raise SystemExit(f"no subcircuit {model} under {cell}")
    return paths


def buffer_nmos(netlist, pdk_root, body):
    subckts = read_subckts((Path(pdk_root) / KIT_CELLS).read_text(), KIT_CELLS)
    subckts.update(read_subckts(body, "the deck"))
    subckts.update(read_subckts(Path(netlist).read_text(), netlist))
    return nmos_paths(subckts, "ossad_dut", "xdut")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def shift_block(paths):
    lines = ["let shifted = 0\n"]
    for start in range(0, len(paths), PER_LINE):
        lines.append("foreach device " + " ".join(paths[start:start + PER_LINE]) + "\n")
        lines.append("  let threshold = $device\n")
        lines.append(f"  alter $device = threshold - {SHIFT_V}\n")
        lines.append("  let moved = threshold - $device\n")
        lines.append(f"  if abs(moved - {SHIFT_V}) < 1e-9\n")
        lines.append("    let shifted = shifted + 1\n")
        lines.append("  end\n")
        lines.append("end\n")
    lines.append("print shifted\n")
    return "".join(lines)


def expand(path, pdk_root):
    """The file's text with the project's own includes inlined and $PDK_ROOT made absolute.

    An include is looked for beside the including file first, then from the
    project's root, as signoff does, so that a deck's variant.inc is its folder's.

    $ROOT becomes ./root, a link in the run folder, because ngspice lowercases
    the strings of a .model line, so a project path with capitals would break.
    """
    out = []
    for line in Path(path).read_text().splitlines(keepends=True):
        line = line.replace("$PDK_ROOT", pdk_root).replace("$ROOT", f"./{ROOT_LINK}")
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if not os.path.isabs(target):
                beside = Path(path).parent / target
                out.append(expand(beside if beside.exists() else ROOT / target, pdk_root))
                continue
        out.append(line)
    return "".join(out)


def deck(header, netlist, paths, body, template):
    if body.count(MARKER) != 1:
        raise SystemExit(f"{template}: expected one '{MARKER.strip()}' line")
    title, rest = body.split("\n", 1)
    rest = rest.replace(MARKER, shift_block(paths))
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def simulation_errors(log):
    """Lines of an ngspice log that void the run, co-simulator failures included."""
    pattern = re.compile(r"^\s*(error|Error|ERROR)\b|Unable to open|mismatched XSPICE/co-simulator")
    return [line for line in log.splitlines() if pattern.search(line)]


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ossad_meas.tid", description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default=str(TEMPLATE.relative_to(ROOT)),
                        help="deck template, from the project's root (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        print(f"ossad_meas.tid: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    template = ROOT / args.deck
    body = expand(template, pdk_root)
    paths = buffer_nmos(netlist, pdk_root, body)
    link = folder / ROOT_LINK
    if not link.is_symlink():
        link.symlink_to(ROOT, target_is_directory=True)
    (folder / "tid_run.sp").write_text(deck(header, netlist, paths, body, template))
    run = subprocess.run(["ngspice", "-b", "tid_run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "tid_run.log").write_text(log)
    errors = simulation_errors(log)
    try:
        if run.returncode != 0 or errors:
            raise MeasureError(f"ngspice failed ({run.returncode}): "
                               + ("; ".join(errors[:3]) or "see tid_run.log"))
        shifted = int(printed(log, "shifted"))
        if shifted != len(paths):
            raise MeasureError(f"{shifted} NMOS thresholds shifted, the netlist has {len(paths)}")
        columns = read_table(folder / "tid.dat", ["en", "ready", "vin", "vsamp"])
        result = measure.residual(columns["time"], columns["en"], columns["ready"],
                                  columns["vin"], columns["vsamp"])
        result["startup_su_mv"] = printed(log, "startup_su_mv")
        result["nmos_shifted"] = shifted
    except MeasureError as error:
        print(f"ossad_meas.tid: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
