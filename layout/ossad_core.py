# ==============================================================================
# ossad_core.py : drawn core, op-amp cell and the GDS of both cells
# ==============================================================================
import os
import sys

import klayout.db as db

import pmos
from drawing import LABELS, label, rect
from enclosed import (GUARD, cs_stage, enable_switches, gate_rail, latchup_strips,
                      nmos_array, ring_size, snap, strap, via1, via2)
from pmos import (GATE_DROP, MARGIN, OUTSIDE, PITCH, STRAP, STRAP_GAP, TAP, bus,
                  pmos_row, riser, stack, strip_nets, tap_ring, tap_strip, to_um, via)
from trimdac import dac_map, dac_placement, trimdac

# ------------------------------------------------------------------------------
# Device plan
# ------------------------------------------------------------------------------
# Six rings a device and three dummies fill the load's 3 x 5 grid, the dummies
# on its centre column. Each device's rings are point-symmetric about the centre
# ring and the latch-up tap strips are placed symmetrically, so both centroids
# fall exactly on that ring.
PAIR_PATTERN = "ABBAABBAAB"                       # row 1 units, row 2 is the complement
LOAD_PATTERN = ("ABDAB", "BADAB", "BADBA")        # rows bottom up, D a dummy
LOAD_RINGS   = 6
LOAD_INNER   = 3.0
LOAD_LENGTH  = 3.0
CS_RINGS     = 32
CS_ROWS      = 8
CS_INNER     = 2.5
CS_LENGTH    = 2.5
PAIR_WIDTH   = 7.5
PAIR_LENGTH  = 3.0
TAIL_UNITS   = 5
OUT_UNITS    = 12
CC_SIDE      = 53.4
RZ_WIDTH     = 1.0
RZ_LENGTH    = 4.0

# ------------------------------------------------------------------------------
# Floorplan (um, lower-left corners)
# ------------------------------------------------------------------------------
PAIR_AT       = (3.0, 58.5)      # n-well
LOAD_AT       = (6.27, 3.0)      # guard ring, centre column under the pair's centre
CS_AT         = (87.5, 0.0)
CC_AT         = (126.8, 0.2)     # capm
MIRROR_X      = 127.3            # n-well above Cc, top aligned with the pair's
MIRROR_HEIGHT = 30.15
ENABLE_AT     = (96.0, 73.4)
RZ_AT         = (110.0, 72.0)    # poly
LD1_Y         = 72.6             # LD1 run above the CS stage


