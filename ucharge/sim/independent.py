"""Independent Liberty bench: re-simulates every entry of every cell of
views/lib/ucharge__<corner>.lib and checks the rest of the file against spec.yaml, the
built GDS and the LEF.

It shares with characterisation only the extracted netlists (signoff.lvs.extract_cell) and
spec.yaml: its own decks (independent_deck: models, .temp, supply and stimulus from the
corner table, conditions as the Liberty header states them), its own ngspice runner
(independent_run: one process per corner in pipe mode, both corners in parallel), its own
measurements (independent_measure) and check (independent_check); independent_damage
holds the damaged copies the check must catch. Liberty is read with ucharge.views.liberty
(the file under check).

Per corner, one ngspice process runs four circuits in turn: `arcs`, one transient over
six CK cycles of eel_buf, ecrl_buf and eel_in (every table point, the nominal bench for
capacitances and energies, an unloaded bench for CK's capacitance, eel_in's D-toggle bench
for D's energy); `constraints`, ROUNDS short transients of one CK cycle refining every
setup and hold search (K trials per search and round inside the bracket the previous round
left, each a cell whose input is altered in place; a search raises when its trials show no
single boundary); `static`, one transient with a 2 ps step of inv_3v3 at every table
point, its power and maximum-load benches; `leakage`, inv_3v3 and eel_in in each input
state with a minimum conductance of 1e-18 S (ngspice's default 1e-12 S across each
junction would add more than the models' leakage).

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.independent   # writes reports/independent.md
"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import numpy as np

from ucharge import committed, kit
from ucharge.sim import independent_damage as damage
from ucharge.sim import independent_measure as measure
from ucharge.sim.independent_check import (ABS_S, NOT_RESIMULATED, REL, check, committed_index,  # noqa: F401
                                           compare, lib_path)
from ucharge.sim.independent_deck import (CELLS, CLOCKED, K, LEAK_TSTOP, PARTS, STATIC_STEP, STATIC_TSTOP, STEP,
                                          TSTOP_CONSTRAINT, as_netlists, bench_name, benches, conditions,
                                          deck_text, first_grid, pwl_vector, searches, tstop_arcs)
from ucharge.sim.independent_run import Ngspice
from ucharge.spec import CORNERS
from ucharge.views import lefcheck, liberty

REPORT = kit.ROOT / "reports" / "independent.md"
LEF_DIR = kit.ROOT / "views" / "lef"
ROUNDS = 6          # bracket after the last round: 2Q / (K - 1) / (K + 1)^5 = 2.1 ps
RECOVER_STATEMENT = re.compile(r"ecrl_buf's rails stop at ([\d.]+) V \(Y\), ([\d.]+) V \(YB\)")


def extracted(rundir) -> dict:
    """{corner: {cell: Magic-extracted netlist with R and C at the corner's RC, tracks as
    ports}} of every simulated cell."""
    from ucharge.signoff.lvs import extract_cell
    return {c: {cell: extract_cell(cell, c, Path(rundir) / "extract") for cell in CELLS} for c in CORNERS}


def cell_areas(rundir) -> dict:
    """Every library cell built from source: its GDS boundary (prBoundary) and LEF SIZE
    areas in um2, the x extents of the boundary and of the whole drawing (nm), and its LEF
    pins {name: (DIRECTION, USE)}."""
    from ucharge.cells.library import build
    from ucharge.geometry.layers import LAYERS
    out = {}
    for name, cell in build(Path(rundir) / "cells").items():
        top = [c for c in gdstk.read_gds(str(cell.gds)).cells if c.name == name][0]
        boxes = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == LAYERS["prbndry"]]
        if len(boxes) != 1:
            raise RuntimeError(f"{name}: {len(boxes)} boundary shapes (one expected)")
        (x0, y0), (x1, y1) = (tuple(round(v * 1000) for v in pt) for pt in boxes[0])
        (d0, _), (d1, _) = (tuple(round(v * 1000) for v in pt) for pt in top.bounding_box())
        lef = lefcheck.parse((LEF_DIR / f"{name}.lef").read_text())[name]
        out[name] = {"gds": (x1 - x0) * (y1 - y0) * 1e-6, "lef": lef["size"][0] * lef["size"][1] * 1e-6,
                     "boundary_x": (x0, x1), "drawn_x": (d0, d1),
                     "pins": {p: (v["direction"], v["use"]) for p, v in lef["pins"].items()}}
    return out


def simulate(corner: str, netlists, rundir, index=None, areas=None) -> dict:
    """Every independent figure of one corner (SI units), in one ngspice process.
    `netlists` = {cell: extracted netlist}; `index` = the tables' axes (table_index), by
    default the committed file's."""
    t0 = time.monotonic()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    index = committed_index(corner) if index is None else index
    netlists = as_netlists(netlists)
    vdd = conditions(corner)["vdd"]
    decks = {}
    for part in PARTS:
        decks[part] = rundir / f"{corner}_{part}.cir"
        decks[part].write_text(deck_text(corner, netlists, index, part))
    missing = sorted(set(CELLS) - set(netlists))
    if missing:
        raise ValueError(f"no extracted netlist of {missing}: the bench simulates {list(CELLS)}")
    bs = {part: benches(netlists, vdd, index, part) for part in PARTS}
    out = {"corner": corner, "index": index, "areas": areas}
    with Ngspice(decks["arcs"], rundir / f"{corner}.log") as ng:
        w = ng.tran(STEP, tstop_arcs(), rundir / "arcs.txt", [p for b in bs["arcs"] for p in b.probes])
        for cell, cfg in CLOCKED.items():
            out.update(measure.nominal(w, cell, vdd, cfg["pulse"], cfg["input"] == "dual"))
            for i in range(len(index["ck"][0])):
                for j in range(len(index["ck"][1])):
                    for (pin, kind), v in measure.arcs(w, bench_name(cell, f"t{i}{j}"), vdd, cfg["reduced"]).items():
                        out[(cell, pin, kind, i, j)] = v
        out[("ecrl_buf", "recover_level")] = measure.recover_levels(w, bench_name("ecrl_buf", "nom"))
        out.update(measure.d_energy(w))
        out["times"] = {"arcs": time.monotonic() - t0}
        ng.load(decks["constraints"])
        out.update(search(ng, vdd, [p for b in bs["constraints"] for p in b.probes], corner, rundir))
        out["times"]["constraints"] = time.monotonic() - t0 - sum(out["times"].values())
        ng.load(decks["static"])
        w = ng.tran(STATIC_STEP, STATIC_TSTOP, rundir / "static.txt", [p for b in bs["static"] for p in b.probes])
        ng.load(decks["leakage"])              # last: its options stay with its own circuit
        leak = measure.leakages(ng.tran(STEP, LEAK_TSTOP, rundir / "leakage.txt",
                                        [p for b in bs["leakage"] for p in b.probes]), vdd)
        out.update(leak)
        out.update(measure.static(w, vdd, index, leak))
        out["times"]["static and leakage"] = time.monotonic() - t0 - sum(out["times"].values())
    out["seconds"] = time.monotonic() - t0
    return out


