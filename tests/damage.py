"""Damaged copies of a cell GDS, and of a SPICE view's text, for the gates that must catch
them (written to a run folder)."""
import re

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


# ---------------------------------------------------------------- SPICE view text

DEVICE = re.compile(r"^(X\S+) .* (sky130_fd_pr__\S+) (.*)$", re.M)


def devices(view) -> list:
    """[(instance, model, {property: value})] of the device lines of a SPICE view."""
    return [(m[1], m[2], {k: float(v) for k, v in (kv.split("=") for kv in m[3].split())})
            for m in DEVICE.finditer(view)]


def scale_device(view, inst, prop, factor) -> str:
    """The view with property `prop` of device `inst` multiplied by `factor`."""
    line = next(m[0] for m in DEVICE.finditer(view) if m[1] == inst)
    old = re.search(rf" {prop}=(\S+)", line)
    new = line.replace(old[0], f" {prop}={float(old[1]) * factor:.6g}")
    assert new != line, (inst, prop, factor)
    return view.replace(line, new)


def swap_ports(view, cell, a, b) -> str:
    """The view with ports `a` and `b` swapped in its .subckt line only."""
    line = next(ln for ln in view.splitlines() if ln.split()[:2] == [".subckt", cell])
    words = line.split()
    i, j = words.index(a), words.index(b)
    words[i], words[j] = b, a
    return view.replace(line, " ".join(words))


def spice_views(folder, cell, text):
    """A copy of the SPICE views (views/spice) in `folder` whose view of `cell` is `text`."""
    from ucharge.signoff.lvs import SCHEMATICS
    folder.mkdir(parents=True)
    for f in SCHEMATICS.glob("*.spice"):
        (folder / f.name).write_text(f.read_text())
    (folder / f"{cell}.spice").write_text(text)
    return folder
