# ==============================================================================
# trimdac.py : trim DAC cell, unit array and steering switches
# ==============================================================================
import klayout.db as db
from drawing import um, rect, region, label

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
UNIT_L      = 6.0
UNIT_END    = 0.285                            # diffusion past the gate
UNIT_PITCH  = 2 * UNIT_END + UNIT_L + 0.27     # 6.84
ROW_PITCH   = 0.69
CONTACT_GAP = 0.795                            # diffusion gap at a gate contact row
TAP_GAP     = 0.82                             # extra room for the centre n+ tap column
TRACK_X     = 1.5
TRACK_PITCH = 0.4
FINGER      = 0.43                             # contacted pitch of a 0.15 um gate
NETS        = ["U5", "U4", "U3", "U2", "U1", "U0", "UH", "IBIAS", "UP"]


def track_x(net):
    """Drain track offset in a column; one pitch is left empty below the IBIAS track."""
    k = NETS.index(net)
    return TRACK_X + TRACK_PITCH * (k + (k >= NETS.index("IBIAS")))


def snap(value):
    return um(value) / 1000


def cut(cell, name, x, y):
    return rect(cell, name, x, y, x + 0.17, y + 0.17)


def via_stack(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def gate_contacts(cell, x1, x2, y):
    count = int((x2 - x1 + 0.17) / 0.34 + 1e-6)
    start = snap((x1 + x2 - count * 0.34 + 0.17) / 2)
    last = start + 0.34 * (count - 1) + 0.17
    for i in range(count):
        cut(cell, "licon", start + 0.34 * i, y)
    rect(cell, "npc", start - 0.1, y - 0.1, last + 0.1, y + 0.27)
    return rect(cell, "li", start - 0.08, y, last + 0.08, y + 0.17)


# ------------------------------------------------------------------------------
# Unit source and array row
# ------------------------------------------------------------------------------
def dac_unit(cell, x, y, strap, track=None):
    """0.42/6 um PMOS without its gate; track is the x of the drain's met2 line, None for a dummy
    whose drain is strapped in li to the source strip at x = strap."""
    rect(cell, "diff", x, y, x + 2 * UNIT_END + UNIT_L, y + 0.42)
    cut(cell, "licon", x + 0.06, y + 0.125)
    cut(cell, "mcon", x + 0.06, y + 0.125)
    drain = x + UNIT_END + UNIT_L + 0.055
    cut(cell, "licon", drain, y + 0.125)

    if track is None:
        rect(cell, "li", drain, y + 0.045, strap + 0.23, y + 0.375)
        return
    rect(cell, "li", drain, y + 0.045, drain + 0.17, y + 0.375)
    cut(cell, "mcon", drain, y + 0.125)
    rect(cell, "met1", track - 0.16, y + 0.08, drain + 0.23, y + 0.34)
    rect(cell, "via", track - 0.075, y + 0.135, track + 0.075, y + 0.285)


def array_row(cell, lefts, y, nets):
    """One row of units at the column edges lefts (one more than nets, for the last source strip)."""
    for column, net in enumerate(nets):
        left = lefts[column]
        track = None if net is None else left + track_x(net) + 0.13
        dac_unit(cell, left, y, lefts[column + 1], track)
    cut(cell, "mcon", lefts[-1] + 0.06, y + 0.125)


# ------------------------------------------------------------------------------
# Common-centroid placement
# ------------------------------------------------------------------------------
def dac_placement(columns=4):
    """Net of every active place, grid[row][column], row 0 at the bottom."""
    # Quads mirrored about both axes, dealt out from the centre by weight,
    # with the odd bits and the half cell on the middle row.
    quads = {"IBIAS": 15, "U5": 8, "U4": 4, "U3": 2, "UP": 2, "U2": 1}
    total = sum(quads.values())
    middle = total // (columns // 2)
    rows = 2 * middle + 1
    grid = [[None] * columns for _ in range(rows)]
    grid[middle] = ["U1", "U0", "UH", "U1"]

    sites = sorted(((c, r) for r in range(middle) for c in range(columns // 2)),
                   key=lambda s: ((columns / 2 - 0.5 - s[0]) * UNIT_PITCH) ** 2
                   + ((middle - s[1]) * ROW_PITCH) ** 2)
    credit = dict.fromkeys(quads, 0)
    for c, r in sites:
        for net in quads:
            credit[net] += quads[net]
        net = max(credit, key=credit.get)
        credit[net] -= total
        for cc, rr in ((c, r), (columns - 1 - c, r), (c, rows - 1 - r), (columns - 1 - c, rows - 1 - r)):
            grid[rr][cc] = net
    return grid


# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
def dac_array(cell, x, y, grid):
    """Array with its dummy ring, gate contacts, VDDA bars, drain tracks and bit buses.

    Returns bus_top and bus_bottom (net to bus centre y), bus_x (x1, x2 of the buses),
    tracks (x1, x2 of every met2 track), pedestal (x1, x2 of the UP tracks) and bars
    (the two VDDA met1 bars as boxes).
    """
    rows, columns = len(grid), len(grid[0])
    lefts = [x + c * UNIT_PITCH + (TAP_GAP if c > columns // 2 else 0) for c in range(columns + 3)]
    width = lefts[-1] - x
    ys = [0.0] + [0.42 + CONTACT_GAP + ROW_PITCH * r for r in range(rows)]
    ys.append(ys[-1] + 0.42 + CONTACT_GAP)
    top = ys[-1] + 0.42

    # units
    for r, row_y in enumerate(ys):
        nets = [None] * (columns + 2)
        if 0 < r <= rows:
            nets[1:-1] = grid[r - 1]
        array_row(cell, lefts, y + row_y, nets)
    diff = db.Region(cell.begin_shapes_rec(cell.layout().layer(65, 20)))
    region(cell, "psdm", diff.sized(um(0.125)).sized(um(0.2)).sized(um(-0.2)))

    # gates, split where the IBIAS gate meets the dummies
    for column in range(columns + 2):
        left = lefts[column]
        gate1, gate2 = left + UNIT_END, left + UNIT_END + UNIT_L
        if column in (0, columns + 1):
            spans = [(ys[0], top, "VDDA", "VDDA")]
        else:
            spans = [(ys[0], ys[0] + 0.42, "VDDA", None), (ys[1], ys[-2] + 0.42, "IBIAS", "IBIAS"),
                     (ys[-1], top, None, "VDDA")]
        for bottom, upper, below, above in spans:
            y1 = y + bottom - (0.455 if below else 0.13)
            y2 = y + upper + (0.455 if above else 0.13)
            rect(cell, "poly", gate1, y1, gate2, y2)
            for net, row in ((below, y1 + 0.05), (above, y2 - 0.22)):
                if net == "VDDA":
                    strap = gate_contacts(cell, gate1 + 0.08, gate2 - 0.08, row)
                    rect(cell, "li", left + 0.06, row, strap.left / 1000, row + 0.17)
                elif net == "IBIAS":
                    gate_contacts(cell, left + 0.48, gate2 - 0.08, row)
                    via_stack(cell, left + track_x("IBIAS") + 0.13, row + 0.085)

    # VDDA source strips and bars
    bars = (rect(cell, "met1", x + 0.03, y - 1.005, x + width + 0.26, y - 0.705),
            rect(cell, "met1", x + 0.03, y + top + 0.705, x + width + 0.26, y + top + 1.005))
    for left in lefts:
        rect(cell, "li", left + 0.06, y - 0.405, left + 0.23, y + top + 0.405)
        rect(cell, "met1", left + 0.03, y - 1.005, left + 0.26, y + top + 1.005)

    # n+ tap column on the centre line, so no source sits over 15 um from a tap
    tap = lefts[columns // 2 + 1] - 0.4 - 0.29
    for name in ("tap", "li"):
        rect(cell, name, tap, y - 0.405, tap + 0.29, y + top + 0.405)
    rect(cell, "nsdm", tap - 0.125, y - 0.53, tap + 0.415, y + top + 0.53)
    rect(cell, "met1", tap, y - 1.005, tap + 0.29, y + top + 1.005)
    for i in range(int((top + 0.81 - 0.4) / 0.34)):
        cut(cell, "licon", tap + 0.06, y - 0.205 + 0.34 * i)
    for i in range(int((top + 0.81 - 0.4) / 0.38)):
        cut(cell, "mcon", tap + 0.06, y - 0.205 + 0.38 * i)

    # bit buses and drain tracks
    bus_x = (x + 0.4, x + width)
    bus_top, bus_bottom = {}, {}
    for k, net in enumerate(NETS):
        offset = 1.005 + 0.53 + TRACK_PITCH * k
        bus_top[net], bus_bottom[net] = y + top + offset, y - offset
        for centre in (bus_top[net], bus_bottom[net]):
            rect(cell, "met1", bus_x[0], centre - 0.13, bus_x[1], centre + 0.13)
    tracks, pedestal = [], []
    for column in range(1, columns + 1):
        for k, net in enumerate(NETS):
            track = lefts[column] + track_x(net)
            tracks.append((track, track + 0.26))
            if net == "UP":
                pedestal.append((track, track + 0.26))
            rect(cell, "met2", track, bus_bottom[net] - 0.16, track + 0.26, bus_top[net] + 0.16)
            for centre in (bus_top[net], bus_bottom[net]):
                rect(cell, "via", track + 0.055, centre - 0.075, track + 0.205, centre + 0.075)
    return dict(bus_top=bus_top, bus_bottom=bus_bottom, bus_x=bus_x, tracks=tracks, pedestal=pedestal,
                bars=bars)


# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------
def switch_row(cell, x, y, flip, switches, buses, blocked, x_min):
    """Multi-finger switches side by side; the source bus faces the array (local -y).

    switches: (fingers, width, gate, source, drain) each. buses: net to bit bus centre y.
    Returns the met2 lines that leave outward, as (x1, x2, y, net), and the drain buses,
    as (x1, x2, y, net) with y at the bus centre.
    """
    sign = -1 if flip else 1

    def put(name, x1, y1, x2, y2):
        return rect(cell, name, x1, y + sign * y1, x2, y + sign * y2)

    exits, drains, rails = [], [], []
    for fingers, w, gate, source, drain in switches:
        length = 0.29 + FINGER * fingers

        # Slide the switch until one source contact is clear of the array's tracks.
        while True:
            spots = [x + 0.145 + FINGER * i for i in range(0, fingers + 1, 2)]
            free = [s for s in spots if s > x_min and all(s + 0.27 <= a or s - 0.27 >= b for a, b in blocked)]
            if free:
                break
            x += FINGER
        tap = free[len(free) // 2]

        # diffusion, contacts, source and drain strips
        put("diff", x, 0, x + length, w)
        rows = max(1, int((w + 0.09) / 0.34))
        low = snap((w - 0.34 * rows + 0.17) / 2)
        for i in range(fingers + 1):
            cx = x + 0.06 + FINGER * i
            for j in range(rows):
                put("licon", cx, low + 0.34 * j, cx + 0.17, low + 0.34 * j + 0.17)
            put("li", cx, low - 0.08, cx + 0.17, low + 0.34 * (rows - 1) + 0.25)
            put("mcon", cx, w / 2 - 0.085, cx + 0.17, w / 2 + 0.085)
            if i % 2 == 0:
                put("met1", cx - 0.03, -0.66, cx + 0.2, w / 2 + 0.145)
            else:
                put("met1", cx - 0.03, w / 2 - 0.145, cx + 0.2, w + 0.86)

        # gates on a contacted comb
        for j in range(fingers):
            gx = x + 0.285 + FINGER * j
            put("poly", gx, -0.13, gx + 0.15, w + 0.13)
            put("licon", gx - 0.01, w + 0.235, gx + 0.16, w + 0.405)
        first, last = x + 0.36, x + 0.36 + FINGER * (fingers - 1)
        put("poly", first - 0.165, w + 0.13, last + 0.165, w + 0.455)
        put("npc", first - 0.185, w + 0.135, last + 0.185, w + 0.505)
        put("li", x - 0.57, w + 0.235, last + 0.165, w + 0.405)
        put("mcon", x - 0.485, w + 0.235, x - 0.315, w + 0.405)
        put("met1", x - 0.56, w + 0.19, x - 0.24, w + 0.45)
        put("via", x - 0.475, w + 0.245, x - 0.325, w + 0.395)
        exits.append((x - 0.53, x - 0.27, y + sign * (w + 0.16), gate))
        put("psdm", x - 0.125, -0.125, x + length + 0.125, w + 0.125)

        # source bus and its line to the bit bus
        put("met1", x - 0.07, -0.66, x + length + 0.07, -0.40)
        put("via", tap - 0.075, -0.605, tap + 0.075, -0.455)
        rect(cell, "met2", tap - 0.13, y - sign * 0.37, tap + 0.13, buses[source] - sign * 0.16)
        rect(cell, "via", tap - 0.075, buses[source] - 0.075, tap + 0.075, buses[source] + 0.075)

        drains.append([x - 0.07, x + length + 0.07, w, drain, x + 0.145 + FINGER * (fingers // 2 | 1)])
        x += length + 0.9

    # drain buses, joined where neighbours share the net
    for i, (x1, x2, w, drain, spot) in enumerate(drains):
        if i + 1 < len(drains) and drains[i + 1][2:4] == [w, drain]:
            x2 = drains[i + 1][0]
        put("met1", x1, w + 0.6, x2, w + 0.86)
        rails.append((x1, x2, y + sign * (w + 0.73), drain))
        if drain not in [d[3] for d in drains[:i]]:
            put("via", spot - 0.075, w + 0.655, spot + 0.075, w + 0.805)
            exits.append((spot - 0.13, spot + 0.13, y + sign * (w + 0.57), drain))
    return exits, rails


# ------------------------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------------------------
def tap_ring(cell, x1, y1, x2, y2, implant):
    """Tap ring 0.29 um wide around the box, with li and met1; returns the outer box."""
    t = 0.29
    outer = db.Box(um(x1 - t), um(y1 - t), um(x2 + t), um(y2 + t))
    ring = db.Region(outer) - db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for name in ("tap", "li", "met1"):
        region(cell, name, ring)
    region(cell, implant, ring.sized(um(0.125)))

    for name, pitch in (("licon", 0.34), ("mcon", 0.38)):
        for a, b, fixed, vertical in ((x1 - t, x2 + t, y1 - t / 2, False), (x1 - t, x2 + t, y2 + t / 2, False),
                                      (y1 + 0.1, y2 - 0.1, x1 - t / 2, True), (y1 + 0.1, y2 - 0.1, x2 + t / 2, True)):
            count = int((b - a - 0.4 - 0.17) / pitch) + 1
            start = snap((a + b - (count - 1) * pitch) / 2 - 0.085)
            for i in range(count):
                u, v = start + pitch * i, fixed - 0.085
                cut(cell, name, *((v, u) if vertical else (u, v)))
    return [c / 1000 for c in (outer.left, outer.bottom, outer.right, outer.top)]


# ------------------------------------------------------------------------------
# Trim DAC cell
# ------------------------------------------------------------------------------
ROW_A = [(32, 0.42, "BN5", "U5", "LD1"), (16, 0.42, "BN4", "U4", "LD1"), (8, 0.42, "BN3", "U3", "LD1"),
         (4, 0.42, "BN2", "U2", "LD1"), (2, 0.42, "BN1", "U1", "LD1"), (1, 0.42, "BN0", "U0", "LD1"),
         (1, 0.42, "HALF", "UH", "VSSA")]
ROW_B = [(32, 0.42, "B5", "U5", "LD2"), (16, 0.42, "B4", "U4", "LD2"), (8, 0.42, "B3", "U3", "LD2"),
         (4, 0.42, "B2", "U2", "LD2"), (2, 0.42, "B1", "U1", "LD2"), (1, 0.42, "B0", "U0", "LD2"),
         (1, 0.42, "HALFN", "UH", "LD2"), (1, 1.0, "EN", "IBIAS", "VDDA")]


def trimdac(layout, grid=None):
    """Draws ossad_trimdac with the lower-left corner of its bounding box at (0, 0).

    Returns the cell, its width and height, and ports (name to (metal, x, y) of its label).
    """
    cell = layout.create_cell("ossad_trimdac")
    array = dac_array(cell, 0, 0, grid or dac_placement())
    bus_x, blocked = array["bus_x"], array["tracks"]
    above = max(array["bus_top"].values()) + 1.19
    below = min(array["bus_bottom"].values()) - 1.19
    exits, rails = switch_row(cell, 0.6, above, False, ROW_B, array["bus_top"], blocked, bus_x[0] + 0.7)
    exits_a, _ = switch_row(cell, 0.6, below, True, ROW_A, array["bus_bottom"], blocked, bus_x[0] + 0.7)

    # pedestal onto the LD2 drain bus of row B
    # The first UP track that lies under that bus, clear of the row's outward lines, is run straight up.
    ld2 = [(x1, x2, y) for x1, x2, y, net in rails if net == "LD2"]
    for x1, x2 in array["pedestal"]:
        under = [y for a, b, y in ld2 if a + 0.1 <= x1 and x2 <= b - 0.1]
        if under and all(x2 + 0.14 <= a or x1 - 0.14 >= b for a, b, _, _ in exits):
            rect(cell, "met2", x1, array["bus_top"]["UP"], x2, under[0] + 0.16)
            rect(cell, "via", x1 + 0.055, under[0] - 0.075, x2 - 0.055, under[0] + 0.075)
            break
    else:
        raise ValueError("no UP track reaches the LD2 drain bus")
    exits += exits_a

    # well and rings
    box = cell.dbbox()
    inner = (box.left - 0.6, box.bottom - 0.6, box.right + 0.6, box.top + 0.6)
    nring = tap_ring(cell, *inner, "nsdm")
    well = [nring[0] - 0.18, nring[1] - 0.18, nring[2] + 0.18, nring[3] + 0.18]
    rect(cell, "nwell", *well)
    pring = tap_ring(cell, well[0] - 0.3, well[1] - 0.3, well[2] + 0.3, well[3] + 0.3, "psdm")
    edge = [pring[0] - 0.125, pring[1] - 0.125, pring[2] + 0.125, pring[3] + 0.125]
    for bar in array["bars"]:
        rect(cell, "met1", inner[0], bar.bottom / 1000, inner[2], bar.top / 1000)

    # outward lines: ports to the edge, supplies onto their rings
    ports = {}
    rings = {"VDDA": (inner[1] - 0.145, inner[3] + 0.145), "VSSA": (pring[1] + 0.145, pring[3] - 0.145)}
    for x1, x2, y, net in exits:
        up = y > array["bus_top"]["IBIAS"]
        if net in rings:
            end = rings[net][up]
            rect(cell, "via", x1 + 0.055, end - 0.075, x2 - 0.055, end + 0.075)
            rect(cell, "met2", x1, y, x2, end + (0.16 if up else -0.16))
        else:
            end = edge[3] if up else edge[1]
            rect(cell, "met2", x1, y, x2, end)
            ports[net] = ("met2", (x1 + x2) / 2, end - (0.13 if up else -0.13))

    # IBIAS off the top bus, and the supplies
    ibias = array["bus_top"]["IBIAS"]
    rect(cell, "via", bus_x[0] + 0.085, ibias - 0.075, bus_x[0] + 0.235, ibias + 0.075)
    rect(cell, "met2", edge[0], ibias - 0.13, bus_x[0] + 0.32, ibias + 0.13)
    ports["IBIAS"] = ("met2", edge[0] + 0.13, ibias)
    ports["VDDA"] = ("met1", inner[0] - 0.145, (inner[1] + inner[3]) / 2)
    ports["VSSA"] = ("met1", pring[0] + 0.145, (pring[1] + pring[3]) / 2)

    cell.transform(db.Trans(-um(edge[0]), -um(edge[1])))
    ports = {net: (metal, snap(x - edge[0]), snap(y - edge[1])) for net, (metal, x, y) in ports.items()}
    for net, (metal, x, y) in ports.items():
        label(cell, metal, net, x, y)
    return cell, edge[2] - edge[0], edge[3] - edge[1], ports


def dac_map(grid):
    symbols = {"IBIAS": "D", "U5": "5", "U4": "4", "U3": "3", "U2": "2", "U1": "1", "U0": "0", "UH": "H",
               "UP": "P"}
    half = len(grid[0]) // 2
    rows = [[symbols[n] for n in row] for row in reversed(grid)]
    rows = [["."] * len(grid[0])] + rows + [["."] * len(grid[0])]
    return "\n".join("." + "".join(r[:half]) + "|" + "".join(r[half:]) + "." for r in rows)
