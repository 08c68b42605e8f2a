"""EEL gate family generator: eel_buf (the dual-rail EEL buffer), eel_in (the input driver:
a static input D, its complement made by a CMOS inverter inside the cell, into eel_buf's
core) and ecrl_buf (the ECRL reference: eel_buf without MNR1/MNR2 and PULSE).

eel_buf and eel_in share one floor plan (x0 = core centre, p = contacted gate pitch):
  n strip (y NY0..NY1):  VGND | A | YB | PULSE | CK | PULSE | Y | AB | VGND [| D | DB]
  p strip (y PY0..PY1):             YB |  gY   | CK |  gYB  | Y        [DB | D | VPWR]
The PULSE gates join in a poly bar under the n strip; the cross-coupled gates are
contacted between the strips on two li1 levels (gY low, gYB high) so that the two li1
lines cross only poly. CK joins the two CK diffusions on a met1 pin that widens over the
CK tracks; PULSE has a met1 pin that widens over the PULSE tracks (via1 pairs dropped
there by the tiler). A, AB, Y, YB are li1 pins.
eel_in (bracketed part, 11 sites): the inverter stands right of the core, sharing the
core's right VGND column; its output DB reaches the AB gate on li1 between the strips, and
D (the A gate's contact, the pin) reaches the inverter's gate on a poly line under the
PULSE bar, the one layer that crosses the core there (the n strip and the bar move up to
make room; the CK shield then joins the CK column's li1).

ecrl_buf has a floor plan of its own (see ecrl_buf()).
"""
from dataclasses import dataclass

from ucharge.geometry import template as T
from ucharge.geometry.draw import Canvas, licons, mcons, cut_span
from ucharge.cells.cell import Cell, Pin
from ucharge.cells import row
from ucharge.rules.table import R

# Device sizes (nm); see docs/sizing.md. MN and MNR share one strip, so one width; at
# 0.42 um the strip has room for one licon per column (two need 0.61 um).
L = 500
WN = 420
WP = 1000
NSITES = 9
WIDTH = NSITES * T.SITE_W
X0 = WIDTH // 2
P = 900                       # contacted gate pitch: L + 2 x 0.115 + licon
NY0 = 820                     # n strip bottom: room for the PULSE bar, li1 line and mcon
NY1 = NY0 + WN
PY0 = 2680                    # p strip bottom: above both cross-couple contact levels
PY1 = PY0 + WP
# Cross-couple contact levels, as high as the p strip allows (clear of the PULSE via band):
# a high level under the p strip and a low level one li1 pitch below it.
YA_LEVEL = PY0 - R("polycon_pdiff_space") - R("licon_size")                # high licon bottom
YB_LEVEL = YA_LEVEL - R("li_space") - R("licon_size")                      # low licon bottom
assert YB_LEVEL >= NY1 + R("poly_endcap") + R("poly_space") + R("poly_licon_encl")
PAIR_W = T.VIA_PAIR_W         # met1 under a via1 pair
COL_SHIFT = 35                # YB/Y columns: 0.08 from the input gate, 0.15 from PULSE's
CK_SHIFT = 300                # CK met1 right of the CK column (mcons on an li1 extension)
CK_P_SHIFT = 285              # p-side CK mcons: 0.03 inside the CK pin's left edge

# eel_in: the D poly line runs poly_space / 2 above the row edge (the mirrored row's line
# is as far below it), the PULSE bar poly_space above the line.
IN_LINE_Y0 = R("poly_space") // 2
IN_BAR_LIC = IN_LINE_Y0 + R("poly_width") + R("poly_space") + R("poly_licon_encl")
IN_NSITES = 11                # the n strip one gate and column longer (to 5.005 um), hvntm inside the box


def _xc(i):                   # contact column i of the n strip (0..4; eel_in 5)
    """The YB and Y columns sit nearer the input gates than the PULSE gates (less PULSE
    coupling into the outputs)."""
    return X0 + (i - 2) * P + {1: -COL_SHIFT, 3: COL_SHIFT}.get(i, 0)


