#!/usr/bin/env python3
# ==============================================================================
# yield.py : residual-offset yield of the model over seeded draws
# ==============================================================================
"""Calibrate the OSSAD model with the logic over seeded mismatch draws."""
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL_TOP = ROOT / "model" / "ossad_top.spice"
BLOCKS = ["ossad_bias", "ossad_opamp", "ossad_trimdac", "ossad_calsw", "ossad_latch", "ossad_top"]
LOGIC_SOURCES = [ROOT / "rtl" / "ossad_cal_cosim.sv", ROOT / "rtl" / "ossad_cal.sv"]

CORNERS = ["tt", "ss_cold", "ff_hot"]
SEEDS   = {"tt": 7101, "ss_cold": 7102, "ff_hot": 7103}
BITS     = 6
LIMIT_MV = 1.5

# Kit matching constants, applied per device as A / sqrt(W L mult)
KIT_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
CONSTANTS = {
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8":     "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "res_high_po":   "sw_mm_sky130_fd_pr__res_high_po",
}

# Stimulus (s)
EN_RISE    = 0.2e-6
LEVELS     = [(0.2, 4.6e-6), (0.6, 5.6e-6), (0.4, 6.6e-6)]
HOLD       = 1.0e-6
SAMPLE     = 10e-9
EN_FALL    = 7.6e-6
STOP       = 7.9e-6
STEP       = 1e-9
LOGIC_HIGH = 0.9


# ------------------------------------------------------------------------------
# Kit constants and schematic sizes
# ------------------------------------------------------------------------------
def kit_constants(pdk_root):
    text = (Path(pdk_root) / KIT_GLOBAL).read_text()
    found = {}
    for device, name in CONSTANTS.items():
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise RuntimeError(f"{KIT_GLOBAL}: no {name}")
        found[device] = float(match.group(1))
    return found


def instances(block, pattern):
    """Name, W and L (um) of every instance of a schematic whose name matches pattern."""
    found = []
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0], re.I):
            values = dict(field.split("=") for field in fields if "=" in field)
            found.append((fields[0], float(values["w"]), float(values["l"])))
    if not found:
        raise RuntimeError(f"spice/{block}.spice: no instance matches {pattern}")
    return found


# Matched groups: (name, schematic, instances of one side, kit device)
MATCHED = [
    ("pair",      "ossad_opamp",   "XM1",    "pfet_01v8_lvt"),
    ("load",      "ossad_opamp",   "XM3",    "nfet_01v8_lvt"),
    ("unit",      "ossad_trimdac", "XU0_0",  "pfet_01v8"),
    ("preamp",    "ossad_latch",   r"xpa\d", "pfet_01v8_lvt"),
    ("resistor",  "ossad_latch",   r"xra\d", "res_high_po"),
    ("strongarm", "ossad_latch",   "xsa_ia", "pfet_01v8"),
]


def matching(kit):
    """Sigma of each matched group. Two sides of total area S differ by
    A sqrt(2 / S), and a DAC unit differs from the mean of many by A / sqrt(S)."""
    groups = {}
    for name, block, pattern, device in MATCHED:
        found = instances(block, pattern)
        total = sum(w * l for _, w, l in found)
        sides = 1 if name == "unit" else 2
        groups[name] = {"block": block, "names": [n for n, _, _ in found], "device": device,
                        "w": found[0][1], "l": found[0][2], "area": total,
                        "sigma": kit[device] * math.sqrt(sides / total)}
    return groups


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# Probed devices: (name, instance path, kit device)
PROBES = [
    ("pair",    "xtop.xamp.xm1",  "pfet_01v8_lvt"),
    ("load",    "xtop.xamp.xm3",  "nfet_01v8_lvt"),
    ("unit",    "xtop.xdac.xu0_0", "pfet_01v8"),
    ("preamp",  "xtop.xlat.xpa1", "pfet_01v8_lvt"),
]


