# ==============================================================================
# drawing.py : SKY130 layers and drawing primitives
# ==============================================================================
import os

import klayout.db as db

DBU = 0.001

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell":  (64, 20),  "diff":   (65, 20),  "tap":    (65, 44),
    "poly":   (66, 20),  "licon":  (66, 44),  "li":     (67, 20),
    "mcon":   (67, 44),  "met1":   (68, 20),  "via":    (68, 44),
    "met2":   (69, 20),  "via2":   (69, 44),  "met3":   (70, 20),
    "via3":   (70, 44),  "met4":   (71, 20),  "capm":   (89, 44),
    "nsdm":   (93, 44),  "psdm":   (94, 20),  "npc":    (95, 20),
    "lvtn":   (125, 44), "hvtp":   (78, 44),  "rpm":    (86, 20),
    "polyres": (66, 13), "areaid_sub": (81, 53),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def um(value):
    """Micrometres to database units, on the 5 nm grid."""
    return int(round(value / 0.005)) * 5


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """Draw one box in micrometres and return it as a db.Box."""
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def region(cell, name, shapes):
    """Draw a db.Region (database units) on one layer."""
    cell.shapes(layer(cell.layout(), name)).insert(shapes)


def label(cell, metal, text, x, y):
    """Port label on a metal, at a point that lies on that metal."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(um(x), um(y))))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_cell(draw, name, path):
    """Draw one cell into a new layout, write it to path and print its size."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    cell = draw(layout)
    layout.write(path)
    box = cell.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
    return cell
