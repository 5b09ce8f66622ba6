# ==============================================================================
# pmos.py : PMOS finger rows, n+ tap rings, MIM and poly resistor
# ==============================================================================
import math

from drawing import label, rect

# ------------------------------------------------------------------------------
# Row and channel geometry (um)
# ------------------------------------------------------------------------------
WIRE      = 0.29    # met1 on strips, risers and gate pads
BUS       = 0.40    # met2 bus height
PITCH     = 0.90    # bus to bus
TAP       = 0.41    # n+ tap ring width
STRAP     = 0.37    # poly gate strap height
STRAP_GAP = 0.25    # diffusion to gate strap
ENDCAP    = 0.15
MARGIN    = 1.00    # diffusion to the inner edge of the tap ring
GATE_DROP = 0.70    # strap centre to the nearest gate bus
OUTSIDE   = 1.00    # well edge to the first met3 riser, and riser pitch


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Cuts, vias and wires
# ------------------------------------------------------------------------------
def spread(low, high, size, space):
    """Cut positions (lower edges) centred in [low, high], as many as fit."""
    pitch = size + space
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    span = count * size + (count - 1) * space
    start = low + math.floor((high - low - span) / 2 / 0.005 + 1e-6) * 0.005
    return [snap(start + k * pitch) for k in range(count)]


def cuts(cell, name, size, space, x1, y1, x2, y2):
    for cx in spread(x1, x2, size, space):
        for cy in spread(y1, y2, size, space):
            rect(cell, name, cx, cy, cx + size, cy + size)


PADS = {
    # cut: size, (lower metal, half x, half y), (upper metal, half x, half y)
    "mcon": (0.17, ("li", 0.085, 0.085), ("met1", 0.145, 0.145)),
    "via":  (0.15, ("met1", 0.145, 0.16), ("met2", 0.16, 0.145)),
    "via2": (0.20, ("met2", 0.185, 0.185), ("met3", 0.25, 0.25)),
    "via3": (0.20, ("met3", 0.25, 0.25), ("met4", 0.25, 0.25)),
}


def via(cell, cut, x, y):
    """One cut at a point, with landing pads on both metals."""
    size, lower, upper = PADS[cut]
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal, half_x, half_y in (lower, upper):
        rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


METALS = ["met1", "met2", "met3", "met4"]
CUTS   = {"met1": "via", "met2": "via2", "met3": "via3"}


def stack(cell, x, y, lower, upper):
    """Stacked vias at one point from metal lower up to metal upper."""
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(cell, CUTS[metal], x, y)


def riser(cell, x, y_from, y_bus):
    """Met1 from a strip or pad to a met2 bus at y_bus, ending in a via."""
    end = y_bus + (0.16 if y_bus > y_from else -0.16)
    rect(cell, "met1", x - WIRE / 2, y_from, x + WIRE / 2, end)
    via(cell, "via", x, y_bus)


def bus(cell, metal, x1, x2, y, height=BUS):
    return rect(cell, metal, x1, y - height / 2, x2, y + height / 2)