def operating_point(folder, header, pdk_root):
    """gm/Id of the probed devices and the preamp's output level in RESET at code 32."""
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = ["OSSAD operating point for the mismatch referral", f".include {header}"]
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS]
    lines += [f".include {cells}",
              "VDDA vdda 0 {vdd}",
              "VIN  vin  0 0.4",
              "VCAL vcal 0 0.4",
              "XTOP vdda 0 vdda 0 vin vcal vout vout",
              "+    vdda 0 vdda vdda 0 vdda 0 0 0 0 0 vdda 0 cmp ossad_top",
              ".control", "set num_threads=1", "op"]
    for name, path, device in PROBES:
        probe = f"@m.{path}.msky130_fd_pr__{device}"
        lines += [f"let gm_{name} = {probe}[gm]", f"let id_{name} = {probe}[id]",
                  f"print gm_{name} id_{name}"]
    lines += ["let preamp_out = v(xtop.xlat.da)", "print preamp_out", ".endc", ".end"]
    log = run_ngspice(folder, "operating_point", "\n".join(lines) + "\n")

    values = {"preamp_out": printed(log, "preamp_out")}
    for name, _, _ in PROBES:
        values[f"gm_{name}"] = printed(log, f"gm_{name}")
        values[f"gmid_{name}"] = values[f"gm_{name}"] / printed(log, f"id_{name}")
    return values


def printed(log, name):
    match = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    return abs(float(match[-1]))


# ------------------------------------------------------------------------------
# Sigmas
# ------------------------------------------------------------------------------
def sigmas(groups, op, lsb):
    """Sigmas of the drawn parts: offsets in V, unit current as a fraction."""
    pair, load = groups["pair"]["sigma"], groups["load"]["sigma"]
    load_ratio = op["gm_load"] / op["gm_pair"]
    unit = op["gmid_unit"] * groups["unit"]["sigma"]

    # A pedestal unit moves the differential by one unit, half an LSB
    pedestal_units = len(instances("ossad_trimdac", r"XUP_\d+"))
    pedestal = 0.5 * lsb * unit * math.sqrt(pedestal_units)

    preamp = groups["preamp"]["sigma"]
    resistor = groups["resistor"]["sigma"] / op["gmid_preamp"]
    gain = op["gmid_preamp"] * op["preamp_out"]
    strongarm = groups["strongarm"]["sigma"] / gain

    return {
        "load_ratio": load_ratio, "load": load_ratio * load, "pedestal": pedestal,
        "pedestal_units": pedestal_units,
        "vos": math.sqrt(pair ** 2 + (load_ratio * load) ** 2 + pedestal ** 2),
        "unit": unit, "resistor": resistor, "preamp_gain": gain, "strongarm": strongarm,
        "latch_estimate": math.sqrt(preamp ** 2 + resistor ** 2 + strongarm ** 2),
    }


def latch_sigmas(log_path):
    """Offset sigma of the latch bench over its mismatch samples, in V, a corner each."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise RuntimeError(f"{log_path}: cannot be read ({error.strerror})") from None
    found = {}
    for match in re.finditer(r"^latch (\w+) mismatch: .*?\boffset_mv=\S+?\(sigma ([^)]+)\)", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2)) * 1e-3
        except ValueError:
            raise RuntimeError(f"{log_path}: latch sigma '{match.group(2)}' is not a number") from None
    return found


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------
def read_params(path):
    params = {}
    for match in re.finditer(r"^\.param\s+model_(\w+)\s*=\s*(\S+)", Path(path).read_text(), re.M):
        params[match.group(1)] = float(match.group(2))
    return params


def draw(corner, index, fitted, sigma):
    """The drawn model parameters: the corner's fitted values plus random parts."""
    z = np.random.default_rng([SEEDS[corner], index]).standard_normal(3 + BITS)
    values = {
        "vos":       fitted["vos"] + sigma["vos"] * z[0],
        "vos_latch": fitted["vos_latch"] + sigma["latch"] * z[1],
        "half_lsb":  fitted["half_lsb"] + 0.5 * sigma["unit"] * z[2],
    }
    for bit in range(BITS):
        values[f"e{bit}"] = fitted[f"e{bit}"] + sigma["unit"] / math.sqrt(2 ** bit) * z[3 + bit]
    return values


