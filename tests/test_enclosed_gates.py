# ==============================================================================
# test_enclosed_gates.py : every drawn NMOS is an enclosed gate in a p+ ring
# ==============================================================================
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
# The drawn cells, as the core configuration lists them
DRAWN = [ROOT / "build" / "gds" / f"{cell}.gds"
         for cell in tomllib.loads((ROOT / "signoff" / "ossad_core.toml").read_text())["library"]["cells"]]

DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
NWELL, NSDM, PSDM = (64, 20), (93, 44), (94, 20)


def layer_region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def gate_faults(path):
    """Faults of the NMOS gates in a GDS file, and the number of gates checked."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AssertionError(f"{path}: {len(tops)} top cells")
    cell = tops[0]
    diff = layer_region(layout, cell, DIFF)
    ndiff = diff & layer_region(layout, cell, NSDM)
    gates = ((layer_region(layout, cell, POLY) & ndiff) - layer_region(layout, cell, NWELL)).merged()
    ptap = (layer_region(layout, cell, TAP) & layer_region(layout, cell, PSDM)).merged()
    ring_holes = db.Region()
    for ring in ptap.each():
        for hole in range(ring.holes()):
            ring_holes.insert(db.Polygon(list(ring.each_point_hole(hole))))

    faults = []
    for gate in gates.each():
        where = f"gate at ({gate.bbox().center().x / 1000:.3f}, {gate.bbox().center().y / 1000:.3f}) um"
        if gate.holes() == 0:
            faults.append(f"{where} has no hole")
            continue
        holes = db.Region()
        for hole in range(gate.holes()):
            holes.insert(db.Polygon(list(gate.each_point_hole(hole))))
        if (holes & ndiff).is_empty():
            faults.append(f"{where} holds no drain diffusion in its hole")
        if not (db.Region(gate) - ring_holes).is_empty():
            faults.append(f"{where} lies outside every p+ ring")
    return faults, gates.count()


# ------------------------------------------------------------------------------
# The drawn analog blocks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("path", DRAWN, ids=lambda path: path.stem)
def test_drawn_nmos_are_enclosed_gates(path):
    assert path.exists(), f"{path} is missing; run make layout"
    faults, count = gate_faults(path)
    assert faults == []
    schematic = (ROOT / "spice" / f"{path.stem}.spice").read_text()
    assert (count > 0) == ("nfet" in schematic)


# ------------------------------------------------------------------------------
# Planted faults in copies of the op-amp
# ------------------------------------------------------------------------------
def planted_copy(tmp_path, draw):
    """A copy of the op-amp GDS with extra shapes from draw(cell, layer) added."""
    source = DRAWN[0]
    assert source.exists(), f"{source} is missing; run make layout"
    copy = tmp_path / source.name
    shutil.copy(source, copy)
    layout = db.Layout()
    layout.read(str(copy))
    cell = layout.top_cells()[0]
    draw(cell, lambda spec: layout.layer(*spec))
    layout.write(str(copy))
    return copy


def inside_first_ring(path):
    """A free 3 x 3 um spot inside the op-amp's first p+ ring hole, in um."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    ptap = (layer_region(layout, cell, TAP) & layer_region(layout, cell, PSDM)).merged()
    used = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))) + \
        db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    for ring in ptap.each():
        for hole in range(ring.holes()):
            area = db.Region(db.Polygon(list(ring.each_point_hole(hole)))) - used.sized(400)
            for spot in area.each():
                box = spot.bbox()
                if box.width() > 3000 and box.height() > 3000:
                    return box.left / 1000 + 0.2, box.bottom / 1000 + 0.2
    raise AssertionError("no free spot inside any p+ ring")


def rectangular_nmos(cell, layer, x, y):
    cell.shapes(layer(DIFF)).insert(db.DBox(x, y, x + 1.5, y + 1.0))
    cell.shapes(layer(NSDM)).insert(db.DBox(x - 0.125, y - 0.125, x + 1.625, y + 1.125))
    cell.shapes(layer(POLY)).insert(db.DBox(x + 0.675, y - 0.13, x + 0.825, y + 1.13))


def test_planted_rectangular_nmos_is_caught(tmp_path):
    x, y = inside_first_ring(DRAWN[0])
    copy = planted_copy(tmp_path, lambda cell, layer: rectangular_nmos(cell, layer, x, y))
    faults, _ = gate_faults(copy)
    assert len(faults) == 1
    assert "has no hole" in faults[0]


def test_planted_nmos_outside_rings_is_caught(tmp_path):
    layout = db.Layout()
    layout.read(str(DRAWN[0]))
    box = layout.top_cells()[0].dbbox()

    def ring_outside(cell, layer):
        x, y = box.right + 5, box.bottom
        cell.shapes(layer(DIFF)).insert(db.DBox(x, y, x + 2.0, y + 2.0))
        cell.shapes(layer(NSDM)).insert(db.DBox(x - 0.125, y - 0.125, x + 2.125, y + 2.125))
        poly = db.DPolygon(db.DBox(x + 0.3, y + 0.3, x + 1.7, y + 1.7))
        poly.insert_hole(db.DBox(x + 0.8, y + 0.8, x + 1.2, y + 1.2))
        cell.shapes(layer(POLY)).insert(poly)

    faults, _ = gate_faults(planted_copy(tmp_path, ring_outside))
    assert len(faults) == 1
    assert "outside every p+ ring" in faults[0]


def test_ring_without_drain_is_caught(tmp_path):
    def ring_over_field(cell, layer):
        x, y = box.right + 5, box.bottom
        # diffusion only under the ring itself, none in its hole
        ring = db.DPolygon(db.DBox(x, y, x + 2.0, y + 2.0))
        ring.insert_hole(db.DBox(x + 0.8, y + 0.8, x + 1.2, y + 1.2))
        cell.shapes(layer(DIFF)).insert(ring)
        cell.shapes(layer(NSDM)).insert(db.DBox(x - 0.125, y - 0.125, x + 2.125, y + 2.125))
        cell.shapes(layer(POLY)).insert(ring)
        for side in [(x - 1, y - 1, x + 3, y - 0.5), (x - 1, y + 2.5, x + 3, y + 3),
                     (x - 1, y - 0.5, x - 0.5, y + 2.5), (x + 2.5, y - 0.5, x + 3, y + 2.5)]:
            cell.shapes(layer(TAP)).insert(db.DBox(*side))
            cell.shapes(layer(PSDM)).insert(db.DBox(*side))

    layout = db.Layout()
    layout.read(str(DRAWN[0]))
    box = layout.top_cells()[0].dbbox()
    faults, _ = gate_faults(planted_copy(tmp_path, ring_over_field))
    assert len(faults) == 1
    assert "holds no drain diffusion" in faults[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(Exception):
        gate_faults(tmp_path / "absent.gds")
