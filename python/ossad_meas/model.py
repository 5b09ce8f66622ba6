# ==============================================================================
# model.py : model bench, corner parameters and settling agreement
# ==============================================================================
"""Fit the Verilog-A model to the transistors at one corner and compare settling.

Block runs on $SIGNOFF_NETLIST (extracted where a block is drawn) give the
loop gain against frequency, the slopes of a 0.4 V step, the offset at each
trim code, S1's resistance and the supply current. The gain-bandwidth and the
non-dominant pole pair are fitted to the loop gain, the slew rates to the
slopes (on the model's own slew run), and the trim to the offsets. The
fitted loop's phase margin is printed as pm_model_deg. The parameters are
written to model_params.spice in the run folder, and benches/step.sp then
runs once on the transistors and once on the model. The model is loaded by
the configuration's [spice] osdi. With --loop only the loop gain is run and
fitted.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import loop, measure
from .table import MeasureError, read_table
from .tid import expand, simulation_errors

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
MODEL_TOP = ROOT / "model" / "ossad_top.spice"
MODEL_OSDI = ROOT / "build" / "model" / "ossad_buffer.osdi"
TOP_INCLUDE = ".include spice/ossad_top.spice"
VARIANT_INCLUDE = ".include variant.inc"
KIT_CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OPERATING_POINTS = "* operating points\n"

LOOP_VIN = 0.4
TRIM_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
BITS = 6

# Loop fit from 100 kHz to twice the unity-gain frequency, on the loop gain
# by double injection. The step does not reach further.
FIT_START_HZ = 1e5
FIT_POINTS = 30
FIT_STOP_UGF = 2.0
SLEW_PASSES = 3

# Fitted loop's margin read from 1 Hz to 10 GHz, 200 points a decade
MARGIN_HZ = np.logspace(0, 10, 2001)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def split_title(text):
    title, rest = text.split("\n", 1)
    return title, rest


def transistor_deck(name, header, netlist, pdk_root, params=None, control=""):
    title, rest = split_title(expand(BENCHES / name, pdk_root))
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    if control:
        if rest.count(OPERATING_POINTS) != 1:
            raise MeasureError(f"{name}: expected one '{OPERATING_POINTS.strip()}' line")
        rest = rest.replace(OPERATING_POINTS, control)
    return "\n".join(lines) + "\n" + rest


def model_deck(name, header, pdk_root, params_file):
    """The base's deck with its variant.inc read in, and the model's top in place of the transistors'."""
    text = (BENCHES / name).read_text()
    variant = (BENCHES / "variant.inc").read_text()
    if text.count(VARIANT_INCLUDE) != 1:
        raise MeasureError(f"{name}: expected one '{VARIANT_INCLUDE}' line")
    if variant.count(TOP_INCLUDE) != 1:
        raise MeasureError(f"variant.inc: expected one '{TOP_INCLUDE}' line")
    variant = variant.replace(TOP_INCLUDE, f".include {params_file}\n.include {MODEL_TOP}")
    text = text.replace(VARIANT_INCLUDE, variant)
    text = text.replace(KIT_CELLS, "")
    text = text.replace("$PDK_ROOT", pdk_root)
    title, rest = split_title(text)
    return f"{title}\n.include {header}\n{rest}"


def trim_control(vdd):
    """Operating points at each trim code, then at code 32 with the half cell.

    alter takes numbers only, so the bit sources are set to the supply's value.
    """
    def code_lines(code):
        return [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)]

    lines = []
    for code in TRIM_CODES:
        lines += code_lines(code)
        lines += ["op", f"let offset_{code} = v(vout) - v(vin)", f"print offset_{code}"]
    lines += code_lines(32)
    lines += [f"alter vhalf dc = {vdd}", "op",
              "let offset_half = v(vout) - v(vin)", "print offset_half",
              "let supply_a = -i(vdda)", "print supply_a",
              "let s1_ohm = (v(vin) - v(swp)) / 1u", "print s1_ohm"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = simulation_errors(log)
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): "
                           + ("; ".join(errors[:3]) or f"see {name}.log"))
    return log