# ------------------------------------------------------------------------------
# Logic library
# ------------------------------------------------------------------------------
def build_logic(folder):
    """Verilator build of the calibration logic for d_cosim."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for source in LOGIC_SOURCES:
        shutil.copy(source, folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not installed")
    script = Path(ngspice).resolve().parents[1] / "share/ngspice/scripts/vlnggen"
    result = subprocess.run([ngspice, "-b", str(script), *(s.name for s in LOGIC_SOURCES)],
                            cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)

    # vlnggen names its library after a .v source, so .sv sources give ".so"
    built = folder / ".so"
    if result.returncode != 0 or not built.is_file():
        raise RuntimeError(f"vlnggen failed, see {folder / 'vlnggen.log'}")
    library = folder / "ossad_cal_cosim.so"
    built.rename(library)
    return library


# ------------------------------------------------------------------------------
# Worker deck
# ------------------------------------------------------------------------------
def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def source_points():
    points, level = [(0, 0.4)], 0.4
    for value, start in LEVELS:
        points += [(start, level), (start + 2e-9, value)]
        level = value
    return points


def draw_commands(index, values):
    lines = [f"alterparam model_{name} = {value:.9g}" for name, value in values.items()]
    lines += ["reset", f"tran {STEP:g} {STOP:g}",
              f"meas tran ready_at when v(ready)={LOGIC_HIGH} rise=1"]
    for number, (_, start) in enumerate(LEVELS, 1):
        end = start + HOLD - SAMPLE
        lines += [f"meas tran sample{number} find v(samp) at={end:.9g}",
                  f"meas tran level{number} find v(src) at={end:.9g}",
                  f"let residual{number} = 1e3 * (sample{number} - level{number})"]
    end = LEVELS[-1][1] + HOLD - SAMPLE
    lines += [f"meas tran trim{bit} find v(trim{bit}) at={end:.9g}" for bit in range(BITS)]
    lines.append("let code = " + " + ".join(f"{1 << bit} * (trim{bit} gt {LOGIC_HIGH})"
                                            for bit in range(BITS)))
    lines += [f'echo "draw {index} $&code $&ready_at $&residual1 $&residual2 $&residual3"',
              "destroy all"]
    return lines


def worker_deck(header, params_file, osdi, library, draws):
    enable = [(0, 0), (EN_RISE, 0), (EN_RISE + 2e-9, "{vdd}"),
              (EN_FALL, "{vdd}"), (EN_FALL + 2e-9, 0)]
    enable = "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in enable) + ")"
    lines = [
        "OSSAD model calibration over seeded draws",
        f".include {header}",
        f".include {params_file}",
        f".include {MODEL_TOP}",
        "",
        "VDDA   vdda 0 {vdd}",
        "VCLK   clk  0 pulse(0 {vdd} 50n 1n 1n 49n 100n)",
        f"VEN    en   0 {enable}",
        f"VSRC   src  0 {pwl(source_points())}",
        "XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2",
        "XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50",
        "VREF   ref  0 0.4",
        "XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2",
        "CREF   vcal 0 100n",
        "",
        "XTOP   vdda 0 vdda 0 vin vcal vout vout",
        "+      bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe cmp ossad_top",
        "XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85",
        "XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50",
        "",
        "AIN    [clk en cmp] [clk_d en_d cmp_d] tologic",
        f".model tologic adc_bridge(in_low={LOGIC_HIGH} in_high={LOGIC_HIGH} "
        "rise_delay=10p fall_delay=10p)",
        "ACAL   [clk_d en_d cmp_d]",
        "+      [bias_en_d trk_d cal_d fb_d zero_d b5_d b4_d b3_d b2_d b1_d b0_d half_d strobe_d",
        "+       ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration",
        f'.model calibration d_cosim simulation="./{library}" delay=100p',
        "AOUT   [bias_en_d trk_d cal_d fb_d zero_d b5_d b4_d b3_d b2_d b1_d b0_d half_d strobe_d",
        "+       ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]",
        "+      [bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe",
        "+       ready trim5 trim4 trim3 trim2 trim1 trim0] fromlogic",
        ".model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 "
        "t_rise=100p t_fall=100p)",
        "",
        ".option reltol=1e-5",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
    ]
    for index, values in draws:
        lines += draw_commands(index, values)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    return text


DRAW_LINE = re.compile(r"^draw (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def run_worker(folder, name, header, params_file, osdi, logic, draws):
    """Run draws, a list of (index, values), in one ngspice process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice lowercases .model strings, so the library goes behind a plain link
    link = folder / f"{name}.so"
    link.unlink(missing_ok=True)
    link.symlink_to(Path(logic).resolve())

    # d_cosim never initialises its record of the last outputs sent (XSPICE event
    # memory), so an output's first change is dropped when the stale bytes equal
    # the new value. Zero-filled allocations make that record ZERO, which is what
    # every output starts at.
    environment = dict(os.environ, MALLOC_PERTURB_="255")

    (folder / f"{name}.sp").write_text(worker_deck(header, params_file, osdi, link.name, draws))
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    results, errors = {}, {}
    for match in DRAW_LINE.finditer((folder / f"{name}.log").read_text()):
        index = int(match.group(1))
        try:
            code, ready, *residuals = (float(value) for value in match.groups()[1:])
        except ValueError:
            errors[index] = f"unreadable result line in {name}.log"
            continue
        if not all(math.isfinite(value) for value in (code, ready, *residuals)):
            errors[index] = f"result not finite in {name}.log"
        elif ready > LEVELS[0][1]:
            errors[index] = f"READY at {ready * 1e6:.3f} us, after the first level"
        else:
            results[index] = {"code": int(round(code)), "ready_us": ready * 1e6,
                              "residuals_mv": residuals,
                              "residual_mv": max(abs(value) for value in residuals)}
    for index, _ in draws:
        if index not in results and index not in errors:
            errors[index] = f"no result in {name}.log"
    if result.returncode != 0:
        errors.setdefault("worker", f"{name}: ngspice exited with {result.returncode}")
    return results, errors, seconds


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
def prepare(corner, run_folder, work, pdk_root, newer_than, latch):
    params_file = run_folder.resolve() / "model_params.spice"
    header = run_folder.resolve() / "header.spice"
    for path in (params_file, header):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing (run the model bench)")
        if newer_than and path.stat().st_mtime < newer_than:
            raise RuntimeError(f"{path} is older than this run (the model bench did not rewrite it)")
    fitted = read_params(params_file)
    op = operating_point(work / corner, header, pdk_root)
    sigma = sigmas(matching(kit_constants(pdk_root)), op, fitted["lsb"])
    if corner not in latch or not math.isfinite(latch[corner]) or latch[corner] <= 0:
        raise RuntimeError(f"the latch bench gave no offset sigma at {corner}")
    sigma["latch"] = latch[corner]
    return {"params_file": params_file, "header": header, "fitted": fitted,
            "op": op, "sigma": sigma}


