# ==============================================================================
# post.py : print a bench's figures from its wrdata table
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

from . import loop, measure
from .table import MeasureError, read_table

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]
DAC_SCHEMATIC = Path(__file__).resolve().parents[2] / "spice" / "ossad_trimdac.spice"

COLUMNS = {
    "step":      ["vin", "vsamp"],
    "wake":      ["en", "ready", "vin", "vsamp", "vout", "vcal", "zero"],
    "offset":    ["en", "ready", "vin", "vsamp", "vout", "vcal", "wake_end", *BITS, "half"],
    "supply":    ["en", "clk", "cal", "trk", "i_vdda", "i_vddd"],
    "powerdown": ["en", "i_vdda"],
    "noise":     ["onoise"],
}
STARTUP_FILES = ["startup_en.dat", "startup_ramp.dat"]
NOISE_FILES   = ["noise.dat", "noise_summary.txt"]
NOISE_RANKED  = "noise_contributors.txt"


def pedestal_units(path=DAC_SCHEMATIC):
    """Units that the DAC always puts on LD2, counted in its schematic."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    count = len(re.findall(r"^XUP_\d+\s", text, re.M | re.I))
    if not count:
        raise MeasureError(f"{path}: no pedestal units (XUP_n)")
    return count


def read_summary(path):
    """'name = value' lines of an ngspice print, every line parsed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    summary = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split(" = ")
        try:
            summary[fields[0].strip()] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: line {number} is not 'name = value'") from None
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is not 'name = value'")
    if not summary:
        raise MeasureError(f"{path}: file is empty")
    return summary


def noise_figures(paths):
    """Total noise, its band, and each block's share, with the ranked devices written
    beside the summary."""
    columns = read_table(paths[0], COLUMNS["noise"], scale="frequency")
    result = measure.noise_bands(columns["frequency"], columns["onoise"])
    shares, ranked, listed = measure.noise_contributors(read_summary(paths[1]))
    result.update({f"{group}_pct": share for group, share in shares.items()})
    result["listed_pct"] = listed
    lines = ["# share of output noise power (%), block, device"]
    lines += [f"{share:8.3f}  {measure.noise_group(name):10s} {name}" for share, name in ranked]
    Path(paths[1]).with_name(NOISE_RANKED).write_text("\n".join(lines) + "\n")
    return result


def figures(bench, paths):
    if bench == "loop":
        return loop.figures(*loop.read(paths[0]))
    if bench == "startup":
        enable = read_table(paths[0], ["en"], prefixes=["s_"])
        names = [name for name in enable if name.startswith("s_")]
        if not names:
            raise MeasureError(f"{paths[0]}: no s_ columns")
        ramp = read_table(paths[1], ["vdda"] + names)
        return measure.startup(enable, ramp)

    if bench == "noise":
        return noise_figures(paths)

    columns = read_table(paths[0], COLUMNS[bench])
    t = columns["time"]
    if bench == "step":
        return measure.settle(t, columns["vin"], columns["vsamp"])
    if bench == "wake":
        result = measure.wake(t, columns["en"], columns["ready"], columns["vin"], columns["vsamp"])
        result.update(measure.reset_residuals(t, columns["vout"], columns["vcal"], columns["zero"]))
        return result
    if bench == "supply":
        return measure.supply(t, columns["en"], columns["clk"], columns["cal"], columns["trk"],
                              columns["i_vdda"], columns["i_vddd"])
    if bench == "powerdown":
        return measure.powerdown(t, columns["en"], columns["i_vdda"])

    # offset
    result = measure.residual(t, columns["en"], columns["ready"], columns["vin"], columns["vsamp"])
    bits, pedestal = [columns[bit] for bit in BITS], pedestal_units()
    result.update(measure.pretrim(t, columns["en"], columns["ready"], columns["vin"], columns["vsamp"],
                                  columns["vout"], columns["vcal"], columns["wake_end"],
                                  bits, columns["half"], pedestal))
    result.update(measure.reset_residuals(t, columns["vout"], columns["vcal"], columns["wake_end"]))
    result.update(measure.reset_residue(t, columns["en"], columns["vout"], columns["vcal"],
                                        columns["wake_end"], bits, columns["half"], pedestal,
                                        result["pretrim_mv"] * 1e-3, result["lsb_mv"] * 0.5e-3))
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ossad_meas.post",
        description="Print a bench's figures as 'name = number' lines.")
    parser.add_argument("bench", choices=sorted([*COLUMNS, "startup", "loop"]))
    parser.add_argument("file", nargs="*",
                        help="wrdata table, default $SIGNOFF_DIR/BENCH.dat; "
                             "startup takes its enable and ramp tables, noise its density "
                             "table and device summary")
    args = parser.parse_args(argv)

    wanted = 2 if args.bench in ("startup", "noise") else 1
    if args.file and len(args.file) != wanted:
        parser.error(f"{args.bench} takes {wanted} file(s), {len(args.file)} given")
    paths = args.file
    if not paths:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("SIGNOFF_DIR is not set and no file is given")
        names = {"startup": STARTUP_FILES, "noise": NOISE_FILES}.get(args.bench, [f"{args.bench}.dat"])
        paths = [os.path.join(folder, name) for name in names]

    try:
        result = figures(args.bench, paths)
    except MeasureError as error:
        print(f"ossad_meas.post: {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
