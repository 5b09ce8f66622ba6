# ==============================================================================
# logic.py : calibration logic against the buffer model
# ==============================================================================
"""Co-simulate the calibration logic with the buffer model and run its reset test."""
import argparse
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from .table import MeasureError, read_table
from .tid import simulation_errors

ROOT      = Path(__file__).resolve().parents[2]
BENCH     = "benches/logic"
RTL       = "rtl/ossad_cal.sv"
MODEL     = "model/ossad_buffer.va"
TYPICAL   = "model/typical.spice"
ROOT_LINK = "root"
JOBS      = 2

VDD        = 1.8
PERIOD_NS  = 100.0
EDGE_NS    = 1.0
GUARD_NS   = 3.0
READY_EDGE = 40
BITS       = 6
HOLD_NS    = 520.0
WINDOW_NS  = (100.0, 300.0)
TAIL_NS    = 400.0
SEED       = 7
RUNTS      = 24

# The model's finite gain moves VOUT by (VIN - vmid) / A, which is 75 uV or
# 0.08 LSB with VIN 0.15 V from vmid at the 66 dB gain limit.
MARGIN_LSB = 0.1
VINS       = [0.25, 0.4, 0.55]

OFFSETS = [-8.0, -0.45, 0.45, 0.55, 1.45, 1.55, 5.55, 12.45, 17.0, 20.55, 26.45, 26.55,
           31.45, 31.55, 32.45, 32.55, 41.45, 41.55, 45.2, 50.45, 57.55, 62.45, 62.55,
           63.45, 70.0]
EN_FALL_OFFSETS = [9.45, 22.55, 37.45, 53.55]
EN_FALL_CHUNKS  = [range(0, 12), range(12, 24), range(24, 36), range(36, READY_EDGE + 3)]
RUNT_OFFSETS    = [3.55, 59.45]
PHASES          = [10, 20, 30, 40, 60, 70, 80, 90]
STOP_OFFSET     = 12.55


# ------------------------------------------------------------------------------
# Expected code
# ------------------------------------------------------------------------------
def expected_trim(x):
    """Nearest code to an offset of x LSB, clipped to the DAC's range."""
    return min(max(math.floor(x + 0.5), 0), 2 ** BITS - 1)


def residual_limit(x):
    """Largest |VOUT - VIN| in TRACK, in LSB, which beyond the span grows to the end code's."""
    return max(0.5, abs(x - expected_trim(x))) + MARGIN_LSB


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
class Stimulus:
    """CLK and EN transitions of one run, in ns.

    CLK edges lie on a grid of half periods, rising at odd multiples of 50 ns.
    While the clock is paused it holds its level, and it resumes on the first
    grid edge that changes that level.
    """

    def __init__(self):
        self.now = 0.0
        self.running = True
        self.clock = []
        self.enable = []
        self.clock_level = 0
        self.en_level = 0

    def advance(self, until):
        if self.running:
            half = PERIOD_NS / 2
            step = math.floor(self.now / half) + 1
            while step * half <= until:
                level = step % 2
                if level != self.clock_level:
                    self.clock.append((step * half, level))
                    self.clock_level = level
                step += 1
        self.now = until

    def next_rising(self, count):
        """Time of the count-th rising grid edge after now."""
        first = (math.floor((self.now - PERIOD_NS / 2) / PERIOD_NS) + 1) * PERIOD_NS + PERIOD_NS / 2
        return first + (count - 1) * PERIOD_NS

    def wait(self, edges, phase):
        """Move to phase ns after the edges-th rising edge, or phase ns on when edges is 0."""
        self.advance(self.next_rising(edges) + phase if edges else self.now + phase)

    def set_en(self, level):
        self.enable.append((self.now, level))
        self.en_level = level

    def pause(self):
        self.advance(self.now)
        self.running = False

    def resume(self):
        self.running = True

    def wake(self, hold=HOLD_NS, pause=False):
        """EN high (unless it is already) until hold ns after READY, then low."""
        if not self.en_level:
            self.set_en(1)
        self.advance(self.next_rising(READY_EDGE) + hold)
        if pause:
            self.pause()
        self.set_en(0)

    def stop(self):
        return self.now + TAIL_NS

    def check_guard(self):
        """Raise when an EN edge lies within GUARD_NS of a CLK edge."""
        clock = np.array([time for time, _ in self.clock])
        for time, _ in self.enable:
            if clock.size and np.min(np.abs(clock - time)) < GUARD_NS:
                raise ValueError(f"EN edge at {time} ns is within {GUARD_NS} ns of a CLK edge")

    def expected(self):
        """READY count and residual windows (s) from the EN high intervals."""
        rises = [time for time, level in self.clock if level]
        edges = self.enable + [(self.stop(), 0)]
        wakes, windows = 0, []
        for (start, level), (end, _) in zip(edges, edges[1:]):
            inside = [time for time in rises if start < time < end]
            if level and len(inside) >= READY_EDGE:
                wakes += 1
                ready = inside[READY_EDGE - 1]
                if end - ready >= WINDOW_NS[1] + GUARD_NS:
                    windows.append(((ready + WINDOW_NS[0]) * 1e-9, (ready + WINDOW_NS[1]) * 1e-9))
        return wakes, windows


