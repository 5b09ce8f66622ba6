# ==============================================================================
# enclosed.py : enclosed-gate NMOS, p+ guard rings and NMOS groups
# ==============================================================================
import math

import klayout.db as db
from drawing import um, rect, region, label

# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------
CONTACT      = 0.17    # licon, mcon
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
VIA          = 0.15
VIA_PITCH    = 0.32
VIA2         = 0.20
SOURCE       = 0.29    # source diffusion beyond the poly ring
TAB          = 0.15    # gate tab width
GATE_DROP    = 0.275   # diffusion edge to poly contact centre (licon.14 + half a contact)
ROW_GAP      = 0.60    # diffusion to diffusion between rows
COLUMN_GAP   = 0.27
TAP_STRIP    = 0.29
MET3_WIDTH   = 0.40
WIDE         = 2.90    # widest plate, under the 3 um wide-metal spacing rule


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(cell, name, x1, y1, x2, y2, size, pitch):
    """Centred grid of square cuts whose centres lie in the given box."""
    nx = int(math.floor((x2 - x1) / pitch + 1e-6)) + 1
    ny = int(math.floor((y2 - y1) / pitch + 1e-6)) + 1
    x0 = snap((x1 + x2) / 2 - (nx - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (ny - 1) * pitch / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * pitch, y0 + j * pitch
            rect(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return nx * ny


def square(cell, name, x, y, half):
    return rect(cell, name, x - half, y - half, x + half, y + half)


def frame(cell, name, x, y, centre, width):
    """Square frame of the given width on the centre line at +-centre."""
    outer, inner = centre + width / 2, centre - width / 2
    for box in [(-outer, inner, outer, outer), (-outer, -outer, outer, -inner),
                (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]:
        rect(cell, name, x + box[0], y + box[1], x + box[2], y + box[3])


def box_um(box):
    return (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


# ==============================================================================
# Enclosed NMOS
# ==============================================================================
def ring_size(inner, length):
    """Outer side of the source diffusion of one ring."""
    return inner + 2 * length + 2 * SOURCE


def enclosed_nmos(cell, x, y, inner, length, lvt=True, dummy=False):
    """Square enclosed NMOS centred at (x, y). Returns boxes (x1, y1, x2, y2) in um: outline,
    diff, drain (met1), drain_met2, source (met1 frame, outer edge) and gate (met1 pad), and
    gate_y. A dummy ties drain and gate to the source and has no drain_met2 or gate pad."""
    drain_half  = inner / 2
    poly_half   = drain_half + length
    diff_half   = poly_half + SOURCE
    source_line = poly_half + 0.055 + CONTACT / 2
    gate_y      = y - diff_half - GATE_DROP

    # diffusion, implants and gate ring
    diff = square(cell, "diff", x, y, diff_half)
    square(cell, "nsdm", x, y, diff_half + 0.125)
    if lvt:
        square(cell, "lvtn", x, y, diff_half + 0.18)
    ring = (db.Region(db.Box(um(x - poly_half), um(y - poly_half), um(x + poly_half), um(y + poly_half)))
            - db.Region(db.Box(um(x - drain_half), um(y - drain_half), um(x + drain_half), um(y + drain_half))))
    region(cell, "poly", ring)

    # gate tab, crossing the source down to a poly contact
    rect(cell, "poly", x - TAB / 2, gate_y, x + TAB / 2, y - poly_half)
    rect(cell, "poly", x - 0.165, gate_y - 0.135, x + 0.165, gate_y + 0.135)
    square(cell, "licon", x, gate_y, CONTACT / 2)
    square(cell, "npc", x, gate_y, 0.185)
    rect(cell, "li", x - 0.17, gate_y - 0.085, x + 0.17, gate_y + 0.085)

    # drain
    reach = drain_half - 0.055 - CONTACT / 2
    cuts(cell, "licon", x - reach, y - reach, x + reach, y + reach, CONTACT, LICON_PITCH)
    li_half = drain_half + 0.025
    square(cell, "li", x, y, li_half)
    metal_half = min(poly_half + 0.025 - 0.14, WIDE / 2)
    reach = min(metal_half - 0.145, li_half - 0.085)
    cuts(cell, "mcon", x - reach, y - reach, x + reach, y + reach, CONTACT, MCON_PITCH)
    drain = square(cell, "met1", x, y, metal_half)
    drain2 = None
    if not dummy:
        reach = metal_half - 0.16
        cuts(cell, "via", x - reach, y - reach, x + reach, y + reach, VIA, VIA_PITCH)
        drain2 = square(cell, "met2", x, y, metal_half)

    # source contacts on one frame line, kept clear of the tab at the bottom
    line = source_line
    end = line - 0.165
    tab_clear = TAB / 2 + 0.055 + CONTACT / 2
    cuts(cell, "licon", x - end, y + line, x + end, y + line, CONTACT, LICON_PITCH)
    cuts(cell, "licon", x - end, y - line, x - tab_clear, y - line, CONTACT, LICON_PITCH)
    cuts(cell, "licon", x + tab_clear, y - line, x + end, y - line, CONTACT, LICON_PITCH)
    for side in (-line, line):
        cuts(cell, "licon", x + side, y - line + LICON_PITCH, x + side, y + line - LICON_PITCH,
             CONTACT, LICON_PITCH)
    frame(cell, "li", x, y, line, CONTACT)
    end = line - 0.03
    for side in (-line, line):
        cuts(cell, "mcon", x - end, y + side, x + end, y + side, CONTACT, MCON_PITCH)
        cuts(cell, "mcon", x + side, y - line + MCON_PITCH, x + side, y + line - MCON_PITCH,
             CONTACT, MCON_PITCH)
    frame(cell, "met1", x, y, line, 0.23)
    outer = source_line + 0.115
    source = db.Box(um(x - outer), um(y - outer), um(x + outer), um(y + outer))

    # gate metal, or for a dummy every terminal on the source
    gate = None
    if dummy:
        for side in (-1, 1):
            rect(cell, "met1", x + side * metal_half, y - 0.25, x + side * (source_line - 0.1), y + 0.25)
        rect(cell, "li", x - 0.085, gate_y, x + 0.085, y - source_line)
    else:
        square(cell, "mcon", x, gate_y, CONTACT / 2)
        gate = square(cell, "met1", x, gate_y, 0.145)

    outline = db.Box(um(x - diff_half - 0.125), um(gate_y - 0.185), um(x + diff_half + 0.125),
                     um(y + diff_half + 0.125))
    boxes = {"outline": outline, "diff": diff, "drain": drain, "drain_met2": drain2,
             "source": source, "gate": gate, "gate_y": gate_y}
    return {key: (box_um(value) if isinstance(value, db.Box) else value) for key, value in boxes.items()}


# ==============================================================================
# Guard ring
# ==============================================================================
def guard_ring(cell, x1, y1, x2, y2, width=0.41):
    """P+ tap ring whose outer edge is the given box; li and met1 follow the tap."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    outer = db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    inner = db.Region(db.Box(um(x1 + width), um(y1 + width), um(x2 - width), um(y2 - width)))
    ring = outer - inner
    region(cell, "tap", ring)
    region(cell, "psdm", ring.sized(um(0.125)))
    region(cell, "li", ring)
    region(cell, "met1", ring)

    # contacts on the centre line, the horizontal sides running through the corners
    half = width / 2
    for cy in (y1 + half, y2 - half):
        cuts(cell, "licon", x1 + 0.205, cy, x2 - 0.205, cy, CONTACT, LICON_PITCH)
        cuts(cell, "mcon", x1 + 0.205, cy, x2 - 0.205, cy, CONTACT, MCON_PITCH)
    for cx in (x1 + half, x2 - half):
        cuts(cell, "licon", cx, y1 + half + LICON_PITCH, cx, y2 - half - LICON_PITCH, CONTACT, LICON_PITCH)
        cuts(cell, "mcon", cx, y1 + half + MCON_PITCH, cx, y2 - half - MCON_PITCH, CONTACT, MCON_PITCH)
    return {"outer": (x1, y1, x2, y2), "inner": (x1 + width, y1 + width, x2 - width, y2 - width),
            "width": width}


# ==============================================================================
# Ring array inside a guard ring
# ==============================================================================
GUARD   = 0.41    # guard ring width
MARGIN  = 0.60    # diffusion to guard ring, top and bottom
SIDE    = 1.20    # diffusion to guard ring, left and right, room for a gate spine


def nmos_array(cell, x, y, grid, inner, length, lvt=True, strips=()):
    """Rings on a grid of roles (rows bottom to top, "D" a dummy) whose guard ring has its
    outer lower-left corner at (x, y). Tap strips follow the listed columns. Sources are tied
    to the guard ring row by row on met1; gates and drains are left to the caller."""
    size = ring_size(inner, length)
    rows, columns = len(grid), len(grid[0])
    left = x + GUARD + SIDE
    bottom = y + GUARD + MARGIN
    xs, shift = [], 0.0
    for column in range(columns):
        xs.append(left + size / 2 + column * (size + COLUMN_GAP) + shift)
        if column in strips:
            shift += TAP_STRIP + COLUMN_GAP
    ys = [bottom + size / 2 + row * (size + ROW_GAP) for row in range(rows)]
    right = xs[-1] + size / 2
    top = ys[-1] + size / 2
    guard = guard_ring(cell, x, y, right + SIDE + GUARD, top + MARGIN + GUARD, GUARD)

    rings = {}
    for row in range(rows):
        for column in range(columns):
            rings[row, column] = enclosed_nmos(cell, xs[column], ys[row], inner, length, lvt,
                                               grid[row][column] == "D")

    # implant blocks between tap strips, each butting the strip's psdm
    edges = [left - 0.135]
    for column in strips:
        edges += [xs[column] + size / 2 + 0.135, xs[column + 1] - size / 2 - 0.135]
    edges.append(right + 0.135)
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        rect(cell, "nsdm", x1, bottom - 0.135, x2, top + 0.135)
        if lvt:
            rect(cell, "lvtn", x1 - 0.045, bottom - 0.18, x2 + 0.045, top + 0.18)

    # tap strips, joined to the guard ring top and bottom
    band = size / 2 - 0.035
    for column in strips:
        x1 = xs[column] + size / 2 + COLUMN_GAP
        x2 = x1 + TAP_STRIP
        rect(cell, "tap", x1, y + GUARD / 2, x2, guard["outer"][3] - GUARD / 2)
        rect(cell, "psdm", x1 - 0.135, y + GUARD, x2 + 0.135, guard["inner"][3])
        rect(cell, "li", x1 + 0.06, y + GUARD / 2, x2 - 0.06, guard["outer"][3] - GUARD / 2)
        cx = (x1 + x2) / 2
        cuts(cell, "licon", cx, bottom - 0.2, cx, top + 0.2, CONTACT, LICON_PITCH)
        for cy in ys:
            cuts(cell, "mcon", cx, cy - band + 0.145, cx, cy + band - 0.145, CONTACT, MCON_PITCH)

    # source bands, each row bridged ring to ring and out to the guard ring
    for row, cy in enumerate(ys):
        stops = [guard["inner"][0]]
        for cx in xs:
            stops += [cx - band, cx + band]
        stops.append(guard["inner"][2])
        for x1, x2 in zip(stops[0::2], stops[1::2]):
            rect(cell, "met1", x1, cy - band, x2, cy + band)

    return {"xs": xs, "ys": ys, "rings": rings, "guard": guard, "size": size,
            "gate_ys": [cy - size / 2 - GATE_DROP for cy in ys],
            "left_spine": left - SIDE / 2, "right_spine": right + SIDE / 2,
            "outline": guard["outer"]}


def gate_rail(cell, array, row, x1, x2):
    """Met1 rail through the gate contacts of one row, from x1 to x2."""
    gy = array["gate_ys"][row]
    rect(cell, "met1", min(x1, x2) - 0.16, gy - 0.145, max(x1, x2) + 0.16, gy + 0.145)


def via1(cell, x, y):
    rect(cell, "met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    square(cell, "via", x, y, VIA / 2)
    rect(cell, "met2", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def via2(cell, x, y, width):
    """Via2 on a vertical met2 line of the given width, under a horizontal met3 strap."""
    square(cell, "via2", x, y, VIA2 / 2)
    rect(cell, "met2", x - max(width / 2, 0.14), y - 0.185, x + max(width / 2, 0.14), y + 0.185)


def column_line(cell, array, column, y1, y2):
    """Vertical met2 drain line over one ring column, as wide as the drain pads."""
    pad = next(ring["drain_met2"] for (row, col), ring in array["rings"].items()
               if col == column and ring["drain_met2"])
    rect(cell, "met2", pad[0], min(y1, y2), pad[2], max(y1, y2))
    return pad[2] - pad[0]


def strap(cell, x1, x2, y):
    rect(cell, "met3", min(x1, x2), y - MET3_WIDTH / 2, max(x1, x2), y + MET3_WIDTH / 2)


def vssa_exit(cell, array, cx):
    """Met2 stub from the bottom side of the guard ring at x = cx."""
    y1 = array["guard"]["outer"][1]
    cy = y1 + GUARD / 2
    via1(cell, cx, cy)
    rect(cell, "met2", cx - 0.16, y1, cx + 0.16, cy + 0.145)
    label(cell, "met2", "VSSA", cx, y1 + 0.1)
    return ("met2", cx, y1)


def latchup_strips(columns, size, rows):
    """Tap strips that keep every diffusion within 15 um of a tap contact (LU.2).

    The strips are placed symmetrically about the middle of the row, so that a
    common-centroid pattern keeps its centroid with the strips' offsets.
    """
    height = rows * size + (rows - 1) * ROW_GAP
    if height < 27.0:
        return ()
    per_block = max(1, int((27.0 + COLUMN_GAP) // (size + COLUMN_GAP)))
    blocks = -(-columns // per_block)
    if blocks % 2 == 0 and columns % 2:
        blocks += 1
    left = [math.floor(k * columns / blocks + 0.5) for k in range(1, blocks // 2 + 1)]
    edges = sorted(set(left + [columns - edge for edge in left]))
    widths = [b - a for a, b in zip([0] + edges, edges + [columns])]
    assert max(widths) <= per_block, widths
    return tuple(edge - 1 for edge in edges)


# ==============================================================================
# Op-amp NMOS groups
# ==============================================================================
def cs_stage(cell, x, y, rings, inner, length, rows=5, out_row=-1):
    """XM6: drain OUT, gate LD1, source VSSA. OUT is strapped on met3 over row out_row."""
    columns = rings // rows
    assert columns * rows == rings
    size = ring_size(inner, length)
    array = nmos_array(cell, x, y, [["M"] * columns for _ in range(rows)], inner, length, True,
                       latchup_strips(columns, size, rows))
    xs, ys, gys = array["xs"], array["ys"], array["gate_ys"]
    x1, y1, x2, y2 = array["outline"]

    # LD1: rails on a spine at the left, out at the bottom edge
    spine = array["left_spine"]
    for row in range(rows):
        gate_rail(cell, array, row, spine, xs[-1])
        via1(cell, spine, gys[row])
    rect(cell, "met2", spine - 0.16, y1, spine + 0.16, gys[-1] + 0.145)
    label(cell, "met2", "LD1", spine, y1 + 0.1)

    # OUT: every column up to the top edge, strapped over one row
    strap(cell, xs[0] - 0.2, xs[-1] + 0.2, ys[out_row])
    for column in range(columns):
        width = column_line(cell, array, column, ys[0], y2)
        via2(cell, xs[column], ys[out_row], width)
    label(cell, "met2", "OUT", xs[0], y2 - 0.1)

    array["exits"] = {"LD1": ("met2", spine, y1), "OUT": ("met2", xs[0], y2),
                      "VSSA": vssa_exit(cell, array, x2 - 0.6)}
    return array


def enable_switches(cell, x, y, rings_each=2, inner=0.28, length=0.15):
    """XMIN (drain ENB, gate EN) and XMNEN (drain LD1, gate ENB), standard threshold."""
    grid = [["N"] * rings_each + ["E"] * rings_each]
    array = nmos_array(cell, x, y, grid, inner, length, lvt=False)
    xs, ys, gys = array["xs"], array["ys"], array["gate_ys"]
    x1, y1, x2, y2 = array["outline"]
    left, right = array["left_spine"], array["right_spine"]

    # EN: XMIN gates to the left spine, out at the bottom edge
    gate_rail(cell, array, 0, left, xs[rings_each - 1])
    via1(cell, left, gys[0])
    rect(cell, "met2", left - 0.16, y1, left + 0.16, gys[0] + 0.145)
    label(cell, "met2", "EN", left, y1 + 0.1)

    # ENB: XMNEN gates to the right spine, strapped to the XMIN drains on met3
    gate_rail(cell, array, 0, xs[rings_each], right)
    via1(cell, right, gys[0])
    rect(cell, "met2", right - 0.16, y1, right + 0.16, ys[0] + 0.185)
    strap(cell, xs[0] - 0.2, right + 0.2, ys[0])
    via2(cell, right, ys[0], 0.32)
    for column in range(rings_each):
        via2(cell, xs[column], ys[0], column_line(cell, array, column, ys[0], ys[0]))
    label(cell, "met2", "ENB", right, y1 + 0.1)

    # LD1: XMNEN drains up to the top edge, strapped over the guard ring
    top_strap = y2 - GUARD / 2
    strap(cell, xs[rings_each] - 0.2, xs[-1] + 0.2, top_strap)
    for column in range(rings_each, 2 * rings_each):
        via2(cell, xs[column], top_strap, column_line(cell, array, column, ys[0], y2))
    label(cell, "met2", "LD1", xs[rings_each], y2 - 0.1)

    array["exits"] = {"EN": ("met2", left, y1), "ENB": ("met2", right, y1),
                      "LD1": ("met2", xs[rings_each], y2),
                      "VSSA": vssa_exit(cell, array, (x1 + x2) / 2)}
    return array
