"""Independent Liberty bench: re-simulates every entry of views/lib/ucharge__<corner>.lib
and checks the rest of the file against spec.yaml, the built GDS and the LEF.

It shares with characterisation only the extracted netlist (signoff.lvs.extract_cell) and
spec.yaml: its own deck (independent_deck: models, .temp, supply and stimulus from the
corner table), its own ngspice runner (independent_run: one process per corner in pipe
mode, the models loaded once, both corners in parallel), its own measurements
(independent_measure) and check (independent_check); independent_damage holds the damaged
copies the check must catch. Liberty is read with ucharge.views.liberty (the file under
check).

Per corner: one transient over six CK cycles (every table point, the nominal bench for
capacitances and energies, an unloaded bench for CK's capacitance, and round 0 of the
setup/hold search), then ROUNDS - 1 short transients refining setup and hold of A and AB:
K trials per round inside the bracket the previous round left, each trial a cell whose
input is altered in place. The search raises when the trials show no single boundary.

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.independent   # writes reports/independent.md
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import numpy as np

from ucharge import kit
from ucharge.sim import independent_damage as damage
from ucharge.sim import independent_measure as measure
from ucharge.sim.independent_check import ABS_S, REL, check, committed_index, compare, lib_path  # noqa: F401
from ucharge.sim.independent_deck import (INPUTS, K, STEP, TSTOP_CONSTRAINT, benches, conditions,
                                          constraint_input, constraint_name, deck_text, first_grid,
                                          pwl_vector, tstop_arcs)
from ucharge.sim.independent_run import Ngspice
from ucharge.spec import CORNERS
from ucharge.views import lefcheck, liberty

REPORT = kit.ROOT / "reports" / "independent.md"
LEF_DIR = kit.ROOT / "views" / "lef"
ROUNDS = 6          # bracket after the last round: 2Q / (K - 1) / (K + 1)^5 = 2.1 ps


def extracted(rundir) -> dict:
    """{corner: Magic-extracted eel_buf with R and C at the corner's RC, tracks as ports}."""
    from ucharge.signoff.lvs import extract_cell
    return {c: extract_cell("eel_buf", c, Path(rundir) / "extract") for c in CORNERS}


def cell_areas(rundir) -> dict:
    """Every library cell built from source: its GDS boundary (prBoundary) and LEF SIZE
    areas in um2, and the x extents of the boundary and of the whole drawing (nm)."""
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
        lef = lefcheck.parse((LEF_DIR / f"{name}.lef").read_text())[name]["size"]
        out[name] = {"gds": (x1 - x0) * (y1 - y0) * 1e-6, "lef": lef[0] * lef[1] * 1e-6,
                     "boundary_x": (x0, x1), "drawn_x": (d0, d1)}
    return out


def simulate(corner: str, netlist, rundir, index=None, areas=None) -> dict:
    """Every independent figure of one corner (SI units), in one ngspice process. `index`
    = (CK transitions s, loads F) of the tables, by default the committed file's."""
    t0 = time.monotonic()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    index = committed_index(corner) if index is None else index
    vdd = conditions(corner)["vdd"]
    deck = rundir / f"{corner}.cir"
    deck.write_text(deck_text(corner, netlist, index))
    bs = benches(netlist, vdd, index)
    names = {constraint_name(kind, pin, k) for pin in INPUTS for kind in ("setup", "hold") for k in range(K)}
    names |= {constraint_name("ref", pin, "") for pin in INPUTS}
    out = {"corner": corner, "index": (list(index[0]), list(index[1])), "areas": areas}
    with Ngspice(deck, rundir / f"{corner}.log") as ng:
        w = ng.tran(STEP, tstop_arcs(), rundir / "round0.txt", [p for b in bs for p in b.probes])
        out.update(measure.nominal(w, vdd))
        for i in range(len(index[0])):
            for j in range(len(index[1])):
                for (pin, kind), v in measure.arcs(w, f"t{i}{j}", vdd).items():
                    out[(pin, kind, i, j)] = v
        trials = [p for b in bs if b.name in names for p in b.probes]
        out.update(search(ng, w, vdd, trials, corner, rundir))
    out["seconds"] = time.monotonic() - t0
    return out


def search(ng, w, vdd, trials, corner, rundir) -> dict:
    """{(pin, 'setup'|'hold'): s}. Round 0 is in `w` (K trials over [-Q, Q]); each later
    round alters the K trial inputs to points inside the bracket the last round left and
    runs one short transient. Setup: the latest passing arrival; hold: the earliest
    passing return."""
    grids = {(kind, pin): first_grid() for pin in INPUTS for kind in ("setup", "hold")}
    ends = {}                           # (kind, pin): ((offset, passes), (offset, passes))
    for r in range(ROUNDS):
        if r:
            cmds = []
            for (kind, pin), (lo, hi) in ends.items():
                grids[(kind, pin)] = np.linspace(lo[0], hi[0], K + 2)[1:-1]
                cmds += [f"alter @V{constraint_name(kind, pin, k)}_in[pwl] = "
                         + pwl_vector(constraint_input(vdd, kind, x)) for k, x in enumerate(grids[(kind, pin)])]
            ng.send(cmds)
            w = ng.tran(STEP, TSTOP_CONSTRAINT, rundir / f"round{r}.txt", trials)
        for (kind, pin), grid in grids.items():
            d_ref = measure.reference_delay(w, pin, vdd)
            pts = [(x, measure.correct(w, constraint_name(kind, pin, k), pin, vdd, d_ref))
                   for k, x in enumerate(grid)]
            if r:
                pts = [ends[(kind, pin)][0]] + pts + [ends[(kind, pin)][1]]
            i = measure.narrow(kind, [p[0] for p in pts], [p[1] for p in pts], f"{corner} {kind} {pin} round {r}")
            ends[(kind, pin)] = (pts[i], pts[i + 1])
    return {(pin, kind): measure.value(kind, lo[0], hi[0]) for (kind, pin), (lo, hi) in ends.items()}


def simulate_corners(netlists, rundir) -> dict:
    """Both corners in parallel, one ngspice process each."""
    rundir = Path(rundir)
    per = netlists if isinstance(netlists, dict) else {c: netlists for c in CORNERS}
    areas = cell_areas(rundir)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {c: pool.submit(simulate, c, per[c], rundir / c, None, areas) for c in CORNERS}
        return {c: f.result() for c, f in futs.items()}


# ------------------------------------------------------------------ report

SCALE = {"ns": 1e9, "fF": 1e15, "fJ": 1e15}


def _fmt(v, unit):
    return f"{v * SCALE.get(unit, 1.0):.4g}"


def report(results: dict, sweeps: dict) -> str:
    """results = {corner: (rows, findings)}, sweeps = {corner: damage.sweep records}."""
    lines = ["# Independent Liberty bench (eel_buf)", "",
             "Written by `python -m ucharge.sim.independent` (ucharge/sim/independent*.py: its own "
             "deck, ngspice runner, stimulus and measurement). Shared with characterisation: the "
             "Magic-extracted eel_buf at each corner's RC (met2 tracks CK0/PULSE0 tied to the "
             "cell's CK/PULSE, the other six to 0 V) and spec.yaml (models, temperature, supply, "
             "clocking, loads). Tolerance: max(5%, 2 ps) for delays and transitions, max(2%, 2 ps) "
             "for setup and hold, max(5%, 0.01 fF or fJ) for capacitances and energies; operating "
             "conditions, thresholds, table indices and areas (against the built GDS boundary and "
             "the LEF SIZE) to six digits. Anything else in the file is a finding.", ""]
    for corner, (rows, bad) in results.items():
        index = [r for r in rows if " index_" in r[0]]
        lines += [f"## {corner}", "", f"`{lib_path(corner).relative_to(kit.ROOT)}`: "
                  + ("every entry within tolerance" if not bad else f"{len(bad)} DIFFERENCES"), "",
                  f"Table indices: {len(index)} points (the template and every table), "
                  + ("each the simulated one." if all(r[4] for r in index) else "SOME DIFFER (below)."), "",
                  "| entry | Liberty | reference | from | unit | |", "|---|---|---|---|---|---|"]
        for entry, lib_v, ref, unit, ok, source in rows:
            if " index_" not in entry:
                lines.append(f"| {entry} | {_fmt(lib_v, unit)} | {_fmt(ref, unit)} | {source} | {unit} | "
                             f"{'ok' if ok else 'DIFFERS'} |")
        lines += [""] + [f"- {b}" for b in bad] + [""]
    lines += ["## Damaged copies", "",
              "Each damage on a copy of the file calibrated to the independent figures (which "
              "passes), one entry at a time, every entry of its kind, both corners: a factor 2 "
              "either way on every number of the file, a table's min for its max, a constraint "
              "at the other end of its passing range, rise and fall swapped, the sense swapped "
              "(rising/falling edge, setup/hold type, a constraint moved to the falling edge), "
              "setup and hold values swapped. Every entry a damage moves beyond the tolerance is "
              "named by a finding (tests/test_sim_independent.py decides this apart from the "
              "check); the entries it moves less are listed below.", "",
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


def main() -> int:
    rundir = kit.run_dir("sim", "independent")
    sims = simulate_corners(extracted(rundir), rundir)
    results, sweeps = {}, {}
    for c, s in sims.items():
        lib = liberty.read(lib_path(c))
        results[c] = compare(lib, s)
        sweeps[c] = damage.sweep(lib, s) if not results[c][1] else []
    text = report(results, sweeps)
    REPORT.write_text(text)
    print(text)
    for c, s in sims.items():
        print(f"{c}: bench {s['seconds']:.0f} s")
    return 0 if not any(bad for _, bad in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
