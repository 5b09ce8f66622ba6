# ==============================================================================
# ossad_calsw.py : input and calibration switch cell
# ==============================================================================
import sys


from drawing import label, rect, write_cell
from enclosed import (COLUMN_GAP, GATE_DROP, GUARD, MARGIN, ROW_GAP, enclosed_nmos, guard_ring,
                      ring_size, strap, via1, via2, vssa_exit)

# ------------------------------------------------------------------------------
# Device plan
# ------------------------------------------------------------------------------
# Rows bottom up, D a dummy tied to VSSA. Each row is mirrored about the cell's
# centre line, so S1 and S3 (and S2 and S4) see the same neighbours and wires.
ROWS = (("D", "S1", "S1", "S1", "S1", "S3", "S3", "S3", "S3", "D"),
        (None, None, None, "D", "S2", "S4", "D", None, None, None))
INNER  = 0.28
LENGTH = 0.15

DRAIN  = {"S1": "INP", "S2": "INP", "S3": "INN", "S4": "INN"}
SOURCE = {"S1": "VIN", "S2": "VCAL", "S3": "OUT", "S4": "VCAL"}
GATE   = {"S1": "TRK", "S2": "CAL", "S3": "FB", "S4": "ZERO"}


def columns_of(row, role):
    return [column for column, name in enumerate(row) if name == role]


# ==============================================================================
# Switch cell
# ==============================================================================
def calsw_cell(layout):
    cell = layout.create_cell("ossad_calsw")
    size = ring_size(INNER, LENGTH)
    band = size / 2 - 0.035
    columns = len(ROWS[0])

    # grid and guard ring
    left = GUARD + MARGIN
    bottom = GUARD + MARGIN
    xs = [left + size / 2 + column * (size + COLUMN_GAP) for column in range(columns)]
    ys = [bottom + size / 2 + row * (size + ROW_GAP) for row in range(len(ROWS))]
    right = xs[-1] + size / 2
    top = ys[-1] + size / 2
    guard = guard_ring(cell, 0, 0, right + MARGIN + GUARD, top + MARGIN + GUARD, GUARD)
    x1, y1, x2, y2 = guard["outer"]
    gate_ys = [cy - size / 2 - GATE_DROP for cy in ys]

    # rings
    for row, roles in enumerate(ROWS):
        for column, role in enumerate(roles):
            if role:
                enclosed_nmos(cell, xs[column], ys[row], INNER, LENGTH, lvt=False, dummy=role == "D")

    # A dummy's met1 is filled solid. Its frame, pad and ties would otherwise
    # leave holes under the met1 hole area and a gap at the spacing limit.
    for row, roles in enumerate(ROWS):
        for column in columns_of(roles, "D"):
            rect(cell, "met1", xs[column] - band, ys[row] - band, xs[column] + band, ys[row] + band)

    # n+ implant over each row, so that no gap opens between the rings
    for row, roles in enumerate(ROWS):
        used = [column for column, role in enumerate(roles) if role]
        low = ys[row] - size / 2 - 0.135 if row == 0 else ys[row - 1]
        rect(cell, "nsdm", xs[used[0]] - size / 2 - 0.135, low,
             xs[used[-1]] + size / 2 + 0.135, ys[row] + size / 2 + 0.135)

    # sources bridged ring to ring within each switch
    for row, roles in enumerate(ROWS):
        for column in range(columns - 1):
            role = roles[column]
            if role and role != "D" and SOURCE[role] == SOURCE.get(roles[column + 1]):
                rect(cell, "met1", xs[column] + band, ys[row] - band,
                     xs[column + 1] - band, ys[row] + band)

    # dummies to VSSA: bottom row out to the sides, top row up to the guard ring
    bottom_row = ROWS[0]
    rect(cell, "met1", guard["inner"][0], ys[0] - band, xs[0] - band, ys[0] + band)
    rect(cell, "met1", xs[-1] + band, ys[0] - band, guard["inner"][2], ys[0] + band)
    for column in columns_of(ROWS[1], "D"):
        rect(cell, "met1", xs[column] - 0.25, ys[1] + 0.4, xs[column] + 0.25, guard["inner"][3])

    # gate rails, out on met2 through the nearer cell edge. The bottom row's
    # vias sit under the end dummies, whose gate pads carry no mcon.
    centre = (x1 + x2) / 2
    exits = {}
    for row, roles in enumerate(ROWS):
        gy = gate_ys[row]
        for role in sorted({role for role in roles if role and role != "D"}):
            used = columns_of(roles, role)
            if row == 0:
                tap_x = xs[0] if xs[used[0]] < centre else xs[-1]
            else:
                tap_x = xs[used[0] - 2] if xs[used[0]] < centre else xs[used[-1] + 2]
            rail = [xs[used[0]], xs[used[-1]], tap_x]
            rect(cell, "met1", min(rail) - 0.16, gy - 0.145, max(rail) + 0.16, gy + 0.145)
            via1(cell, tap_x, gy)
            if row == 0:
                rect(cell, "met2", tap_x - 0.16, y1, tap_x + 0.16, gy + 0.145)
                exits[GATE[role]] = (tap_x, y1 + 0.1)
            else:
                rect(cell, "met2", tap_x - 0.16, gy - 0.145, tap_x + 0.16, y2)
                exits[GATE[role]] = (tap_x, y2 - 0.1)

    # VIN and OUT: between the first two rings of S1 and the last two of S3, down
    for role, pair in (("S1", columns_of(bottom_row, "S1")[:2]),
                       ("S3", columns_of(bottom_row, "S3")[-2:])):
        sx = (xs[pair[0]] + xs[pair[1]]) / 2
        via1(cell, sx, ys[0])
        rect(cell, "met2", sx - 0.16, y1, sx + 0.16, ys[0] + 0.145)
        exits[SOURCE[role]] = (sx, y1 + 0.1)

    # VCAL: between S2 and S4, up
    s2, s4 = columns_of(ROWS[1], "S2")[0], columns_of(ROWS[1], "S4")[0]
    assert s4 == s2 + 1
    vx = (xs[s2] + xs[s4]) / 2
    via1(cell, vx, ys[1])
    rect(cell, "met2", vx - 0.16, ys[1] - 0.145, vx + 0.16, y2)
    exits["VCAL"] = (vx, y2 - 0.1)

    # INP and INN: drains strapped on met3, up the inner column through S2 or S4
    for signal, reference in (("S1", "S2"), ("S3", "S4")):
        used = columns_of(bottom_row, signal)
        column = columns_of(ROWS[1], reference)[0]
        assert column in used
        strap(cell, xs[used[0]] - 0.2, xs[used[-1]] + 0.2, ys[0])
        for each in used:
            via2(cell, xs[each], ys[0], 0.35)
        rect(cell, "met2", xs[column] - 0.175, ys[0], xs[column] + 0.175, y2)
        exits[DRAIN[signal]] = (xs[column], y2 - 0.1)

    vssa_exit(cell, {"guard": guard}, centre)
    for net, (x, y) in exits.items():
        label(cell, "met2", net, x, y)
    return cell


def main(path="build/gds/ossad_calsw.gds"):
    write_cell(calsw_cell, "ossad_calsw", path)

if __name__ == "__main__":
    main(*sys.argv[1:])
