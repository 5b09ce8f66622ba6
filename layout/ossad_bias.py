# ==============================================================================
# ossad_bias.py : beta-multiplier reference with start-up and sinks
# ==============================================================================
import sys

import klayout.db as db

from drawing import label, rect, write_cell
from enclosed import (COLUMN_GAP, GATE_DROP, GUARD, MARGIN, ROW_GAP, SIDE, enclosed_nmos,
                      guard_ring, ring_size, snap)
from pmos import (STRAP, STRAP_GAP, TAP, bus, mim_cap, pmos_row, poly_resistor, riser, strip_nets,
                  stack, tap_ring, via)

# ------------------------------------------------------------------------------
# Device plan
# ------------------------------------------------------------------------------
# Every L 2 ring of the reference sits in one array, so the core, start-up copy
# and sink ratios are ring counts. XMN1 is centred among the four XMN2 rings,
# and each sink pair is mirrored about the centre column. The three start-up
# copies take the centre and both ends of the top row, where the ends stand in
# for dummies.
CORE_GRID = (("D", "D", "O1", "N3", "O1", "D", "D"),       # rows bottom up
             ("D", "N2", "N2", "N1", "N2", "N2", "D"),
             ("S2", "O3", "O2", "S2", "O2", "O3", "S2"))
ROLES = {
    # role: drain, gate, source
    "D":  ("VSSA", "VSSA", "VSSA"),
    "O1": ("IOPA", "NO", "RO1"),
    "N3": ("NO", "NO", "RN3"),
    "N2": ("PB", "NA", "RSN"),
    "N1": ("NA", "NA", "VSSA"),
    "O3": ("ILAT", "NA", "VSSA"),
    "O2": ("IDAC", "NA", "VSSA"),
    "S2": ("SU", "NA", "VSSA"),
}
CORE_INNER  = 0.28
CORE_LENGTH = 2.0

# start-up and enable rings, left to right: (name, inner, length, drain, gate)
SMALL_RINGS = (("XMS3", 0.28, 1.0, "PB", "SU"),
               ("XMS4", 0.28, 0.15, "SU", "ENB"),
               ("XMNEO", 0.28, 0.15, "NO", "ENB"),
               ("XMNEN", 0.28, 0.15, "NA", "ENB"),
               ("XMIN", 0.28, 0.15, "ENB", "EN"))

# drain and source tracks on met3 over each array row, offsets from the row centre
TRACKS = ({"IOPA": 1.2, "NO": 0.4, "RO1": -0.4, "RN3": -1.2},
          {"PB": 1.2, "NA": 0.4, "RSN": -0.4},
          {"ILAT": 1.2, "IDAC": 0.4, "SU": -0.4})
TRACK_WIDTH = 0.4

# PMOS mirror: two-finger units of 2.5 / 1, A B C C B A between dummies
PMOS_UNITS  = ("NA", "PB", "NO", "NO", "PB", "NA")
PMOS_FINGER = 2.5
PMOS_LENGTH = 1.0

# Rd strips of 13 um, four in series a resistor. RS stays one strip: drawn as
# two, its extra head (about 300 ohm on 10.5 kohm) left the sinks 3.6% low.
RD_WIDTH   = 0.69
RD_SEGMENT = 13.0
RD_GAP     = 0.50
RS_WIDTH   = 1.0
RS_LENGTH  = 32.0
RS_GAP     = 0.60
CF_SIDE    = 24.0

# channel tracks above the array, bottom up
CHANNEL = ("EN", "ENB", "SU", "NO", "PB", "NA")
CHANNEL_PITCH = 0.8

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
ARRAY_AT    = (0.0, 0.0)      # guard ring, lower-left
RISER_GAP   = 0.6             # array guard ring to the first riser
RISER_PITCH = 0.8
CAPM_KEEP   = 1.2             # other met3 to the CF bottom plate (capm.2b)


