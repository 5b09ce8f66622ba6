#!/usr/bin/env python3
# ==============================================================================
# source_sweep.py : step settling against pixel source resistance
# ==============================================================================
"""Settling of a copy of the step bench with the pixel resistor's length swept."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STEP_DECK = "benches/step.sp"
SETTLE_MAX_NS = 300.0
PARAMETER = "source_length"

# Probe resistor at mid-swing, 0.1 V across
PROBE = f"""\
VPROBEA probe_a 0 0.45
VPROBEB probe_b 0 0.35
XRPROBE probe_a probe_b 0 sky130_fd_pr__res_high_po w=1 l={{{PARAMETER}}}
"""
PROBE_PRINT = """\
op
let source_kohm = 0.1/abs(i(vprobea))/1000
print source_kohm
"""


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck and configuration copies
# ------------------------------------------------------------------------------
def sweep_deck(text):
    """The step deck with XRSRC's length as a parameter and a probe of its resistance."""
    pattern = re.compile(r"^(XRSRC\s.*\bl=)([0-9.]+)(.*)$", re.M)
    if len(pattern.findall(text)) != 1:
        raise SweepError(f"{STEP_DECK}: expected one XRSRC line with l=")
    text = pattern.sub(rf"\g<1>{{{PARAMETER}}}\g<3>", text)

    # The copy lies outside benches/, so its variant.inc is named from the root.
    if text.count(".include variant.inc\n") != 1:
        raise SweepError(f"{STEP_DECK}: expected one '.include variant.inc' line")
    text = text.replace(".include variant.inc\n", ".include benches/variant.inc\n")

    for anchor in (".control\n", "set num_threads=1\n"):
        if text.count(anchor) != 1:
            raise SweepError(f"{STEP_DECK}: expected one '{anchor.strip()}' line")
    text = text.replace(".control\n", PROBE + ".control\n")
    return text.replace("set num_threads=1\n", "set num_threads=1\n" + PROBE_PRINT)


def sweep_config(text, deck):
    """A copy of a configuration whose step bench runs deck."""
    line = f'deck = "{STEP_DECK}"'
    if text.count(line) != 1:
        raise SweepError(f"configuration: expected one line {line}")
    return text.replace(line, f'deck = "{deck}"')


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def parse_runs(output, corners, lengths):
    """Corner and length to the figures printed by signoff sim; every point must be there."""
    found = {}
    pattern = re.compile(rf"^step (\S+) {PARAMETER}=([0-9.eE+-]+): (.*)$")
    for line in output.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        corner, length, rest = match.group(1), float(match.group(2)), match.group(3)
        figures = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise SweepError(f"{corner} l={length:g}: {rest}") from None
        found[corner, length] = figures

    points = {}
    for corner in corners:
        for length in lengths:
            figures = found.get((corner, float(length)))
            if figures is None:
                raise SweepError(f"no result at {corner}, l={length:g}")
            for name in ("settle_ns", "source_kohm"):
                if name not in figures:
                    raise SweepError(f"{corner} l={length:g}: no {name}")
            points[corner, float(length)] = figures
    return points


def run(config, corners, lengths, jobs, out):
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(out), str(config), "step",
               "--corner", ",".join(corners),
               "--at", f"{PARAMETER}=" + ",".join(f"{length:g}" for length in lengths)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(result.stdout + result.stderr)
    return parse_runs(result.stdout, corners, lengths)


def bracket(points, corner):
    """Longest length that settles with every shorter one, and the shortest that fails (or None)."""
    lengths = sorted(length for where, length in points if where == corner)
    failing = [length for length in lengths if points[corner, length]["settle_ns"] > SETTLE_MAX_NS]
    high = min(failing) if failing else None
    passing = [length for length in lengths if high is None or length < high]
    if not passing:
        raise SweepError(f"{corner}: the shortest length, {lengths[0]:g} um, does not settle "
                         f"within {SETTLE_MAX_NS:g} ns")
    return max(passing), high


def worst_corner(points, corners):
    """The corner whose largest settling resistance is least, among those that fail in the sweep."""
    limits = {}
    for corner in corners:
        low, high = bracket(points, corner)
        if high is not None:
            limits[corner] = points[corner, low]["source_kohm"]
    if not limits:
        raise SweepError("every length settles at every corner; sweep longer resistors")
    return min(limits, key=limits.get)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(points, worst, command):
    lines = [f"# Generated by scripts/source_sweep.py {command} (make source-sweep).",
             "# Step bench on the extracted core, XRSRC's length swept and XCSRC's 3 pF kept.",
             "# r_kohm is the resistor at that corner, read from an operating point with 0.1 V across.",
             f"{'corner':<14}{'l_um':>8}{'r_kohm':>9}{'settle_ns':>11}{'rise_ns':>9}{'fall_ns':>9}{'ring_mv':>9}"]
    for corner, length in sorted(points, key=lambda key: (key[0] != worst, key[0], key[1])):
        figures = points[corner, length]
        lines.append(f"{corner:<14}{length:>8g}{figures['source_kohm']:>9.3f}{figures['settle_ns']:>11.1f}"
                     f"{figures.get('settle_rise_ns', float('nan')):>9.1f}"
                     f"{figures.get('settle_fall_ns', float('nan')):>9.1f}"
                     f"{figures.get('ring_mv', float('nan')):>9.3f}")

    corners = sorted({corner for corner, _ in points}, key=lambda corner: (corner != worst, corner))
    for corner in corners:
        low, high = bracket(points, corner)
        last = points[corner, low]
        text = (f"# {corner}: settles up to {last['source_kohm']:.2f} kohm "
                f"(l = {low:g} um, {last['settle_ns']:.1f} ns)")
        if high is None:
            text += ", no failure in the sweep."
        else:
            first = points[corner, high]
            text += (f", fails at {first['source_kohm']:.2f} kohm "
                     f"(l = {high:g} um, {first['settle_ns']:.1f} ns).")
        lines.append(text)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ossad.toml")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--lengths", nargs="+", type=float, default=[2, 8, 16, 24, 32, 40],
                        help="coarse lengths of XRSRC (um), w=1")
    parser.add_argument("--rounds", type=int, default=3, help="bisection rounds of two points")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/source_sweep")
    parser.add_argument("--out", default="doc/source_resistance.txt")
    args = parser.parse_args(argv)

    work = ROOT / args.work
    work.mkdir(parents=True, exist_ok=True)
    try:
        deck = work / "step_source.sp"
        deck.write_text(sweep_deck((ROOT / STEP_DECK).read_text()))
        config = work / "source.toml"
        config.write_text(sweep_config((ROOT / args.config).read_text(), deck))

        # coarse sweep, then the corner that settles with the least resistance
        points = run(config, args.corners, args.lengths, args.jobs, work / "coarse")
        worst = worst_corner(points, args.corners)

        # two points a round cut the bracket in three
        for round_number in range(args.rounds):
            low, high = bracket(points, worst)
            step = (high - low) / 3
            lengths = [round(low + step, 3), round(low + 2 * step, 3)]
            points.update(run(config, [worst], lengths, args.jobs, work / f"round{round_number + 1}"))
    except SweepError as error:
        print(f"source_sweep: {error}", file=sys.stderr)
        return 1

    command = (f"--config {args.config} --corners {' '.join(args.corners)} "
               f"--lengths {' '.join(f'{length:g}' for length in args.lengths)} --rounds {args.rounds}")
    text = table(points, worst, command)
    (ROOT / args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
