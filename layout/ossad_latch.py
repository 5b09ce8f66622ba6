# ==============================================================================
# ossad_latch.py : comparator cell, preamp, StrongARM and SR latch
# ==============================================================================
import sys


from drawing import label, rect, write_cell
from enclosed import enclosed_nmos, guard_ring, snap
from pmos import PITCH, TAP, WIRE, pmos_row, poly_resistor, stack, tap_ring, tap_strip, via

# ------------------------------------------------------------------------------
# Device plan
# ------------------------------------------------------------------------------
# Preamp units are two fingers sharing a drain. Row 1 follows the pattern and
# row 2 its complement, so both centroids fall on the axis.
PAIR_PATTERN = "ABBA"
PAIR_WIDTH   = 8.0
PAIR_LENGTH  = 2.0

# Load segments left to right, D a dummy tied to VSSA. Each side is four
# segments in series, two for each schematic resistor.
LOAD_PATTERN = "DABBAABBAD"
LOAD_WIDTH   = 0.69
LOAD_LENGTH  = 32.0
LOAD_PITCH   = 2.2

RING_INNER = 0.28
RING_PITCH = 2.6

# Rings left to right: name, drain, gate, source, L, lvt. The StrongARM's
# rings are mirrored about the axis between xsa_na and xsa_nb.
RINGS = [
    ("xck_nb", "CKM",  "EN",     "VSSA", 0.15, False),
    ("xck_na", "CKB",  "STROBE", "CKM",  0.15, False),
    ("xbf_na", "SAN",  "XA",     "VSSA", 0.15, False),
    ("xsa_rc", "XA",   "CKB",    "VSSA", 0.15, False),
    ("xsa_ra", "PA",   "CKB",    "VSSA", 0.15, False),
    ("xsa_na", "XA",   "XB",     "VSSA", 0.35, True),
    ("xsa_nb", "XB",   "XA",     "VSSA", 0.35, True),
    ("xsa_rb", "PB",   "CKB",    "VSSA", 0.15, False),
    ("xsa_rd", "XB",   "CKB",    "VSSA", 0.15, False),
    ("xbf_nb", "SBN",  "XB",     "VSSA", 0.15, False),
    ("xsr_n1", "Q",    "SAN",    "QM",   0.15, False),
    ("xsr_n2", "QM",   "QB",     "VSSA", 0.15, False),
    ("xsr_n3", "QB",   "SBN",    "QBM1", 0.15, False),
    ("xsr_n4", "QBM1", "Q",      "QBM2", 0.15, False),
    ("xsr_n5", "QBM2", "EN",     "VSSA", 0.15, False),
]
AXIS_RING = 5          # xsa_na; the axis lies half a pitch to its right

# Nets whose wiring mirrors about the axis
MIRROR = {"PA": "PB", "XA": "XB", "SAN": "SBN", "DA": "DB"}

# ------------------------------------------------------------------------------
# Routing geometry (um)
# ------------------------------------------------------------------------------
TRACK_PITCH = 0.8      # met4 channel tracks
TRACK_WIDTH = 0.5
DROP_WIDTH  = 0.3      # met3 drops and met2 risers
DROP_CLEAR  = 0.8      # centre to centre of two drops
GATE_JOG    = 0.8      # ring gate pin beside the ring
SOURCE_JOG  = 0.9      # ring source pin on the other side
BAND_GAP    = 2.0
BUS_MIN     = 4.0      # shortest met2 bus, for room to place its drop