def pwl(transitions, stop):
    points, level = [(0.0, 0)], 0
    for time, new in transitions:
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, new)]
        level = new
    points.append((stop, level))
    pairs = [f"{time:.3f}n {level * VDD:g}" for time, level in points]
    return "\n".join("+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    x: float
    vin: float
    stimulus: Stimulus


def offset_cases():
    cases = []
    for index, x in enumerate(OFFSETS):
        stimulus = Stimulus()
        stimulus.wait(3, PHASES[index % len(PHASES)])
        stimulus.wake()
        cases.append(Case(f"offset_{index:02d}", x, VINS[index % 3], stimulus))
    return cases


def en_fall_cases():
    # EN falls after k rising edges, at a phase in the high or the low half of CLK
    cases = []
    for index, (x, chunk) in enumerate(zip(EN_FALL_OFFSETS, EN_FALL_CHUNKS)):
        stimulus = Stimulus()
        stimulus.wait(2, 20)
        for edges in chunk:
            stimulus.set_en(1)
            stimulus.wait(edges, [15, 35, 65, 85][edges % 4] if edges else 40)
            stimulus.set_en(0)
            stimulus.wait(edges % 3, 30 if edges % 3 else 7)
            stimulus.wake()
            stimulus.wait(1, 20)
        cases.append(Case(f"en_fall_{index}", x, VINS[index % 3], stimulus))
    return cases


def clear_of_edges(time):
    """Time moved out of the guard band of the nearest CLK grid edge."""
    half = PERIOD_NS / 2
    nearest = round(time / half) * half
    return time + 2 * GUARD_NS if abs(time - nearest) < GUARD_NS else time


def runt_cases():
    # Runt EN pulses and short EN drops at random phases, each then a full wake-up
    draw = random.Random(SEED)
    cases = []
    per_run = RUNTS // len(RUNT_OFFSETS)
    for index, x in enumerate(RUNT_OFFSETS):
        stimulus = Stimulus()
        stimulus.wait(2, 20)
        for count in range(per_run):
            stimulus.advance(clear_of_edges(stimulus.now + draw.uniform(0, PERIOD_NS)))
            stimulus.set_en(1)
            if count % 2:
                stimulus.wait(draw.randint(1, READY_EDGE + 2), 0)
                stimulus.advance(clear_of_edges(stimulus.now + draw.uniform(0, PERIOD_NS)))
                stimulus.set_en(0)
            width = draw.uniform(2, 260)
            stimulus.advance(clear_of_edges(stimulus.now + width))
            if count % 2:
                stimulus.set_en(1)
            else:
                stimulus.set_en(0)
                stimulus.wait(draw.randint(1, 2), 30)
            stimulus.wake()
            stimulus.wait(1, 20)
        cases.append(Case(f"runt_{index}", x, VINS[index % 3], stimulus))
    return cases


def clock_stop_case():
    # EN falls as CLK stops, once high and once low, then CLK restarts
    stimulus = Stimulus()
    stimulus.wait(2, 30)
    stimulus.wake(hold=HOLD_NS, pause=True)
    stimulus.advance(stimulus.now + 2000)
    stimulus.resume()
    stimulus.advance(stimulus.now + 10)
    stimulus.wake(hold=HOLD_NS + 50, pause=True)
    stimulus.advance(stimulus.now + 2000)
    stimulus.resume()
    stimulus.wait(3, 30)
    stimulus.wake()
    return [Case("clock_stop", STOP_OFFSET, VINS[1], stimulus)]


def all_cases():
    return offset_cases() + en_fall_cases() + runt_cases() + clock_stop_case()


# ------------------------------------------------------------------------------
# Parsing and checks
# ------------------------------------------------------------------------------
SUMMARY  = re.compile(r"SUMMARY (\S+) checks (\d+) failures (\d+) wakes (\d+)")
OUTPUTS  = re.compile(r"outputs after reset: ([01xzXZ]{20})")
REVERSAL = re.compile(r"Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!")
REVERSAL_S = 50e-12


def void_lines(log):
    """Lines that void a run, and the count of short co-simulator time reversals.

    d_cosim cannot take back a time step that ngspice rejects after Icarus has
    run it, so Icarus reports a time reversal and takes the next input that
    much late. Reversals of up to REVERSAL_S are counted, longer ones void the run.
    """
    errors, reversals = [], 0
    for line in simulation_errors(log):
        match = REVERSAL.search(line)
        try:
            short = match and 0 <= float(match.group(1)) - float(match.group(2)) <= REVERSAL_S
        except ValueError:
            short = False
        if short:
            reversals += 1
        else:
            errors.append(line.strip())
    return errors, reversals


def monitor_summary(log, name):
    """Checks, failures, wakes and FAIL lines that the monitor printed for one run."""
    lines = [line.strip() for line in log.splitlines()]
    summaries = [line for line in lines if line.startswith("SUMMARY")]
    if len(summaries) != 1:
        raise MeasureError(f"{name}: {len(summaries)} monitor summaries, expected one")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise MeasureError(f"{name}: unreadable monitor summary '{summaries[0]}'")
    if match.group(1) != name:
        raise MeasureError(f"{name}: monitor summary is for '{match.group(1)}'")
    checks, failures, wakes = map(int, match.groups()[1:])
    messages = [line for line in lines if line.startswith("FAIL")]
    if len(messages) != failures:
        raise MeasureError(f"{name}: {len(messages)} FAIL lines, the summary counts {failures}")
    if checks == 0:
        raise MeasureError(f"{name}: the monitor made no check")
    return {"checks": checks, "failures": failures, "wakes": wakes, "messages": messages}


def window_residuals(columns, windows):
    """Largest |VOUT - VIN| (V) in each window."""
    time, error = columns["time"], np.abs(columns["vout"] - columns["vin"])
    worst = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        worst.append(float(np.max(error[inside])))
    return worst


def unknown_bits(output):
    """Unknown or floating output bits in the reset testbench's line."""
    lines = [line.strip() for line in output.splitlines() if line.startswith("outputs")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} output lines from the reset testbench, expected one")
    match = OUTPUTS.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"unreadable reset output line '{lines[0]}'")
    return sum(bit in "xzXZ" for bit in match.group(1))


