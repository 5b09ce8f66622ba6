#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py : datasheet characteristics from sign-off values
# ==============================================================================
"""Write the datasheet's tables of rows and model parameters from the last runs.

Each configuration's build/signoff/NAME/spec/values.csv is read with its
limits file (the specification's rows) and the configuration itself (the
design's own rows, marked own). Min and max are taken over every corner, sample and point, typ
is the median of the tt values. The model table comes from what the model
bench printed at each corner of the same run (its command.log).
"""
import argparse
import csv
import datetime
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["ossad", "ossad_core"]

# What each bench simulates
SOURCES = {
    "step": "extracted core",
    "wake": "extracted core",
    "offset": "extracted core",
    "loop": "extracted core",
    "supply": "extracted core",
    "powerdown": "extracted core",
    "startup": "extracted core",
    "tid": "extracted core",
    "model": "model and extracted core",
    "logic": "model (logic in Icarus)",
    "flow": "routed logic",
    "opamp": "extracted op-amp",
    "span": "extracted DAC",
    "noise": "extracted core",
    "model_loop": "model fitted to the extracted core",
    "bias": "extracted reference",
    "calsw": "extracted switches",
    "latch": "extracted comparator",
}


def number(value):
    return f"{value:.4g}"


def rows_of(config, build):
    limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    values_path = build / "signoff" / config / "spec" / "values.csv"
    report = build / "signoff" / config / "report.json"
    if not values_path.is_file() or not report.is_file():
        raise SystemExit(f"{values_path} or {report} is missing: run signoff run signoff/{config}.toml")
    values = {}
    with values_path.open() as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    run = f"signoff run signoff/{config}.toml, {stamp:%Y-%m-%d %H:%M} UTC"

    rows = []
    specs = [(spec, False) for spec in limits.get("spec", [])]
    specs += [(spec, True) for spec in own.get("spec", [])]
    for spec, is_own in specs:
        found = values.get(spec["name"], [])
        limit = []
        if "min" in spec:
            limit.append(f"at least {spec['min']}")
        if "max" in spec:
            limit.append(f"at most {spec['max']}")
        bench = spec["figure"].split(".")[0]
        if found:
            numbers = [value for _, value in found]
            typical = [value for where, value in found if where.split()[0] == "tt"]
            cells = [number(min(numbers)),
                     number(statistics.median(typical)) if typical else "",
                     number(max(numbers))]
        else:
            cells = ["not measured", "", ""]
        marks = (["stretch"] if spec.get("stretch") else []) + (["own"] if is_own else [])
        rows.append([spec["name"] + (f" ({', '.join(marks)})" if marks else ""),
                     " and ".join(limit) or "none", *cells, spec.get("unit", ""),
                     SOURCES.get(bench, bench), run])
    return rows


# Model bench figures, in the datasheet's order
MODEL_FIGURES = [
    ("model_a0", "DC gain", "V/V"), ("model_gbw", "gain-bandwidth", "Hz"),
    ("model_f2", "non-dominant pole pair", "Hz"), ("model_q2", "its Q", ""),
    ("model_slew_up", "rising slew", "V/s"), ("model_slew_down", "falling slew", "V/s"),
    ("model_vos", "offset at mid-code", "V"), ("model_lsb", "trim step", "V"),
    ("model_half_lsb", "half cell", "LSB"), ("model_e5", "bit 5 weight error", ""),
    ("model_e0", "bit 0 weight error", ""), ("model_ron", "S1 resistance", "ohm"),
    ("model_iq", "VDDA current in TRACK", "A"), ("loop_fit_rms", "loop fit RMS log error", ""),
    ("pm_model_deg", "phase margin of the fitted loop", "deg"),
    ("settle_transistor_ns", "settling, extracted core", "ns"),
    ("settle_model_ns", "settling, model", "ns"), ("settle_error_pct", "difference", "%"),
]
CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold_rchigh"]


def model_rows(build):
    printed = {}
    for corner in CORNERS:
        log = build / "signoff" / "ossad" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing: run signoff run signoff/ossad.toml")
        printed[corner] = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    rows = []
    for name, meaning, unit in MODEL_FIGURES:
        missing = [corner for corner in CORNERS if name not in printed[corner]]
        if missing:
            raise SystemExit(f"the model bench printed no {name} at {', '.join(missing)}")
        rows.append([meaning, *(number(float(printed[corner][name])) for corner in CORNERS), unit])
    return rows


def write(rows, path, header):
    lines = [".. Generated by scripts/datasheet_table.py from the sign-off run; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path, help="rows table")
    parser.add_argument("model_output", type=Path, help="model parameter table")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    rows = []
    for config in CONFIGS:
        rows += rows_of(config, args.build)
    write(rows, args.output, ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Run"])
    write(model_rows(args.build), args.model_output, ["Parameter", *CORNERS, "Unit"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