# ==============================================================================
# Pins, drops and channel
# ==============================================================================
class Router:
    """Pins by net. A pin above the channel drops on met3 to the nearest bus of
    its net below it, or to the net's met4 track; a pin below rises on met2 to
    the track. Nets with no pin below get no track."""

    def __init__(self, cell, axis):
        self.cell = cell
        self.axis = axis
        self.pins = {}
        self.drops = []

    def pin(self, net, x, y, metal, span=None):
        self.pins.setdefault(net, []).append({"x": x, "y": y, "metal": metal, "span": span})

    def clear(self, x, y1, y2, net):
        """A drop of the same net may only share the x of another; vias that half
        overlap break the via size rules."""
        for other_x, low, high, other in self.drops:
            near = abs(other_x - x) < DROP_CLEAR - 1e-6 and y1 < high + 0.6 and low < y2 + 0.6
            if near and (other != net or abs(other_x - x) > 1e-6):
                return False
        return True

    def link(self, y_low):
        """Targets every pin above the channel at the nearest lower bus of its net
        that shares 0.6 um of its span."""
        for net, pins in self.pins.items():
            above = sorted((pin for pin in pins if pin["y"] > y_low), key=lambda pin: pin["y"])
            for index, pin in enumerate(above):
                pin["target"], pin["window"] = None, pin["span"]
                for lower in reversed(above[:index]):
                    a = max(pin["span"][0], lower["span"][0])
                    b = min(pin["span"][1], lower["span"][1])
                    point = pin["span"][1] - pin["span"][0] < 0.01
                    if b - a >= 0.6 or (point and b - a >= -1e-6):
                        pin["target"], pin["window"] = lower, (a, b)
                        break

    def levels(self, order, spans):
        """Packs nets into track levels in order. "S" is a VSSA shield level over
        the nets up to the next shield, and no net packs across it."""
        levels, tracks, shields, start = [], {}, [], 0
        for item in order:
            if item == "S":
                levels.append([])
                shields.append(len(levels) - 1)
                start = len(levels)
                continue
            x1, x2 = spans[item]
            for index in range(start, len(levels)):
                if all(x2 + 1.0 < a or b + 1.0 < x1 for a, b in levels[index]):
                    levels[index].append((x1, x2))
                    break
            else:
                index = len(levels)
                levels.append([(x1, x2)])
            tracks[item] = index
        return len(levels), tracks, shields

    def route(self, y_low, order, guard_top):
        """Tracks upwards from y_low. Returns the top of the channel and sets
        self.tracks, each net's track (x1, x2, y)."""
        self.link(y_low)

        def needs_track(net):
            pins = self.pins[net]
            return any(pin["y"] < y_low for pin in pins) or sum(pin["target"] is None for pin in pins) > 1

        for net in self.pins:
            assert net in order or not needs_track(net), net
        order = [item for item in order if item == "S" or needs_track(item)]
        spans = {}
        for net in order:
            if net == "S":
                continue
            xs = []
            for pin in self.pins[net]:
                if pin["y"] < y_low:
                    xs.append(pin["x"])
                elif pin["target"] is None:
                    xs += list(pin["span"])
            spans[net] = (min(xs), max(xs))
        count, tracks, shields = self.levels(order, spans)
        top = y_low + 0.6 + count * TRACK_PITCH
        placed = {net: y_low + 0.6 + TRACK_PITCH * (level + 0.5) for net, level in tracks.items()}

        # risers from below: fixed, checked
        risers = []
        for net in placed:
            for pin in self.pins[net]:
                if pin["y"] < y_low:
                    for x, other in risers:
                        assert other == net or abs(x - pin["x"]) >= DROP_CLEAR - 1e-6, (net, other, x)
                    risers.append((pin["x"], net))
                    self.drops.append((pin["x"], placed[net], placed[net], net))

        # shields: over the nets between two shield levels, tied down to the guard ring
        shield_nets = [net for net in order[order.index("S") + 1:] if net != "S"] if shields else []
        shield_x = None
        if shields:
            x1 = min(spans[net][0] for net in shield_nets) - 0.6
            x2 = max(spans[net][1] for net in shield_nets) + 0.6
            shield_x = next(snap(x1 - 0.05 * k) for k in range(400)
                            if all(abs(snap(x1 - 0.05 * k) - x) >= DROP_CLEAR for x, _ in risers))
            for level in shields:
                y_shield = y_low + 0.6 + TRACK_PITCH * (level + 0.5)
                rect(self.cell, "met4", shield_x - 0.25, y_shield - TRACK_WIDTH / 2, x2,
                     y_shield + TRACK_WIDTH / 2)
                stack(self.cell, shield_x, y_shield, "met2", "met4")
                self.drops.append((shield_x, y_shield, y_shield, "VSSA"))
            top_shield = y_low + 0.6 + TRACK_PITCH * (max(shields) + 0.5)
            rect(self.cell, "met2", shield_x - DROP_WIDTH / 2, guard_top - 0.3, shield_x + DROP_WIDTH / 2,
                 top_shield)
            via(self.cell, "via", shield_x, guard_top - 0.205)

        # drops from above: mirrored pairs first, each at mirrored x where both
        # are clear, then the rest, narrowest window first
        above = [(net, pin) for net in self.pins for pin in self.pins[net] if pin["y"] > y_low
                 and (pin["target"] is not None or net in placed)]
        above.sort(key=lambda item: (item[0] not in MIRROR_OF,
                                     item[1]["window"][1] - item[1]["window"][0], item[1]["y"]))
        done = set()
        for net, pin in above:
            if id(pin) in done:
                continue
            done.add(id(pin))
            partner = self.partner(net, pin)
            if partner is None or id(partner) in done or \
                    (partner["target"] is None and MIRROR_OF[net] not in placed):
                self.place(net, pin, placed, spans)
                continue
            done.add(id(partner))
            other = MIRROR_OF[net]
            window = partner["window"]
            for x in self.options(net, pin, spans):
                mirrored = snap(2 * self.axis - x)
                if window[0] - 1e-6 <= mirrored <= window[1] + 1e-6 and abs(mirrored - x) >= DROP_CLEAR \
                        and self.clear(x, *self.extent(net, pin, placed), net) \
                        and self.clear(mirrored, *self.extent(other, partner, placed), other):
                    self.commit(net, pin, x, placed)
                    self.commit(other, partner, mirrored, placed)
                    break
            else:
                self.place(net, pin, placed, spans)
                self.place(other, partner, placed, spans)

        # draw
        self.tracks = {}
        for net, y_track in placed.items():
            xs = [pin["x"] for pin in self.pins[net] if pin["y"] < y_low or pin["target"] is None]
            x1, x2 = min(xs) - 0.25, max(xs) + 0.25
            rect(self.cell, "met4", x1, y_track - TRACK_WIDTH / 2, x2, y_track + TRACK_WIDTH / 2)
            self.tracks[net] = (x1, x2, y_track)
        for net, pins in self.pins.items():
            for pin in pins:
                x, y = pin["x"], pin["y"]
                if y < y_low:
                    y_track = placed[net]
                    rect(self.cell, "met2", x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, y_track)
                    stack(self.cell, x, y_track, "met2", "met4")
                    stack(self.cell, x, y, pin["metal"], "met2")
                    continue
                if "end" not in pin:
                    continue
                end = pin["end"]
                rect(self.cell, "met3", x - DROP_WIDTH / 2, min(y, end), x + DROP_WIDTH / 2, max(y, end))
                stack(self.cell, x, y, pin["metal"], "met3")
                via(self.cell, "via3" if pin["target"] is None else "via2", x, end)
        return top

    def extent(self, net, pin, placed):
        end = placed[net] if pin["target"] is None else pin["target"]["y"]
        return sorted((pin["y"], end))

    def commit(self, net, pin, x, placed):
        y1, y2 = self.extent(net, pin, placed)
        pin["x"] = x
        pin["end"] = placed[net] if pin["target"] is None else pin["target"]["y"]
        self.drops.append((x, y1, y2, net))

    def options(self, net, pin, spans):
        a, b = pin["window"]
        if pin["target"] is None:
            middle = (spans[net][0] + spans[net][1]) / 2
        else:
            middle = (a + b) / 2
        steps = int((b - a) / 0.05 + 1e-6)
        return sorted((snap(a + k * 0.05) for k in range(steps + 1)), key=lambda x: abs(x - middle))

    def place(self, net, pin, placed, spans):
        y1, y2 = self.extent(net, pin, placed)
        a, b = pin["window"]
        x = next((x for x in self.options(net, pin, spans) if self.clear(x, y1, y2, net)), None)
        assert x is not None, (net, pin["y"], pin["window"],
                               [d for d in self.drops if a - 1 < d[0] < b + 1])
        self.commit(net, pin, x, placed)
        return x

    def partner(self, net, pin):
        other = MIRROR_OF.get(net)
        if other is None:
            return None
        for candidate in self.pins.get(other, []):
            if candidate is not pin and abs(candidate["y"] - pin["y"]) < 1e-6 and candidate.get("window"):
                low, high = 2 * self.axis - pin["window"][1], 2 * self.axis - pin["window"][0]
                if candidate["window"][0] < high and low < candidate["window"][1]:
                    return candidate
        return None


