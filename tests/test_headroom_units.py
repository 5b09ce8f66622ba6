# ==============================================================================
# test_headroom_units.py : headroom bench sums every parallel unit
# ==============================================================================
import re
from pathlib import Path

from ossad_meas.tid import logical_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "headroom.sp"
NETLIST = ROOT / "spice" / "ossad_opamp.spice"
STAGES = {"reference", "tail", "pair_diode", "pair_cs", "load", "cs", "source"}


def unit_lists(deck_text):
    """Stage name to the instances listed by the deck's 'set STAGE_units = ( ... )'."""
    found = re.findall(r"^set\s+(\w+)_units\s*=\s*\(([^)]*)\)", deck_text, re.M | re.I)
    return {stage.lower(): [name.lower() for name in names.split()] for stage, names in found}


def terminals(netlist_text):
    """Instance name to its drain, gate, source and bulk for every MOS of the netlist."""
    found = {}
    for line in logical_lines(netlist_text):
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and "fet" in words[5]:
            found[words[0]] = tuple(words[1:5])
    return found


def stale_stages(deck_text, netlist_text):
    """Stages whose list is not exactly the set of units wired in parallel in the netlist."""
    lists = unit_lists(deck_text)
    wiring = terminals(netlist_text)
    problems = [f"{stage}: no list in the deck" for stage in sorted(STAGES - set(lists))]
    for stage, names in sorted(lists.items()):
        unknown = [name for name in names if name not in wiring]
        if unknown or not names:
            problems.append(f"{stage}: not in the netlist: {unknown or 'empty list'}")
            continue

        nets = {wiring[name] for name in names}
        if len(nets) > 1:
            problems.append(f"{stage}: units on different nets: {sorted(nets)}")
            continue

        parallel = {name for name, net in wiring.items() if net in nets}
        if parallel != set(names):
            problems.append(f"{stage}: lists {sorted(names)}, netlist has {sorted(parallel)}")
    return problems


def test_every_stage_matches_the_netlist():
    deck_text = DECK.read_text()
    assert STAGES <= set(unit_lists(deck_text))
    assert stale_stages(deck_text, NETLIST.read_text()) == []


def test_added_unit_is_reported():
    netlist = NETLIST.read_text().replace(
        "XM7L ", "XM7M   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1\nXM7L ", 1)
    problems = stale_stages(DECK.read_text(), netlist)
    assert len(problems) == 1 and problems[0].startswith("source:") and "xm7m" in problems[0]


def test_removed_unit_is_reported():
    netlist = re.sub(r"^XM6D .*$", "", NETLIST.read_text(), flags=re.M)
    problems = stale_stages(DECK.read_text(), netlist)
    assert len(problems) == 1 and problems[0].startswith("cs:") and "xm6d" in problems[0]


def test_mixed_stage_and_missing_list_are_reported():
    deck = DECK.read_text().replace("( xm4 )", "( xm3 xm4 )")
    deck = re.sub(r"^set reference_units.*$", "", deck, flags=re.M)
    problems = stale_stages(deck, NETLIST.read_text())
    assert problems == ["reference: no list in the deck",
                        "load: units on different nets: [('ld1', 'ld2', 'vssa', 'vssa'), "
                        "('ld2', 'ld2', 'vssa', 'vssa')]"]


def test_deck_without_lists_fails():
    assert len(stale_stages("headroom\n.end\n", NETLIST.read_text())) == len(STAGES)