# ==============================================================================
# Wiring helpers
# ==============================================================================
def track_via(cell, x, y):
    """Via2 onto a met3 track, its met3 pad no wider than the track so that neighbouring
    vias on one track leave no notch."""
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vline(cell, metal, x, y1, y2, width=0.32):
    rect(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hline(cell, metal, y, x1, x2, width=TRACK_WIDTH):
    rect(cell, metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


# ==============================================================================
# Enclosed rings in a guard ring
# ==============================================================================
def ring_field(cell, x, y, rows, sources):
    """Rings in rows (bottom up) of (inner, length, dummy), bottoms aligned in a row, inside
    a guard ring with its outer lower-left corner at (x, y). sources[row][column] is each
    ring's source net; neighbours on the same net, and VSSA rings at the row ends, are
    joined on met1. Returns the centres, sizes, guard ring and spine positions."""
    sizes = [[ring_size(inner, length) for inner, length, _ in row] for row in rows]
    widths = [sum(row) + COLUMN_GAP * (len(row) - 1) for row in sizes]
    heights = [max(row) for row in sizes]
    left = x + GUARD + SIDE
    bottom = y + GUARD + MARGIN
    right = left + max(widths)
    top = bottom + sum(heights) + ROW_GAP * (len(rows) - 1)
    guard = guard_ring(cell, x, y, right + SIDE + GUARD, top + MARGIN + GUARD, GUARD)

    centres = {}
    row_bottom = bottom
    for r, row in enumerate(rows):
        cx = left
        for c, (inner, length, dummy) in enumerate(row):
            size = sizes[r][c]
            centre = (cx + size / 2, row_bottom + size / 2)
            enclosed_nmos(cell, *centre, inner, length, False, dummy)
            centres[r, c] = centre
            cx += size + COLUMN_GAP
        row_bottom += heights[r] + ROW_GAP
    rect(cell, "nsdm", left - 0.135, bottom - 0.135, right + 0.135, top + 0.135)

    # source bands
    for r, row in enumerate(rows):
        count = len(row)
        for c in range(count):
            (cx, cy), size = centres[r, c], sizes[r][c]
            low, high = cy - size / 2 + 0.035, cy + size / 2 - 0.035
            if c + 1 < count and sources[r][c] == sources[r][c + 1]:
                (nx, ny), nsize = centres[r, c + 1], sizes[r][c + 1]
                y1, y2 = max(low, ny - nsize / 2 + 0.035), min(high, ny + nsize / 2 - 0.035)
                rect(cell, "met1", cx + size / 2 - 0.035, y1, nx - nsize / 2 + 0.035, y2)
            if c == 0 and sources[r][c] == "VSSA":
                rect(cell, "met1", guard["inner"][0], low, cx - size / 2 + 0.035, high)
            if c == count - 1 and sources[r][c] == "VSSA":
                rect(cell, "met1", cx + size / 2 - 0.035, low, guard["inner"][2], high)

    return {"centres": centres, "sizes": sizes, "guard": guard,
            "left_spine": left - SIDE / 2, "right_spine": right + SIDE / 2}


def gate_y(field, r, c):
    return field["centres"][r, c][1] - field["sizes"][r][c] / 2 - GATE_DROP


# ==============================================================================
# Core array
# ==============================================================================
def core_array(cell, x, y):
    """The L 2 rings of CORE_GRID. Returns the field with "track_y", the height of every
    met3 track. IOPA, IDAC and ILAT leave at the left edge, NA on the left spine, and the
    rest at the right edge."""
    rows = [[(CORE_INNER, CORE_LENGTH, role == "D") for role in row] for row in CORE_GRID]
    sources = [[ROLES[role][2] for role in row] for row in CORE_GRID]
    field = ring_field(cell, x, y, rows, sources)
    centres = field["centres"]
    x1, y1, x2, y2 = field["guard"]["outer"]
    left, right = field["left_spine"], field["right_spine"]
    half = ring_size(CORE_INNER, CORE_LENGTH) / 2
    frame = half - 0.15                              # source frame centre line from a ring centre

    # gate rails, NA to the left spine, NO to the right one
    for r, row in enumerate(CORE_GRID):
        active = [c for c, role in enumerate(row) if role != "D"]
        gy = gate_y(field, r, active[0])
        gate = ROLES[row[active[0]]][1]
        assert all(ROLES[row[c]][1] == gate for c in active)
        spine = left if gate == "NA" else right
        x_from = min(spine, centres[r, active[0]][0])
        x_to = max(spine, centres[r, active[-1]][0])
        rect(cell, "met1", x_from - 0.16, gy - 0.145, x_to + 0.16, gy + 0.145)
        via(cell, "via", spine, gy)

    # drain vias
    track_y = {}
    for r, row in enumerate(CORE_GRID):
        cy = centres[r, 0][1]
        for net, offset in TRACKS[r].items():
            track_y[net] = cy + offset
            for c, role in enumerate(row):
                if ROLES[role][0] == net:
                    via(cell, "via2", centres[r, c][0], track_y[net])
    field["track_y"] = track_y

    # source vias: RSN on the two XMN2 bands, RO1 and RN3 on their frames
    rsn = [(centres[1, c][0] + centres[1, c + 1][0]) / 2 for c in (1, 4)]
    ro1 = [centres[0, 2][0] - frame, centres[0, 4][0] + frame]
    rn3 = [centres[0, 3][0] - frame]
    for net, xs in (("RSN", rsn), ("RO1", ro1), ("RN3", rn3)):
        for sx in xs:
            stack(cell, sx, track_y[net], "met1", "met3")

    # XMN1 source to VSSA: down its left frame side, up to the centre XMS2 frame in row 2
    n1x = centres[1, 3][0] - frame
    lower, upper = centres[1, 3][1] + 1.8, centres[2, 3][1] - 1.8
    via(cell, "via", n1x, lower)
    via(cell, "via", n1x, upper)
    vline(cell, "met2", n1x, lower, upper)

    # tracks
    for r, row in enumerate(CORE_GRID):
        for net in TRACKS[r]:
            xs = [centres[r, c][0] for c, role in enumerate(row) if ROLES[role][0] == net]
            xs += {"RSN": rsn, "RO1": ro1, "RN3": rn3}.get(net, [])
            if net in ("IOPA", "IDAC", "ILAT"):
                span = (x1 - 0.2, max(xs) + 0.2)
            elif net == "NA":
                span = (left - 0.25, max(xs) + 0.2)
            else:
                span = (min(xs) - 0.25, x2 + 0.2)
            hline(cell, "met3", track_y[net], *span)

    # NA spine from the row 1 rail out through the top of the guard ring
    via(cell, "via2", left, track_y["NA"])
    vline(cell, "met2", left, gate_y(field, 1, 3), y2)

    # NO spine from the row 0 rail up to the NO track
    via(cell, "via2", right, track_y["NO"])
    vline(cell, "met2", right, gate_y(field, 0, 3), track_y["NO"] + 0.185)
    return field


# ==============================================================================
# Start-up and enable rings
# ==============================================================================
def small_array(cell, x, y):
    """SMALL_RINGS in one row. Drains and gates leave upward on met2 up to the top of the
    guard ring. Returns the field with "lines", (net, x) of each line."""
    rows = [[(inner, length, False) for _, inner, length, _, _ in SMALL_RINGS]]
    field = ring_field(cell, x, y, rows, [["VSSA"] * len(SMALL_RINGS)])
    centres = field["centres"]
    top = field["guard"]["outer"][3]
    count = len(SMALL_RINGS)
    lines = []

    # gate line of each ring in the gap on its right, one line for the ENB gates
    gaps = []
    for c in range(count):
        (cx, _), size = centres[0, c], field["sizes"][0][c]
        if c + 1 < count:
            (nx, _), nsize = centres[0, c + 1], field["sizes"][0][c + 1]
            gaps.append((cx + size / 2 + nx - nsize / 2) / 2)
        else:
            gaps.append(field["right_spine"])
    enb = [c for c, ring in enumerate(SMALL_RINGS) if ring[4] == "ENB"]
    for c, ring in enumerate(SMALL_RINGS):
        gate = ring[4]
        if gate == "ENB" and c != enb[-1]:
            continue
        gy = gate_y(field, 0, c)
        x_from = centres[0, enb[0] if gate == "ENB" else c][0]
        rect(cell, "met1", x_from - 0.16, gy - 0.145, gaps[c] + 0.16, gy + 0.145)
        via(cell, "via", gaps[c], gy)
        vline(cell, "met2", gaps[c], gy - 0.16, top)
        lines.append((gate, gaps[c]))

    # drains straight up
    for c, ring in enumerate(SMALL_RINGS):
        cx, cy = centres[0, c]
        vline(cell, "met2", cx, cy, top, 0.35)
        lines.append((ring[3], cx))
    field["lines"] = lines
    return field


# ==============================================================================
# PMOS well
# ==============================================================================
def pmos_block(cell, x, y):
    """XMP1-3 (A B C C B A) between dummies, then XMS1, XMIP and XMPEN, in one n-well
    whose lower-left corner is (x, y). Gates strap below the rows and drains rise to met2
    buses. Returns the well, its bottom rail and "drops", (net, x, y) of each met2 point
    that goes down to the channel on met4."""
    inner_left = x + 0.18 + TAP
    inner_bottom = y + 0.18 + TAP
    gate_bus = inner_bottom + 0.5
    row_y = snap(gate_bus + 0.7 + STRAP / 2 + STRAP_GAP)
    left = snap(inner_left + 1.0)

    letters = "d" + "G" * 2 * len(PMOS_UNITS) + "d"
    main = pmos_row(cell, left, row_y, letters, PMOS_FINGER, PMOS_LENGTH, False, 0.5, "bottom")
    top = main["diff"][3]
    buses = {net: snap(top + 0.6 + 0.9 * k) for k, net in enumerate(("NA", "PB", "NO"))}

    # switches, bottoms level with the mirror row
    switch_x = snap(main["diff"][2] + 1.5)
    switches = []
    for width, length, drain, gate in ((0.42, 4.0, "SU", "ENB"),       # XMS1
                                       (0.84, 0.15, "ENB", "EN"),      # XMIP
                                       (1.0, 0.15, "PB", "EN")):       # XMPEN
        row = pmos_row(cell, switch_x, row_y, "E", width, length, False, 0.5, "bottom")
        switches.append((row, drain, gate))
        switch_x = snap(row["diff"][2] + 1.0)
    right = switches[-1][0]["diff"][2]
    inner_top = buses["NO"] + 0.2 + 0.6
    inner_right = right + 1.8

    # mirror strips: sources up to the top rail, drains onto their buses
    for cx, net in zip(main["strips"], strip_nets("VDDA", PMOS_UNITS)):
        if net == "VDDA":
            rect(cell, "met1", cx - 0.145, top, cx + 0.145, inner_top)
        else:
            riser(cell, cx, top, buses[net])
    for net, y_bus in buses.items():
        bus(cell, "met2", main["strips"][1] - 0.3, main["strips"][-2] + 0.3, y_bus)
    for letter, pads, pad_y in main["gates"]:
        if letter == "G":
            for cx in pads:
                riser(cell, cx, pad_y, gate_bus)
    bus(cell, "met2", main["strips"][1] - 0.3, main["strips"][-2] + 0.3, gate_bus)

    drops = [("NA", main["strips"][1] + 0.2, buses["NA"]),
             ("NO", main["strips"][-2] - 0.5, buses["NO"]),
             ("PB", (main["strips"][0] + main["strips"][-1]) / 2, buses["PB"]),
             ("PB", main["strips"][1] + 1.0, gate_bus)]

    # switches, the left strip the source
    gate_spans = {}
    for row, drain, gate in switches:
        source_x, drain_x = row["strips"]
        rect(cell, "met1", source_x - 0.145, row["diff"][3], source_x + 0.145, inner_top)
        riser(cell, drain_x, row["diff"][3], buses["NA"])
        drops.append((drain, drain_x, buses["NA"]))
        for letter, pads, pad_y in row["gates"]:
            for cx in pads:
                riser(cell, cx, pad_y, gate_bus)
                gate_spans.setdefault(gate, []).append(cx)
    # The EN bus runs on past XMPEN so that its drop clears the drain drops.
    enb = gate_spans["ENB"][0]
    bus(cell, "met2", enb - 0.2, enb + 0.2, gate_bus)
    drops.append(("ENB", enb, gate_bus))
    en_drop = right + 1.0
    bus(cell, "met2", min(gate_spans["EN"]) - 0.2, en_drop + 0.25, gate_bus)
    drops.append(("EN", en_drop, gate_bus))

    well = tap_ring(cell, inner_left, inner_bottom, inner_right, inner_top)
    return {"well": well, "drops": drops,
            "rail": (inner_left - TAP, inner_bottom - TAP, inner_right + TAP, inner_bottom)}


# ==============================================================================
# Resistor field
# ==============================================================================
def resistor_field(cell, x, y):
    """Rd strips D A A A A O O O O B B B B D (A, B the two halves of XRD3, O XRDO), poly
    lower-left of the first at (x, y). Returns the strips and the field box."""
    plan = ([("D", RD_WIDTH, RD_SEGMENT)] + [("A", RD_WIDTH, RD_SEGMENT)] * 4
            + [("O", RD_WIDTH, RD_SEGMENT)] * 4 + [("B", RD_WIDTH, RD_SEGMENT)] * 4
            + [("D", RD_WIDTH, RD_SEGMENT)])
    strips = []
    cx = x
    for role, width, length in plan:
        strips.append((role, poly_resistor(cell, cx, y, width, length)))
        cx += width + RD_GAP
    x2 = cx - RD_GAP
    y2 = max(strip["r1"][3] for _, strip in strips)

    # implants and the resistor marker as one block each, so no gap between strips
    rect(cell, "rpm", x - 0.29, y - 0.2, x2 + 0.29, y2 + 0.2)
    rect(cell, "npc", x - 0.095, y - 0.095, x2 + 0.095, y2 + 0.095)
    rect(cell, "psdm", x - 0.11, y - 0.11, x2 + 0.11, y2 + 0.11)
    return {"strips": strips, "box": (x, y, x2, y2)}


def horizontal_resistor(cell, x, y, w, l):
    """poly_resistor laid left to right, poly lower-left at (x, y); r0 is the left head."""
    layout = cell.layout()
    strip = layout.create_cell("strip")
    boxes = poly_resistor(strip, 0, 0, w, l)
    turn = db.DCplxTrans(1, 270, False, x, y + w)
    cell.insert(db.DCellInstArray(strip.cell_index(), turn))
    cell.flatten(1, True)

    def moved(box):
        box = turn * db.DBox(*box)
        return (box.left, box.bottom, box.right, box.top)

    return {key: moved(value) for key, value in boxes.items()}


def rs_row(cell, x, y):
    """RS between two dummies of its size, bottom up, lower-left of the lowest poly at (x, y)."""
    rows = []
    for k in range(3):
        rows.append(horizontal_resistor(cell, x, y + k * (RS_WIDTH + RS_GAP), RS_WIDTH, RS_LENGTH))
    x2 = rows[0]["r1"][2]
    y2 = rows[-1]["r1"][3]
    rect(cell, "rpm", x - 0.2, y - 0.2, x2 + 0.2, y2 + 0.2)
    rect(cell, "npc", x - 0.095, y - 0.095, x2 + 0.095, y2 + 0.095)
    rect(cell, "psdm", x - 0.11, y - 0.11, x2 + 0.11, y2 + 0.11)
    return {"dummies": (rows[0], rows[2]), "rs": rows[1], "box": (x, y, x2, y2)}


def head_centre(head):
    return (head[0] + head[2]) / 2


def wire_resistors(cell, core, field):
    """Series joints, shorted dummies, the VSSA bar and the entries of RN3 and RO1, whose
    tracks drop to met2 clear of the CF bottom plate."""
    strips = field["strips"]
    roles = [role for role, _ in strips]
    heads = [strip for _, strip in strips]
    x1, y1, x2, y2 = field["box"]
    bar = (x1 - 0.3, y1 - 0.9, x2 + 0.3, y1 - 0.45)
    rect(cell, "met1", *bar)
    field["bar"] = bar

    # serpentine joints within each resistor, starting at the bottom head
    groups = {}
    for index, role in enumerate(roles):
        if role != "D":
            groups.setdefault(role, []).append(index)
    for role, members in groups.items():
        for k, (a, b) in enumerate(zip(members, members[1:])):
            side = "r1" if k % 2 == 0 else "r0"
            first, second = heads[a][side], heads[b][side]
            rect(cell, "met1", first[0], first[1], second[2], first[3])

    # VSSA ends and shorted dummies
    vssa = [groups["O"][-1], groups["B"][-1]]
    for index, role in enumerate(roles):
        r0, r1 = heads[index]["r0"], heads[index]["r1"]
        if role == "D":
            rect(cell, "met1", r0[0], bar[1], r0[2], r1[3])
        elif index in vssa:
            rect(cell, "met1", r0[0], bar[1], r0[2], r0[3])
    field["vssa_tab"] = head_centre(heads[-1]["r0"])

    # RN3M: last A head to first B head on met2, low on the heads
    a, b = heads[groups["A"][-1]]["r0"], heads[groups["B"][0]]["r0"]
    jy = a[1] + 0.45
    via(cell, "via", head_centre(a), jy)
    via(cell, "via", head_centre(b), jy)
    hline(cell, "met2", jy, head_centre(a) - 0.16, head_centre(b) + 0.16, 0.32)

    # entries on met2 from the track ends down to the bottom heads
    turn = x1 - 0.2 - CAPM_KEEP - 0.3
    for net, index in (("RN3", groups["A"][0]), ("RO1", groups["O"][0])):
        ty = core["track_y"][net]
        hline(cell, "met3", ty, core["guard"]["outer"][2], turn + 0.25)
        via(cell, "via2", turn, ty)
        head = heads[index]["r0"]
        hx = head_centre(head)
        hy = min(ty, head[3] - 0.3)
        hline(cell, "met2", ty, turn - 0.185, hx + 0.16, 0.32)
        vline(cell, "met2", hx, hy - 0.145, ty + 0.16)
        via(cell, "via", hx, hy)


# ==============================================================================
# Cell
# ==============================================================================
def bias_cell(layout):
    cell = layout.create_cell("ossad_bias")

    # Groups
    core = core_array(cell, *ARRAY_AT)
    gx1, gy1, gx2, gy2 = core["guard"]["outer"]
    risers = {net: gx2 + RISER_GAP + k * RISER_PITCH
              for k, net in enumerate(("PB", "SU", "NO", "RSN"))}
    small_x = risers["RSN"] + RISER_GAP + 0.2
    small_height = (GUARD + MARGIN) * 2 + ring_size(0.28, 1.0)
    small = small_array(cell, small_x, gy2 - small_height)
    assert abs(small["guard"]["outer"][3] - gy2) < 1e-6
    sx1, sy1, sx2, sy2 = small["guard"]["outer"]
    channel = {net: snap(gy2 + 0.8 + k * CHANNEL_PITCH) for k, net in enumerate(CHANNEL)}
    pmos = pmos_block(cell, gx1, channel[CHANNEL[-1]] + 0.8)
    channel_x1 = core["left_spine"] - 0.3
    channel_x2 = max(x for _, x in small["lines"]) + 0.5
    field_x = channel_x2 + CAPM_KEEP + 0.45
    field = resistor_field(cell, field_x, gy1 + 1.2)

    assert max(core["track_y"][net] for net in ("RSN", "RO1", "RN3")) + 0.2 < sy1 - 0.3

    # VSSA: guard rings joined along the top
    rect(cell, "met1", gx2 - 0.2, gy2 - GUARD, sx1 + 0.2, gy2)

    # Channel tracks from the left spine to the small array's last line
    for net, cy in channel.items():
        hline(cell, "met3", cy, channel_x1, channel_x2)

    # Risers from the array's right-hand tracks
    for net, rx in risers.items():
        if net == "RSN":
            continue
        ty = core["track_y"][net]
        hline(cell, "met3", ty, gx2, rx + 0.25)
        via(cell, "via2", rx, ty)
        vline(cell, "met2", rx, ty - 0.185, channel[net] + 0.185)
        via(cell, "via2", rx, channel[net])
    via(cell, "via2", core["left_spine"], channel["NA"])
    vline(cell, "met2", core["left_spine"], gy2, channel["NA"] + 0.185)

    # Small array lines into the channel
    for net, lx in small["lines"]:
        vline(cell, "met2", lx, sy2, channel[net] + 0.185, 0.35)
        track_via(cell, lx, channel[net])

    # PMOS drops on met4
    for net, dx, dy in pmos["drops"]:
        stack(cell, dx, dy, "met2", "met4")
        vline(cell, "met4", dx, channel[net] - 0.25, dy + 0.25, 0.5)
        stack(cell, dx, channel[net], "met3", "met4")

    # Resistors
    wire_resistors(cell, core, field)

    # CF over the resistors, top plate NO from the channel on met4
    cf = mim_cap(cell, field_x, field["box"][1], CF_SIDE, CF_SIDE)
    assert cf["bottom"][0] - channel_x2 >= CAPM_KEEP
    cy = channel["NO"]
    stack(cell, channel_x2 - 0.25, cy, "met3", "met4")
    hline(cell, "met4", cy, channel_x2 - 0.5, cf["top"][0] + 1.0, 0.5)

    # CF bottom plate onto the VSSA bar through a tab below the capm
    tab_x = field["vssa_tab"]
    rect(cell, "met3", tab_x - 0.25, field["bar"][1], tab_x + 0.25, cf["bottom"][1] + 0.3)
    stack(cell, tab_x, (field["bar"][1] + field["bar"][3]) / 2, "met1", "met3")

    # RS above CF, RSN up its own riser into the left head, the right head down to the bar
    rs = rs_row(cell, risers["RSN"] - 1.0, cf["bottom"][3] + 0.8)
    left, right = rs["rs"]["r0"], rs["rs"]["r1"]
    ty = core["track_y"]["RSN"]
    rx = risers["RSN"]
    hy = (left[1] + left[3]) / 2
    hline(cell, "met3", ty, gx2, rx + 0.25)
    via(cell, "via2", rx, ty)
    vline(cell, "met2", rx, ty - 0.185, hy + 0.16)
    via(cell, "via", rx, hy)
    drop = cf["bottom"][2] + 0.6
    rect(cell, "met1", right[0], right[1], drop + 0.2, right[3])
    rect(cell, "met1", drop - 0.2, field["bar"][1], drop + 0.2, rs["box"][3])
    rect(cell, "met1", field["bar"][2] - 0.2, field["bar"][1], drop + 0.2, field["bar"][3])
    for dummy in rs["dummies"]:
        rect(cell, "met1", dummy["r0"][0], dummy["r0"][1], drop + 0.2, dummy["r0"][3])

    # VSSA bar to the array's guard ring
    rect(cell, "met1", gx2 - GUARD, field["bar"][1], field["bar"][0] + 0.2, field["bar"][3])

    # Ports and probed inner nets
    for net in ("IOPA", "IDAC", "ILAT"):
        label(cell, "met3", net, gx1 + 0.2, core["track_y"][net])
    for net in ("EN", "NA", "PB", "NO", "SU"):
        label(cell, "met3", net, channel_x1 + 0.3, channel[net])
    label(cell, "met1", "VSSA", gx1 + GUARD / 2, (gy1 + gy2) / 2)
    rail = pmos["rail"]
    label(cell, "met2", "VDDA", rail[0] + 1.0, (rail[1] + rail[3]) / 2)

    return cell


def main(path="build/gds/ossad_bias.gds"):
    write_cell(bias_cell, "ossad_bias", path)

if __name__ == "__main__":
    main(*sys.argv[1:])