# CKB's two drops into the halves of the StrongARM's tail switch mirror each other
MIRROR_OF = {**MIRROR, **{b: a for a, b in MIRROR.items()}, "CKB": "CKB"}


# ==============================================================================
# PMOS bands
# ==============================================================================
def strip_levels(group):
    if "levels" in group:
        return group["levels"]
    nets = [net for net in dict.fromkeys(group["strip_nets"]) if net != "VDDA"]
    return {net: k + 1 for k, net in enumerate(nets)}


def gate_levels(group):
    if "gate_levels" in group:
        return group["gate_levels"]
    return {net: k for k, net in enumerate(dict.fromkeys(group["gate_nets"].values()))}


def band_height(groups):
    gates = 1 + max(max(gate_levels(group).values()) for group in groups)
    strips = 1 + max(max(strip_levels(group).values(), default=0) for group in groups)
    width = max(group["width"] for group in groups)
    below = 0.435 + 0.7 + (gates - 1) * PITCH + 0.2
    above = 0.6 + (strips - 1) * PITCH + 0.2
    return below, width, above


def pmos_band(cell, router, y, groups, well_x1, well_x2):
    """Groups of fingers in one band: gates to met2 buses below, strips to buses
    above, VDDA on the nearest bus above across the whole well. Buses of one net
    on one level are merged across groups marked merge. y is the band's lower
    edge. Returns the band's upper edge."""
    below, width, above = band_height(groups)
    diff_y = snap(y + below)
    top = diff_y + width
    vdda_y = top + 0.6
    rect(cell, "met2", well_x1 - TAP / 2 - 0.2, vdda_y - 0.2, well_x2 + TAP / 2 + 0.2, vdda_y + 0.2)
    via(cell, "via", well_x1 - TAP / 2, vdda_y)
    via(cell, "via", well_x2 + TAP / 2, vdda_y)

    # each group may widen its buses up to the middle of the gap to its neighbours
    extents = sorted((g["x"], g["x"] + row_width(g["fingers"], g["length"]), id(g)) for g in groups)
    room = {}
    for index, (x1, x2, key) in enumerate(extents):
        low = (extents[index - 1][1] + x1) / 2 + 0.2 if index else well_x1
        high = (x2 + extents[index + 1][0]) / 2 - 0.2 if index + 1 < len(extents) else well_x2
        room[key] = (low, high)

    def widen(group, a, b):
        if group.get("narrow"):
            return a, b
        if b - a < BUS_MIN:
            a, b = (a + b) / 2 - BUS_MIN / 2, (a + b) / 2 + BUS_MIN / 2
        low, high = room[id(group)]
        return max(a, low), min(b, high)

    buses = {}
    for group in groups:
        row = pmos_row(cell, group["x"], diff_y, group["fingers"], group["width"], group["length"],
                       group.get("lvt", False), 0.5, "bottom")
        group["row"] = row

        # strips
        levels = {net: vdda_y + PITCH * level for net, level in strip_levels(group).items()}
        levels["VDDA"] = vdda_y
        for cx, net in zip(row["strips"], group["strip_nets"]):
            rect(cell, "met1", cx - WIRE / 2, row["diff"][3], cx + WIRE / 2, levels[net] + 0.16)
            via(cell, "via", cx, levels[net])
        for net in strip_levels(group):
            xs = [cx for cx, name in zip(row["strips"], group["strip_nets"]) if name == net]
            a, b = widen(group, min(xs) - 0.16, max(xs) + 0.16)
            key = (net, levels[net], None if group.get("merge") else id(group))
            if key in buses:
                a, b = min(a, buses[key][0]), max(b, buses[key][1])
            buses[key] = (a, b)

        # gates
        pad_y = row["gates"][0][2]
        for net, level in gate_levels(group).items():
            y_bus = pad_y - 0.7 - level * PITCH
            pads = [cx for letter, xs, _ in row["gates"] if group["gate_nets"].get(letter) == net
                    for cx in xs]
            for cx in pads:
                rect(cell, "met1", cx - WIRE / 2, y_bus - 0.16, cx + WIRE / 2, pad_y)
                via(cell, "via", cx, y_bus)
            a, b = widen(group, min(pads) - 0.16, max(pads) + 0.16)
            key = (net, snap(y_bus), None if group.get("merge") and not group.get("separate_gates")
                   else id(group))
            if key in buses:
                a, b = min(a, buses[key][0]), max(b, buses[key][1])
            buses[key] = (a, b)

    for (net, y_bus, _), (a, b) in buses.items():
        for (other, y_other, _), (c, d) in buses.items():
            assert (a, b) == (c, d) or abs(y_other - y_bus) > 0.5 or b + 0.3 < c or d + 0.3 < a, (net, other)
        rect(cell, "met2", a, y_bus - 0.2, b, y_bus + 0.2)
        router.pin(net, None, y_bus, "met2", (a + 0.2, b - 0.2))
    return snap(top + above)


