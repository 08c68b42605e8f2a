"""Damaged copies of a cell GDS for the gates that must catch them (written to a run folder)."""
import gdstk

from ucharge.geometry.draw import STAMP
from ucharge.geometry.layers import LAYERS, LABEL, PIN


def _open(src):
    lib = gdstk.read_gds(str(src))
    return lib, {c.name: c for c in lib.cells}


def _save(lib, dst):
    lib.write_gds(str(dst), timestamp=STAMP)
    return dst


def _box(b):
    return gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000))


def erase(src, dst, cell, layer, box, pin=False):
    """Remove everything drawn on `layer` (its pin shapes with pin=True) inside `box` (nm)."""
    lib, cells = _open(src)
    c = cells[cell]
    lay, dt = PIN[layer] if pin else LAYERS[layer]
    keep = [p for p in c.polygons if (p.layer, p.datatype) != (lay, dt)]
    mine = [p for p in c.polygons if (p.layer, p.datatype) == (lay, dt)]
    cut = gdstk.boolean(mine, [_box(box)], "not", layer=lay, datatype=dt)
    c.remove(*c.polygons)
    c.add(*keep, *cut)
    return _save(lib, dst)


def add(src, dst, cell, layer, box):
    lib, cells = _open(src)
    lay, dt = LAYERS[layer]
    cells[cell].add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000), layer=lay, datatype=dt))
    return _save(lib, dst)


def drop_layer(src, dst, cell, layer):
    lib, cells = _open(src)
    lay, dt = LAYERS[layer]
    c = cells[cell]
    gone = [p for p in c.polygons if (p.layer, p.datatype) == (lay, dt)]
    assert gone, f"{cell} draws no {layer}"
    c.remove(*gone)
    return _save(lib, dst)


def swap_labels(src, dst, cell, a, b):
    lib, cells = _open(src)
    n = 0
    for lab in cells[cell].labels:
        if lab.text in (a, b):
            lab.text = b if lab.text == a else a
            n += 1
    assert n >= 2, f"labels {a}/{b} not found in {cell}"
    return _save(lib, dst)
