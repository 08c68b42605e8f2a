"""Fill-row test (fill cells have no logic, so they get this stated test instead of a
simulation). For each fill_k (k = 1, 2, 4) the row tap|fill_k|eel_buf|fill_k|tap:

(a) extracts to the devices of tap|eel_buf|tap: netgen LVS of the row (eel_buf's pins
    promoted, flat) against signoff/run.py's strip schematic gives "match";
(b) carries its rails (VGND, VPWR) and all eight power-clock tracks as one net each, end
    to end. Each net is labelled at both row ends (<net>_L in the left tap, <net>_R in
    the right tap, pin shapes and labels on its layer) and extracted flat; Magic keeps one
    port name per net, so a net is continuous when exactly one of <net>_L/<net>_R is a
    port, broken when both are. The labelled copy holds the wiring layers only (li1,
    mcon, met1, via, met2, pin shapes included): in the full row the taps at both ends
    tie VGND to the substrate and VPWR to the n-well, and Magic joins the two ends
    through them, so a cut rail would still extract as one net.

DRC and the relaxed-rule report of the fill cells are the sign-off runner's
(ucharge/signoff/run.py), as for every cell.
"""
from pathlib import Path

import gdstk

from ucharge.cells import fill, tap
from ucharge.cells.arrays import compose
from ucharge.geometry import template as T
from ucharge.geometry.draw import STAMP
from ucharge.geometry.layers import LAYERS, PIN, LABEL
from ucharge.signoff.drc import SignoffError
from ucharge.signoff.lvs import lvs, extract

SITES = fill.SITES
RAILS = ("VGND", "VPWR")
NETS = RAILS + tuple(T.TRACK_NETS)
WIRING = ("li1", "mcon", "met1", "via", "met2")
CENTRE = "eel_buf"


def row_cells(k):
    return ["tap", f"fill_{k}", CENTRE, f"fill_{k}", "tap"]


def row(cells, k, path) -> Path:
    """tap|fill_k|eel_buf|fill_k|tap with eel_buf's pins promoted; top fillrow_<k>."""
    r = row_cells(k)
    return compose(cells, [r], f"fillrow_{k}", path, promote=r.index(CENTRE))


def lvs_row(cells, k, rundir):
    """(a): netgen LVS of the row, flat, against the tap|eel_buf|tap strip schematic."""
    from ucharge.signoff.run import strip_schematic
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    gds = row(cells, k, rundir / f"fillrow_{k}.gds")
    sch = strip_schematic(CENTRE, rundir / f"strip_{CENTRE}_sch.spice")
    return lvs(gds, f"fillrow_{k}", sch, f"strip_{CENTRE}", rundir / "lvs", flat=True)


def _end_boxes(net, width):
    """Pin layer and the (left, right) boxes over a net's shape in the two end taps."""
    if net in RAILS:
        yc, half, layer = (0 if net == "VGND" else T.ROW_H), T.RAIL_M1_HALF, "met1"
    else:
        yc, half, layer = T.TRACK_Y[net], T.TRACK_W // 2, "met2"
    left = (0, yc - half, tap.WIDTH, yc + half)
    right = (width - tap.WIDTH, yc - half, width, yc + half)
    return layer, left, right


def end_labels(src, top, dst, width) -> Path:
    """The wiring of `top` (flattened, WIRING layers and their pin shapes, no labels)
    with <net>_L / <net>_R pins over each net's shape in the left and right tap."""
    lib = gdstk.read_gds(str(src))
    cell = next(c for c in lib.cells if c.name == top)
    cell.flatten()
    keep = {LAYERS[n] for n in WIRING} | {PIN[n] for n in WIRING if n in PIN}
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) not in keep], *cell.labels)
    for net in NETS:
        layer, *boxes = _end_boxes(net, width)
        for side, (x0, y0, x1, y1) in zip("LR", boxes):
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=PIN[layer][0], datatype=PIN[layer][1]))
            cell.add(gdstk.Label(f"{net}_{side}", ((x0 + x1) // 2 / 1000, (y0 + y1) // 2 / 1000),
                                 layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(cell)
    out.write_gds(str(dst), timestamp=STAMP)
    return Path(dst)


def ports(spice, top) -> list:
    """Port names of `.subckt top` in an extracted netlist (continuation lines joined)."""
    text = Path(spice).read_text().replace("\n+", " ")
    for line in text.splitlines():
        f = line.split()
        if f[:2] == [".subckt", top]:
            return f[2:]
    raise SignoffError(f"no .subckt {top} in {spice}")


def broken(port_names) -> list:
    """Nets with both end labels as ports. A net with neither, or a port that is no end
    label, means the labels did not land: an error, never a pass."""
    names = set(port_names)
    want = {f"{n}_{s}" for n in NETS for s in "LR"}
    if names - want:
        raise SignoffError(f"unexpected ports {sorted(names - want)}")
    lost = [n for n in NETS if not names & {f"{n}_L", f"{n}_R"}]
    if lost:
        raise SignoffError(f"end labels of {lost} are no ports")
    return [n for n in NETS if {f"{n}_L", f"{n}_R"} <= names]


def continuity(cells, k, rundir) -> list:
    """(b): the nets of NETS that are not one net from the left tap to the right tap."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    width = sum(cells[n].width for n in row_cells(k))
    top = f"fillrow_{k}_wires"
    src = compose(cells, [row_cells(k)], top, rundir / f"{top}_row.gds")
    gds = end_labels(src, top, rundir / f"{top}.gds", width)
    return broken(ports(extract(gds, top, rundir / "ext", "lvs", flat=True), top))


def check(cells, k, rundir) -> dict:
    """The fill-row test of fill_k: {"row", "lvs" (netgen's kind), "broken" (nets), "ok"}."""
    rundir = Path(rundir)
    res = {"row": "|".join(row_cells(k)), "lvs": lvs_row(cells, k, rundir / "a").why,
           "broken": continuity(cells, k, rundir / "b")}
    res["ok"] = res["lvs"] == "match" and not res["broken"]
    return res