# ==============================================================================
# Enclosed NMOS row
# ==============================================================================
def ring_row(cell, router, x, y, rings):
    """Rings in one p+ guard ring, (x, y) its outer lower-left corner. Drain pins
    at the ring centres, gate pins GATE_JOG beside them on met2 and source pins,
    where the source is not VSSA, SOURCE_JOG on the other side. Rings right of
    the axis are mirrored. Returns the guard ring and the ring centres."""
    largest = RING_INNER + 2 * max(ring[4] for ring in rings) + 2 * 0.29
    cy = snap(y + 0.41 + 1.3 + largest / 2 + 0.275)
    first = x + 0.41 + 2.0
    xs = [snap(first + k * RING_PITCH) for k in range(len(rings))]
    right = xs[-1] + 2.0 + 0.41
    guard = guard_ring(cell, x, y, right, cy + largest / 2 + 1.3 + 0.41)
    inner_bottom = guard["inner"][1]

    for index, ((name, drain, gate, source, length, lvt), cx) in enumerate(zip(rings, xs)):
        side = 1 if index <= AXIS_RING else -1
        half = (RING_INNER + 2 * length) / 2 + 0.29
        boxes = enclosed_nmos(cell, cx, cy, RING_INNER, length, lvt)
        router.pin(drain, cx, cy, "met2")

        # gate: via onto met2, jog beside the ring
        gy = boxes["gate_y"]
        gx = snap(cx + side * GATE_JOG)
        via(cell, "via", cx, gy)
        rect(cell, "met2", min(cx, gx) - 0.16, gy - 0.145, max(cx, gx) + 0.16, gy + 0.145)
        router.pin(gate, gx, gy, "met2")

        # source: VSSA down to the guard ring, any other net to a pin of its own
        sx = snap(cx - side * SOURCE_JOG)
        edge = cx - side * (half - 0.035)
        if source == "VSSA":
            far = snap(cx - side * (SOURCE_JOG + 0.2))
            rect(cell, "met1", min(edge, far), cy - 0.2, max(edge, far), cy + 0.2)
            rect(cell, "met1", min(sx, far), inner_bottom - 0.1, max(sx, far), cy + 0.2)
        else:
            rect(cell, "met1", min(edge, sx), cy - 0.145, max(edge, sx), cy + 0.145)
            router.pin(source, sx, cy, "met1")
    return guard, xs


