"""What every cell of the row carries: rails, power-clock tracks, wells, implants, box."""
from ucharge.geometry import template as T
from ucharge.geometry.draw import mcons
from ucharge.cells.cell import Pin
from ucharge.rules.table import R


def rails(cv, width):
    """VGND (bottom) and VPWR (top) rails on met1 over li1, stitched by mcons every site."""
    pins = {}
    for net, yc, use in (("VGND", 0, "GROUND"), ("VPWR", T.ROW_H, "POWER")):
        m1 = cv.rect("met1", 0, yc - T.RAIL_M1_HALF, width, yc + T.RAIL_M1_HALF)
        cv.rect("li1", 0, yc - T.RAIL_LI_HALF, width, yc + T.RAIL_LI_HALF)
        for x in range(T.SITE_W // 2, width, T.SITE_W):
            mcons(cv, x, yc, 1)
        cv.pin("met1", net, m1)
        pins[net] = Pin(net, "met1", [m1], "INOUT", use)
    return pins


def tracks(cv, width):
    """The eight met2 power-clock tracks across the whole cell (straps by abutment)."""
    obs = []
    for net in T.TRACK_NETS:
        y = T.TRACK_Y[net]
        obs.append(("met2", cv.rect("met2", 0, y - T.TRACK_W // 2, width, y + T.TRACK_W // 2)))
    return obs


def wells(cv, width, tap=False):
    """hvi over the box, nwell over the top part. Logic cells: nsdm over the whole lower
    part, psdm over the upper part, edge to edge so that abutting cells merge them. The
    tap cell draws its implants around its ties only (ucharge/cells/tap.py)."""
    cv.rect("hvi", 0, 0, width, T.ROW_H)
    cv.rect("nwell", 0, T.NWELL_Y, width, T.ROW_H)
    if not tap:
        cv.rect("nsdm", 0, 0, width, T.NWELL_Y)
        cv.rect("psdm", 0, T.NWELL_Y, width, T.ROW_H)
    cv.rect("prbndry", 0, 0, width, T.ROW_H)


def body_pins(cv, pins, width):
    """Body pins of a logic cell: n-well (VPB) and p-substrate (VNB), joined to the rails
    by tap cells."""
    nw = (0, T.NWELL_Y, width, T.ROW_H)
    cv.pin("nwell", "VPB", nw)
    pins["VPB"] = Pin("VPB", "nwell", [nw], "INOUT", "POWER")
    sub = (0, 0, width, T.NWELL_Y - 500)
    cv.rect("pwell", *sub, pin=True)
    cv.label("pwell", "VNB", width // 2, 300)
    pins["VNB"] = Pin("VNB", "pwell", [sub], "INOUT", "GROUND")
