#!/usr/bin/env python3
# ==============================================================================
# extract_opamp.py : op-amp extraction with the MIM planes shielded
# ==============================================================================
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CELL      = "ossad_opamp"
SCHEMATIC = ROOT / "spice" / f"{CELL}.spice"
SCRIPT    = "scripts/extract_opamp.py"

# sky130A.tech places cap1 and cap2 after every metal, so Magic counts met4 over
# met3 through a MIM's capm as wiring on top of the cap_mim_m3_1 device, which
# already holds the plates' capacitance. Each cap plane goes between the two
# metals it separates instead, so that capm shields its own plates.
KIT_ORDER      = ["dwell", "well", "active", "locali", "metal1", "metal2", "metal3", "metal4",
                  "metal5", "metali", "block", "comment", "cap1", "cap2"]
SHIELDED_ORDER = ["dwell", "well", "active", "locali", "metal1", "metal2", "metal3", "cap1",
                  "metal4", "cap2", "metal5", "metali", "block", "comment"]

# Commands of signoff's extract.tcl, with the technology loaded first
EXTRACT = """crashbackups stop
if {{[catch {{
{tech}drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def fail(message):
    sys.exit(f"{SCRIPT}: {message}")


# ------------------------------------------------------------------------------
# Technology file
# ------------------------------------------------------------------------------
def shielded_tech(kit_tech, folder):
    text = kit_tech.read_text()
    blocks = list(re.finditer(r"(?:^[ \t]*planeorder[ \t]+\S+[ \t]+\d+[ \t]*\n)+", text, re.M))
    if len(blocks) != 1:
        fail(f"{kit_tech}: expected one block of planeorder lines, found {len(blocks)}")
    block = blocks[0]
    lines = block.group(0).splitlines(keepends=True)
    found = [re.match(r"([ \t]*)planeorder[ \t]+(\S+)[ \t]+(\d+)", line).groups() for line in lines]
    if [(plane, int(index)) for _, plane, index in found] != [(plane, n) for n, plane in enumerate(KIT_ORDER)]:
        fail(f"{kit_tech}: the planeorder lines are not the expected kit order {' '.join(KIT_ORDER)}")

    # Lines whose index stays are kept as the kit wrote them.
    indent = found[0][0]
    order = "".join(lines[n] if KIT_ORDER[n] == plane else f"{indent}planeorder {plane:<8} {n}\n"
                    for n, plane in enumerate(SHIELDED_ORDER))
    path = folder / kit_tech.name
    path.write_text(text[:block.start()] + order + text[block.end():])
    return path


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------
def start_magic(gds, folder, magicrc, tech=None):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / f"{CELL}.ext", folder / f"{CELL}.spice"):
        stale.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    load = f"tech load {tech}\n" if tech else ""
    script.write_text(EXTRACT.format(tech=load, gds=gds, cell=CELL))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    with open(folder / "extract.log", "w") as log:
        return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish_magic(process, folder):
    status = process.wait()
    log = (folder / "extract.log").read_text(errors="replace")
    error = re.search(r"^Error\b.*", log, re.M)
    if status or error or "SCRIPT FINISHED" not in log:
        fail(f"Magic failed in {folder} ({error.group(0) if error else f'exit {status}'}), see extract.log")
    ext, spice = folder / f"{CELL}.ext", folder / f"{CELL}.spice"
    if not ext.exists() or not spice.exists():
        fail(f"Magic wrote no {ext.name} or {spice.name} in {folder}")
    return ext.read_text(errors="replace"), spice.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def cards(text):
    joined = re.sub(r"\n\+", " ", text)
    lines = [re.sub(r"\s\$.*", "", line).strip() for line in joined.splitlines() if not line.startswith("*")]
    return [line for line in lines if line]


def subcircuit(text, name):
    lines = cards(text)
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I)), None)
    if start is None:
        return None, []
    end = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), len(lines))
    return lines[start].split()[2:], lines[start + 1:end]


def terminals(line):
    words = line.split()
    if line[0] in "Cc":
        return words[1:3], None
    named = [word for word in words[1:] if "=" not in word]
    return named[:-1], named[-1]


def nodes(line):
    return terminals(line)[0]


def devices(body):
    return Counter(terminals(line)[1] for line in body if line[0] in "Xx")


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)


def wiring(body):
    return sum(farads(line.split()[3]) for line in body if line[0] in "Cc" and line.split()[1] != line.split()[2])


def aliases(ext):
    groups = {}
    for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        merged = groups.get(a, {a}) | groups.get(b, {b})
        for name in merged:
            groups[name] = merged
    return groups


def netlist(ext, text, ports, source):
    _, body = subcircuit(text, CELL)
    if not body:
        fail(f"Magic's netlist holds no .subckt {CELL}")
    present = {node for line in body for node in nodes(line)}

    # ports by their label's name, or by a name that Magic chose in its place
    names, groups = {}, aliases(ext)
    for port in ports:
        found = [node for node in present if node.lower() == port.lower()]
        found = found or [node for node in groups.get(port, ()) if node in present]
        if not found:
            fail(f"the port {port} has no net in the extraction")
        names[found[0]] = port

    # Floating metal has only capacitors, and ngspice needs a DC path from it.
    loose = sorted({node for line in body if line[0] in "Cc" for node in nodes(line)}
                   - {node for line in body if line[0] not in "Cc" for node in nodes(line)} - set(names))

    # Magic writes the capacitors in a different order on every run.
    renamed = [" ".join(names.get(word, word) for word in line.split()) for line in body]
    wires = sorted((*sorted(line.split()[1:3]), line.split()[3]) for line in renamed if line[0] in "Cc")
    renamed = [line for line in renamed if line[0] not in "Cc"] + [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(wires)]
    header = [f"* {CELL}, generated by {SCRIPT} from {source}",
              "* Magic on sky130A.tech with cap1 and cap2 between the metals they separate",
              f".subckt {CELL} {' '.join(ports)}"]
    ties = [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
    return "\n".join(header + renamed + ties + [f".ends {CELL}", ""])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(gds, out):
    gds, out = Path(gds).resolve(), Path(out).resolve()
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic"
    if not gds.is_file():
        fail(f"{gds} is missing")
    ports, _ = subcircuit(SCHEMATIC.read_text(), CELL)
    if not ports:
        fail(f"{SCHEMATIC} holds no .subckt {CELL}")

    out.mkdir(parents=True, exist_ok=True)
    tech = shielded_tech(kit / "sky130A.tech", out)

    # The kit's own extraction runs alongside as the reference for the devices.
    started = time.monotonic()
    runs = {"kit": start_magic(gds, out / "kit", kit / "sky130A.magicrc"),
            "shielded": start_magic(gds, out / "shielded", kit / "sky130A.magicrc", tech)}
    results = {style: finish_magic(process, out / style) for style, process in runs.items()}
    seconds = time.monotonic() - started

    found = {}
    for style, (ext, text) in results.items():
        _, body = subcircuit(text, CELL)
        found[style] = devices(body), wiring(body)
        listed = len(re.findall(r"^device \S+ (?!Ignore|None)", ext, re.M))
        if sum(found[style][0].values()) != listed:
            fail(f"the {style} netlist holds {sum(found[style][0].values())} of the {listed} devices that Magic found")
    if found["kit"][0] != found["shielded"][0]:
        fail(f"the devices differ from the kit's extraction: {dict(found['shielded'][0])} against {dict(found['kit'][0])}")

    try:
        source = gds.relative_to(ROOT)
    except ValueError:
        source = gds
    target = out / f"{CELL}.spice"
    partial = target.with_suffix(".spice.new")
    partial.write_text(netlist(results["shielded"][0], results["shielded"][1], ports, source))
    partial.replace(target)

    count = sum(found["shielded"][0].values())
    print(f"{target}: {count} devices, {found['shielded'][1] * 1e15:.1f} fF of wiring "
          f"(kit plane order {found['kit'][1] * 1e15:.1f} fF), Magic {seconds:.1f} s")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {SCRIPT} GDS FOLDER")
    main(*sys.argv[1:])