# ==============================================================================
# Input pair XM1 / XM2
# ==============================================================================
def input_pair(cell, x, y, pattern=PAIR_PATTERN, width=15.0, length=3.0, gap=0.5):
    """XM1 (A: INN, LD2) and XM2 (B: INP, LD1), units of two fingers of width / length.

    Row 1 follows pattern, row 2 its complement, so both centroids fall on the
    array centre. Every finger takes its gate and its drain from its letter.
    (x, y) is the lower-left corner of the n-well. Returns the well box, the
    channel bus heights and one box a net: INN, INP, TAIL, LD2 on met3, LD1 and
    VDDA (bottom rail) on met2.
    """
    complement = pattern.translate(str.maketrans("AB", "BA"))
    fingers = 2 * len(pattern)
    pitch = length + gap
    drain_net = {"A": "LD2", "B": "LD1"}
    gate_net = {"A": "INN", "B": "INP"}

    # Vertical plan, bottom up
    inner_left = x + 0.18 + TAP
    inner_bottom = y + 0.18 + TAP
    far1 = inner_bottom + 0.5
    near1 = far1 + PITCH
    row1 = snap(near1 + GATE_DROP + STRAP / 2 + STRAP_GAP)
    top1 = row1 + width
    channel = [snap(top1 + 0.6 + k * PITCH) for k in range(5)]
    row2 = snap(channel[4] + 0.6)
    top2 = row2 + width
    near2 = snap(top2 + STRAP_GAP + STRAP / 2 + GATE_DROP)
    far2 = near2 + PITCH
    inner_top = far2 + 0.5

    left = snap(inner_left + MARGIN)
    right = snap(left + (fingers + 2) * pitch + gap)
    inner_right = right + MARGIN

    rows = []
    for row_y, order, side in ((row1, pattern, "bottom"), (row2, complement, "top")):
        letters = "d" + "".join(unit * 2 for unit in order) + "d"
        rows.append((pmos_row(cell, left, row_y, letters, width, length, True, gap, side), order))

    # Strips into the channel: row 1 TAIL, LD2, LD1 upwards, row 2 LD1, LD2, TAIL
    levels = [{"TAIL": channel[0], "LD2": channel[1], "LD1": channel[2]},
              {"LD1": channel[2], "LD2": channel[3], "TAIL": channel[4]}]
    for (row, order), level, edge in zip(rows, levels, (3, 1)):
        nets = strip_nets("TAIL", [drain_net[unit] for unit in order])
        for cx, net in zip(row["strips"], nets):
            riser(cell, cx, row["diff"][edge], level[net])

    # Gates to the outer buses; A near in row 1, far in row 2, so both match
    gate_bus = [{"INN": near1, "INP": far1}, {"INP": near2, "INN": far2}]
    for (row, _), buses in zip(rows, gate_bus):
        for letter, pads, pad_y in row["gates"]:
            if letter == "d":
                continue
            for cx in pads:
                riser(cell, cx, pad_y, buses[gate_net[letter]])

    well = tap_ring(cell, inner_left, inner_bottom, inner_right, inner_top)
    tap_strip(cell, inner_left, inner_right, channel[2])

    # Buses and met3 risers beyond the well
    west1, west2 = well[0] - OUTSIDE, well[0] - 2 * OUTSIDE
    east1, east2 = well[2] + OUTSIDE, well[2] + 2 * OUTSIDE
    risers = {"INN": (west1, near1, far2), "TAIL": (west2, channel[0], channel[4]),
              "INP": (east1, far1, near2), "LD2": (east2, channel[1], channel[3])}
    ports = {}
    for net, (x_riser, y1, y2) in risers.items():
        for y_bus in (y1, y2):
            bus(cell, "met2", min(left, x_riser - 0.3), max(right, x_riser + 0.3), y_bus)
            via(cell, "via2", x_riser, y_bus)
        ports[net] = rect(cell, "met3", x_riser - 0.25, y1 - 0.25, x_riser + 0.25, y2 + 0.25)
    ports["LD1"] = bus(cell, "met2", left, east2 + 1.0, channel[2])
    ports = {net: to_um(box) for net, box in ports.items()}
    ports["VDDA"] = (inner_left - TAP, inner_bottom - TAP, inner_right + TAP, inner_bottom)

    for net, (x1, y1, x2, y2) in ports.items():
        if net in ("LD1", "VDDA"):
            label(cell, "met2", net, snap(x2 - 0.3), snap((y1 + y2) / 2))
        else:
            label(cell, "met3", net, snap((x1 + x2) / 2), channel[2])
    return {"well": well, "ports": ports, "channel": channel, "diff": (left, right),
            "top_rail": (inner_left - TAP, inner_top, inner_right + TAP, inner_top + TAP)}