def _xg(i):                   # gate i of the n strip (0..3; eel_in 4)
    return X0 + (i - 2) * P + P // 2


assert IN_NSITES * T.SITE_W >= _xc(5) + R("diff_licon_encl_1d") + R("licon_size") // 2 + R("hvntm_ndiff_encl")


def _sd_column(cv, x, y0, y1, n):
    """Diffusion contacts down a column and the li1 over them; returns the li1 box."""
    span = cut_span(n, R("licon_size"), R("licon_space"))
    yc = (y0 + y1) // 2
    licons(cv, x, yc, n)
    h = R("licon_size") // 2
    return cv.rect("li1", x - h, yc - span // 2 - R("li_licon_encl_1d"), x + h, yc + span // 2 + R("li_licon_encl_1d"))


def _cross_couple(cv, pins, gy_x, gyb_x, yb_x, y_x, n_yb, n_y, p_yb, p_y):
    """The cross-coupled gates between the strips and the Y/YB li1 pins.
    gY (left) is contacted on the low level, gYB (right) on the high level; the YB line
    runs on the high level, the Y line on the low one, so they cross only poly.
    n_*/p_*: the li1 boxes of the n and p drain columns."""
    lic, h, e = R("licon_size"), R("licon_size") // 2, R("li_licon_encl_1d")
    cv.rect("poly", gy_x - L // 2, YB_LEVEL - R("poly_licon_encl"), gy_x + L // 2, PY1 + R("poly_endcap"))
    cv.rect("poly", gyb_x - L // 2, YA_LEVEL - R("poly_licon_encl"), gyb_x + L // 2, PY1 + R("poly_endcap"))
    licons(cv, gy_x, YB_LEVEL + h, 1)
    licons(cv, gyb_x, YA_LEVEL + h, 1)
    # YB: n drain column .. p drain column, and the high line to the gYB contact
    yb_strap = cv.rect("li1", yb_x - h, n_yb[1], yb_x + h, p_yb[3])
    yb_line = cv.rect("li1", yb_x - h, YA_LEVEL, gyb_x + h + e, YA_LEVEL + lic)
    # Y: n drain column .. p drain column, and the low line from the gY contact
    y_strap = cv.rect("li1", y_x - h, n_y[1], y_x + h, p_y[3])
    y_line = cv.rect("li1", gy_x - h - e, YB_LEVEL, y_x + h, YB_LEVEL + lic)
    for name, boxes in (("YB", [yb_strap, yb_line]), ("Y", [y_strap, y_line])):
        for b in boxes:
            cv.pin("li1", name, b)
        pins[name] = Pin(name, "li1", boxes, "OUTPUT")
    return yb_strap, y_strap


@dataclass(frozen=True)
class Plan:
    """What sets an EEL cell of the shared floor plan apart."""
    name: str
    nsites: int
    bar_lic: int              # PULSE bar licon bottom; the n strip sits licon.14 above it
    inputs: tuple             # pin names of the A and AB gate contacts (None: no pin)
    inverter: bool            # eel_in: inverter right of the core, D line under the bar


EEL_BUF = Plan("eel_buf", NSITES, NY0 - R("polycon_diff_space") - R("licon_size"), ("A", "AB"), False)
EEL_IN = Plan("eel_in", IN_NSITES, IN_BAR_LIC, ("D", None), True)


def _eel(plan: Plan):
    width = plan.nsites * T.SITE_W
    cv = Canvas(plan.name)
    pins = row.rails(cv, width)
    obs = row.tracks(cv, width)
    row.wells(cv, width)
    lic, h = R("licon_size"), R("licon_size") // 2
    endcap = R("poly_endcap")
    bar_lic = plan.bar_lic
    ny0 = bar_lic + lic + R("polycon_diff_space")
    ny1 = ny0 + WN
    ncol = 6 if plan.inverter else 5

    # --- n strip: diffusion, gates, source/drain contacts
    sd = R("diff_licon_encl_1d") + h
    cv.rect("diff", _xc(0) - sd, ny0, _xc(ncol - 1) + sd, ny1)
    ncols = [_sd_column(cv, _xc(i), ny0, ny1, 1) for i in range(ncol)]
    a_x, pl_x, pr_x, ab_x = (_xg(i) for i in range(4))
    # hvntm over the n strip (Magic regenerates it; drawn for the deck and the mask); it
    # keeps eel_buf's bottom edge so that abutting cells' bands merge without a notch
    hv = R("hvntm_ndiff_encl")
    cv.rect("hvntm", 0, min(ny0, NY0) - hv, width, ny1 + hv)

    # --- p strip
    cv.rect("diff", _xc(1) - sd, PY0, _xc(3) + sd, PY1)
    pcols = [_sd_column(cv, _xc(i), PY0, PY1, 3) for i in (1, 2, 3)]
    gy_x, gyb_x = pl_x, pr_x

    # --- input gates A, AB: poly up into the middle zone, two stacked poly contacts
    # (eel_in: the A poly runs down to the D line)
    top_in = YA_LEVEL + lic + R("poly_licon_encl")
    in_boxes = []
    for x, name in ((a_x, plan.inputs[0]), (ab_x, plan.inputs[1])):
        bot = IN_LINE_Y0 if plan.inverter and x == a_x else ny0 - endcap
        cv.rect("poly", x - L // 2, bot, x + L // 2, top_in)
        licons(cv, x, (YB_LEVEL + YA_LEVEL + lic) // 2, 2)
        box = cv.rect("li1", x - h, YB_LEVEL - R("li_licon_encl_1d"), x + h, YA_LEVEL + lic + R("li_licon_encl_1d"))
        in_boxes.append(box)
        if name:
            cv.pin("li1", name, box)
            pins[name] = Pin(name, "li1", [box], "INPUT")

    # --- PULSE gates: poly from the n strip down into a bar with three poly contacts
    bar_bot = bar_lic - R("poly_licon_encl")
    for x in (pl_x, pr_x):
        cv.rect("poly", x - L // 2, bar_bot, x + L // 2, ny1 + endcap)
    cv.rect("poly", pl_x - L // 2, bar_bot, pr_x + L // 2, bar_lic + lic + R("poly_licon_encl"))
    for x in (pl_x, X0):
        licons(cv, x, bar_lic + h, 1)

    # --- cross-coupled gates, Y and YB
    yb_x, ck_x, y_x = _xc(1), _xc(2), _xc(3)
    yb_strap, y_strap = _cross_couple(cv, pins, gy_x, gyb_x, yb_x, y_x, ncols[1], ncols[3], pcols[0], pcols[2])
    e = R("li_licon_encl_1d")

    # npc over every poly contact (Magic generates it; drawn for the deck and the mask)
    npc = R("npc_polycon_encl")
    cv.rect("npc", a_x - h - npc, YB_LEVEL - npc, ab_x + h + npc, YA_LEVEL + lic + npc)
    cv.rect("npc", pl_x - h - npc, bar_lic - npc, pr_x + h + npc, bar_lic + lic + npc)

    # --- VGND: the strip ends (eel_in: the left end and the shared column) run down to the li1 rail
    for i in (0, 4):
        cv.rect("li1", _xc(i) - h, 0, _xc(i) + h, ncols[i][3])

    # --- PULSE: li1 line over the bar contacts; met1 pin over it, a via-pair wide across
    # the PULSE tracks (the lower four). CK's met1 sits right of the CK column (on li1
    # extensions) so that the PULSE pin clears the YB strap (PULSE-to-YB coupling).
    mc = R("mcon_size")
    p_lo = T.TRACK_Y["PULSE0"] - T.VIA_PAD_H // 2
    p_hi = T.TRACK_Y["PULSE3"] + T.VIA_PAD_H // 2
    ck_mx = ck_x + CK_SHIFT
    ck_narrow_x0 = ck_mx - mc // 2 - 45
    # two mcons side by side need 0.06 of met1 beyond them: the PULSE pin is that wide
    pu_w = max(PAIR_W, cut_span(2, mc, R("mcon_space")) + 2 * R("m1_mcon_encl_1d"))
    pu_x = ck_narrow_x0 - R("m1_space") - pu_w // 2
    pu_mc = mcons(cv, pu_x, bar_lic + h, 2, axis="x")
    cv.rect("li1", min(pu_mc[0][0], pl_x - h - e), bar_lic, max(pu_mc[-1][2], X0 + h + e), bar_lic + lic)
    pu_bot = min(bar_lic - R("m1_mcon_encl"), p_lo)
    pu = cv.rect("met1", pu_x - pu_w // 2, pu_bot, pu_x + pu_w // 2, p_hi)
    cv.pin("met1", "PULSE", pu)
    pins["PULSE"] = Pin("PULSE", "met1", [pu], "INPUT", "SIGNAL")

    # --- CK: met1 pin from the n CK column up, a via-pair wide across the CK tracks
    # (the upper four), where it also lands on the p CK column
    c_lo = T.TRACK_Y["CK0"] - T.VIA_PAD_H // 2
    c_hi = T.TRACK_Y["CK3"] + T.VIA_PAD_H // 2
    # two mcons over the CK column's li1, kept li_space above the PULSE li1 line
    n_mc_y = ny0 - R("polycon_diff_space") + R("li_space") + cut_span(2, mc, R("mcon_space")) // 2
    n_mc = mcons(cv, ck_mx, n_mc_y, 2)
    # the CK li1 shield (below) when it is too close to the CK column's li1 is joined to it
    sh_top = YB_LEVEL - R("li_space")
    joined = max(ncols[2][3], n_mc[-1][3]) + R("li_space") > sh_top - lic
    ck_li_top = sh_top - lic if joined else max(ncols[2][3], n_mc[-1][3])
    cv.rect("li1", ck_x - h, min(ncols[2][1], n_mc[0][1]), ck_mx + mc // 2, ck_li_top)
    p_mc = mcons(cv, ck_x + CK_P_SHIFT, (PY0 + PY1) // 2, 2)
    cv.rect("li1", ck_x - h, pcols[1][1], p_mc[0][2], pcols[1][3])
    ck_narrow = cv.rect("met1", ck_narrow_x0, n_mc[0][1] - R("m1_mcon_encl_1d"), ck_mx + mc // 2 + 45, c_lo + 5)
    ck_wide = cv.rect("met1", ck_narrow_x0, c_lo, ck_narrow_x0 + PAIR_W,
                      max(c_hi, p_mc[-1][3] + R("m1_mcon_encl_1d")))
    # CK li1 shield between the PULSE band and the cross-couple lines (CK is 0 V and driven
    # while PULSE falls), tied to the CK pin by an mcon pair
    cv.rect("li1", yb_strap[2] + R("li_space"), sh_top - lic, y_strap[0] - R("li_space"), sh_top)
    if not joined:
        mcons(cv, ck_mx, sh_top - h, 1)
    cv.pin("met1", "CK", ck_narrow)
    cv.pin("met1", "CK", ck_wide)
    pins["CK"] = Pin("CK", "met1", [ck_narrow, ck_wide], "INPUT", "CLOCK")
    ck_tap = ck_narrow_x0 + PAIR_W // 2

    if plan.inverter:
        _inverter(cv, ncols, in_boxes[1], width)

    row.body_pins(cv, pins, width)
    cell = Cell(plan.name, width, T.ROW_H, pins=pins, obs=obs)
    cell.clock_taps = {"CK": ck_tap, "PULSE": pu_x}
    return cell, cv


def _inverter(cv, ncols, ab_box, width):
    """eel_in's static inverter D -> DB: NMOS MNI in the n strip between the shared VGND
    column 4 and the DB column 5; PMOS MPI (DB | D | VPWR) in a p strip of its own at the
    core's p strip rows, against the right edge less nwell_pdiff_encl (the n-well ends at
    the cell box), its columns licon.11 from the gate. The gate poly runs from the D line
    up through the n strip and steps left to the PMOS gate between the strips."""
    lic, h = R("licon_size"), R("licon_size") // 2
    sd = R("diff_licon_encl_1d") + h
    gn_x, dbn_x = _xg(4), _xc(5)
    vp_x = width - R("nwell_pdiff_encl") - sd
    gp_x = vp_x - (L // 2 + R("licon_gate_space") + h)
    dbp_x = gp_x - (L // 2 + R("licon_gate_space") + h)
    assert dbp_x - sd - (_xc(3) + sd) >= R("mvdiff_space") and gn_x - gp_x < L
    # D: the line under the PULSE bar, from the A gate's poly to the inverter's gate
    cv.rect("poly", _xg(0) - L // 2, IN_LINE_Y0, gn_x + L // 2, IN_LINE_Y0 + R("poly_width"))
    step = (YB_LEVEL + PY0) // 2 // 5 * 5
    cv.rect("poly", gn_x - L // 2, IN_LINE_Y0, gn_x + L // 2, step + L // 2)
    cv.rect("poly", gp_x - L // 2, step - L // 2, gp_x + L // 2, PY1 + R("poly_endcap"))
    cv.rect("diff", dbp_x - sd, PY0, vp_x + sd, PY1)
    dbp, vp = (_sd_column(cv, x, PY0, PY1, 3) for x in (dbp_x, vp_x))
    cv.rect("li1", vp_x - h, vp[1], vp_x + h, T.ROW_H)                    # PMOS source to VPWR
    # DB: the line on the low level from the AB gate contact to the n drain column, the
    # n and p drain columns down and up to it (it crosses the VGND/VPWR gap and the poly)
    cv.rect("li1", ab_box[0], YB_LEVEL, dbn_x + h, YB_LEVEL + lic)
    cv.rect("li1", dbn_x - h, ncols[5][1], dbn_x + h, YB_LEVEL + lic)
    cv.rect("li1", dbp_x - h, YB_LEVEL, dbp_x + h, dbp[3])


def eel_buf():
    return _eel(EEL_BUF)


def eel_in():
    """eel_in: Y = D while CK holds, both rails 0 V in wait (eel_buf's core, A = D,
    AB = not D from the inverter on VPWR/VGND)."""
    return _eel(EEL_IN)


build = eel_buf


# --- ecrl_buf -----------------------------------------------------------------------
# Floor plan (c = cell centre): both strips have eel_buf's p strip columns and gates,
#   n strip (ECRL_NY0..):  YB | A   | VGND | AB  | Y
#   p strip (y PY0..PY1):  YB | gY  | CK   | gYB | Y
# so each input gate lies under a cross-coupled gate. The inputs are contacted below the
# n strip (two stacked licons over the rail's li1 spacing), the cross-coupled gates between
# the strips on eel_buf's two levels and lines. Width: the fewest sites that hold the p
# strip nwell_pdiff_encl inside the cell's own n-well (it ends at the cell box); a three-
# column p strip cannot be narrower than 1.95 um, so five sites (1.68 um) cannot hold one.
ECRL_COL = P + COL_SHIFT                 # drain columns from the centre (eel_buf's p strip)
ECRL_SD = R("diff_licon_encl_1d") + R("licon_size") // 2
ECRL_NSITES = -(-(2 * (ECRL_COL + ECRL_SD + R("nwell_pdiff_encl"))) // T.SITE_W)
ECRL_IN_LIC = T.RAIL_LI_HALF + R("li_space")                              # input licons bottom
ECRL_NY0 = ECRL_IN_LIC + cut_span(2, R("licon_size"), R("licon_space")) + R("polycon_diff_space")
ECRL_NY1 = ECRL_NY0 + WN
assert YB_LEVEL >= ECRL_NY1 + R("poly_endcap") + R("poly_space") + R("poly_licon_encl")


def ecrl_buf():
    """ecrl_buf: eel_buf without MNR1/MNR2 (no PULSE); Y = A while CK holds, the low
    rail left near |Vtp| in wait. Same MP and MN as eel_buf."""
    width = ECRL_NSITES * T.SITE_W
    cv = Canvas("ecrl_buf")
    pins = row.rails(cv, width)
    obs = row.tracks(cv, width)
    row.wells(cv, width)
    lic, h, e = R("licon_size"), R("licon_size") // 2, R("li_licon_encl_1d")
    c = width // 2
    xs = (c - ECRL_COL, c, c + ECRL_COL)
    gl, gr = c - P // 2, c + P // 2
    sd = ECRL_SD

    # --- strips
    cv.rect("diff", xs[0] - sd, ECRL_NY0, xs[2] + sd, ECRL_NY1)
    ncols = [_sd_column(cv, x, ECRL_NY0, ECRL_NY1, 1) for x in xs]
    hv = R("hvntm_ndiff_encl")
    cv.rect("hvntm", 0, min(ECRL_NY0, NY0) - hv, width, ECRL_NY1 + hv)
    cv.rect("diff", xs[0] - sd, PY0, xs[2] + sd, PY1)
    pcols = [_sd_column(cv, x, PY0, PY1, 3) for x in xs]

    # --- input gates: poly from below the n strip up to its endcap; two stacked poly
    # licons under the strip; the li1 pin widens over the YB (Y) column's foot
    in_top = ECRL_IN_LIC + cut_span(2, lic, R("licon_space"))
    for x, name, x0, x1 in ((gl, "A", xs[0] - h, gl + h + e), (gr, "AB", gr - h - e, xs[2] + h)):
        cv.rect("poly", x - L // 2, ECRL_IN_LIC - R("poly_licon_encl"), x + L // 2, ECRL_NY1 + R("poly_endcap"))
        licons(cv, x, (ECRL_IN_LIC + in_top) // 2, 2)
        box = cv.rect("li1", x0, ECRL_IN_LIC, x1, in_top)
        cv.pin("li1", name, box)
        pins[name] = Pin(name, "li1", [box], "INPUT")

    # --- cross-coupled gates, Y and YB
    _cross_couple(cv, pins, gl, gr, xs[0], xs[2], ncols[0], ncols[2], pcols[0], pcols[2])

    npc = R("npc_polycon_encl")
    cv.rect("npc", gl - h - npc, ECRL_IN_LIC - npc, gr + h + npc, in_top + npc)
    cv.rect("npc", gl - h - npc, YB_LEVEL - npc, gr + h + npc, YA_LEVEL + lic + npc)

    # --- VGND: the middle n column runs down to the li1 rail
    cv.rect("li1", c - h, 0, c + h, ncols[1][3])

    # --- CK: met1 pin a via-pair wide across the CK tracks, on two mcons over the p CK
    # column, which sit low enough (m1.4 along, m1.5 across) to keep met1 track 9 free
    mc = R("mcon_size")
    c_lo = T.TRACK_Y["CK0"] - T.VIA_PAD_H // 2
    c_hi = T.TRACK_Y["CK3"] + T.VIA_PAD_H // 2
    span = cut_span(2, mc, R("mcon_space"))
    p_mc = mcons(cv, c, c_hi - R("m1_mcon_encl") - span // 2, 2)
    assert p_mc[0][1] >= pcols[1][1] and p_mc[0][1] >= c_lo
    ck = cv.rect("met1", c - PAIR_W // 2, c_lo, c + PAIR_W // 2, c_hi)
    cv.pin("met1", "CK", ck)
    pins["CK"] = Pin("CK", "met1", [ck], "INPUT", "CLOCK")

    row.body_pins(cv, pins, width)
    cell = Cell("ecrl_buf", width, T.ROW_H, pins=pins, obs=obs)
    cell.clock_taps = {"CK": c}
    return cell, cv