# ==============================================================================
# Load resistors
# ==============================================================================
def load_array(cell, router, x, y, reach):
    """LOAD_PATTERN segments in a p+ guard ring, (x, y) its outer lower-left corner.
    Chain A: DA at the bottom of its first segment, tops and bottoms linked in
    turn, VSSA at the bottom of its last. B likewise with DB."""
    count = len(LOAD_PATTERN)
    first = x + 0.41 + 1.5
    y0 = y + 0.41 + 1.5
    segments = [poly_resistor(cell, snap(first + k * LOAD_PITCH), y0, LOAD_WIDTH, LOAD_LENGTH)
                for k in range(count)]
    top_y = segments[0]["r1"][3]
    guard = guard_ring(cell, x, y, segments[-1]["r1"][2] + 1.5 + 0.41, top_y + 1.5 + 0.41)

    def centre(box):
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def link(a, b, end, metal, offset=0.0):
        xa, ya = centre(segments[a][end])
        xb, _ = centre(segments[b][end])
        ya += offset
        if metal == "met1":
            rect(cell, "met1", xa, ya - 0.25, xb, ya + 0.25)
        else:
            via(cell, "via", xa, ya)
            via(cell, "via", xb, ya)
            rect(cell, "met2", xa, ya - 0.2, xb, ya + 0.2)

    # DA and DB leave on met2 stubs towards the axis, where the preamp's buses are
    for letter, port, offset in (("A", "DA", -0.35), ("B", "DB", -0.85)):
        members = [k for k, name in enumerate(LOAD_PATTERN) if name == letter]
        xa, ya = centre(segments[members[0]]["r0"])
        ya = snap(ya + offset)
        via(cell, "via", xa, ya)
        rect(cell, "met2", xa - 0.16, ya - 0.15, reach + 0.16, ya + 0.15)
        router.pin(port, None, ya, "met2", (xa, reach))
        for step, (a, b) in enumerate(zip(members, members[1:])):
            end = "r1" if step % 2 == 0 else "r0"
            link(a, b, end, "met1" if b == a + 1 else "met2", 0.5 if end == "r0" else 0.0)
        last = members[-1]
        link(last, last + 1 if LOAD_PATTERN[last + 1] != letter else last - 1, "r0", "met1")

    # dummies: both heads to the guard ring sides
    for k in (0, count - 1):
        for end in ("r0", "r1"):
            x1, y1, x2, y2 = segments[k][end]
            edge = guard["inner"][0] - 0.2 if k == 0 else guard["inner"][2] + 0.2
            rect(cell, "met1", min(edge, x1), y1, max(edge, x2), y2)
    return guard


