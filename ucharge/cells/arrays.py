"""Test structures from built cells: a row strip (tap|cell|tap) and an abutment array
(cells abutted between taps in three rows, the middle one mirrored)."""
from pathlib import Path

import gdstk

from ucharge.geometry import template as T
from ucharge.geometry.draw import STAMP


def _load(cells, names):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    done = {}
    for n in set(names):
        src = gdstk.read_gds(str(cells[n].gds))
        for c in src.cells:
            if c.name not in done:
                done[c.name] = c
                lib.add(c)
    return lib, done


BODY_PINS = ("VPB", "VNB")     # never promoted: bodies must reach the rails through taps


def _promote(top, cell, x):
    """Top-level pin shapes and labels for the pins of one instance at x (row 0)."""
    from ucharge.geometry.layers import PIN, LABEL
    for pin in cell.pins.values():
        if pin.name in BODY_PINS:
            continue
        lay, dt = PIN[pin.layer]
        for (x0, y0, x1, y1) in pin.rects:
            top.add(gdstk.rectangle(((x + x0) / 1000, y0 / 1000), ((x + x1) / 1000, y1 / 1000), layer=lay, datatype=dt))
        x0, y0, x1, y1 = pin.rects[0]
        cx, cy = x + (x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5
        top.add(gdstk.Label(pin.name, (cx / 1000, cy / 1000), layer=LABEL[pin.layer][0], texttype=LABEL[pin.layer][1]))


def compose(cells, rows, name, path, promote=None):
    """rows: list of lists of cell names, bottom row first; odd rows are mirrored (MX).
    promote: index in row 0 of the instance whose pins become the top's pins."""
    names = [n for r in rows for n in r]
    lib, loaded = _load(cells, names)
    top = gdstk.Cell(name)
    for k, r in enumerate(rows):
        x = 0
        for n in r:
            if k == 0 and promote is not None and r.index(n) == promote and cells[n].name == n:
                _promote(top, cells[n], x)
            if k % 2 == 0:
                top.add(gdstk.Reference(loaded[n], (x / 1000, k * T.ROW_H / 1000)))
            else:
                top.add(gdstk.Reference(loaded[n], (x / 1000, (k + 1) * T.ROW_H / 1000), x_reflection=True))
            x += cells[n].width
    lib.add(top)
    lib.write_gds(str(path), timestamp=STAMP)
    return Path(path)


def strip(cells, cell, path, taps=True):
    row = ["tap", cell, "tap"] if taps else [cell]
    return compose(cells, [row], f"strip_{cell}", path, promote=row.index(cell))


def abutment(cells, cell, path, n=3):
    """Three rows: the middle one mirrored, sharing VPWR with the row below and VGND with
    the row above, so that both top-bottom abutments are checked (taps over taps too)."""
    row = ["tap"] + [cell] * n + ["tap"]
    return compose(cells, [row, row, row], f"array_{cell}", path)