def to_um(box):
    return (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


# ------------------------------------------------------------------------------
# N-well with n+ tap ring
# ------------------------------------------------------------------------------
def tap_ring(cell, x1, y1, x2, y2):
    """Tap ring (tap, li, met1, and met2 on the rails) around the inner box, in its well.

    Returns the well box.
    """
    w = TAP
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for index, (sx1, sy1, sx2, sy2) in enumerate(sides):
        for name in ("tap", "li", "met1"):
            rect(cell, name, sx1, sy1, sx2, sy2)
        rect(cell, "nsdm", sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        cuts(cell, "licon", 0.17, 0.17, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)

        # Side mcons stay clear of the corner mcons of the rails
        inset = 0.06 if index < 2 else 0.13
        cuts(cell, "mcon", 0.17, 0.19, sx1 + 0.06, sy1 + inset, sx2 - 0.06, sy2 - inset)
        if index < 2:
            rect(cell, "met2", sx1, sy1, sx2, sy2)
            cuts(cell, "via", 0.15, 0.85, sx1 + 0.13, sy1 + 0.13, sx2 - 0.13, sy2 - 0.13)
    rect(cell, "nwell", x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18)
    return (x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18)


def tap_strip(cell, x1, x2, y):
    """Horizontal n+ tap on li between the two sides of a tap ring (for latch-up reach)."""
    w = TAP
    rect(cell, "tap", x1 - w, y - w / 2, x2 + w, y + w / 2)
    rect(cell, "li", x1 - w, y - w / 2, x2 + w, y + w / 2)
    rect(cell, "nsdm", x1 - w - 0.125, y - w / 2 - 0.125, x2 + w + 0.125, y + w / 2 + 0.125)
    cuts(cell, "licon", 0.17, 0.17, x1 + 0.25, y - 0.085, x2 - 0.25, y + 0.085)


# ------------------------------------------------------------------------------
# PMOS finger row
# ------------------------------------------------------------------------------
def pmos_row(cell, x, y, fingers, width, length, lvt=False, gap=0.5, strap="bottom"):
    """Fingers in one diffusion, (x, y) its lower-left corner.

    fingers holds one letter a finger ('d' for a dummy). Fingers j and j+1 share
    strip j+1; consecutive fingers with the same letter share one gate strap.
    A dummy at either end has its gate tied to its outer strip on met1.
    Straps sit on one side ("bottom" or "top"), so strips must leave by the other.
    Returns diffusion box, strip x centres, gate runs [(letter, [pad x], pad y)].
    """
    count = len(fingers)
    pitch = length + gap
    right = snap(x + count * pitch + gap)
    top = snap(y + width)
    rect(cell, "diff", x, y, right, top)
    rect(cell, "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if lvt:
        rect(cell, "lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)

    # Source and drain strips
    strips = []
    for i in range(count + 1):
        cx = snap(x + i * pitch + gap / 2)
        cuts(cell, "licon", 0.17, 0.17, cx - 0.085, y + 0.08, cx + 0.085, top - 0.08)
        rect(cell, "li", cx - 0.085, y, cx + 0.085, top)
        cuts(cell, "mcon", 0.17, 0.19, cx - 0.085, y + 0.06, cx + 0.085, top - 0.06)
        rect(cell, "met1", cx - WIRE / 2, y, cx + WIRE / 2, top)
        strips.append(cx)

    # Fingers and gate straps
    if strap == "bottom":
        s2 = snap(y - STRAP_GAP)
        s1 = snap(s2 - STRAP)
        f1, f2 = s1, top + ENDCAP
    else:
        s1 = snap(top + STRAP_GAP)
        s2 = snap(s1 + STRAP)
        f1, f2 = y - ENDCAP, s2
    pad_y = snap((s1 + s2) / 2)
    centres = [snap(x + gap + j * pitch + length / 2) for j in range(count)]
    for j in range(count):
        rect(cell, "poly", centres[j] - length / 2, f1, centres[j] + length / 2, f2)
    rect(cell, "npc", x + gap - 0.2, s1, right - gap + 0.2, s2)

    runs = []
    j = 0
    while j < count:
        k = j
        while k + 1 < count and fingers[k + 1] == fingers[j]:
            k += 1
        reach = max(length / 2, 0.165)
        rect(cell, "poly", centres[j] - reach, s1, centres[k] + reach, s2)
        rect(cell, "li", centres[j] - 0.165, pad_y - 0.085, centres[k] + 0.165, pad_y + 0.085)
        for cx in centres[j:k + 1]:
            rect(cell, "licon", cx - 0.085, pad_y - 0.085, cx + 0.085, pad_y + 0.085)
            via(cell, "mcon", cx, pad_y)
        runs.append((fingers[j], centres[j:k + 1], pad_y))
        j = k + 1

    # End dummies
    # LVS drops a dummy only when gate, source and drain share one net, so the
    # gate goes to the outer strip and the caller puts both strips on the source.
    for finger, outer in ((0, strips[0]), (count - 1, strips[-1])):
        if fingers[finger] == "d":
            inner = centres[finger]
            rect(cell, "met1", outer - WIRE / 2, min(pad_y, y), outer + WIRE / 2, max(pad_y, top))
            rect(cell, "met1", min(outer, inner) - WIRE / 2, pad_y - WIRE / 2,
                 max(outer, inner) + WIRE / 2, pad_y + WIRE / 2)

    return {"diff": (x, y, right, top), "strips": strips, "gates": runs}


def strip_nets(source, drains):
    """Nets of the strips of 'd' + two fingers a unit + 'd'; drains[u] is unit u's drain."""
    nets = [source]
    for drain in drains:
        nets += [source, drain]
    return nets + [source, source]


# ------------------------------------------------------------------------------
# Cc and Rz
# ------------------------------------------------------------------------------
def mim_cap(cell, x, y, w, l, pitch=0.8):
    """cap_mim_m3_1 with its capm w x l at (x, y), lower-left.

    Returns the met4 top plate (first terminal) and the met3 bottom plate. Other
    met3 must keep 1.2 um from the bottom plate (capm.2b).
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cuts(cell, "via3", 0.2, pitch - 0.2, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    top = rect(cell, "met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    return {"top": to_um(top), "bottom": to_um(bottom)}


def poly_resistor(cell, x, y, w, l):
    """res_high_po, vertical, poly lower-left at (x, y); l runs between contact edges.

    Each head is 2.16 um of poly with one row of 0.19 x 2.0 licon slots, as Magic
    writes them. Returns the met1 heads r0 (bottom) and r1 (top), and the body.
    """
    head = 2.16
    length = snap(l + 2 * (head - 0.08))
    rect(cell, "poly", x, y, x + w, y + length)
    rect(cell, "polyres", x, y + head - 0.08, x + w, y + length - head + 0.08)
    side = max(0.2, math.ceil((1.27 - w) / 2 / 0.005) * 0.005)
    rect(cell, "rpm", x - side, y - 0.2, x + w + side, y + length + 0.2)
    rect(cell, "npc", x - 0.095, y - 0.095, x + w + 0.095, y + length + 0.095)
    rect(cell, "psdm", x - 0.11, y - 0.11, x + w + 0.11, y + length + 0.11)

    heads = []
    for y1 in (y, y + length - head):
        for cx in spread(x + 0.08, x + w - 0.08, 0.19, 0.52):
            rect(cell, "licon", cx, y1 + 0.08, cx + 0.19, y1 + 2.08)
        rect(cell, "li", x, y1, x + w, y1 + head)
        cuts(cell, "mcon", 0.17, 0.19, x + 0.06, y1 + 0.06, x + w - 0.06, y1 + head - 0.06)
        heads.append(to_um(rect(cell, "met1", x, y1, x + w, y1 + head)))
    return {"r0": heads[0], "r1": heads[1], "body": (x, y + head, x + w, y + length - head)}