def search(ng, vdd, probes, corner, rundir) -> dict:
    """{(cell, pin, 'setup'|'hold', edge): s}. Round 0 runs K trials over [-Q, Q]; each
    later round alters the K trial inputs of every search to points inside the bracket
    its last round left. Setup: the latest passing event; hold: the earliest passing one."""
    ss = searches()
    grids = {s.key: first_grid() for s in ss}
    ends = {}                           # key: ((offset, passes), (offset, passes))
    for r in range(ROUNDS):
        if r:
            cmds = []
            for s in ss:
                lo, hi = ends[s.key]
                grids[s.key] = np.linspace(lo[0], hi[0], K + 2)[1:-1]
                cmds += [f"alter @V{s.trial(k)}_in[pwl] = " + pwl_vector(s.input(vdd, x))
                         for k, x in enumerate(grids[s.key])]
            ng.send(cmds)
        w = ng.tran(STEP, TSTOP_CONSTRAINT, rundir / f"round{r}.txt", probes)
        for s in ss:
            d_ref = measure.reference_delay(w, s.ref, s.win, vdd)
            pts = [(x, measure.correct(w, s.trial(k), s.win, s.lose, vdd, d_ref))
                   for k, x in enumerate(grids[s.key])]
            if r:
                pts = [ends[s.key][0]] + pts + [ends[s.key][1]]
            i = measure.narrow(s.kind, [p[0] for p in pts], [p[1] for p in pts],
                               f"{corner} {s.cell} {s.kind} {s.pin} {s.edge or ''} round {r}")
            ends[s.key] = (pts[i], pts[i + 1])
    return {key: measure.value(key[2], lo[0], hi[0]) for key, (lo, hi) in ends.items()}


