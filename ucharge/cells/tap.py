"""tap: n-well tie to VPWR and substrate tie to VGND, two sites wide, carrying the rails
and the power-clock tracks. Logic cells carry no ties; rows put a tap at each end."""
from ucharge.geometry import template as T
from ucharge.geometry.draw import Canvas, licons, cut_span
from ucharge.cells.cell import Cell
from ucharge.cells import row
from ucharge.rules.table import R

WIDTH = 2 * T.SITE_W


def build() -> Cell:
    cv = Canvas("tap")
    w = WIDTH
    pins = row.rails(cv, w)
    obs = row.tracks(cv, w)
    row.wells(cv, w, tap=True)
    cx = w // 2
    encl = R("tap_licon_encl_1d")
    half_x = R("licon_size") // 2 + 35              # tap 0.24 um wide, inside nwell by 0.36
    n = 2
    span = cut_span(n, R("licon_size"), R("licon_space"))
    # n+ tie in the n-well, below the nwell-enclosure line under VPWR
    ntop = T.ROW_H - R("nwell_ntap_encl")
    nbot = ntop - span - 2 * encl
    cv.rect("tap", cx - half_x, nbot, cx + half_x, ntop)
    imp = R("implant_diff_encl")
    cv.rect("nsdm", cx - half_x - imp, nbot - imp, cx + half_x + imp, ntop + imp)
    licons(cv, cx, (nbot + ntop) // 2, n)
    cv.rect("li1", cx - R("licon_size") // 2, nbot + encl - R("li_licon_encl_1d"), cx + R("licon_size") // 2, T.ROW_H)
    # p+ tie in the substrate, above VGND
    pbot = 200
    ptop = pbot + span + 2 * encl
    cv.rect("tap", cx - half_x, pbot, cx + half_x, ptop)
    # psdm down to the VGND edge: a tap mirrored below (rows share VGND) merges with it
    cv.rect("psdm", cx - half_x - imp, 0, cx + half_x + imp, ptop + imp)
    licons(cv, cx, (pbot + ptop) // 2, n)
    cv.rect("li1", cx - R("licon_size") // 2, 0, cx + R("licon_size") // 2, ptop - encl + R("li_licon_encl_1d"))
    return Cell("tap", w, T.ROW_H, pins=pins, obs=obs, gds=None), cv