# ==============================================================================
# Comparator cell
# ==============================================================================
# Channel tracks bottom up, "S" a VSSA shield level. The StrongARM's own nets
# lie between shields, so that each side sees the same neighbours.
TRACK_ORDER = ["QBM2", "QBM1", "QM", "CKM", "STROBE", "Q", "QB", "EN", "IBIAS", "CKB",
               "S", "SAN", "SBN", "S", "PA", "PB", "S", "XA", "XB", "S"]


def group(x, fingers, strip_nets, gate_nets, width, length, lvt=False, **extra):
    return {"x": snap(x), "fingers": fingers, "strip_nets": strip_nets, "gate_nets": gate_nets,
            "width": width, "length": length, "lvt": lvt, **extra}


def row_width(fingers, length, gap=0.5):
    return len(fingers) * (length + gap) + gap


def centred(axis, fingers, length):
    return axis - row_width(fingers, length) / 2


def mirrored(axis, x, fingers, length):
    return 2 * axis - x - row_width(fingers, length)


def latch_cell(layout):
    cell = layout.create_cell("ossad_latch")

    # rings at the bottom
    ring_xs_plan = [snap(0.41 + 2.0 + k * RING_PITCH) for k in range(len(RINGS))]
    axis = snap((ring_xs_plan[AXIS_RING] + ring_xs_plan[AXIS_RING + 1]) / 2)
    router = Router(cell, axis)
    rings, ring_xs = ring_row(cell, router, 0.0, 0.0, RINGS)
    assert abs((ring_xs[AXIS_RING] + ring_xs[AXIS_RING + 1]) / 2 - axis) < 1e-6

    # PMOS bands, bottom up: StrongARM, then bias, buffers and logic, then the
    # two preamp rows. The StrongARM sits nearest its rings to keep PA, PB, XA
    # and XB short.
    pair_fingers = ["d" + "".join(unit * 2 for unit in PAIR_PATTERN) + "d"]
    pair_fingers.append(pair_fingers[0].translate(str.maketrans("AB", "BA")))
    drains = {"A": "DA", "B": "DB"}
    pair_groups = []
    for fingers in pair_fingers:
        nets = ["TAIL"]
        for unit in fingers[1:-1:2]:
            nets += ["TAIL", drains[unit]]
        nets += ["TAIL", "TAIL"]
        pair_groups.append([group(centred(axis, fingers, PAIR_LENGTH), fingers, nets,
                                  {"A": "INP", "B": "INN"}, PAIR_WIDTH, PAIR_LENGTH, True)])

    sa = "dAABBd"
    cross_x = axis - row_width(sa, 1.0) / 2 - 4.5 - row_width("a", 0.35)
    sat_x = axis - row_width(sa, 1.0) / 2 - 1.0 - row_width("T", 0.3)
    buffer_x = axis - row_width("dGGGGd", 1.0) / 2 - 3.5 - row_width("a", 0.3)
    bands = [
        [group(cross_x, "a", ["XA", "PA"], {"a": "XB"}, 2.0, 0.35, True,
               levels={"XA": 1, "PA": 2}, gate_levels={"XB": 0}, merge=True),
         group(sat_x, "T", ["VDDA", "SAT"], {"T": "CKB"}, 2.0, 0.3, levels={"SAT": 1},
               merge=True, separate_gates=True),
         group(centred(axis, sa, 1.0), sa, ["SAT", "SAT", "PA", "SAT", "PB", "SAT", "SAT"],
               {"A": "DA", "B": "DB"}, 4.0, 1.0, levels={"SAT": 1, "PA": 2, "PB": 2},
               gate_levels={"DA": 0, "DB": 0}, narrow=True, merge=True),
         group(mirrored(axis, sat_x, "T", 0.3), "T", ["SAT", "VDDA"], {"T": "CKB"}, 2.0, 0.3,
               levels={"SAT": 1}, merge=True, separate_gates=True),
         group(mirrored(axis, cross_x, "b", 0.35), "b", ["PB", "XB"], {"b": "XA"}, 2.0, 0.35, True,
               levels={"XB": 1, "PB": 2}, gate_levels={"XA": 0}, merge=True)],
        [group(axis - 16.0, "ab", ["VDDA", "CKB", "VDDA"], {"a": "STROBE", "b": "EN"}, 2.0, 0.3),
         group(buffer_x, "a", ["SAN", "VDDA"], {"a": "XA"}, 3.44, 0.3),
         group(centred(axis, "dGGGGd", 1.0), "dGGGGd",
               ["VDDA", "VDDA", "IBIAS", "VDDA", "TAIL", "VDDA", "VDDA"], {"G": "IBIAS"}, 10.0, 1.0,
               levels={"TAIL": 2, "IBIAS": 3}, merge=True),
         group(mirrored(axis, buffer_x, "b", 0.3), "b", ["VDDA", "SBN"], {"b": "XB"}, 3.44, 0.3),
         group(axis + 11.0, "E", ["IBIAS", "VDDA"], {"E": "EN"}, 0.42, 0.3, levels={"IBIAS": 3},
               merge=True),
         group(axis + 14.5, "ab", ["VDDA", "Q", "VDDA"], {"a": "SAN", "b": "QB"}, 0.84, 0.3),
         group(axis + 18.5, "abc", ["VDDA", "QB", "VDDA", "QB"], {"a": "SBN", "b": "Q", "c": "EN"},
               0.84, 0.3)],
    ] + pair_groups

    # well around every band, over the channel
    lefts = [g["x"] for band in bands for g in band]
    rights = [g["x"] + row_width(g["fingers"], g["length"]) for band in bands for g in band]
    well_x1, well_x2 = snap(min(lefts) - 1.0), snap(max(rights) + 1.0)
    channel_low = rings["outer"][3] + 0.5
    levels = len(TRACK_ORDER)
    well_bottom = snap(channel_low + 0.6 + levels * TRACK_PITCH + 1.0)
    y = well_bottom + 0.41 + 0.18 + 1.0
    band_tops = []
    for band in bands:
        top = pmos_band(cell, router, y, band, well_x1, well_x2)
        band_tops.append(top)
        y = top + BAND_GAP
    for top in band_tops[:-1]:
        tap_strip(cell, well_x1, well_x2, snap(top + BAND_GAP / 2))
    well_inner = (well_x1, well_bottom + 0.41 + 0.18, well_x2, band_tops[-1] + 0.6)
    well = tap_ring(cell, *well_inner)

    # loads above the well, centred on the axis
    load_width = 2 * (0.41 + 1.5) + (len(LOAD_PATTERN) - 1) * LOAD_PITCH + LOAD_WIDTH
    loads = load_array(cell, router, snap(axis - load_width / 2), snap(well[3] + 1.5), axis + 0.4)

    # channel
    channel_top = router.route(channel_low, TRACK_ORDER, rings["outer"][3])
    assert channel_top < well[1] - 0.5, (channel_top, well)

    # VSSA: the loads' guard ring down the west side to the rings' guard ring
    west = snap(min(well[0], rings["outer"][0]) - 1.5)
    rect(cell, "met1", west - 0.5, rings["outer"][1], west + 0.5, loads["outer"][3])
    rect(cell, "met1", west, rings["outer"][1], rings["outer"][0] + 0.41, rings["outer"][1] + 0.41)
    rect(cell, "met1", west, loads["outer"][3] - 0.41, loads["outer"][0] + 0.41, loads["outer"][3])

    # labels: ports and the nets the benches read
    for net in ("INP", "INN", "IBIAS", "STROBE", "EN", "Q", "DA", "DB", "XA", "XB", "TAIL"):
        if net in router.tracks:
            x1, x2, y_track = router.tracks[net]
            label(cell, "met4", net, snap((x1 + x2) / 2), snap(y_track))
            continue
        pin = max(router.pins[net], key=lambda pin: pin["y"] if pin["metal"] == "met2" else -1)
        label(cell, "met2", net, snap(pin["span"][0] + 0.1), snap(pin["y"]))
    label(cell, "met2", "VDDA", snap((well_x1 + well_x2) / 2), snap(well_inner[3] + TAP / 2))
    label(cell, "met1", "VSSA", west, snap(rings["outer"][1] + 0.2))
    return cell


def main(path="build/gds/ossad_latch.gds"):
    write_cell(latch_cell, "ossad_latch", path)

if __name__ == "__main__":
    main(*sys.argv[1:])
