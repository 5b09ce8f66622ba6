#!/usr/bin/env python3
# ==============================================================================
# ring_table.py : enclosed-gate rings, Magic's W against the field solution
# ==============================================================================
"""Draw one enclosed NMOS ring of each candidate size, extract it with signoff,
and compare Magic's W with the W of a numerical solution of the channel.

The field solution treats the channel as a uniform sheet between the drain
(inner edge, 1 V) and the source (outer edge, 0 V) and solves Laplace's
equation by successive over-relaxation; W/L is the sheet's conductance. The
gate tab is left out of it.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402
from drawing import label  # noqa: E402
from enclosed import enclosed_nmos, guard_ring  # noqa: E402

BUILD = ROOT / "build" / "rings"
CANDIDATES = [(0.28, 0.15), (0.28, 0.35), (0.28, 0.50), (0.28, 1.00), (0.28, 2.00), (0.28, 4.00),
              (0.50, 0.50), (1.00, 1.00), (1.50, 1.50), (2.00, 2.00),
              (2.50, 2.50), (3.00, 3.00), (3.00, 1.50), (4.00, 2.00), (1.00, 2.50)]
STEPS = 32


def ring_name(inner, length):
    return f"ring_a{round(inner * 100):03d}_l{round(length * 100):03d}"


def magic_width(inner, length):
    """Magic's W for these rings, found from their extractions; LVS confirms it."""
    return 4 * (inner + length) + min((inner - 0.15) / 2, length - 0.15)


# ------------------------------------------------------------------------------
# Drawing and extraction
# ------------------------------------------------------------------------------
def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for inner, length in CANDIDATES:
        cell = layout.create_cell(ring_name(inner, length))
        boxes = enclosed_nmos(cell, 0, 0, inner, length)
        x1, y1, x2, y2 = boxes["outline"]
        outer = guard_ring(cell, x1 - 0.71, y1 - 0.71, x2 + 0.71, y2 + 0.71)["outer"]
        drain, gate, source = boxes["drain_met2"], boxes["gate"], boxes["source"]
        label(cell, "met2", "D", (drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2)
        label(cell, "met1", "G", (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)
        label(cell, "met1", "S", (source[0] + source[2]) / 2, source[3] - 0.1)
        label(cell, "met1", "B", outer[0] + 0.2, (outer[1] + outer[3]) / 2)
    layout.write(str(path))


def configure():
    spice = BUILD / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    names = []
    for inner, length in CANDIDATES:
        name = ring_name(inner, length)
        names.append(name)
        (spice / f"{name}.spice").write_text(
            f".subckt {name} D G S B\n"
            f"XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w={magic_width(inner, length):.4f} l={length}\n"
            ".ends\n")
    rel = BUILD.relative_to(ROOT)
    config = BUILD / "rings.toml"
    config.write_text(
        'kind = "analog"\nkit  = "sky130"\n[library]\n'
        f"cells = {names!r}\n".replace("'", '"')
        + f'layout = "{rel}/rings.gds"\nschematic = "{rel}/spice/{{cell}}.spice"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    return config, names


def extracted(name):
    text = (ROOT / "build" / "extracted" / f"{name}.spice").read_text()
    devices = [line for line in text.splitlines() if "nfet_01v8_lvt" in line]
    if len(devices) != 1:
        raise SystemExit(f"{name}: {len(devices)} NMOS extracted, 1 expected")
    return {key: float(value) for key, value in re.findall(r"\b(w|l|ad|as|pd|ps)=(\S+)", devices[0])}


# ------------------------------------------------------------------------------
# Field solution
# ------------------------------------------------------------------------------
def field_width_ratio(inner, length, steps=STEPS):
    """W/L of a square channel ring by finite differences on a node grid."""
    nm_half, nm_length = round(inner * 500), round(length * 1000)
    common = math.gcd(nm_half, nm_length)
    h = common / math.ceil(steps * common / nm_length)
    half_in, half_out = round(nm_half / h), round((nm_half + nm_length) / h)
    k = np.arange(-half_out, half_out + 1)
    rows, columns = np.meshgrid(k, k, indexing="ij")
    ring = np.maximum(np.abs(rows), np.abs(columns))
    v = np.where(ring <= half_in, 1.0, 0.0)
    free = (ring > half_in) & (ring < half_out)
    red = (rows + columns) % 2 == 0
    omega = 2 / (1 + math.sin(math.pi / (half_out - half_in)))
    for _ in range(100000):
        before = v.copy()
        for mask in (red & free, ~red & free):
            average = np.zeros_like(v)
            average[1:-1, 1:-1] = 0.25 * (v[2:, 1:-1] + v[:-2, 1:-1] + v[1:-1, 2:] + v[1:-1, :-2])
            v[mask] += omega * (average[mask] - v[mask])
        if np.max(np.abs(v - before)) < 1e-12:
            break
    else:
        raise SystemExit(f"ring {inner}/{length}: the field solution did not converge")
    return float(np.sum(np.diff(v, axis=0) ** 2) + np.sum(np.diff(v, axis=1) ** 2))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    draw(BUILD / "rings.gds")
    config, names = configure()
    run = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *names],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr)
        return 1
    print("# Generated by scripts/ring_table.py (make rings): signoff extract of each ring,")
    print("# and the field solution of the same ring without its tab.")
    print(f"{'a':>5} {'L':>5} {'outer':>6} {'W_magic':>8} {'L_magic':>7} {'ad':>6} {'pd':>6} "
          f"{'as':>7} {'ps':>6} {'W_field':>8} {'magic/field':>11}")
    for (inner, length), name in zip(CANDIDATES, names):
        device = extracted(name)
        field = field_width_ratio(inner, length) * length
        print(f"{inner:5.2f} {length:5.2f} {inner + 2 * length:6.2f} {device['w']:8.3f} {device['l']:7.3f} "
              f"{device['ad']:6.3f} {device['pd']:6.2f} {device['as']:7.3f} {device['ps']:6.2f} "
              f"{field:8.3f} {device['w'] / field - 1:+10.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