def read_params(path):
    """The model_* parameters of a .param file, checked for the expected-code formula."""
    params = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*\.param\s+(model_\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                params[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is '{match.group(2)}'") from None
    missing = [name for name in ("model_vos", "model_lsb", "model_half_lsb") if name not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    errors = [name for name in params if re.fullmatch(r"model_e\d", name) and params[name]]
    if params["model_half_lsb"] != 0.5 or errors:
        raise MeasureError(f"{path}: half_lsb must be 0.5 and every e_k 0 for the expected code")
    return params


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def tool(command, folder, purpose):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{purpose} failed ({result.returncode}): {result.stderr.strip()[:400]}")
    return result.stdout


def build(folder, root=ROOT):
    bench = root / BENCH
    tool(["iverilog", "-g2012", "-Wall", "-s", "logic_cosim", "-o", "logic_cosim.vvp", str(root / RTL),
          str(bench / "logic_monitor.sv"), str(bench / "logic_cosim.sv")], folder, "iverilog")
    tool(["openvaf", str(root / MODEL), "-o", "ossad_buffer.osdi"], folder, "openvaf")


def reset_unknowns(folder, root=ROOT, rtl=None):
    tool(["iverilog", "-g2012", "-Wall", "-s", "logic_reset_tb", "-o", "logic_reset.vvp",
          str(rtl or root / RTL), str(root / BENCH / "logic_reset_tb.sv")], folder, "iverilog")
    output = tool(["vvp", "-n", "logic_reset.vvp"], folder, "vvp")
    (folder / "logic_reset.log").write_text(output)
    return unknown_bits(output)


def write_deck(folder, case, params, root=ROOT):
    lsb = params["model_lsb"]
    lines = [f".param {name} = {value:.9g}" for name, value in params.items() if name != "model_vos"]
    lines.append(f".param model_vos = {(case.x - 31.5) * lsb:.9g}")
    (folder / f"{case.name}_params.spice").write_text("\n".join(lines) + "\n")

    stop = case.stimulus.stop()
    fields = {"params": f"{case.name}_params.spice", "vin": f"{case.vin:g}", "vdd": f"{VDD:g}",
              "clk": pwl(case.stimulus.clock, stop), "en": pwl(case.stimulus.enable, stop),
              "case": case.name, "trim": expected_trim(case.x), "summary": int(stop - TAIL_NS / 2),
              "stop": f"{stop:.0f}n", "data": f"{case.name}.dat"}
    text = Template((root / BENCH / "logic.sp").read_text()).substitute(fields)
    (folder / f"{case.name}.sp").write_text(text)


def simulate(folder, case, params, root=ROOT):
    """Failed checks and report lines of one case, or MeasureError when the run is void."""
    case.stimulus.check_guard()
    write_deck(folder, case, params, root)
    run = subprocess.run(["ngspice", "-b", f"{case.name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{case.name}.log").write_text(log)
    errors, reversals = void_lines(log)
    if run.returncode != 0 or errors:
        raise MeasureError(f"{case.name}: ngspice failed ({run.returncode}), "
                           + "; ".join(errors[:3] + [f"see {case.name}.log"]))

    monitor = monitor_summary(log, case.name)
    wakes, windows = case.stimulus.expected()
    columns = read_table(folder / f"{case.name}.dat", ["vin", "vout"])
    residuals = np.array(window_residuals(columns, windows)) / params["model_lsb"]
    limit = residual_limit(case.x)

    messages = list(monitor["messages"])
    if monitor["wakes"] != wakes:
        messages.append(f"FAIL {monitor['wakes']} READY rises, expected {wakes}")
    messages += [f"FAIL residual {value:.3f} LSB in wake-up {index + 1}, limit {limit:.2f} LSB"
                 for index, value in enumerate(residuals) if value > limit]
    checks = monitor["checks"] + 1 + len(residuals)
    worst = float(residuals.max()) if residuals.size else math.nan
    line = (f"case {case.name}: x {case.x:.2f} LSB, VIN {case.vin:g} V, TRIM {expected_trim(case.x)} expected, "
            f"{wakes} wake-ups, worst residual {worst:.3f} LSB of {limit:.2f}, "
            f"{len(messages)} of {checks} checks failed, {reversals} short time reversals")
    return len(messages), [line] + [f"  {message}" for message in messages]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ossad_meas.logic", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    if "SIGNOFF_DIR" not in os.environ:
        print("ossad_meas.logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    # The project is the working folder, where signoff starts every command,
    # because the editable install may import this file from another copy,
    # and a planted fault lives only in the copy under test.
    root = Path.cwd().resolve()
    if not (root / RTL).is_file() or not (root / BENCH).is_dir():
        print(f"ossad_meas.logic: run from the project's root ({root} has no {RTL})", file=sys.stderr)
        return 2
    link = folder / ROOT_LINK
    if link.is_symlink() and link.resolve() != root:
        link.unlink()
    if not link.is_symlink():
        link.symlink_to(root, target_is_directory=True)

    try:
        build(folder, root)
        unknowns = reset_unknowns(folder, root)
        params = read_params(root / TYPICAL)
        cases = all_cases()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = [pool.submit(simulate, folder, case, params, root) for case in cases]
            try:
                results = [run.result() for run in runs]
            finally:
                for run in runs:
                    run.cancel()
    except (MeasureError, ValueError) as error:
        print(f"ossad_meas.logic: {error}", file=sys.stderr)
        return 1

    for _, lines in results:
        print("\n".join(lines))
    print(f"failures = {sum(count for count, _ in results)}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