def chunks(count, parts):
    edges = np.linspace(0, count, parts + 1).round().astype(int)
    return [range(a, b) for a, b in zip(edges[:-1], edges[1:]) if b > a]


def run_all(corners, setups, work, osdi, logic, draws, workers):
    tasks = []
    for corner in corners:
        setup = setups[corner]
        for number, indices in enumerate(chunks(draws, workers)):
            values = [(index, draw(corner, index, setup["fitted"], setup["sigma"]))
                      for index in indices]
            tasks.append((corner, number, values))

    outcome = {corner: {"draws": {}, "values": {}, "errors": {}, "seconds": 0.0}
               for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for corner, number, values in tasks:
            setup = setups[corner]
            future = pool.submit(run_worker, work / corner, f"worker{number}", setup["header"],
                                 setup["params_file"], osdi, logic, values)
            futures[future] = (corner, number, values)
        for future in concurrent.futures.as_completed(futures):
            corner, number, values = futures[future]
            record = outcome[corner]
            record["values"].update(values)
            try:
                results, errors, seconds = future.result()
            except Exception as failure:
                results, seconds = {}, 0.0
                errors = {index: f"worker{number}: {failure}" for index, _ in values}
            record["draws"].update(results)
            if "worker" in errors:
                record["errors"][f"worker{number}"] = errors.pop("worker")
            record["errors"].update(errors)
            record["seconds"] += seconds
    return outcome


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def table(header, rows):
    """An RST simple table with aligned columns."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule])


def summary(record):
    residuals = np.array([result["residual_mv"] for result in record["draws"].values()])
    failing = sorted(index for index, result in record["draws"].items()
                     if result["residual_mv"] > LIMIT_MV)
    total = len(record["values"])
    return {
        "total": total, "ran": len(residuals), "failing": failing,
        "errors": record["errors"], "not_run": total - len(residuals),
        "yield": 100 * (len(residuals) - len(failing)) / total if total else 0.0,
        "worst": residuals.max() if len(residuals) else float("nan"),
        "mean": residuals.mean() if len(residuals) else float("nan"),
        "sigma": residuals.std(ddof=1) if len(residuals) > 1 else float("nan"),
        "seconds": record["seconds"],
    }


def draw_row(corner, index, record):
    result, values = record["draws"][index], record["values"][index]
    return [corner, index, result["code"], f"{values['vos'] * 1e3:.3f}",
            f"{values['vos_latch'] * 1e3:.3f}",
            *(f"{value:+.3f}" for value in result["residuals_mv"]),
            f"{result['residual_mv']:.3f}"]


DRAW_HEADER = ["Corner", "Draw", "Code", "vos (mV)", "vos_latch (mV)",
               "0.2 V (mV)", "0.6 V (mV)", "0.4 V (mV)", "Residual (mV)"]


def histogram(path, corners, outcome, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    top = max([LIMIT_MV * 1.2] + [result["residual_mv"] for corner in corners
                                  for result in outcome[corner]["draws"].values()])
    bins = np.linspace(0, top, 60)
    for corner in corners:
        residuals = [result["residual_mv"] for result in outcome[corner]["draws"].values()]
        axes.hist(residuals, bins=bins, histtype="step", label=corner)
    axes.axvline(LIMIT_MV, color="black", linestyle="--", linewidth=1)
    axes.set_yscale("log")
    axes.set_xlabel("worst |V(samp) - VIN| over 0.2, 0.6, 0.4 V (mV)")
    axes.set_ylabel("draws")
    axes.set_title(f"Residual offset after trim, make yield run of {stamp}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=79) + "\n"


def section(title):
    return f"{title}\n{'=' * len(title)}\n"


def report(path, png, corners, setups, outcome, kit, workers, stamp, wall):
    stats = {corner: summary(outcome[corner]) for corner in corners}
    groups = matching(kit)
    seeds = ", ".join(f"{SEEDS[corner]} ({corner})" for corner in corners)
    pedestal = setups[corners[0]]["sigma"]["pedestal_units"]
    cpu = sum(stats[corner]["seconds"] for corner in corners)
    per_draw = cpu / max(1, sum(stats[corner]["total"] for corner in corners))
    title = "OSSAD residual offset yield on the model"
    parts = ["Generated by make yield (scripts/yield.py)\n",
             f"{'=' * len(title)}\n{title}\n{'=' * len(title)}\n"]

    # testbench
    parts += [section("1. Testbench"), paragraph(f"""
        The Verilog-A model of the buffer is calibrated by the SystemVerilog search, run
        in ngspice through d_cosim (Verilator), once for each seeded mismatch draw. Each
        draw adds random parts to the parameters that the model bench fitted to the
        transistors at the corner: the op-amp offset (vos), the six DAC bit weight errors
        (e0 to e5), the half cell (half_lsb) and the latch offset (vos_latch). The draws
        come from numpy's default_rng seeded with the corner's seed, {seeds}, and the draw
        index, so a rerun repeats them exactly."""), paragraph(f"""
        EN rises at 0.2 us and READY follows at the 44th rising CLK edge (10 MHz). VIN,
        driven through 1 kohm and 3 pF, then steps to 0.2, 0.6 and 0.4 V, each held for
        1 us, into the kit's 500 ohm resistor and 2 pF MIM capacitor at the corner. The
        residual of a draw is the worst of abs(V(samp) - VIN) taken 10 ns before the end
        of each level, and a draw fails above {LIMIT_MV} mV."""), paragraph("""
        Each worker is one ngspice process that runs its draws in turn, with alterparam
        and reset between them. It runs with zero-filled memory allocation
        (MALLOC_PERTURB_=255), because d_cosim leaves its record of the outputs last sent
        uninitialised and can otherwise drop the first change of an output, which leaves
        a draw at a wrong code."""), paragraph("""
        The model has no common-mode dependence of the offset other than its finite
        gain, and no switch charge or kickback, so those rows of the residual budget are
        not drawn. Mismatch of the DAC's steering switches is not drawn either, and the
        DAC diode's shared draw only scales the span.""")]

    # mismatch
    rows = [[f"``{CONSTANTS[device]}``", device,
             f"{kit[device] * 100:.2f} % um" if device == "res_high_po"
             else f"{kit[device] * 1e3:.3f} mV um"] for device in CONSTANTS]
    parts += [section("2. Mismatch"), paragraph(f"""
        The kit draws a threshold offset (a sheet resistance error for resistors) for
        every device as A / sqrt(W L mult), with W and L in um. The matching constants
        A below are read from ``$PDK_ROOT/{KIT_GLOBAL}``."""),
        table(["Parameter", "Device", "A"], rows) + "\n"]

    rows = []
    for name, group in groups.items():
        names = group["names"]
        label = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"
        percent = group["device"] == "res_high_po"
        rows.append([name, f"{label} ({group['block']})", group["device"],
                     f"{group['w']:g}/{group['l']:g}", len(names), f"{group['area']:g}",
                     f"{group['sigma'] * 100:.3f} %" if percent
                     else f"{group['sigma'] * 1e3:.3f} mV"])
    parts += [paragraph("""
        The sizes come from the schematics. Two sides of total area S differ by
        A sqrt(2 / S), and a DAC unit differs from the mean of the others by
        A / sqrt(S), which gives the sigmas below."""),
        table(["Group", "Instances of one side", "Device", "W/L (um)", "Count",
               "S (um2)", "Sigma"], rows) + "\n"]

    parts += [paragraph("""
        These sigmas are carried to the model's parameters as follows, with gm/Id taken
        from an operating point of the schematic at each corner (RESET, code 32, VCAL
        0.4 V):"""),
        f"* vos: the pair, the load times gm3/gm1 (the pair must cancel the load's\n"
        f"  current error), and the {pedestal} pedestal units on LD2, each worth half\n"
        "  an LSB times the unit's current error.\n"
        "* e0 to e5: the unit's current error, gm/Id times its threshold sigma, over\n"
        "  sqrt(2^k) for bit k, whose 2^k units are drawn independently.\n"
        "* half_lsb: half the unit's current error, for the half cell's one unit.\n"
        "* vos_latch: the sigma of the latch bench's offset over its 30 seeded\n"
        "  mismatch samples at the corner. The estimate from the preamp pair, its\n"
        "  loads over the pair's gm/Id and the StrongARM pair over the preamp gain\n"
        "  (gm/Id times the preamp's output level) is given beside it.\n"]

    rows = []
    for corner in corners:
        op, sigma = setups[corner]["op"], setups[corner]["sigma"]
        rows.append([corner, f"{sigma['load_ratio']:.2f}", f"{sigma['load'] * 1e3:.3f}",
                     f"{sigma['pedestal'] * 1e3:.3f}", f"{sigma['vos'] * 1e3:.3f}",
                     f"{op['gmid_unit']:.2f}", f"{sigma['unit'] * 100:.2f}"])
    parts += [paragraph("The op-amp offset and the DAC unit have the sigmas below."),
              table(["Corner", "gm3/gm1", "Load (mV)", "Pedestal (mV)", "vos (mV)",
                     "Unit gm/Id (1/V)", "Unit current (%)"], rows) + "\n"]

    rows = []
    for corner in corners:
        op, sigma = setups[corner]["op"], setups[corner]["sigma"]
        rows.append([corner, f"{op['gmid_preamp']:.1f}", f"{sigma['resistor'] * 1e3:.3f}",
                     f"{sigma['preamp_gain']:.2f}", f"{sigma['strongarm'] * 1e3:.3f}",
                     f"{sigma['latch_estimate'] * 1e3:.3f}", f"{sigma['latch'] * 1e3:.3f}"])
    parts += [paragraph("The latch offset has the sigmas below. The draws use the latch bench's."),
              table(["Corner", "Preamp gm/Id (1/V)", "Loads (mV)", "Preamp gain",
                     "StrongARM (mV)", "Estimate (mV)", "Latch bench (mV)"], rows) + "\n"]

    rows = []
    for corner in corners:
        fitted = setups[corner]["fitted"]
        rows.append([corner, f"{fitted['vos'] * 1e3:.3f}", f"{fitted['lsb'] * 1e3:.4f}",
                     f"{fitted['half_lsb']:.3f}",
                     *(f"{fitted[f'e{bit}'] * 100:+.2f}" for bit in reversed(range(BITS)))])
    parts += [paragraph("""
        The draws are added to the systematic parts that the model bench fitted at the
        corner, which are the following (bit errors in %)."""),
        table(["Corner", "vos (mV)", "LSB (mV)", "half_lsb",
               "e5", "e4", "e3", "e2", "e1", "e0"], rows) + "\n"]

    # yield
    rows = []
    for corner in corners:
        s = stats[corner]
        rows.append([corner, s["total"], len(s["failing"]) + s["not_run"],
                     f"{s['yield']:.2f}", f"{s['worst']:.3f}", f"{s['mean']:.3f}",
                     f"{s['sigma']:.3f}", f"{s['seconds']:.0f}"])
    parts += [section("3. Yield"), paragraph(f"""
        The make yield run of {stamp} gave the yields below. Failures count the draws
        over {LIMIT_MV} mV and the draws that did not run, and the run time is the CPU
        time of the corner's ngspice processes."""),
        table(["Corner", "Draws", "Failures", "Yield (%)", "Worst (mV)",
               "Mean (mV)", "Sigma (mV)", "Run time (s)"], rows) + "\n",
        paragraph(f"""
        The draws took {wall / 60:.1f} minutes of wall time on {workers} workers of one
        thread each, {per_draw:.2f} s of CPU time a draw."""),
        f".. figure:: {Path(png).name}\n\n"
        f"   Residual offset of every draw, make yield run of {stamp}. The dashed\n"
        f"   line is the {LIMIT_MV} mV limit.\n"]

    # worst and failing draws
    rows = []
    for corner in corners:
        record = outcome[corner]
        worst = sorted(record["draws"], key=lambda i: -record["draws"][i]["residual_mv"])[:5]
        rows += [draw_row(corner, index, record) for index in worst]
    parts += [section("4. Worst draws"), paragraph("""
        The five worst draws of each corner are listed below, with the code found and the
        residual at each level."""), table(DRAW_HEADER, rows) + "\n"]

    parts.append(section("5. Failing draws"))
    failing = [draw_row(corner, index, outcome[corner])
               for corner in corners for index in stats[corner]["failing"]]
    if failing:
        parts += [paragraph(f"The draws below exceed {LIMIT_MV} mV."),
                  table(DRAW_HEADER, failing) + "\n"]
    else:
        parts.append(paragraph(f"No draw exceeds {LIMIT_MV} mV."))
    errors = [[corner, key, reason] for corner in corners
              for key, reason in sorted(stats[corner]["errors"].items(),
                                        key=lambda item: str(item[0]))]
    if errors:
        parts += [paragraph("The draws and workers below did not run to a result."),
                  table(["Corner", "Draw", "Reason"], errors) + "\n"]
    else:
        parts.append(paragraph("Every draw ran to a result."))

    Path(path).write_text("\n".join(parts))
    histogram(png, corners, outcome, stamp)
    return stats


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/ossad.sim.model/spec/model",
                        help="model bench run folders, one a corner")
    parser.add_argument("--latch-log", type=Path, default=ROOT / "build/yield/latch.log",
                        help="output of the latch bench over mismatch samples at each corner")
    parser.add_argument("--newer-than", type=Path,
                        help="fail if a corner's model_params.spice is older than this file")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build/model/ossad_buffer.osdi")
    parser.add_argument("--work", type=Path, default=ROOT / "build/yield")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc/yield.rst")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/yield.png")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("yield.py: PDK_ROOT is not set", file=sys.stderr)
        return 2
    stamp = datetime.date.today().isoformat()
    newer_than = args.newer_than.stat().st_mtime if args.newer_than else None

    try:
        if not args.osdi.is_file():
            raise RuntimeError(f"{args.osdi} is missing (make model)")
        latch = latch_sigmas(args.latch_log)
        setups = {corner: prepare(corner, args.runs / corner, args.work, pdk_root, newer_than, latch)
                  for corner in args.corners}
        logic = build_logic(args.work / "logic")
    except (RuntimeError, OSError, KeyError, ValueError) as failure:
        print(f"yield.py: {failure}", file=sys.stderr)
        return 1

    start = time.monotonic()
    outcome = run_all(args.corners, setups, args.work, args.osdi.resolve(), logic,
                      args.draws, args.workers)
    wall = time.monotonic() - start

    stats = report(args.rst, args.png, args.corners, setups, outcome,
                   kit_constants(pdk_root), args.workers, stamp, wall)
    for corner in args.corners:
        s = stats[corner]
        print(f"{corner}: {s['total']} draws, {len(s['failing'])} over {LIMIT_MV} mV, "
              f"{s['not_run']} not run, yield {s['yield']:.2f} %, "
              f"worst {s['worst']:.3f} mV, CPU {s['seconds']:.0f} s")
    print(f"wall time {wall:.0f} s with {args.workers} workers")

    if any(stats[corner]["errors"] for corner in args.corners):
        print("yield.py: some draws or workers did not run (see the report)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
