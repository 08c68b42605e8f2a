"""Sign off every cell of the library: DRC (both decks) between taps and on an abutment
array; logic cells: LVS against the hand schematic and the tap strip test; fill cells:
the fill-row test (signoff/fillrow.py). Writes build/.../signoff.json and
reports/signoff.md; exits non-zero when any cell fails."""
import json
import sys
from pathlib import Path

from ucharge import committed
from ucharge.kit import ROOT, BUILD, run_dir
from ucharge.cells.library import build, LOGIC, FILLS
from ucharge.cells.arrays import strip, abutment
from ucharge.geometry import template as T
from ucharge.signoff import fillrow
from ucharge.signoff.drc import magic_drc, klayout_drc
from ucharge.signoff.lvs import lvs, schematic, SCHEMATICS
from ucharge.views.pins import pin_order, x_line, SUPPLY_ORDER

# Without taps the bodies (substrate, n-well) are nets of their own, not VGND and VPWR: netgen's
# top-cell comparison says "Netlists do not match."
NO_TAP_KIND = "circuits differ"


def signal_ports(cell) -> list:
    """The cell's pins less the rails and bodies, in the order of its views (pins.py)."""
    return [p for p in pin_order(cell) if p not in SUPPLY_ORDER]


def in_pin_order(cell) -> str:
    """Name of the schematic top that holds `cell` instantiated by position."""
    return f"{cell}_in_pin_order"


def cell_schematic(cell, path, views=SCHEMATICS):
    """The hand schematic of `cell` under a top (in_pin_order) that instantiates it by
    position in the pin order of its Verilog and LEF, every pin on a net of its own. LVS
    compares the cell's layout with that top, so a .subckt line with two ports out of
    order fails (netgen names them), as would a user's netlist written in that order."""
    order = pin_order(cell)
    top = f".subckt {in_pin_order(cell)} {' '.join(order)}\n{x_line('c', cell, {p: p for p in order})}\n.ends"
    return schematic([cell], top, path, views)


def cell_lvs(gds, cell, schem, rundir):
    """LVS of the layout of `cell` against cell_schematic `schem`."""
    return lvs(gds, cell, schem, in_pin_order(cell), rundir)


def strip_schematic(cell, path, views=SCHEMATICS):
    """tap|cell|tap: the cell's bodies reach the rails only through the taps. The cell is
    instantiated by position, so a .subckt line with ports out of order fails LVS."""
    signals = signal_ports(cell)
    inst = x_line("c", cell, {p: p for p in signals})
    top = (f".subckt strip_{cell} {' '.join(signals)} VGND VPWR\n"
           f"{x_line('t0', 'tap', {})}\n{inst}\n{x_line('t1', 'tap', {})}\n.ends")
    return schematic([cell, "tap"], top, path, views)


def drc_counts(cell, cells, d) -> dict:
    rec = {}
    for kind, make in (("strip", strip), ("array", abutment)):
        top = f"{kind}_{cell}"
        gds = make(cells, cell, d / f"{top}.gds")
        rec[f"{kind}_magic"] = magic_drc(gds, top, d / top / "magic")
        rec[f"{kind}_klayout"] = klayout_drc(gds, top, d / top / "klayout")
    return rec


def sign_off(cell, cells, d):
    rec = {"cell": cell, "sites": cells[cell].width // T.SITE_W,
           "area_um2": cells[cell].width * cells[cell].height / 1e6, **drc_counts(cell, cells, d)}
    drc_ok = all(rec[k] == 0 for k in ("strip_magic", "strip_klayout", "array_magic", "array_klayout"))
    if cell in FILLS:
        k = int(cell.split("_")[1])
        row = fillrow.check(cells, k, d / "fillrow")
        rec.update(lvs=f"row {row['lvs']}", tap_strip_lvs=f"broken nets {row['broken'] or 'none'}",
                   no_tap_lvs="-", ok=drc_ok and row["ok"])
        return rec
    rec["lvs"] = cell_lvs(cells[cell].gds, cell, cell_schematic(cell, d / f"{cell}_sch.spice"), d / "lvs").why
    ssch = strip_schematic(cell, d / f"strip_{cell}_sch.spice")
    rec["tap_strip_lvs"] = lvs(d / f"strip_{cell}.gds", f"strip_{cell}", ssch, f"strip_{cell}",
                               d / "lvs_strip", flat=True).why
    bare = strip(cells, cell, d / f"bare_{cell}.gds", taps=False)
    rec["no_tap_lvs"] = lvs(bare, f"strip_{cell}", ssch, f"strip_{cell}", d / "lvs_bare", flat=True).why
    rec["ok"] = (drc_ok and rec["lvs"] == "match" and rec["tap_strip_lvs"] == "match"
                 and rec["no_tap_lvs"] == NO_TAP_KIND)
    return rec


def table(recs):
    lines = ["| cell | sites | area (um2) | Magic strip/array | KLayout strip/array | LVS | tap strip | without taps |",
             "|---|---|---|---|---|---|---|---|"]
    for r in recs:
        no_tap = f"{r['no_tap_lvs']} (must be {NO_TAP_KIND})" if r["no_tap_lvs"] != "-" else "-"
        lines.append(f"| {r['cell']} | {r['sites']} | {r['area_um2']:.4f} | {r['strip_magic']}/{r['array_magic']} | "
                     f"{r['strip_klayout']}/{r['array_klayout']} | {r['lvs']} | {r['tap_strip_lvs']} | {no_tap} |")
    return "\n".join(lines) + "\n"


REPORT = ROOT / "reports" / "signoff.md"


def records(cells, d) -> list:
    """The sign-off record of every cell, logic cells first, each in its own folder of `d`."""
    recs = []
    for c in LOGIC + FILLS:
        (d / c).mkdir()
        recs.append(sign_off(c, cells, d / c))
    return recs


def report_text(recs) -> str:
    """reports/signoff.md of the records."""
    return ("# Cell sign-off\n\nDRC error counts (Magic drc(full), kit KLayout deck with feol/beol/offgrid) "
            "on tap|cell|tap and on a 3-row abutment array; netgen LVS against the hand schematic and the "
            "tap strip test. Fill cells (no logic): the row tap|fill_k|eel_buf|fill_k|tap against "
            "tap|eel_buf|tap (LVS) and its rails and eight tracks one net each end to end "
            "(ucharge/signoff/fillrow.py).\n\n" + table(recs))


def main(out):
    d = run_dir(*Path(out).resolve().relative_to(BUILD).parts)
    recs = records(build(d / "cells"), d)
    (d / "signoff.json").write_text(json.dumps(recs, indent=1))
    committed.write({REPORT: report_text(recs)})
    print(table(recs))
    return 0 if all(r["ok"] for r in recs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else BUILD / "signoff"))
