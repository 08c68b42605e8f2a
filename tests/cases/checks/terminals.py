"""Drawn terminals for the contacts check (ucharge/signoff/contacts.py), one per kind of
terminal and per keep-out that can bound its room, in integer nm from the rule table.

Each terminal's room runs along y and is set by one length: at LIMIT[name] two cuts fit
(room 2), 5 nm less only one (room 1), one pitch more three. `draw(cell, name, x0, length,
cuts)` draws terminal `name` at x0 holding `cuts` cuts at legal places from its bottom.

    python tests/cases/checks/terminals.py OUTDIR     # writes OUTDIR/terminals.gds, all at LIMIT
"""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ucharge.geometry.layers import LAYERS  # noqa: E402
from ucharge.rules.table import R  # noqa: E402

LIC, LSP = R("licon_size"), R("licon_space")
MC, MSP = R("mcon_size"), R("mcon_space")
VIA, VSP = R("via_size"), R("via_space")
PITCH = {"licon1": LIC + LSP, "mcon": MC + MSP, "via": VIA + VSP}
GATE_L = 500


def box(cell, layer, x0, y0, x1, y1):
    lay, dt = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=lay, datatype=dt))


def cuts(cell, layer, size, x, y0, n):
    """n cuts of `size` from (x, y0) upwards, a pitch apart; their boxes."""
    out = []
    for i in range(n):
        y = y0 + i * PITCH[layer]
        box(cell, layer, x, y, x + size, y + size)
        out.append((x, y, x + size, y + size))
    return out


def li1_over(cell, cut_boxes):
    """li1 over licon1 cuts, li.5's one-direction enclosure along x, flush along y."""
    x0, y0 = cut_boxes[0][:2]
    x1, y1 = cut_boxes[-1][2:]
    box(cell, "li1", x0 - R("li_licon_encl_1d"), y0, x1 + R("li_licon_encl_1d"), y1)


# name -> (kind, cut layer, the length at which two cuts just fit)
LIMIT = {
    "diff": ("diff", "licon1", 2 * LIC + LSP + 2 * R("diff_licon_encl_1d")),
    "diff_gate": ("diff", "licon1", R("licon_gate_space") + 2 * LIC + LSP + R("diff_licon_encl_1d")),
    "tap": ("tap", "licon1", 2 * LIC + LSP + 2 * R("tap_licon_encl_1d")),
    "poly": ("poly", "licon1", 2 * LIC + LSP + 2 * R("poly_licon_encl")),
    "poly_ndiff": ("poly", "licon1", R("polycon_diff_space") + 2 * LIC + LSP + R("poly_licon_encl")),
    "poly_pdiff": ("poly", "licon1", R("polycon_pdiff_space") + 2 * LIC + LSP + R("poly_licon_encl")),
    "tap_li1": ("tap", "licon1", R("tap_licon_encl_1d") + 2 * LIC + LSP + R("li_space")),
    "mcon": ("mcon", "mcon", 2 * MC + MSP + 2 * R("m1_mcon_encl_1d")),
    "via": ("via", "via", 2 * VIA + VSP + 2 * max(R("m1_via_encl_1d"), R("m2_via_encl_1d"))),
}


def draw(cell, name, x0, length, n):
    """Terminal `name` at x0 with its room set by `length`, holding n cuts."""
    if name == "diff":                  # bare diffusion, licon.5a across, licon.5c along
        w = LIC + 2 * R("diff_licon_encl")
        box(cell, "diff", x0, 0, x0 + w, length)
        li1_over(cell, cuts(cell, "licon1", LIC, x0 + R("diff_licon_encl"), R("diff_licon_encl_1d"), n))
    elif name == "diff_gate":           # diffusion above a gate: licon.11 from the gate
        w = LIC + 2 * R("diff_licon_encl")
        box(cell, "poly", x0 - 300, -GATE_L, x0 + w + 300, 0)
        box(cell, "diff", x0, -GATE_L - 300, x0 + w, length)
        li1_over(cell, cuts(cell, "licon1", LIC, x0 + R("diff_licon_encl"), R("licon_gate_space"), n))
    elif name == "tap":                 # tap, licon.7 along
        box(cell, "tap", x0, 0, x0 + 240, length)
        li1_over(cell, cuts(cell, "licon1", LIC, x0 + 35, R("tap_licon_encl_1d"), n))
    elif name == "poly":                # bare poly, licon.8a across, licon.8 along
        w = LIC + 2 * R("poly_licon_encl_1d")
        box(cell, "poly", x0, 0, x0 + w, length)
        li1_over(cell, cuts(cell, "licon1", LIC, x0 + R("poly_licon_encl_1d"), R("poly_licon_encl"), n))
    elif name in ("poly_ndiff", "poly_pdiff"):   # poly above a gate: licon.14 / licon.9 from the diffusion
        w = LIC + 2 * R("poly_licon_encl_1d")
        box(cell, "diff", x0 - 300, -GATE_L, x0 + w + 300, 0)
        if name == "poly_pdiff":
            box(cell, "psdm", x0 - 430, -GATE_L - 130, x0 + w + 430, 130)
        box(cell, "poly", x0, -GATE_L - 200, x0 + w, length)
        space = R("polycon_pdiff_space" if name == "poly_pdiff" else "polycon_diff_space")
        li1_over(cell, cuts(cell, "licon1", LIC, x0 + R("poly_licon_encl_1d"), space, n))
    elif name == "tap_li1":             # tap under li1 of another net: li.3 from it
        box(cell, "tap", x0, 0, x0 + 240, length + LIC)      # ends under that li1
        box(cell, "li1", x0 - 300, length, x0 + 540, length + LIC)
        li1_over(cell, cuts(cell, "licon1", LIC, x0 + 35, R("tap_licon_encl_1d"), n))
    elif name == "mcon":                # li1 under met1: m1.4 across, m1.5 along
        box(cell, "li1", x0, 0, x0 + MC, length)
        box(cell, "met1", x0 - R("m1_mcon_encl"), 0, x0 + MC + R("m1_mcon_encl"), length)
        cuts(cell, "mcon", MC, x0, R("m1_mcon_encl_1d"), n)
    elif name == "via":                 # met1 under met2: via.4a / m2.4 across, via.5a / m2.5 along
        e = max(R("m1_via_encl"), R("m2_via_encl"))
        e1 = max(R("m1_via_encl_1d"), R("m2_via_encl_1d"))
        for layer in ("met1", "met2"):
            box(cell, layer, x0, 0, x0 + VIA + 2 * e, length)
        cuts(cell, "via", VIA, x0 + e, e1, n)
    else:
        raise KeyError(name)


STEP = 3000          # terminals this far apart in x: no keep-out reaches a neighbour


def write(path, top, rows):
    """One GDS, top cell `top`, of rows [(name, length, cuts)] side by side; returns
    {name: x0} of each terminal drawn."""
    cell = gdstk.Cell(top)
    where = {}
    for i, (name, length, n) in enumerate(rows):
        where[name] = i * STEP
        draw(cell, name, i * STEP, length, n)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return where


if __name__ == "__main__":
    out = Path(sys.argv[1])
    write(out / "terminals.gds", "terminals", [(n, LIMIT[n][2], 2) for n in LIMIT])
    print(out / "terminals.gds")
