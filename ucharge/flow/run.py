"""The routed-block flow, end to end: cells from source, LEF, block netlists and DEF,
phase rule, OpenROAD routing, Magic merge, DRC (Magic, KLayout), LVS (netgen), OpenRCX and
OpenSTA per corner, and a markdown summary, which is reports/block.md (written through
ucharge.committed). `python -m ucharge.flow.run [rundir]`.
"""
import json
import shutil
import sys
import time
from pathlib import Path

from ucharge import committed, kit, unmet
from ucharge.cells.library import build
from ucharge.views import lef
from ucharge.flow import block, defwrite, phase_rule, route, merge, sdc, sta, corners, summary
from ucharge.flow.phase_rule import cell_pins
from ucharge.geometry import template as T
from ucharge.signoff import drc, lvs

RUNDIR = kit.BUILD / "flow" / "block"
REPORT = kit.ROOT / "reports" / "block.md"


def _timed(times, key, fn, *args, **kw):
    t0 = time.time()
    out = fn(*args, **kw)
    times[key] = time.time() - t0
    return out


def run(rundir=RUNDIR, make=block.usecase) -> dict:
    """The flow on the block `make(cells)` builds (default: the use-case block). A block
    with no timing endpoint (no power-clocked gate, no block output: a static chain)
    skips OpenRCX and OpenSTA; its result has no STA corners."""
    rundir = Path(rundir)
    kit.kit_dir()                                     # nokit before any work
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    times = {}
    cells = _timed(times, "cells", build, rundir / "cells")
    lefdir = rundir / "lef"
    lef.write(cells, lefdir)
    tech, cell_lefs = lefdir / lef.TECH_NAME, [lefdir / f"{n}.lef" for n in sorted(cells)]

    b = make(cells)
    files = {"v": block.verilog(b), "spice": block.spice(b), "sdc": sdc.phase_sdc(b),
             "def": defwrite.write_def(block.routable(b), cells)}
    for ext, text in files.items():
        (rundir / f"{b.name}.{ext}").write_text(text)
    verilog, sdc_path = rundir / f"{b.name}.v", rundir / f"{b.name}.sdc"

    res = {"top": b.name, "cells": {m: sum(1 for i in b.insts if i.master == m) for m in sorted(cells)},
           "width_um": b.width / 1000, "height_um": (T.ROW_H + 2 * defwrite.MARGIN) / 1000,
           "layers": f"{route.BOTTOM}-{route.TOP}", "times": times}
    res["phase"] = phase_rule.check(phase_rule.parse_verilog(files["v"]), cell_pins(lefdir))

    routed, res["route"], times["route"] = route.route(tech, cell_lefs, rundir / f"{b.name}.def", rundir / "route")
    res["wiring"] = summary.wiring(routed.read_text())
    gds, _, times["merge"] = merge.merge([c.gds for c in cells.values()], tech, routed, b.name, rundir / "merge")
    res["gds"] = str(gds)
    res["magic_drc"] = _timed(times, "magic_drc", drc.magic_drc, gds, b.name, rundir / "drc_magic")
    res["klayout_drc"] = _timed(times, "klayout_drc", drc.klayout_drc, gds, b.name, rundir / "drc_klayout")
    lv = _timed(times, "lvs", lvs.lvs, gds, b.name, rundir / f"{b.name}.spice", b.name, rundir / "lvs", flat=True)
    res["lvs"] = lv.why

    endpoints, drivers = timing_pins(b, cell_pins(lefdir))
    res["sta"] = {}
    for corner, c in (corners.CORNERS.items() if endpoints else ()):
        d = rundir / "sta" / corner
        spef, times[f"rcx_{corner}"] = sta.extract(tech, cell_lefs, routed, corner, d)
        s, times[f"sta_{corner}"] = sta.run(verilog, b.name, sdc_path, corner, d, spef)
        s["problems"], s["rc"] = sta.problems(s, endpoints, drivers=drivers), c["rc"]
        s["fall_slew"], s["fall_slew_ok"] = sta.worst_slew(s, "fall"), sta.fall_slew_ok(s)
        res["sta"][corner] = s
    (rundir / "summary.md").write_text(summary.markdown(res))
    (rundir / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def timing_pins(b, pins) -> tuple:
    """(endpoints, drivers): the data inputs of the power-clocked gates (setup and hold to
    their CK) and the block outputs; every gate output and block input (load limits)."""
    clocked = {m for m, ps in pins.items() if any(use == "CLOCK" for _, use in ps.values())}
    endpoints = [f"{i.name}/{p}" for i in block.logic_insts(b) if i.master in clocked
                 for p, (d, use) in sorted(pins[i.master].items())
                 if d == "INPUT" and use != "CLOCK" and p != phase_rule.PULSE_PIN] + list(b.outputs)
    drivers = [f"{i.name}/{p}" for i in block.logic_insts(b)
               for p, (d, _) in sorted(pins[i.master].items()) if d == "OUTPUT"] + list(b.inputs)
    return endpoints, drivers


def failures(res: dict) -> list:
    bad = [f"phase rule: {e}" for e in res["phase"]]
    if res["route"]["drvs"] or res["route"]["unrouted"]:
        bad.append(f"routing: {res['route']['drvs']} violations, unrouted {res['route']['unrouted']}")
    if res["magic_drc"]:
        bad.append(f"Magic DRC: {res['magic_drc']} errors")
    if res["klayout_drc"]:
        bad.append(f"KLayout DRC: {res['klayout_drc']} errors")
    if res["lvs"] != "match":
        bad.append(f"LVS: {res['lvs']}")
    for corner, s in res["sta"].items():
        bad += [f"STA {corner}: {p}" for p in s["problems"]]
    return bad


def fall_slew_gate(res: dict):
    """The block's return-to-zero fall transition per corner against max_transition,
    through UNMET.md (`block_fall_transition`)."""
    unmet.gate("block_fall_transition", fall_slew_items(res))


def fall_slew_items(res: dict) -> list:
    return [unmet.Item(corner.split("_")[0], s["fall_slew"], "ns", s["fall_slew_ok"])
            for corner, s in res["sta"].items()]


def main(argv) -> int:
    t0 = time.time()
    where = Path(argv[0]) if argv else RUNDIR
    result = run(where)
    committed.write({REPORT: (where / "summary.md").read_text()})
    print((where / "summary.md").read_text())
    bad = failures(result)
    try:
        fall_slew_gate(result)
    except unmet.UnmetError as e:
        bad.append(str(e))
    print("\n".join(bad) or "block flow: pass", f"({time.time() - t0:.0f} s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