# ==============================================================================
# Bias mirrors, output source and enable PMOS
# ==============================================================================
def pmos_mirrors(cell, x, y, width=20.0, length=1.0, out_length=1.0, gap=0.5, tails=4,
                 outputs=10):
    """Units of width / length as two fingers sharing a drain, sources at VDDA.

    Row 1: the XM5 units with XM8 among them near the middle, then XMIP and XMPEN
    to its right. Row 2: the XM7 units at out_length. Dummies at both row ends.
    Gates leave on the outer sides, drains into a channel between the rows. (x, y)
    is the lower-left corner of the n-well. Returns the well box and one box a net:
    IBIAS on met3, TAIL, OUT, EN, ENB and VDDA (bottom rail) on met2.
    """
    half = width / 2
    tail_units = ["TAIL"] * (tails // 2) + ["IBIAS"] + ["TAIL"] * (tails - tails // 2)
    out_units = ["OUT"] * outputs

    # Vertical plan, bottom up
    inner_left = x + 0.18 + TAP
    inner_bottom = y + 0.18 + TAP
    gate1 = inner_bottom + 0.5
    row1 = snap(gate1 + GATE_DROP + STRAP / 2 + STRAP_GAP)
    top1 = row1 + half
    channel = [snap(top1 + 0.6 + k * PITCH) for k in range(6)]
    row2 = snap(channel[5] + 0.6)
    top2 = row2 + half
    gate2 = snap(top2 + STRAP_GAP + STRAP / 2 + GATE_DROP)
    inner_top = gate2 + 0.5
    vdda1, tail, ibias, middle, out, vdda2 = channel

    left = snap(inner_left + MARGIN)
    rows = [pmos_row(cell, left, row1, "d" + "G" * 2 * len(tail_units) + "d", half, length, False,
                     gap, "bottom"),
            pmos_row(cell, left, row2, "d" + "G" * 2 * outputs + "d", half, out_length, False, gap,
                     "top")]
    switch_x = snap(rows[0]["diff"][2] + 1.5)
    switches = [pmos_row(cell, switch_x, row1, "E", 0.84, 0.15, False, gap, "bottom")]
    switches.append(pmos_row(cell, snap(switches[0]["diff"][2] + 1.0), row1, "E", 1.0, 0.15,
                             False, gap, "bottom"))
    right = max(rows[1]["diff"][2], switches[1]["diff"][2])
    inner_right = right + MARGIN

    # Strips into the channel; ENB takes the TAIL track east of row 1
    level = {"VDDA": vdda1, "TAIL": tail, "IBIAS": ibias, "ENB": tail}
    plan = [(rows[0], strip_nets("VDDA", tail_units)),
            (switches[0], ["ENB", "VDDA"]), (switches[1], ["VDDA", "IBIAS"])]
    for row, nets in plan:
        for cx, net in zip(row["strips"], nets):
            riser(cell, cx, row["diff"][3], level[net])
    for cx, net in zip(rows[1]["strips"], strip_nets("VDDA", out_units)):
        riser(cell, cx, row2, {"VDDA": vdda2, "OUT": out}[net])

    # Gates
    for row, y_bus in ((rows[0], gate1), (rows[1], gate2), (switches[0], gate1), (switches[1], gate1)):
        for letter, pads, pad_y in row["gates"]:
            if letter != "d":
                for cx in pads:
                    riser(cell, cx, pad_y, y_bus)

    well = tap_ring(cell, inner_left, inner_bottom, inner_right, inner_top)
    tap_strip(cell, inner_left, inner_right, middle)

    # Buses; VDDA to both ring sides, IBIAS joined on met3 west of the well
    west = well[0] - OUTSIDE
    east = well[2] + OUTSIDE
    row1_end = rows[0]["diff"][2]
    switch_left = switches[0]["diff"][0]
    for y_bus in (vdda1, vdda2):
        bus(cell, "met2", inner_left - TAP / 2 - 0.2, inner_right + TAP / 2 + 0.2, y_bus)
        via(cell, "via", inner_left - TAP / 2, y_bus)
        via(cell, "via", inner_right + TAP / 2, y_bus)
    for y_bus, end in ((gate1, row1_end), (ibias, switches[1]["diff"][2]), (gate2, right)):
        bus(cell, "met2", west - 0.3, end, y_bus)
        via(cell, "via2", west, y_bus)
    ports = {
        "IBIAS": rect(cell, "met3", west - 0.25, gate1 - 0.25, west + 0.25, gate2 + 0.25),
        "TAIL":  bus(cell, "met2", west - 1.0, row1_end, tail),
        "ENB":   bus(cell, "met2", switch_left, east, tail),
        "EN":    bus(cell, "met2", switch_left, east, gate1),
        "OUT":   bus(cell, "met2", left, east, out),
    }
    ports = {net: to_um(box) for net, box in ports.items()}
    ports["VDDA"] = (inner_left - TAP, inner_bottom - TAP, inner_right + TAP, inner_bottom)

    for net, (x1, y1, x2, y2) in ports.items():
        if net == "IBIAS":
            label(cell, "met3", net, snap((x1 + x2) / 2), middle)
        else:
            label(cell, "met2", net, snap(x1 + 0.3 if net == "TAIL" else x2 - 0.3), snap((y1 + y2) / 2))
    return {"well": well, "ports": ports, "left": left,
            "top_rail": (inner_left - TAP, inner_top, inner_right + TAP, inner_top + TAP)}


# ==============================================================================
# Load pair XM3 / XM4
# ==============================================================================
LINE_OFFSET = 2.0     # drain line centre from the ring centre
LINE_WIDTH  = 0.5


def load_pair(cell, x, y, rings_each, inner, length, pattern=LOAD_PATTERN):
    """XM3 (A, diode on LD2) and XM4 (B, drain LD1) on a common-centroid grid in a dummy frame.

    Each column carries an LD2 drain line on its left and an LD1 line on its
    right, both on met2 up to two met3 straps over the top dummy row: LD2 at
    the row centre + 1, LD1 at - 1. Gates are LD2, through rails to a spine at
    the left. Returns the nmos_array dict with exits {net: (x1, x2, y)}, the
    strap of each net.
    """
    assert all(sum(row.count(role) for row in pattern) == rings_each for role in "AB")
    columns = len(pattern[0]) + 2
    edge = ["D"] * columns
    grid = [edge] + [["D"] + list(row) + ["D"] for row in pattern] + [edge]
    size = ring_size(inner, length)
    array = nmos_array(cell, x, y, grid, inner, length, True,
                       latchup_strips(columns, size, len(grid)))
    xs, ys, gys = array["xs"], array["ys"], array["gate_ys"]
    rows = len(pattern)
    straps = {"LD2": ys[-1] + 1.0, "LD1": ys[-1] - 1.0}

    # gates: every active row on one rail, rails on a spine at the left
    spine = array["left_spine"]
    for row in range(1, rows + 1):
        gate_rail(cell, array, row, spine, xs[columns - 2])
        via1(cell, spine, gys[row])
    rect(cell, "met2", spine - 0.16, gys[1] - 0.145, spine + 0.16, straps["LD2"] + 0.185)
    via2(cell, spine, straps["LD2"], 0.32)

    # drains: a line a net and column, each ring's pad widened onto its own line
    lines = {"LD2": [spine], "LD1": []}
    for column in range(1, columns - 1):
        cx = xs[column]
        for net, role, side in (("LD2", "A", -1), ("LD1", "B", 1)):
            members = [row for row in range(1, rows + 1) if grid[row][column] == role]
            if not members:
                continue
            lx = cx + side * LINE_OFFSET
            rect(cell, "met2", lx - LINE_WIDTH / 2, ys[members[0]] - 1.45, lx + LINE_WIDTH / 2,
                 straps[net] + 0.185)
            for row in members:
                pad = array["rings"][row, column]["drain_met2"]
                rect(cell, "met2", min(pad[0], lx - LINE_WIDTH / 2), pad[1],
                     max(pad[2], lx + LINE_WIDTH / 2), pad[3])
            via2(cell, lx, straps[net], LINE_WIDTH)
            lines[net].append(lx)

    array["exits"] = {}
    for net, strap_y in straps.items():
        x1, x2 = min(lines[net]) - 0.2, max(lines[net]) + 0.2
        strap(cell, x1, x2, strap_y)
        array["exits"][net] = (x1, x2, strap_y)
    return array


# ==============================================================================
# Wiring helpers
# ==============================================================================
def opamp_wire(cell, metal, points, width=0.5):
    """Manhattan wire through the points, square ends reaching half a width past each."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def opamp_clear_labels(cell):
    for metal in LABELS.values():
        cell.shapes(cell.layout().layer(*metal)).clear()


def opamp_box(box):
    return tuple(round(value, 3) for value in box)


# ==============================================================================
# Op-amp cell
# ==============================================================================
def opamp_cell(layout):
    """Draws ossad_opamp. Returns (cell, ports), ports {net: (metal, x1, y1, x2, y2)} in um,
    the labelled shape of each port."""
    cell = layout.create_cell("ossad_opamp")

    # Groups
    pair = input_pair(cell, *PAIR_AT, PAIR_PATTERN, PAIR_WIDTH, PAIR_LENGTH)
    mirrors = pmos_mirrors(cell, MIRROR_X, pair["well"][3] - MIRROR_HEIGHT, tails=TAIL_UNITS,
                           outputs=OUT_UNITS)
    load = load_pair(cell, *LOAD_AT, LOAD_RINGS, LOAD_INNER, LOAD_LENGTH)
    cs = cs_stage(cell, *CS_AT, CS_RINGS, CS_INNER, CS_LENGTH, rows=CS_ROWS, out_row=0)
    enable = enable_switches(cell, *ENABLE_AT)
    cc = pmos.mim_cap(cell, *CC_AT, CC_SIDE, CC_SIDE)
    rz = pmos.poly_resistor(cell, *RZ_AT, RZ_WIDTH, RZ_LENGTH)
    assert abs(mirrors["well"][3] - pair["well"][3]) < 1e-6
    assert mirrors["well"][1] > cc["bottom"][3] + 0.3
    assert pair["well"][1] > load["outline"][3] + 2.0
    assert cs["outline"][3] < ENABLE_AT[1] and cs["outline"][3] < RZ_AT[1] - 0.5
    opamp_clear_labels(cell)

    channel = pair["channel"]
    pair_left, pair_right = pair["diff"]
    centre = (pair_left + pair_right) / 2
    assert abs(load["xs"][3] - centre) < 1e-6

    # LD1 and LD2: pair channel down to the load straps on met4, side by side
    ld2_x, ld1_x = centre - 0.6, centre + 0.6
    ld_tops = {"LD2": (ld2_x, channel[1]), "LD1": (ld1_x, channel[2])}
    for net, (x, y_top) in ld_tops.items():
        y_strap = load["exits"][net][2]
        stack(cell, x, y_top, "met2", "met4")
        stack(cell, x, y_strap, "met3", "met4")
        opamp_wire(cell, "met4", [(x, y_top), (x, y_strap)])

    # LD1 on to the CS gate spine, up above the CS stage and east to the enable switch and Rz
    cs_spine = cs["left_spine"]
    ld1_strap_y = load["exits"]["LD1"][2]
    strap(cell, load["exits"]["LD1"][0], cs_spine + 0.25, ld1_strap_y)
    rect(cell, "met2", cs_spine - 0.16, cs["gate_ys"][-1], cs_spine + 0.16, LD1_Y + 0.185)
    via(cell, "via2", cs_spine, ld1_strap_y)
    via(cell, "via2", cs_spine, LD1_Y)
    rz_x = (rz["r0"][0] + rz["r0"][2]) / 2
    opamp_wire(cell, "met3", [(cs_spine, LD1_Y), (rz_x, LD1_Y)], 0.4)
    stack(cell, rz_x, LD1_Y, "met1", "met3")
    xmnen_x = enable["xs"][2]
    drain = enable["rings"][0, 2]["drain_met2"]
    rect(cell, "met2", drain[0], LD1_Y - 0.185, drain[2], enable["ys"][0])
    via(cell, "via2", xmnen_x, LD1_Y)

    # CCT: Rz top head east to the gap beside the CS stage, down on met3 under the TAIL run,
    # then on met4 into the Cc top plate. The met3 ends 1.2 um above the bottom plate (capm.2b).
    cct_y = (rz["r1"][1] + rz["r1"][3]) / 2
    cct_x = cs["outline"][2] + 0.8
    cct_low = cc["bottom"][3] + 1.6
    plate_y = cc["top"][3] - 0.5
    assert cct_x + 0.55 < MIRROR_X - 1.25
    stack(cell, rz_x, cct_y, "met1", "met3")
    opamp_wire(cell, "met3", [(rz_x, cct_y), (cct_x, cct_y), (cct_x, cct_low)])
    stack(cell, cct_x, cct_low, "met3", "met4")
    opamp_wire(cell, "met4", [(cct_x, cct_low), (cct_x, plate_y), (CC_AT[0] + 1.5, plate_y)])

    # OUT: CS bottom strap east into the Cc bottom plate, XM7 drains down into it
    cs_out_y = cs["ys"][0]
    strap(cell, cs["xs"][-1], cc["bottom"][0] + 0.5, cs_out_y)
    out_bus = mirrors["ports"]["OUT"]
    out_x = min(out_bus[2], cc["bottom"][2] - 0.5) - 0.3
    out_y = (out_bus[1] + out_bus[3]) / 2
    assert out_bus[0] + 0.3 < out_x and cc["bottom"][0] + 0.5 < out_x
    via(cell, "via2", out_x, out_y)
    opamp_wire(cell, "met3", [(out_x, out_y), (out_x, cc["bottom"][3] - 0.5)])

    # TAIL: lower tail bus of the pair over the CS stage to the tail bus of the mirrors
    tail_bus = mirrors["ports"]["TAIL"]
    tail_from = (pair_right - 2.0, channel[0])
    tail_to = (mirrors["left"] + 1.0, (tail_bus[1] + tail_bus[3]) / 2)
    stack(cell, *tail_from, "met2", "met4")
    stack(cell, *tail_to, "met2", "met4")
    opamp_wire(cell, "met4", [tail_from, (tail_to[0], tail_from[1]), tail_to])

    # EN and ENB: up from the enable switches, east over the mirrors on met4 and down to their
    # buses. EN runs above ENB and drops further east, so the two never cross.
    en_bus, enb_bus = mirrors["ports"]["EN"], mirrors["ports"]["ENB"]
    ey = ENABLE_AT[1]
    top = pair["well"][3]
    routes = [((enable["left_spine"], (ey + enable["gate_ys"][0] + 0.145) / 2), en_bus, "met2",
               top - 1.2, en_bus[2] - 2.0),
              (((enable["xs"][1] + enable["xs"][2]) / 2, enable["ys"][0]), enb_bus, "met3",
               top - 2.2, enb_bus[2] - 3.0)]
    for (x_end, y_end), bus_box, lower, y_run, x_drop in routes:
        assert bus_box[0] + 0.2 < x_drop < bus_box[2] - 0.2
        y_bus = (bus_box[1] + bus_box[3]) / 2
        stack(cell, x_end, y_end, lower, "met4")
        stack(cell, x_drop, y_bus, "met2", "met4")
        opamp_wire(cell, "met4", [(x_end, y_end), (x_end, y_run), (x_drop, y_run), (x_drop, y_bus)])

    # VDDA: top tap rails of the two wells
    rail = pair["top_rail"]
    rect(cell, "met2", rail[2] - 0.2, rail[1], mirrors["top_rail"][0] + 0.2, rail[3])

    # VSSA: guard rings joined on met1
    load_box, cs_box, enable_box = load["outline"], cs["outline"], enable["outline"]
    rect(cell, "met1", load_box[2] - 0.2, load_box[1], cs_box[0] + 0.2, load_box[1] + GUARD)
    rect(cell, "met1", enable_box[0], cs_box[3] - 0.2, enable_box[0] + GUARD, enable_box[1] + 0.2)

    # Ports and probed inner nets
    ports = {
        "VDDA":  ("met2",) + rail,
        "VSSA":  ("met1", load_box[0], load_box[1], load_box[0] + GUARD, load_box[3]),
        "INP":   ("met3",) + pair["ports"]["INP"],
        "INN":   ("met3",) + pair["ports"]["INN"],
        "TAIL":  ("met3",) + pair["ports"]["TAIL"],
        "LD2":   ("met3", load["exits"]["LD2"][0], load["exits"]["LD2"][2] - 0.2,
                  load["exits"]["LD2"][1], load["exits"]["LD2"][2] + 0.2),
        "LD1":   ("met3", cs_spine, LD1_Y - 0.2, rz_x, LD1_Y + 0.2),
        "OUT":   ("met3", cs["xs"][-1], cs_out_y - 0.2, cc["bottom"][0], cs_out_y + 0.2),
        "IBIAS": ("met3",) + mirrors["ports"]["IBIAS"],
        "EN":    ("met2",) + en_bus,
        "CCT":   ("met3", rz_x, cct_y - 0.25, cct_x, cct_y + 0.25),
    }
    ports = {net: (box[0],) + opamp_box(box[1:]) for net, box in ports.items()}
    for net, (metal, x1, y1, x2, y2) in ports.items():
        label(cell, metal, net, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    return cell, ports


def main(folder="build/gds"):
    os.makedirs(folder, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = opamp_cell(layout)
    layout.write(os.path.join(folder, "ossad_opamp.gds"))
    box = cell.dbbox()
    print(f"ossad_opamp: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")

    layout = db.Layout()
    layout.dbu = 0.001
    grid = dac_placement()
    cell, width, height, ports = trimdac(layout, grid)
    layout.write(os.path.join(folder, "ossad_trimdac.gds"))
    print(f"ossad_trimdac: {width:.3f} x {height:.3f} um, {width * height:.1f} um2")
    print(dac_map(grid))


if __name__ == "__main__":
    main(*sys.argv[1:])
