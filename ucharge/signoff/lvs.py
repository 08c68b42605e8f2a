"""LVS: Magic extraction and netgen against hand-written schematics, decided from netgen's
report file. Pass means 'Circuits match uniquely.' and no 'Property errors were found.'"""
import os
import subprocess
import re
from dataclasses import dataclass, field
from pathlib import Path

from ucharge import kit
from ucharge.signoff.drc import SignoffError, said

HERE = Path(__file__).parent
SCHEMATICS = kit.ROOT / "views" / "spice"


def extract(gds, top, rundir, mode="lvs", style=None, flat=False) -> Path:
    """Magic netlist of `top`: mode 'lvs' (devices only) or 'pex' (with R and C, `style`);
    flat=True flattens a multi-cell structure (row strips, arrays, blocks)."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / f"{top}.{mode}.spice"
    if out.exists():
        out.unlink()
    env = dict(os.environ, UC_GDS=str(Path(gds).resolve()), UC_TOP=top, UC_OUT=str(out),
               UC_MODE=mode, UC_STYLE=style or "ngspice()", UC_FLAT="1" if flat else "0")
    res = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()),
                          str(HERE / "extract.tcl")], cwd=rundir, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (rundir / f"extract_{mode}.out").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not out.exists() or f".subckt {top}" not in out.read_text():
        raise SignoffError(f"Magic extraction of {top} failed (rc {res.returncode}, said {said(res)!r}); "
                           f"see {rundir}")
    return out


def schematic(cells, top_text, path, views=SCHEMATICS) -> Path:
    """One SPICE file: the hand schematics of `cells` (from the folder `views`) and an
    optional top sub-circuit."""
    parts = [(Path(views) / f"{c}.spice").read_text() for c in cells]
    Path(path).write_text("\n".join(parts + [top_text or ""]) + "\n")
    return Path(path)


KINDS = ("match", "property errors", "pin mismatch", "circuits differ")


@dataclass
class LvsResult:
    match: bool
    report: Path
    why: str          # one of KINDS
    details: str = ""  # netgen's verdict lines that say it
    property_errors: list = field(default_factory=list)   # [(device, property, delta %)]
    named: set = field(default_factory=set)   # pins and nets the top cell's mismatches name


def read_report(report) -> LvsResult:
    """Verdict of a netgen report. Netgen exits 0 whatever happens, so a report that is
    missing, empty or without netgen's final verdict raises SignoffError.

    `why` is the first failure in netgen's order: the top cell's netlists do not match
    ("circuits differ"), they match with property errors ("property errors"; netgen's
    symmetry resolution by property value can then also fail pin matching), or the pins
    do not match ("pin mismatch"). "match" is 'Circuits match uniquely.' in the final
    verdict with no 'Property errors were found.'."""
    report = Path(report)
    if not report.exists():
        raise SignoffError(f"netgen wrote no report {report}")
    text = report.read_text()
    if "\nFinal result: " not in text:
        raise SignoffError(f"netgen report {report} is {'empty' if not text.strip() else 'without a final verdict'}")
    # the top cell is compared last: its section runs from the last subcircuit summary
    end = text.rfind("\nFinal result: ")
    top, final = text[max(text.rfind("Subcircuit summary:"), 0):end], text[end + 1:]
    said = [ln.strip() for ln in top.splitlines() if ln.startswith(("Netlists ", "Cell pin lists"))]
    said += [ln.strip() for ln in final.splitlines() if ln.strip() not in ("", ".")]
    details = "\n".join(dict.fromkeys(said))
    verdict = final.splitlines()[0]
    if "Netlists do not match." in top or "Subcell(s) failed matching." in final:
        why = "circuits differ"
    elif "property errors" in top or "Property errors were found." in final or "had property errors" in final:
        why = "property errors"
    elif "failed pin matching." in final or "port errors" in top or "port errors" in final:
        why = "pin mismatch"
    elif verdict == "Final result: Circuits match uniquely.":
        why = "match"
    else:
        raise SignoffError(f"netgen verdict not understood in {report}: {verdict!r}")
    return LvsResult(why == "match", report, why, details, property_errors(text), mismatched(top))


PROPERTY_ERROR = re.compile(r"^\S+:(\S+) vs\. \S+:(\S+):\n((?:\s+\w+ circuit1: .*\n)+)", re.M)
DELTA = re.compile(r"^\s+(\w+) circuit1: \S+\s+circuit2: \S+\s+\(delta=([\d.]+)%", re.M)


def property_errors(text) -> list:
    """[(schematic device, property, delta %)] of every property error netgen lists;
    the device as the schematic (circuit 2) names it, less any instance path."""
    return [(dev2.split("/")[-1], prop, float(delta)) for _, dev2, lines in PROPERTY_ERROR.findall(text)
            for prop, delta in DELTA.findall(lines)]


def mismatched(top) -> set:
    """Names in the top cell's comparison that netgen marks: the nets of its NET
    mismatches, and the pins of either circuit on a pin-table row marked **Mismatch**
    or paired with (no matching pin)."""
    names = set(re.findall(r"(?:^|\|)Net: (\S+)", top, re.M))
    for line in top[top.rfind("Subcircuit pins:"):].splitlines():
        if "|" in line and ("**Mismatch**" in line or "(no matching pin)" in line):
            names |= {w.split()[0] for w in line.split("|") if w.strip() and "(no matching pin)" not in w}
    return names


def netgen(layout, layout_top, schem, schem_top, rundir) -> LvsResult:
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / "netgen.rpt"
    if report.exists():
        report.unlink()
    res = subprocess.run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {layout_top}", f"{Path(schem).resolve()} {schem_top}",
                          str(kit.netgen_setup()), str(report)], cwd=rundir,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (rundir / "netgen.out").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not report.exists():
        raise SignoffError(f"netgen wrote no report on {layout_top} (rc {res.returncode}, said {said(res)!r}); "
                           f"see {rundir}/netgen.out")
    return read_report(report)


def lvs(gds, top, schem, schem_top, rundir, flat=False) -> LvsResult:
    layout = extract(gds, top, rundir, "lvs", flat=flat)
    return netgen(layout, top, schem, schem_top, rundir)


def label_tracks(gds, top, dst) -> Path:
    """A copy of a cell's GDS whose eight met2 power-clock tracks carry pin labels
    (CK0..CK3, PULSE0..PULSE3). Extracted for simulation, each track is then a port that
    the bench ties to its source, as a tiled row ties it to the row's strap: no track is
    a floating node. Cell LVS and the LEF use the unlabelled cell (tracks are OBS)."""
    import gdstk
    from ucharge.geometry import template as T
    from ucharge.geometry.draw import STAMP
    from ucharge.geometry.layers import PIN, LABEL
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == top)
    (x0, _), (x1, _) = cell.bounding_box()
    for net in T.TRACK_NETS:
        y = T.TRACK_Y[net] / 1000
        cell.add(gdstk.rectangle((x0, y - T.TRACK_W / 2000), (x1, y + T.TRACK_W / 2000),
                                 layer=PIN["met2"][0], datatype=PIN["met2"][1]))
        cell.add(gdstk.Label(net, (round((x0 + x1) / 2 * 200) / 200, y),
                             layer=LABEL["met2"][0], texttype=LABEL["met2"][1]))
    lib.write_gds(str(dst), timestamp=STAMP)
    return Path(dst)


def extract_cell(cell, corner, rundir) -> Path:
    """Magic-extracted netlist with R and C of library cell `cell` at `corner`'s RC
    (spec.yaml corners -> rc -> magic_style), built from source into rundir, its clock
    tracks labelled as ports (label_tracks)."""
    from ucharge.cells.library import build
    from ucharge.spec import SPEC
    rundir = Path(rundir)
    cells = build(rundir / "cells")
    style = SPEC["rc"][SPEC["corners"][corner]["rc"]]["magic_style"]
    gds = label_tracks(cells[cell].gds, cell, rundir / f"{cell}_{corner}_tracks.gds")
    return extract(gds, cell, rundir / corner, "pex", style=style)


def flat_block(gds, top, dst, ports=()) -> Path:
    """A flat copy of routed block `top` for a whole-block extraction: every instance
    flattened into the top cell, the cells' own labels dropped (Magic would take each cell
    pin, A, Y, CK, VPB, ..., as a name and a port of the flat cell), the top's labels (its
    pins) kept, and one pin shape and label added per `ports` entry (net, layer, (x0, y0,
    x1, y1) in nm), so that an internal net becomes a port of the netlist too."""
    import gdstk
    from ucharge.geometry.draw import STAMP
    from ucharge.geometry.layers import PIN, LABEL
    lib = gdstk.read_gds(str(gds))
    cell = next((c for c in lib.cells if c.name == top), None)
    if cell is None:
        raise SignoffError(f"no cell {top} in {gds}")
    keep = [gdstk.Label(lb.text, lb.origin, layer=lb.layer, texttype=lb.texttype) for lb in cell.labels]
    cell.flatten()
    cell.remove(*cell.labels)
    cell.add(*keep)
    names = {lb.text for lb in keep}
    for net, layer, (x0, y0, x1, y1) in ports:
        if net in names:
            raise SignoffError(f"{top}: port {net} is labelled twice")
        names.add(net)
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=PIN[layer][0], datatype=PIN[layer][1]))
        cell.add(gdstk.Label(net, (round((x0 + x1) / 2 / 5) * 5 / 1000, round((y0 + y1) / 2 / 5) * 5 / 1000),
                             layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    out = gdstk.Library(top, unit=lib.unit, precision=lib.precision)
    out.add(cell)
    out.write_gds(str(dst), timestamp=STAMP)
    return Path(dst)


def extract_block(gds, top, corner, rundir, ports=()) -> Path:
    """Magic-extracted netlist with R and C of a whole routed block at `corner`'s RC
    (spec.yaml corners -> rc -> magic_style), flat (flat_block): the clock tracks, the via
    drops and the routed wires are in it. Ports: the block's pins and `ports`."""
    from ucharge.spec import SPEC
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    style = SPEC["rc"][SPEC["corners"][corner]["rc"]]["magic_style"]
    flat = flat_block(gds, top, rundir / f"{top}_flat.gds", ports)
    return extract(flat, top, rundir / corner, "pex", style=style)
