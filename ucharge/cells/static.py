"""Static CMOS family generator. inv_3v3: the static inverter on VPWR/VGND (3.3 V), the
reference the energy report compares the EEL chain with.

Floor plan (x0 = cell centre): one vertical gate poly A over an n strip and a p strip in
the rows eel_buf uses:
  n strip (y NY0..NY1):  VGND | A | Y      (dogbone: the contact ends widen for two licons)
  p strip (y PY0..PY1):  VPWR | A | Y
A is contacted by two stacked poly licons between the strips; its li1 runs up over the
gate to met1 track 9 (the one via1 landing of a row), and so does the Y strap that joins
the two drains. Every terminal has two licons or more.

Width: the fewest sites that hold the p strip inside the cell's own n-well. The n-well
ends at the cell box, so the p diffusion keeps nwell_pdiff_encl (diff/tap.17) from both
edges: 2 x 0.36 + 1.12 um (contacted 0.5 um gate) = 1.84 um, four sites. Three sites
leave at best 0.18 um (1.44 - 1.08 um with licon.5a across both contacts), below the
kit's 0.33 um too; a horizontal gate leaves 0.22 um (W = 1.0 um across).
The n strip keeps hvntm_ndiff_encl (0.2 um) from both edges; its hvntm band covers
eel_buf's, so the two abut.
Bodies: PMOS on the n-well (VPB), NMOS on the substrate (VNB); a tap cell ties them.
"""
from ucharge.geometry import template as T
from ucharge.geometry.draw import Canvas, licons, cut_span
from ucharge.cells.cell import Cell, Pin
from ucharge.cells import row, eel
from ucharge.rules.table import R

L = 500
NY0 = eel.NY0                 # strip rows of eel_buf
PY0 = eel.PY0
TRACK9_TOP = T.M1_OFFSET + 9 * T.M1_PITCH + 85      # li1 pins reach met1 track 9


def inv(name, wp, wn):
    lic, h = R("licon_size"), R("licon_size") // 2
    e_li = R("li_licon_encl_1d")
    enc, enc1 = R("diff_licon_encl"), R("diff_licon_encl_1d")
    span2 = cut_span(2, lic, R("licon_space"))
    ny1, py1 = NY0 + wn, PY0 + wp
    # p strip: licons licon.11 from the gate, licon.5c across (0.06), licon.5a along it
    p_off = R("licon_gate_space") + h
    p_cuts = max(n for n in (1, 2, 3, 4) if cut_span(n, lic, R("licon_space")) + 2 * enc <= wp)
    p_half = L // 2 + p_off + h + enc1
    # n strip: too narrow for two stacked licons, so its ends widen (dogbone) poly.4 clear
    # of the gate poly, each widening diff/tap.14 wide with its licons centred
    assert wn < span2 + 2 * enc1
    ear = max(R("mvdiff_width"), lic + 2 * enc)
    n_off = R("poly_diff_space") + ear // 2
    n_half = L // 2 + R("poly_diff_space") + ear
    n_tall = span2 + 2 * enc1
    need = max(2 * (p_half + R("nwell_pdiff_encl")),
               2 * (n_half + max(R("hvntm_ndiff_encl"), R("mvdiff_space") // 2)))
    width = -(-need // T.SITE_W) * T.SITE_W
    x0 = width // 2

    cv = Canvas(name)
    pins = row.rails(cv, width)
    obs = row.tracks(cv, width)
    row.wells(cv, width)
    gx0, gx1 = x0 - L // 2, x0 + L // 2

    def column(x, yc, n):
        span = cut_span(n, lic, R("licon_space"))
        licons(cv, x, yc, n)
        return yc - span // 2 - e_li, yc + span // 2 + e_li       # li1 extent over the cuts

    # n strip: the channel strip and the two widened contact ends
    nyc = (NY0 + ny1) // 2
    cv.rect("diff", x0 - n_half, NY0, x0 + n_half, ny1)
    for a, b in ((x0 - n_half, gx0 - R("poly_diff_space")), (gx1 + R("poly_diff_space"), x0 + n_half)):
        cv.rect("diff", a, nyc - n_tall // 2, b, nyc + n_tall // 2)
    hv = R("hvntm_ndiff_encl")
    cv.rect("hvntm", 0, min(nyc - n_tall // 2, eel.NY0) - hv, width, max(nyc + n_tall // 2, eel.NY1) + hv)
    nsx, ndx = gx0 - n_off, gx1 + n_off
    ns, nd = column(nsx, nyc, 2), column(ndx, nyc, 2)
    # p strip
    pyc = (PY0 + py1) // 2
    cv.rect("diff", x0 - p_half, PY0, x0 + p_half, py1)
    psx, pdx = gx0 - p_off, gx1 + p_off
    ps, pd = column(psx, pyc, p_cuts), column(pdx, pyc, p_cuts)

    # gate poly across both strips; two stacked poly licons between them, midway
    # between licon.14 (n side) and licon.9 (p side)
    lo = nyc + n_tall // 2 + R("polycon_diff_space")
    hi = PY0 - R("polycon_pdiff_space")
    assert hi - lo >= span2, "no room for the gate contacts"
    gc = (lo + hi) // 2 // 5 * 5
    cv.rect("poly", gx0, NY0 - R("poly_endcap"), gx1, py1 + R("poly_endcap"))
    cuts = licons(cv, x0, gc, 2)
    npc = R("npc_polycon_encl")
    cv.rect("npc", x0 - h - npc, cuts[0][1] - npc, x0 + h + npc, cuts[-1][3] + npc)

    # li1: VGND and VPWR columns into the rails, A over the gate, Y joining the drains
    cv.rect("li1", nsx - h, 0, nsx + h, ns[1])
    cv.rect("li1", psx - h, ps[0], psx + h, T.ROW_H)
    a = cv.rect("li1", x0 - h, cuts[0][1] - e_li, x0 + h, TRACK9_TOP)
    y = cv.rect("li1", min(ndx, pdx) - h, nd[0], max(ndx, pdx) + h, max(pd[1], TRACK9_TOP))
    assert a[0] - (max(nsx, psx) + h) >= R("li_space") and y[0] - a[2] >= R("li_space")
    assert T.ROW_H - T.RAIL_LI_HALF - y[3] >= R("li_space")
    cv.pin("li1", "A", a)
    pins["A"] = Pin("A", "li1", [a], "INPUT")
    cv.pin("li1", "Y", y)
    pins["Y"] = Pin("Y", "li1", [y], "OUTPUT")

    row.body_pins(cv, pins, width)
    return Cell(name, width, T.ROW_H, pins=pins, obs=obs), cv


def build():
    """inv_3v3: PMOS 1.0/0.5 and NMOS 0.42/0.5 um, eel_buf's MP and MN."""
    return inv("inv_3v3", wp=eel.WP, wn=eel.WN)