def simulate_corners(netlists, rundir) -> dict:
    """Both corners in parallel, one ngspice process each."""
    rundir = Path(rundir)
    areas = cell_areas(rundir)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {c: pool.submit(simulate, c, netlists[c], rundir / c, None, areas) for c in CORNERS}
        return {c: f.result() for c, f in futs.items()}


def statements(corner: str, sim: dict) -> list:
    """Figures the Liberty header states in its text, against the bench: [(statement,
    stated, independent, ok)] (ecrl_buf's rail levels at the end of recover)."""
    m = RECOVER_STATEMENT.search(lib_path(corner).read_text())
    if not m:
        return []
    lv = sim[("ecrl_buf", "recover_level")]
    return [(f"ecrl_buf {pin} level at the end of recover (V)", float(x), lv[pin],
             abs(float(x) - lv[pin]) <= REL * abs(lv[pin]) + 0.0005)     # + the header's 3-digit rounding
            for pin, x in zip(("Y", "YB"), m.groups())]


# ------------------------------------------------------------------ report

SCALE = {"ns": 1e9, "fF": 1e15, "fJ": 1e15, "pW": 1e12}


def _fmt(v, unit):
    return f"{v * SCALE.get(unit, 1.0):.4g}"


def report(results: dict, sweeps: dict, stated=None) -> str:
    """results = {corner: (rows, findings)}, sweeps = {corner: damage.sweep records},
    stated = {corner: statements()}."""
    stated = stated or {}
    lines = ["# Independent Liberty bench", "",
             "Written by `python -m ucharge.sim.independent` (ucharge/sim/independent*.py: its own "
             "decks, ngspice runner, stimulus and measurement). Shared with characterisation: the "
             "Magic-extracted eel_buf, ecrl_buf, eel_in and inv_3v3 at each corner's RC (each cell's "
             "CK0/PULSE0 tracks tied to its CK/PULSE, the other tracks to 0 V) and spec.yaml (models, "
             "temperature, supply, clocking, loads, the interface block's maximum transition); the "
             "conditions the Liberty header states (eel_in's 0.1 ns D edge, ecrl_buf's rails at 0 V "
             "at the start, the leakage states) are the bench's own constants. Re-simulated: every "
             "table point, constraint, capacitance, internal power, leakage state, maximum load, "
             "function and timing sense of eel_buf, ecrl_buf, eel_in and inv_3v3 (inv_3v3 with a "
             "2 ps time step; leakage with a minimum conductance of 1e-18 S, as ngspice's default "
             "1e-12 S across each reverse-biased junction adds 10.9 pW per junction at 3.3 V). "
             "Tolerance: max(5%, 2 ps) for delays and transitions, max(2%, 2 ps) "
             "for setup and hold, max(5%, 0.01 fF, fJ or pW) for capacitances, energies and "
             "leakage; operating conditions, thresholds, fanout load, table indices and areas "
             "(against the built GDS boundary and the LEF SIZE) to six digits; pins and supply pins "
             "against the LEF. Anything else in the file is a finding.", "",
             "Entries not re-simulated: "
             + ("none." if not NOT_RESIMULATED else ""), ""]
    lines += [f"- {e}: {why}" for e, why in sorted(NOT_RESIMULATED.items())]
    for corner, (rows, bad) in results.items():
        index = [r for r in rows if " index_" in r[0]]
        lines += [f"## {corner}", "", f"`{lib_path(corner).relative_to(kit.ROOT)}` "
                  f"({committed.digest(lib_path(corner).read_text())}): "
                  + ("every entry within tolerance" if not bad else f"{len(bad)} DIFFERENCES"), "",
                  f"Table indices: {len(index)} points (the templates and every table), "
                  + ("each the simulated one." if all(r[4] for r in index) else "SOME DIFFER (below)."), "",
                  "| entry | Liberty | reference | from | unit | |", "|---|---|---|---|---|---|"]
        for entry, lib_v, ref, unit, ok, source in rows:
            if " index_" not in entry:
                lines.append(f"| {entry} | {_fmt(lib_v, unit)} | {_fmt(ref, unit)} | {source} | {unit} | "
                             f"{'ok' if ok else 'DIFFERS'} |")
        lines += [""] + [f"- {b}" for b in bad] + [""]
        if corner in stated:
            lines += ["Stated in the file's header text:", "", "| statement | stated | independent | |",
                      "|---|---|---|---|"]
            lines += [f"| {s} | {x:.4g} | {y:.4g} | {'ok' if ok else 'DIFFERS'} |" for s, x, y, ok in stated[corner]]
            lines += [""]
    lines += ["## Damaged copies", "",
              "Each damage on a copy of the file calibrated to the independent figures (which "
              "passes), one entry at a time, every entry of its kind, both corners: a factor 2 "
              "either way on every number of the file; a table's min for its max (and a mean or "
              "maximum taken from its smaller part: cell_leakage_power the smaller state, "
              "capacitance the smaller edge, max_capacitance the faster edge's load); a "
              "constraint at the other end of its passing range; rise and fall swapped (tables, "
              "constraints of one group, rise/fall capacitances); the sense swapped (rising/falling "
              "edge, setup/hold type, a constraint moved to the falling edge, timing_sense, the "
              "function negated, the leakage states exchanged); setup and hold values swapped. "
              "Every entry a damage moves beyond the tolerance is named by a finding "
              "(tests/test_sim_independent.py decides this apart from the check); the entries it "
              "moves less are listed below.", "",
              "| damage | corner | applied | drew a finding | invisible entries |", "|---|---|---|---|---|"]
    for corner, recs in sweeps.items():
        hidden = damage.invisible(recs)
        for fam in damage.FAMILIES:
            mine = [r for r in recs if r[0] == fam]
            lines.append(f"| {fam} | {corner} | {len(mine)} | {sum(1 for r in mine if r[3])} | "
                         f"{sum(1 for h in hidden if h[0] == fam)} |")
    lines += ["", "### Invisible damages", "",
              "The damage moves the entry by no more than the tolerance (or changes no number): "
              "no finding, and no harm, since the copy still states the simulated figure.", "",
              "| damage | corner | on | entry |", "|---|---|---|---|"]
    for corner, recs in sweeps.items():
        lines += [f"| {fam} | {corner} | {target} | {e or 'no number changes'} |"
                  for fam, target, e in damage.invisible(recs)]
    return "\n".join(lines) + "\n"


def report_of(sims: dict) -> tuple:
    """(reports/independent.md's text, whether an entry or a statement fails) of the
    bench's figures at every corner against the committed Liberty files."""
    results, sweeps, stated = {}, {}, {}
    for c, s in sims.items():
        lib = liberty.read(lib_path(c))
        results[c] = compare(lib, s)
        stated[c] = statements(c, s)
        sweeps[c] = damage.sweep(lib, s)            # on copies calibrated to the bench
    bad = any(b for _, b in results.values()) or any(not ok for st in stated.values() for *_, ok in st)
    return report(results, sweeps, stated), bad


def main() -> int:
    rundir = kit.run_dir("sim", "independent")
    sims = simulate_corners(extracted(rundir), rundir)
    text, bad = report_of(sims)
    committed.write({REPORT: text})
    print(text)
    for c, s in sims.items():
        print(f"{c}: bench {s['seconds']:.0f} s (" + ", ".join(f"{k} {v:.0f} s" for k, v in s["times"].items()) + ")")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