def printed(log, name, source):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasureError(f"{source}: ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{source}: {name} = '{found[-1]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def loop_gain(a0, gbw, f2, q2, hz):
    """Dominant pole at gbw / a0 and a non-dominant pole pair at f2 with Q q2."""
    s = 2j * math.pi * np.asarray(hz)
    w2 = 2 * math.pi * f2
    return a0 / (1 + s * a0 / (2 * math.pi * gbw)) / (1 + s / (q2 * w2) + (s / w2) ** 2)


def loop_fit(hz, gains, a0, ugf_hz):
    """gbw, f2 and q2 by least squares on the complex log ratio of the loop gain."""
    if ugf_hz <= 0 or a0 <= 1:
        raise MeasureError(f"no loop to fit (DC gain {a0:.3g}, unity gain at {ugf_hz:.3g} Hz)")
    points = np.logspace(math.log10(FIT_START_HZ), math.log10(FIT_STOP_UGF * ugf_hz), FIT_POINTS)
    if points[0] < hz[0] or points[-1] > hz[-1]:
        raise MeasureError(f"the loop gain does not span {points[0]:.3g} to {points[-1]:.3g} Hz")
    measured = np.interp(points, hz, gains.real) + 1j * np.interp(points, hz, gains.imag)
    if np.any(measured == 0):
        raise MeasureError("the loop gain has a zero point")

    def residuals(x):
        gbw, f2, q2 = np.exp(x)
        error = np.log(loop_gain(a0, gbw, f2, q2, points) / measured)
        return np.concatenate([error.real, error.imag])

    start = np.log([ugf_hz, 2 * ugf_hz, 1.0])
    found = least_squares(residuals, start)
    if not found.success:
        raise MeasureError(f"the loop fit did not converge: {found.message}")
    gbw, f2, q2 = np.exp(found.x)
    rms = float(np.sqrt(2 * found.cost / len(found.fun)))
    return {"a0": a0, "gbw": gbw, "f2": f2, "q2": q2}, rms


def fitted_margin(params):
    """Phase margin of the model's loop at its fitted a0, gbw, f2 and q2."""
    missing = [name for name in ("a0", "gbw", "f2", "q2") if name not in params]
    if missing:
        raise MeasureError(f"no fitted {', '.join(missing)} for the model's loop")
    gains = loop_gain(params["a0"], params["gbw"], params["f2"], params["q2"], MARGIN_HZ)
    return loop.margins(MARGIN_HZ, gains, gain_margin=False)["pm_deg"]


def trim_sum(code, errors):
    """The DAC's differential in LSB about mid-code, with bit weight errors."""
    return sum(((code >> bit & 1) - 0.5) * (1 << bit) * (1 + errors[bit]) for bit in range(BITS))


def trim_fit(offsets, half):
    """LSB from codes 0 and 63, bit weight errors from the steps 0 to 2^k,
    offset matched at code 32, and the half cell at code 32."""
    lsb = (offsets[0] - offsets[63]) / 63
    if lsb <= 0:
        raise MeasureError(f"a higher code does not lower the offset (LSB {lsb * 1e3:.3g} mV)")
    errors = [(offsets[0] - offsets[1 << bit]) / (lsb * (1 << bit)) - 1 for bit in range(BITS)]
    result = {"vos": offsets[32] + lsb * trim_sum(32, errors), "lsb": lsb,
              "half_lsb": (half - offsets[32]) / lsb}
    result.update((f"e{bit}", error) for bit, error in enumerate(errors))
    return result


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
LOOP_FILE = "loop.dat"


def loop_data(folder):
    """Frequencies and the double-injection loop gain of a loop bench run."""
    hz, tv, ti, _, _ = loop.read(folder / LOOP_FILE)
    return hz, loop.combine(tv, ti)


def slopes(log, source):
    return printed(log, "slew_up", source), printed(log, "slew_down", source)


def loop_parameters(folder, header, netlist, pdk_root):
    """The transistors' loop figures, the fitted a0, gbw, f2 and q2, and the fitted loop's margin."""
    run(folder, "loop", transistor_deck("loop.sp", header, netlist, pdk_root, params={"vin": LOOP_VIN}))
    hz, gains = loop_data(folder)
    margins = loop.margins(hz, gains)
    figures = {name: margins[name] for name in ("gain_db", "ugf_hz", "pm_deg", "gm_db")}
    small, figures["loop_fit_rms"] = loop_fit(hz, gains, 10 ** (figures["gain_db"] / 20), figures["ugf_hz"])
    figures["pm_model_deg"] = fitted_margin(small)
    return figures, small


def parameters(folder, header, netlist, pdk_root, vdd):
    params_file = folder / "model_params.spice"

    # offset and trim, S1 and supply current
    trim = run(folder, "trim", transistor_deck("trim.sp", header, netlist, pdk_root,
                                               control=trim_control(vdd)))
    offsets = {code: printed(trim, f"offset_{code}", "trim") for code in TRIM_CODES}
    params = trim_fit(offsets, printed(trim, "offset_half", "trim"))
    params.update(vmid=0.4, vos_latch=0.0, ron=printed(trim, "s1_ohm", "trim"),
                  iq=printed(trim, "supply_a", "trim"))

    # loop gain and its fit
    figures, small = loop_parameters(folder, header, netlist, pdk_root)
    params.update(small)

    # slew: the transistors' slopes, then corrected on the model's own
    target = slopes(run(folder, "slew", transistor_deck("slew.sp", header, netlist, pdk_root)), "slew")
    figures["slew_up"], figures["slew_down"] = target
    params["slew_up"], params["slew_down"] = target
    for _ in range(SLEW_PASSES):
        write_params(params_file, params)
        got = slopes(run(folder, "slew_model", model_deck("slew.sp", header, pdk_root, params_file)),
                     "slew_model")
        params["slew_up"] *= target[0] / got[0]
        params["slew_down"] *= target[1] / got[1]
    write_params(params_file, params)
    return figures, params


def write_params(path, params):
    lines = [f".param model_{name:<10s} = {value:.8g}" for name, value in params.items()]
    path.write_text("* model parameters fitted by ossad_meas.model\n" + "\n".join(lines) + "\n")


def read_params(path, required=()):
    """The model_* values of a parameter file, keyed without the prefix."""
    params = {}
    for match in re.finditer(r"^\.param\s+model_(\w+)\s*=\s*(\S+)", Path(path).read_text(), re.M):
        try:
            params[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: model_{match[1]} is '{match[2]}'") from None
    missing = [name for name in required if name not in params]
    if missing:
        raise MeasureError(f"{path}: no model_{', model_'.join(missing)}")
    return params


def settling(folder, name):
    columns = read_table(folder / "step.dat", ["vin", "vsamp"])
    result = measure.settle(columns["time"], columns["vin"], columns["vsamp"])
    (folder / f"{name}.dat").unlink(missing_ok=True)
    (folder / "step.dat").rename(folder / f"{name}.dat")
    return result


def agreement(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise MeasureError(f"transistor settling time {transistor_ns:.3g} ns is not positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ossad_meas.model",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--loop", action="store_true", help="run the loop gain and its fit only")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"ossad_meas.model: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        if args.loop:
            figures, params = loop_parameters(folder, header, netlist, pdk_root)
            settle = {}
        else:
            if not MODEL_OSDI.is_file():
                raise MeasureError(f"{MODEL_OSDI} is missing (make model)")
            figures, params = parameters(folder, header, netlist, pdk_root, vdd)
            params_file = folder / "model_params.spice"

            run(folder, "step_transistor", transistor_deck("step.sp", header, netlist, pdk_root))
            transistor = settling(folder, "step_transistor")["settle_ns"]
            run(folder, "step_model", model_deck("step.sp", header, pdk_root, params_file))
            model = settling(folder, "step_model")["settle_ns"]
            settle = {"settle_transistor_ns": transistor, "settle_model_ns": model,
                      "settle_error_pct": agreement(model, transistor)}
    except MeasureError as failure:
        print(f"ossad_meas.model: {failure}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in params.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in settle.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
