"""Test cells drawn shape by shape for the sign-off checks (XOR and relaxed-rule report).

    python tests/cases/checks/draw.py OUTDIR      # writes OUTDIR/<case>.gds

Each case is one top cell named after it. Relaxed-rule cases come in pairs: *_below has
one figure 5 nm under the relaxed value (still at or above the kit minimum), *_at has the
same figure exactly at the relaxed value. Everything else in a case is drawn clear of
every other rule. Lengths in um.
"""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ucharge.geometry.layers import LAYERS  # noqa: E402


def box(cell, layer, x0, y0, x1, y1):
    lay, dt = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def grown(cell, layer, rect, d):
    x0, y0, x1, y1 = rect
    box(cell, layer, x0 - d, y0 - d, x1 + d, y1 + d)


def xor_dummy(c):
    """A made-up inverter-like cell on a 2.72 um row, 0.92 um wide: rails, two diffs,
    one gate, li1 straps. Its box matches kit cells of the same width, so the XOR runs
    in full against them."""
    box(c, "met1", 0, -0.24, 0.92, 0.24)
    box(c, "met1", 0, 2.48, 0.92, 2.96)
    box(c, "li1", 0, -0.085, 0.92, 0.085)
    box(c, "li1", 0, 2.635, 0.92, 2.805)
    box(c, "diff", 0.15, 0.30, 0.75, 0.95)
    box(c, "diff", 0.15, 1.50, 0.75, 2.45)
    box(c, "poly", 0.38, 0.17, 0.55, 2.60)
    box(c, "li1", 0.60, 0.35, 0.80, 2.40)
    box(c, "li1", 0.10, 1.10, 0.33, 1.40)


def width_poly(c, w):
    box(c, "poly", 0, 0, w, 1.0)


def width_m1(c, w):
    box(c, "met1", 0, 0, w, 1.0)


def space_li(c, s):
    box(c, "li1", 0, 0, 0.5, 0.5)
    box(c, "li1", 0.5 + s, 0, 1.0 + s, 0.5)


def space_poly(c, s):
    box(c, "poly", 0, 0, 0.2, 1.0)
    box(c, "poly", 0.2 + s, 0, 0.4 + s, 1.0)


def space_ndiff_nwell(c, s):
    """Thick-oxide n-diffusion (diff, nsdm, hvi) beside an n-well: a derived-layer spacing."""
    d = (0, 0, 0.5, 0.5)
    box(c, "diff", *d)
    grown(c, "nsdm", d, 0.13)
    box(c, "nwell", 0.5 + s, -0.2, 1.34 + s, 0.7)
    box(c, "hvi", -1.0, -1.0, 2.5, 1.5)


def encl_implant(c, e):
    d = (0, 0, 0.5, 0.5)
    box(c, "diff", *d)
    grown(c, "nsdm", d, e)


def encl_nwell_pdiff(c, e):
    """Thick-oxide p-diffusion in an n-well: a derived-layer enclosure."""
    d = (0, 0, 0.5, 0.5)
    box(c, "diff", *d)
    grown(c, "psdm", d, 0.13)
    grown(c, "nwell", d, e)
    box(c, "hvi", -1.0, -1.0, 1.5, 1.5)


def encl1d_li(c, e):
    """A licon whose li1 is flush left and right, 0.08 above and e below: legal in one
    direction only when e reaches the value."""
    box(c, "licon1", 0, 0, 0.17, 0.17)
    box(c, "li1", 0, -e, 0.17, 0.25)


def ext_endcap(c, e):
    """A 0.5 um gate across a diff; the poly runs 0.3 past the diff below, e above."""
    box(c, "diff", 0, 0, 1.25, 0.5)
    box(c, "poly", 0.375, -0.3, 0.875, 0.5 + e)


def ext_sd(c, e):
    """A 0.5 um gate across a diff; the diff runs 0.3 past the poly on the left, e on the
    right."""
    box(c, "poly", 0.5, -0.3, 1.0, 0.8)
    box(c, "diff", 0.2, 0, 1.0 + e, 0.5)


PAIRS = {   # case -> (drawing, value at the relaxed column, 5 nm under it)
    "width_poly": (width_poly, 0.170, 0.165),
    "width_m1": (width_m1, 0.170, 0.165),
    "space_li": (space_li, 0.190, 0.185),
    "space_poly": (space_poly, 0.230, 0.225),
    "space_ndiff_nwell": (space_ndiff_nwell, 0.370, 0.365),
    "encl_implant": (encl_implant, 0.130, 0.125),
    "encl_nwell_pdiff": (encl_nwell_pdiff, 0.360, 0.355),
    "encl1d_li": (encl1d_li, 0.080, 0.075),
    "ext_endcap": (ext_endcap, 0.150, 0.145),
    "ext_sd": (ext_sd, 0.250, 0.245),
}


def write(outdir: Path, name: str, draw, *args) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    draw(cell, *args)
    path = outdir / f"{name}.gds"
    lib.write_gds(path)
    return path


def draw_all(outdir) -> dict:
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = {"xor_dummy": write(outdir, "xor_dummy", xor_dummy)}
    for case, (draw, at, below) in PAIRS.items():
        paths[f"{case}_at"] = write(outdir, f"{case}_at", draw, at)
        paths[f"{case}_below"] = write(outdir, f"{case}_below", draw, below)
    return paths


if __name__ == "__main__":
    for name, path in draw_all(sys.argv[1]).items():
        print(name, path)
