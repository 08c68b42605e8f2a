"""Characterise the library into one Liberty file per corner.

One ngspice process per corner (both corners in parallel), every bench of every cell in
one circuit: a transient for the tables, capacitances and energy of the power-clocked
cells (char_clocked: eel_buf, ecrl_buf, eel_in) and the static inv_3v3 (char_static),
results by wrdata; then the setup and hold bisections of every power-clocked cell as
shorter transients in the same process (one loop, results by echo). tap and the fill
cells carry their area only.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ucharge.kit import ROOT, BUILD
from ucharge.sim import netlist, session
from ucharge.spec import CORNERS, VDD
from ucharge.views import char_clocked as cc
from ucharge.views import char_static
from ucharge.views import liberty as lib

SCHEMATICS = ROOT / "views" / "spice"          # hand schematics
CLOCKED = list(cc.KINDS)                         # eel_buf, ecrl_buf, eel_in
STATIC = char_static.CELL                        # inv_3v3
LOGIC = CLOCKED + [STATIC]                       # the cells characterised here
AREA_ONLY_KINDS = ("tap", "fill")                # cells.library kinds given area only
WRDATA_CHUNK = 40                                # vectors per wrdata file


# ---------------------------------------------------------------- one corner

def cells_in(netlists) -> dict:
    """{cell: netlist}: a mapping as given, or the library cells one file defines."""
    if isinstance(netlists, dict):
        return {c: Path(p) for c, p in netlists.items()}
    path, found = Path(netlists), {}
    for cell in LOGIC:
        try:
            netlist.subckt_ports(path, cell)
            found[cell] = path
        except ValueError:
            pass
    if not found:
        raise ValueError(f"{path} defines none of {LOGIC}")
    return found


def benches(netlists: dict):
    """(every bench, the constraints bisected) of the cells in `netlists`."""
    bs, cons = [], []
    for cell, spice in netlists.items():
        if cell in cc.KINDS:
            bs += cc.benches(spice, cc.KINDS[cell])
            cons += cc.constraints(cc.KINDS[cell])
        elif cell == STATIC:
            bs += char_static.benches(spice)
        else:
            raise ValueError(f"{cell}: no characterisation for this cell")
    return bs, cons


LEAKAGE_PROBES = set(char_static.LEAK_PROBES) | {p for k in cc.KINDS.values() for p in cc.leak_probes(k)}


def _chunks(probes):
    return [probes[k:k + WRDATA_CHUNK] for k in range(0, len(probes), WRDATA_CHUNK)]


def control(netlists: dict, bs, cons):
    """The .control lines: the main transient (covering what char_static asks for), its
    vectors by wrdata (main<k>.txt), then the bisections (bisect.txt)."""
    tstop, tstep = cc.TSTOP, cc.TSTEP
    if STATIC in netlists:
        tstop = max(tstop, char_static.TSTOP_S)
        tstep = min(tstep, char_static.TSTEP_S)
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran {tstep:.6g} {tstop:.9g} 0 {tstep:.6g}"]
    chunks = _chunks([p for b in bs for p in b.probes])
    lines += [f"wrdata main{k}.txt " + " ".join(c) for k, c in enumerate(chunks)]
    lines += ["destroy all", "setplot const"]
    if cons:
        lines += cc.bisect_control(cons, "bisect.txt")
    # leakage last: an operating point with ngspice's junction conductance (gmin, 1e-12 S
    # by default: 3.3 pA at 3.3 V, more than the models' own leakage) and abstol far below
    # the currents read; solved by SPARSE 1.3, as the committed figures were (eel_in's 8 fA
    # with D high moves 1 % under KLU, the transients' solver: session.SOLVER)
    leaks = leakage_vectors(bs)
    if leaks:
        lines += ["option sparse", "option gmin=1e-18", "option abstol=1e-20", "op"]
        lines += [f"let lk{k} = {v}" for k, v in enumerate(leaks)]
        lines.append("echo " + " ".join(f"$&lk{k}" for k in range(len(leaks))) + " > leak.txt")
    return lines, ([f"main{k}.txt" for k in range(len(chunks))] + (["bisect.txt"] if cons else [])
                   + (["leak.txt"] if leaks else []))


def leakage_vectors(bs) -> list:
    """The supply currents of the leakage benches (cells tied in a static state)."""
    return [p for b in bs for p in b.probes if p in LEAKAGE_PROBES]


def deck(corner, netlists):
    """The whole ngspice deck of one corner (what characterize() runs)."""
    netlists = cells_in(netlists)
    bs, cons = benches(netlists)
    return session.script_text(corner, bs, list(dict.fromkeys(netlists.values())),
                               control(netlists, bs, cons)[0])


def characterize(corner, netlists, rundir):
    """Run one corner: `netlists` is {cell: netlist} or one file (the library cells it
    defines). Returns ({cell: figures}, seconds)."""
    t0 = time.time()
    netlists = cells_in(netlists)
    bs, cons = benches(netlists)
    lines, outputs = control(netlists, bs, cons)
    files = session.run_script(corner, bs, list(dict.fromkeys(netlists.values())), lines,
                               rundir, outputs)
    r = {}
    for name in outputs:
        if name.startswith("main"):
            r.update(session.read_wrdata(files[name]))
    bisect = [float(w) for w in files["bisect.txt"].read_text().split()] if cons else []
    if "leak.txt" in files:
        values = [float(w) for w in files["leak.txt"].read_text().split()]
        leaks = leakage_vectors(bs)
        if len(values) != len(leaks):
            raise session.SimError(f"leak.txt: {len(values)} values for {len(leaks)} currents")
        r.update({f"op {v}": x for v, x in zip(leaks, values)})
    figs, n = {}, 0
    for cell in netlists:
        if cell in cc.KINDS:
            k = 4 * len(cc.constraints(cc.KINDS[cell]))
            figs[cell] = cc.measure(cc.KINDS[cell], r, bisect[n:n + k])
            n += k
        else:
            figs[cell] = char_static.measure(r)
    return figs, time.time() - t0


# ---------------------------------------------------------------- Liberty

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


CONVENTIONS = f"""\
Power-clocked cells (eel_buf, ecrl_buf, eel_in) are registers clocked by their power
clock CK: rising_edge arcs CK -> Y/YB (output becomes valid; CK 50 % to output 50 % of
VDD; rise_transition 20-80 % of VDD), falling_edge arcs (return to zero in recover;
cell_fall CK 50 % to output 50 % of VDD). fall_transition: eel_buf and eel_in 80-20 % of
VDD (the rail follows CK down in recover and PULSE finishes the fall in wait, so it spans
into the wait quarter); ecrl_buf is reduced-swing: its high rail follows CK down only to
about |Vtp| and floats there through wait (no PULSE), so its fall_transition runs from
80 % to 20 % of the rail's own excursion, from VDD down to the rail's level at the end of
the recover quarter (that level plus 0.8 and 0.2 x (VDD - level)).
Tables are indexed by CK's 20-80 % transition and the load on the measured rail; the
other rail carries the same load. CK is a trapezoid of period {cc.T * 1e9:g} ns (four equal
quarters, ramps centred in the evaluate and recover quarters); PULSE sits in the wait
quarter (spec.yaml's guard, rise and fall fractions).
The cell's own clock tracks (CK0, and PULSE0 where the cell has PULSE, over its width)
are driven with CK and PULSE, as a row's straps would be; the other tracks are at 0 V.
Capacitances: charge drawn from the pin over its rising ramp, divided by VDD (A and AB
over the input's evaluate ramp, D over the wait quarter that holds its rising edge,
PULSE over its rising edge, CK over its evaluate ramp with both rails unloaded).
Energy: net integral of V*I of the CK (PULSE) source over whole cycles (charge returned
counts back), per cycle, CK ramp {cc.NOMINAL[0] * 1e9:g} ns, {cc.NOMINAL[1] * 1e12:g} pF per rail;
given as rise_power on CK (PULSE), fall_power 0. It is the mean over the eight data
triples (previous cycle, this cycle, next cycle), once each, i.e. the mean for random
data, with the next data arriving during the wait quarter as in a pipeline (ecrl_buf's
energy depends on the previous bit: a rail left near |Vtp| starts the next evaluate
there). A cycle runs from CK's evaluate start to the end of its wait.
eel_in's inverter (D -> AB of the core) is the cell's one path from VPWR: its energy is
internal_power of D, per D edge: the VPWR source's energy over a whole cycle whose wait
quarter holds one D edge (rise_power for D rising, fall_power for D falling; mean of two
edges each; a cycle without a D edge draws none). rise_power is negative: D's gate charge
into the n-well and the junction charge of the falling inverter output return through
VPWR, and are drawn again on the falling edge; rise_power + fall_power is the energy of
one D cycle. Its leakage: VDD x VPWR current with CK and PULSE at 0 V (the wait state)
and D tied to VDD (when D) or 0 V (when !D), at an operating point solved with gmin
1e-18 S and abstol 1e-20 A (as inv_3v3's); cell_leakage_power is the mean of the two (the other cells draw nothing from
VPWR but their n-well's junction leakage, not given).
Setup and hold to CK's rising 50 %. Dual-rail return-to-zero inputs (eel_buf, ecrl_buf:
A wins Y, AB wins YB), each characterised on its own (the other rail at 0 V): the input
is a previous-phase output that rises, holds and returns to zero, ramping over a full
quarter ({cc.Q * 1e9:g} ns), its time the 50 % point. setup_rising rise_constraint: the latest
arrival (rise), before CK's 50 %, that still gives a correct output; hold_rising
fall_constraint: the earliest return to zero after CK's 50 % that still does (negative
values: after, before CK's 50 %). ecrl_buf has no reset before its first cycle: its
benches start with both rails at 0 V (.ic), so its setup and hold exclude discharging a
previous winner left near |Vtp| on the losing rail (with one there, the input must come
early enough to take that rail below 10 % of VDD by the start of evaluate).
eel_in's D is a static {VDD:g} V level that changes in CK's wait quarter, with a linear
{cc.D_EDGE * 1e9:g} ns (0-100 %) edge, its time the 50 % point; nominally at the middle of the
wait quarter. setup_rising: the latest D edge before CK's 50 % that still gives a correct
output, rise_constraint for D rising (Y must win), fall_constraint for D falling (YB
must win). hold_rising: the earliest D edge after CK's 50 % (D leaving the value it had)
that still keeps a correct output, rise_constraint for D rising (leaving 0: YB must
win), fall_constraint for D falling (leaving 1: Y must win).
A correct output: the winning rail crosses 50 % no later than {cc.PUSHOUT * 100:g} % past its
delay with the input a quarter early (a nominal bench, cycle 0) and reaches 90 % of VDD
by the middle of the hold quarter, while the losing rail stays below 10 % of VDD from
the start of evaluate to the middle of hold. CK transition {0.6 * cc.NOMINAL[0] * 1e9:g} ns,
{cc.NOMINAL[1] * 1e12:g} pF per rail. Each constraint is one bisection of {cc.BISECT_STEPS} steps over
+-{cc.Q * 1e9:g} ns; the last passing point is given."""


def header(corner, sources, figs):
    c = CORNERS[corner]
    where = "\n".join(f"  {cell}: {src}" for cell, src in sources.items())
    text = f"""ucharge library, corner {corner}: {c['models']} models, {c['vdd_v']} V, \
{c['temp_c']} C.
Characterised by ucharge.views.characterize (ngspice) on
{where}
Units: ns, pF, V, mA, pW; internal_power values are energy in pJ (pF x V^2).
{CONVENTIONS}"""
    if "ecrl_buf" in figs:
        s = figs["ecrl_buf"]["stop"]
        text += (f"\necrl_buf's rails stop at {s['y']:.3g} V (Y), {s['yb']:.3g} V (YB) at the end of"
                 f" recover (nominal point).")
    if STATIC in figs:
        text += "\n" + char_static.HEADER
    return text + "\ntap and fill cells: area only (from the built cell's box)."


def library(corner, figs, areas):
    """The library group: every characterised cell of `figs`, then the area-only cells
    that `areas` (the built cells) holds."""
    L = lib.library_head(f"ucharge__{corner}", corner, CORNERS[corner])
    tr = [0.6 * r * 1e9 for r in cc.RAMPS]
    ld = [x * 1e12 for x in cc.LOADS]
    if any(cell in figs for cell in CLOCKED):
        tpl = L.sub("lu_table_template", "ck_tran_load")
        tpl.add("variable_1", "input_net_transition").add("variable_2", "total_output_net_capacitance")
        tpl.add("index_1", (lib.quoted(tr),)).add("index_2", (lib.quoted(ld),))
    for cell in CLOCKED:
        if cell in figs:
            clocked_cell(L.sub("cell", cell), cc.KINDS[cell], figs[cell], tr, ld, areas.get(cell))
    if STATIC in figs:
        g = char_static.cell(L, figs[STATIC], areas.get(STATIC, 0.0))
        if STATIC not in areas:            # a schematic without layout: no area
            g.attrs = [a for a in g.attrs if a[0] != "area"]
    for cell in area_only(areas):
        g = L.sub("cell", cell).add("area", lib.num(areas[cell]))
        pg_pins(g, [("VPWR", "primary_power"), ("VGND", "primary_ground")])
    return L


def pg_pins(cell, pins):
    for name, kind in pins:
        cell.sub("pg_pin", name).add("voltage_name", name).add("pg_type", kind)


def _power(pin, rise_j, fall_j=0.0):
    p = pin.sub("internal_power")
    lib.table(p, "rise_power", "scalar", rise_j * 1e12)
    lib.table(p, "fall_power", "scalar", fall_j * 1e12)


def clocked_cell(cell, kind, figs, tr, ld, area):
    if area is not None:
        cell.add("area", lib.num(area))
    if "leak" in figs:
        cell.add("cell_leakage_power", lib.num((figs["leak"][0] + figs["leak"][1]) / 2 * 1e12))
    pg_pins(cell, [("VPWR", "primary_power"), ("VGND", "primary_ground"),
                   ("VPB", "nwell"), ("VNB", "pwell")])
    if "leak" in figs:                      # by the level of the static input
        for level, when in ((1, kind.inputs[0]), (0, "!" + kind.inputs[0])):
            g = cell.sub("leakage_power").add("when", f'"{when}"')
            g.add("value", lib.num(figs["leak"][level] * 1e12)).add("related_pg_pin", "VPWR")

    def signal(name, direction, cap=None):
        p = cell.sub("pin", name).add("direction", direction)
        if cap is not None:
            p.add("capacitance", lib.num(cap * 1e12))
        return p.add("related_power_pin", "VPWR").add("related_ground_pin", "VGND")

    ck = signal("CK", "input", figs["cap"]["CK"]).add("clock", "true")
    _power(ck, figs["e_ck"])
    for name in kind.inputs:
        p = signal(name, "input", figs["cap"][name])
        for timing_type, role in (("setup_rising", "setup"), ("hold_rising", "hold")):
            edges = [(e, v) for (k, pin, e), v in figs["constraint"].items()
                     if k == role and pin == name]
            t = p.sub("timing").add("related_pin", '"CK"').add("timing_type", timing_type)
            for edge, value in sorted(edges, key=lambda x: x[0] != "rise"):
                lib.table(t, f"{edge}_constraint", "scalar", value * 1e9)
        if kind.static_in:                  # its inverter's energy from VPWR
            _power(p, figs["e_d"]["rise"], figs["e_d"]["fall"])
    if kind.pulse:
        _power(signal("PULSE", "input", figs["cap"]["PULSE"]), figs["e_pulse"])
    for name in ("Y", "YB"):
        p = signal(name, "output")
        for timing_type, edge in [("rising_edge", "rise"), ("falling_edge", "fall")]:
            t = p.sub("timing").add("related_pin", '"CK"').add("timing_type", timing_type)
            for table_kind, key in [(f"cell_{edge}", edge), (f"{edge}_transition", f"{edge}_tr")]:
                rows = [[figs["arcs"][(i, j)][name][key] * 1e9 for j in range(len(ld))]
                        for i in range(len(tr))]
                lib.table(t, table_kind, "ck_tran_load", rows, tr, ld)


def lib_name(corner):
    return f"ucharge__{corner}.lib"


# ---------------------------------------------------------------- netlists and the run

def built_cells(rundir) -> dict:
    """{cell: Cell} of whatever the library builds (areas come from these boxes)."""
    from ucharge.cells.library import build
    return build(Path(rundir) / "cells")


def area_only(areas) -> list:
    """The built cells of the library's tap and fill kinds."""
    from ucharge.cells.library import KIND
    return [c for c in areas if KIND.get(c) in AREA_ONLY_KINDS]


def library_logic() -> list:
    """The logic cells the library lists (each must have a characterisation here)."""
    from ucharge.cells.library import KIND
    return [c for c, k in KIND.items() if k not in AREA_ONLY_KINDS]


def netlist_for(cell, corner, rundir, built, schematic=()):
    """(netlist, how the header names it): the Magic-extracted cell (R and C at the
    corner's RC, clock tracks as ports) if the library builds it; its hand schematic
    only when `schematic` names it."""
    if cell in schematic:
        path = SCHEMATICS / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{cell}: no hand schematic {shown(path)}")
        return path, f"the hand schematic {shown(path)} (no parasitics)"
    if cell not in built:
        raise ValueError(f"{cell}: the library does not build it yet; --schematic {cell} "
                         "characterises its hand schematic instead")
    from ucharge.signoff.lvs import extract_cell
    path = extract_cell(cell, corner, Path(rundir) / "extract")
    return path, f"the Magic-extracted {cell} ({CORNERS[corner]['rc']} RC, R and C)"


def summary(corner, figs):
    """The nominal point of each power-clocked cell, one line each (ns, fF, fJ)."""
    i, j = cc.RAMPS.index(cc.NOMINAL[0]), cc.LOADS.index(cc.NOMINAL[1])
    out = []
    for cell in CLOCKED:
        if cell not in figs:
            continue
        f = figs[cell]
        a = f["arcs"][(i, j)]
        words = [f"{corner} {cell}:"] + [
            f"{rail} rise {a[rail]['rise'] * 1e9:.3f}/{a[rail]['rise_tr'] * 1e9:.3f} "
            f"fall {a[rail]['fall'] * 1e9:.3f}/{a[rail]['fall_tr'] * 1e9:.3f} ns;" for rail in ("Y", "YB")]
        words += [f"C {' '.join(f'{p} {c * 1e15:.3f}' for p, c in f['cap'].items())} fF;",
                  f"E CK {f['e_ck'] * 1e15:.2f}" + (f" PULSE {f['e_pulse'] * 1e15:.3f}" if "e_pulse" in f else "")
                  + (f" D rise {f['e_d']['rise'] * 1e15:.2f} fall {f['e_d']['fall'] * 1e15:.2f}" if "e_d" in f else "")
                  + " fJ;"]
        words += [f"{k} {p} {e} {v * 1e9:.3f}" for (k, p, e), v in f["constraint"].items()]
        out.append(" ".join(words))
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="folder for the Liberty files")
    ap.add_argument("--cells", nargs="+", choices=LOGIC,
                    help="logic cells to characterise (default: every logic cell of the library)")
    ap.add_argument("--schematic", nargs="+", choices=LOGIC, default=[],
                    help=f"characterise these cells' hand schematics ({shown(SCHEMATICS)}) "
                         "instead of extracted netlists (a cell the library does not build "
                         "yet); the committed files never do")
    ap.add_argument("--rundir", default=str(BUILD / "views" / "characterize"))
    ap.add_argument("--check", action="store_true",
                    help="then compare the committed views/lib files with the new ones")
    args = ap.parse_args(argv)
    out, rundir = Path(args.out), Path(args.rundir)
    out.mkdir(parents=True, exist_ok=True)
    built = built_cells(rundir)
    areas = {name: c.width * c.height * 1e-6 for name, c in built.items()}

    def one(corner):
        t0, nets, sources = time.time(), {}, {}
        for cell in args.cells or library_logic():
            nets[cell], sources[cell] = netlist_for(cell, corner, rundir / corner, built, args.schematic)
        t_net = time.time() - t0
        figs, secs = characterize(corner, nets, rundir / corner)
        path = out / lib_name(corner)
        path.write_text(lib.write(library(corner, figs, areas), header(corner, sources, figs)))
        return corner, path, (t_net, secs), figs

    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(one, CORNERS))
    for corner, path, (t_net, secs), figs in done:
        print(f"{corner}: {path} (netlists {t_net:.0f} s, simulation and measurement {secs:.0f} s)")
        print(summary(corner, figs))
    if args.check:
        bad = 0
        for corner, path, *_ in done:
            diffs = lib.compare_files(ROOT / "views" / "lib" / lib_name(corner), path)
            for d in diffs:
                print(f"{corner}: {d}")
            bad += len(diffs)
        print("liberty regeneration: " + ("FAIL" if bad else "pass"))
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
