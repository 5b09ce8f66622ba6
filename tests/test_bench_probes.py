# ==============================================================================
# test_bench_probes.py : inner nets that benches probe exist after extraction
# ==============================================================================
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ossad_meas.tid import logical_lines

ROOT = Path(__file__).resolve().parents[1]
# The drawn cells, as the core configuration lists them
DRAWN = tomllib.loads((ROOT / "signoff" / "ossad_core.toml").read_text())["library"]["cells"]
SCHEMATIC_ONLY = {"headroom"}       # run with --schematic by make review
BENCHES = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))


def instances(text):
    """Instance name to subcircuit name for every X line of a netlist or deck."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            model = next((word for word in reversed(words[1:]) if "=" not in word), None)
            found[words[0].lower()] = model.lower() if model else None
    return found


def probes(text):
    """Net probes v(a.b.net) and device probes @m.a.b.device of a deck."""
    nets = re.findall(r"\bv\(([a-z0-9_]+(?:\.[a-z0-9_]+)+)\)", text, re.I)
    devices = re.findall(r"@m\.([a-z0-9_.]+)", text, re.I)
    return [net.lower() for net in nets], [device.lower() for device in devices]


def subcircuits():
    """Instances of the base's top and of the wrappers in benches/variant.inc, by subcircuit."""
    found, name = {}, None
    for path in (ROOT / "spice" / "ossad_top.spice", ROOT / "benches" / "variant.inc"):
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name, body = words[1].lower(), []
            elif words and words[0].lower() == ".ends":
                found[name], name = instances("\n".join(body)), None
            elif name is not None:
                body.append(line)
    return found


def resolve(path, deck_instances, parents):
    """The drawn cell that a probe path ends in, and the net or device name in it."""
    parts = path.split(".")
    cell = deck_instances.get(parts[0])
    for part in parts[1:-1]:
        if cell in parents:
            cell = parents[cell].get(part)
        else:
            return None, None
    return cell, parts[-1]


def extracted_nets(cell):
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().lower()
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "xc":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def missing_probes(deck_path, known):
    """Probes of deck_path that do not exist in the extracted cells (known: cell to nets)."""
    text = deck_path.read_text()
    deck_instances = instances(text)
    parents = subcircuits()
    if "whole_circuit.inc" in text:
        deck_instances.setdefault("xdut", "ossad_dut")
    nets, devices = probes(text)
    missing = []
    for path in nets:
        cell, net = resolve(path, deck_instances, parents)
        if cell in known and net not in known[cell]:
            missing.append(f"v({path}): no net {net} in extracted {cell}")
    if deck_path.stem not in SCHEMATIC_ONLY:
        for path in devices:
            cell, _ = resolve(path.rsplit(".", 1)[0], deck_instances, parents)
            if cell in known:
                missing.append(f"@m.{path}: a device of drawn {cell}, renumbered on extraction")
    return missing


@pytest.fixture(scope="module")
def known():
    gds = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in DRAWN]
    for path in gds:
        assert path.exists(), f"{path} is missing; run make layout"
    run = subprocess.run(["signoff", "extract", "signoff/ossad_core.toml", *DRAWN],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return {cell: extracted_nets(cell) for cell in DRAWN}


@pytest.mark.parametrize("deck", BENCHES, ids=lambda path: path.name)
def test_probes_exist_after_extraction(deck, known):
    assert missing_probes(deck, known) == []


def test_missing_net_is_reported(tmp_path, known):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\nXAMP vdda 0 inp inn out ld1 ld2 iopa en ossad_opamp\n"
                    ".control\nprint v(xamp.tail) v(xamp.nosuchnet)\n.endc\n.end\n")
    assert missing_probes(deck, known) == ["v(xamp.nosuchnet): no net nosuchnet in extracted ossad_opamp"]


def test_device_probe_into_drawn_cell_is_reported(tmp_path, known):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\n.include variant.inc\n.include benches/whole_circuit.inc\n.control\n"
                    "print @m.xdut.xtop.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]\n.endc\n.end\n")
    assert len(missing_probes(deck, known)) == 1
