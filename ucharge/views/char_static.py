"""Characterise the static inverter inv_3v3 (benches that join the corner's ngspice deck).

One bench per output load: inv_3v3 on its own VPWR source (VPB on VPWR, VGND and VNB
at 0 V, the eight clock tracks of an extracted netlist at 0 V), A driven by ideal linear
ramps and Y loaded by a capacitor. Every bench runs the same schedule in the caller's one
transient: from A = 0 at the operating point, a rising then a falling A edge for each
input transition of TRANS_S, one slot each. Two more benches hold A at VGND and at VPWR
for the whole transient (leakage: a switched node near a rail chatters by nA in a
transient, while a bench that never switches stays at its operating point).

API (used inside characterize's one ngspice process per corner):
  benches(spice) -> [session.Bench]: nodes and sources named iv<j>_..., include `spice`;
  TSTOP_S, TSTEP_S: what the caller's transient must cover (stop no earlier, step no
  coarser);
  measure(wave) -> figs (SI units) from the transient's wrdata columns;
  cell(library, figs, area_um2): adds the templates and cell (inv_3v3) to a liberty.Group;
  HEADER: the conditions, for the Liberty header.
`python -m ucharge.views.char_static [netlist]` runs the benches alone (one ngspice per
corner, in parallel) and writes a Liberty file of inv_3v3 only.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ucharge.kit import BUILD, ROOT
from ucharge.sim import netlist, session
from ucharge.sim.measure import window
from ucharge.spec import CORNERS, SPEC, VDD
from ucharge.views import liberty as lib

CELL = "inv_3v3"
SPICE = ROOT / "views" / "spice" / "inv_3v3.spice"      # hand schematic

MAX_TR = SPEC["sdc"]["max_transition_ns"] * 1e-9
SDC_LOAD = SPEC["sdc"]["load_pf"] * 1e-12
# Input transition (20-80 %) up to sdc max_transition and beyond; an index point there.
TRANS_S = [x * 1e-9 for x in (0.05, 0.1, 0.2, 0.4, 0.75, 1.2)]
# Output load: in a chain inv_3v3 drives the next inverter (2.4 fF) beside the sdc /
# energy-bench load of 10 fF, 12.4 fF; the table reaches about 5 x that (and 1.4 x the
# load where Y's transition passes sdc max_transition). At 60 fF an extracted cell at ss
# settles within 0.1 % of VDD in a slot; at 100 fF it does not.
LOADS_F = [x * 1e-15 for x in (0.5, 2, 5, 10, 20, 40, 60)]
RAMP = 1 / 0.6                 # full 0-100 % ramp of an ideal edge per 20-80 % transition

T_FIRST = 5e-9                 # centre of the first edge
SLOT = 10e-9                   # edge centre to edge centre
N_EDGES = 2 * len(TRANS_S)
TSTOP_S = T_FIRST + N_EDGES * SLOT - 0.5e-9  # the last slot as long as the others
TSTEP_S = 10e-12
GUARD = 0.5e-9                 # quiet time before a ramp where a slot starts
SETTLED = 1e-3                 # at every slot's end, Y within 0.1 % of VDD of its rail
LEAK_FROM = 1e-9               # leakage: mean over [LEAK_FROM, TSTOP_S] (stand-alone check)
LEAK_PROBES = ("i(vivq0_p)", "i(vivq1_p)")    # characterize reads them at an operating point
assert any(abs(x - MAX_TR) < 1e-15 for x in TRANS_S)    # max_capacitance reads that row


def edges():
    """[(start, end, rising, transition index, slot start, slot end)] of A's ramps in
    time order. A slot runs from GUARD before its ramp to GUARD before the next ramp (the
    last to TSTOP_S): its ends lie where every bench is quiet."""
    out = []
    for k in range(N_EDGES):
        i, c = k // 2, T_FIRST + k * SLOT
        r = TRANS_S[i] * RAMP
        out.append([c - r / 2, c + r / 2, k % 2 == 0, i, c - r / 2 - GUARD, TSTOP_S])
    for e, nxt in zip(out, out[1:]):
        e[5] = nxt[4]
    return [tuple(e) for e in out]


def a_points():
    pts = [(0.0, 0.0)]
    for t0, t1, rising, *_ in edges():
        pts += [(t0, 0.0 if rising else VDD), (t1, VDD if rising else 0.0)]
    return pts


# ---------------------------------------------------------------- benches

def _name(j):
    return f"iv{j}"


def _inverter(spice, b, a, load):
    nodes = dict(A=a, Y=f"{b}_y", VGND="0", VNB="0", VPB=f"{b}_p", VPWR=f"{b}_p",
                 **netlist.tracks({}, {}))
    return [f"V{b}_p {b}_p 0 {VDD}", netlist.instance(spice, CELL, b, nodes),
            f"C{b}_y {b}_y 0 {load:.6g}"]


def benches(spice=SPICE, loads=None):
    """One bench per load (indices into LOADS_F; all by default) and the two leakage
    benches; the caller includes `spice`. A's ramps come from a B source (pwl of time),
    which sets no transient breakpoints: ngspice 45 can collapse its step when a step
    sequence lands a hair short of a PWL source's corner (seen with these edges), and the
    caller's deck keeps its own breakpoints; a 0 V source in series measures A's current."""
    pts = [(-1.0, 0.0)] + a_points() + [(1.0, a_points()[-1][1])]   # pwl() extrapolates
    pwl = "pwl(time, " + ", ".join(f"{t:.9g}, {v:.6g}" for t, v in pts) + ")"
    out = []
    for j in (range(len(LOADS_F)) if loads is None else loads):
        b = _name(j)
        lines = [f"B{b}_s {b}_s 0 V = {pwl}", f"V{b}_a {b}_s {b}_a 0"]
        lines += _inverter(spice, b, f"{b}_a", LOADS_F[j])
        out.append(session.Bench(b, lines, [f"v({b}_a)", f"v({b}_y)", f"i(v{b}_p)", f"i(v{b}_a)"]))
    for level, a in ((0, "0"), (1, "ivq1_p")):       # A tied to VGND, or to VPWR
        b = f"ivq{level}"
        out.append(session.Bench(b, _inverter(spice, b, a, LOADS_F[0]), [f"v({b}_y)", f"i(v{b}_p)"]))
    return out


# ---------------------------------------------------------------- measurements

def _col(wave, name):
    if name not in wave:
        raise KeyError(f"waveform has no column {name!r}")
    return wave[name]


def crossing(t, v, level, rising, t0, t1):
    """First crossing of `level` in the given sense inside [t0, t1] (interpolated)."""
    s = np.sign(v - level) if rising else np.sign(level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] >= t0) & (t[:-1] <= t1))[0]
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if t0 <= tc <= t1:
            return float(tc)
    sense = "rising" if rising else "falling"
    raise RuntimeError(f"no {sense} crossing of {level:g} V in {t0:.4g}..{t1:.4g} s")


def integral(t, y, t0, t1):
    """Trapezoids over [t0, t1], ends interpolated; a window outside the waveform raises.
    Between breakpoints ngspice integrates charges by the trapezoidal rule, so the
    trapezoids of a capacitive current are its charge change (A's source has no corners)."""
    if not (t[0] - 1e-15 <= t0 < t1 <= t[-1] + 1e-15):
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s is empty or outside the waveform")
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def edge_figures(t, a, y, i_p, i_a, load, edge, leak=(0.0, 0.0)):
    """Figures of one input edge (an edges() entry): delay (A 50 % to Y 50 %), output
    transition (20-80 %), supply energy and input charge over the slot (J, C), internal
    energy (see HEADER); leak = (A = 0, A = 1) leakage power (W), removed from it."""
    t0, t1, rising_in, _, w0, w1 = edge
    out_rise = not rising_in
    for when, rail in ((w0, VDD if rising_in else 0.0), (w1, 0.0 if rising_in else VDD)):
        v = float(np.interp(when, t, y))
        if abs(v - rail) > SETTLED * VDD:
            raise RuntimeError(f"Y is {v:.4g} V at {when:.4g} s, not {rail:g} V (!A): "
                               "not an inverter, or not settled within the slot")
    a50 = crossing(t, a, VDD / 2, rising_in, w0, t1 + GUARD)
    y50 = crossing(t, y, VDD / 2, out_rise, w0, w1)
    lo = crossing(t, y, (0.2 if out_rise else 0.8) * VDD, out_rise, w0, w1)
    hi = crossing(t, y, (0.8 if out_rise else 0.2) * VDD, out_rise, lo, w1)
    energy = -VDD * integral(t, i_p, w0, w1)      # i(v) flows + to - through the source
    charge = integral(t, i_a, w0, w1)              # A's series source: into A
    before, after = (leak[0], leak[1]) if rising_in else (leak[1], leak[0])
    static = before * (a50 - w0) + after * (w1 - a50)
    return {"delay": y50 - a50, "transition": hi - lo, "energy": energy, "charge": charge,
            "internal": energy - static - (load * VDD ** 2 if out_rise else 0.0)}


def measure(wave: dict, loads=None) -> dict:
    """Every figure of inv_3v3 from the transient's columns (SI units); tables are
    [transition index][load index] over the benches measured."""
    js = list(range(len(LOADS_F)) if loads is None else loads)
    t = _col(wave, "time")
    if t[-1] < TSTOP_S - 1e-12:
        raise RuntimeError(f"transient ends at {t[-1]:.4g} s, before {TSTOP_S:g} s")
    ed = edges()
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
            "fall_energy", "rise_internal", "fall_internal")
    figs = {k: [[None] * len(js) for _ in TRANS_S] for k in keys}
    for level in (0, 1):
        b = f"ivq{level}"
        y = window(t, _col(wave, f"v({b}_y)"), LEAK_FROM, TSTOP_S)
        if np.max(np.abs(y - VDD * (1 - level))) > SETTLED * VDD:
            raise RuntimeError(f"bench {b}: Y is not !A (A = {level})")
        op = f"op i(v{b}_p)"          # characterize's operating point at a small gmin
        i = wave[op] if op in wave else _col(wave, f"i(v{b}_p)")
        figs[f"leak_a{level}"] = (-VDD * float(i) if op in wave else
                                  -VDD * integral(t, i, LEAK_FROM, TSTOP_S) / (TSTOP_S - LEAK_FROM))
    leak = (figs["leak_a0"], figs["leak_a1"])
    charges = {True: [], False: []}
    for col, j in enumerate(js):
        b = _name(j)
        a, y = _col(wave, f"v({b}_a)"), _col(wave, f"v({b}_y)")
        i_p, i_a = _col(wave, f"i(v{b}_p)"), _col(wave, f"i(v{b}_a)")
        for e in ed:
            f = edge_figures(t, a, y, i_p, i_a, LOADS_F[j], e, leak)
            rising, i = e[2], e[3]
            edge = "fall" if rising else "rise"          # Y's edge
            figs[f"cell_{edge}"][i][col] = f["delay"]
            figs[f"{edge}_transition"][i][col] = f["transition"]
            figs[f"{edge}_energy"][i][col] = f["energy"]
            figs[f"{edge}_internal"][i][col] = f["internal"]
            charges[rising].append(f["charge"] if rising else -f["charge"])
    figs["c_rise"] = float(np.mean(charges[True])) / VDD
    figs["c_fall"] = float(np.mean(charges[False])) / VDD
    figs["c_a"] = (figs["c_rise"] + figs["c_fall"]) / 2
    figs["leakage"] = (figs["leak_a0"] + figs["leak_a1"]) / 2
    figs["trans"] = list(TRANS_S)
    figs["loads"] = [LOADS_F[j] for j in js]
    figs["max_capacitance"] = max_capacitance(figs)
    return figs


def max_capacitance(figs):
    """The load at which Y's slower transition reaches sdc max_transition with A at
    max_transition (an index point): beyond it the driving cell breaks the interface
    block's limit. None if the measured loads do not reach it."""
    i = next(k for k, x in enumerate(figs["trans"]) if abs(x - MAX_TR) < 1e-15)
    worst = np.maximum(figs["rise_transition"][i], figs["fall_transition"][i])
    loads = np.asarray(figs["loads"])
    over = np.nonzero(worst >= MAX_TR)[0]
    if not len(over) or over[0] == 0:
        return None
    k = over[0]
    return float(np.interp(MAX_TR, worst[k - 1:k + 1], loads[k - 1:k + 1]))


def lookup(figs, key, tr, load):
    """Bilinear interpolation of a table (as STA reads it), inside the table only."""
    x, z = np.asarray(figs["trans"]), np.asarray(figs["loads"])
    if not (x[0] <= tr <= x[-1] and z[0] <= load <= z[-1]):
        raise ValueError(f"{tr:g} s, {load:g} F lies outside the table")
    rows = np.array([np.interp(load, z, row) for row in np.asarray(figs[key], float)])
    return float(np.interp(tr, x, rows))


def chain_point(figs, load):
    """(Y rise input transition, Y fall input transition) where each stage of an
    inverter chain, every output loaded by `load`, sees its driver's output: the rising
    output's arc is driven by a falling A (the previous stage's fall transition)."""
    r = f = figs["trans"][1]
    for _ in range(50):
        r, f = lookup(figs, "rise_transition", f, load), lookup(figs, "fall_transition", r, load)
    return f, r


# ---------------------------------------------------------------- Liberty

TEMPLATE = "inv_tran_load"
POWER_TEMPLATE = "inv_tran"
POWER_LOAD = SDC_LOAD          # pin A's internal_power is given at this load

HEADER = f"""\
inv_3v3 (static CMOS inverter, Y = !A) by ucharge.views.char_static: VPWR and VPB on one
{VDD:g} V source, VGND and VNB at 0 V, the eight clock tracks of an extracted cell at 0 V;
A driven by ideal linear ramps, Y loaded by a capacitor (the load index; the cell's own
output capacitance is not in it). Delay: A 50 % to Y 50 %; transitions 20-80 %; tables
indexed by A's 20-80 % transition and the load; cell_rise is Y rising (A falling).
Each edge has a slot from {GUARD * 1e9:g} ns before its ramp to {GUARD * 1e9:g} ns before the next
ramp ({SLOT * 1e9:g} ns apart), Y settled within {SETTLED * 100:g} % of VDD at both ends.
Capacitance of A: the charge into A over the slot (Miller charge included) divided by
VDD, mean over every edge of every load: rise_capacitance (A rising), fall_capacitance
(A falling), capacitance their mean.
Internal power of A (pJ per A edge; 1-D tables indexed by A's transition, at a load of
{POWER_LOAD * 1e12:g} pF): the energy from VPWR over the slot less the leakage power of the states
before and after A's 50 % point; for A falling (Y rising) also less C_load x VDD^2, the
charge the load takes from VPWR. Over a rise and a fall, rise_power + fall_power plus
2 x 1/2 C_load VDD^2 (the switching energy STA adds per toggle of Y) is what VPWR gives.
rise_power (A rising, Y falling) is negative for fast edges: the PMOS channel and
overlap charge flows back into VPWR as the PMOS turns off, and VPWR gives it again on
the next fall.
Leakage: VDD x VPWR current (pW, VPB's included) of an inverter whose A is tied to VGND
(when !A) or to VPWR (when A), at an operating point solved with gmin 1e-18 S and abstol
1e-20 A (ngspice's default gmin of 1e-12 S alone passes 3.3 pA at 3.3 V, more than the
models' leakage); cell_leakage_power is the mean of the two states.
max_capacitance: the load at which Y's slower 20-80 % transition reaches sdc
max_transition ({MAX_TR * 1e9:g} ns) with A at that transition (the interface block's limit)."""


def _insert_template(L, group):
    """Put a template before the first cell group (templates precede their use)."""
    if L.find(group.kind, group.name):
        return
    cells = [k for k, g in enumerate(L.groups) if g.kind == "cell"]
    L.groups.insert(cells[0] if cells else len(L.groups), group)


def cell(L, figs, area_um2):
    """Add inv_3v3 (and its table templates) to the library group L."""
    tr = [x * 1e9 for x in figs["trans"]]
    ld = [x * 1e12 for x in figs["loads"]]
    tpl = lib.Group("lu_table_template", TEMPLATE)
    tpl.add("variable_1", "input_net_transition").add("variable_2", "total_output_net_capacitance")
    tpl.add("index_1", (lib.quoted(tr),)).add("index_2", (lib.quoted(ld),))
    _insert_template(L, tpl)
    ptpl = lib.Group("power_lut_template", POWER_TEMPLATE)
    ptpl.add("variable_1", "input_transition_time").add("index_1", (lib.quoted(tr),))
    _insert_template(L, ptpl)

    c = L.sub("cell", CELL)
    c.add("area", lib.num(area_um2))
    c.add("cell_leakage_power", lib.num(figs["leakage"] * 1e12))
    for name, kind in [("VPWR", "primary_power"), ("VGND", "primary_ground"),
                       ("VPB", "nwell"), ("VNB", "pwell")]:
        c.sub("pg_pin", name).add("voltage_name", name).add("pg_type", kind)
    for when, key in (("A", "leak_a1"), ("!A", "leak_a0")):
        g = c.sub("leakage_power")
        g.add("when", f'"{when}"').add("value", lib.num(figs[key] * 1e12))
        g.add("related_pg_pin", "VPWR")

    a = c.sub("pin", "A").add("direction", "input")
    a.add("capacitance", lib.num(figs["c_a"] * 1e12))
    a.add("rise_capacitance", lib.num(figs["c_rise"] * 1e12))
    a.add("fall_capacitance", lib.num(figs["c_fall"] * 1e12))
    a.add("related_power_pin", "VPWR").add("related_ground_pin", "VGND")
    p = a.sub("internal_power").add("related_pg_pin", "VPWR")
    for kind, key in (("rise_power", "fall_internal"), ("fall_power", "rise_internal")):
        row = [lookup(figs, key, x, POWER_LOAD) * 1e12 for x in figs["trans"]]
        g = p.sub(kind, POWER_TEMPLATE)
        g.add("index_1", (lib.quoted(tr),)).add("values", (lib.quoted(row),))

    y = c.sub("pin", "Y").add("direction", "output").add("function", '"!A"')
    y.add("related_power_pin", "VPWR").add("related_ground_pin", "VGND")
    if figs.get("max_capacitance"):
        y.add("max_capacitance", lib.num(figs["max_capacitance"] * 1e12))
    tm = y.sub("timing").add("related_pin", '"A"').add("timing_sense", "negative_unate")
    tm.add("timing_type", "combinational")
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        rows = [[v * 1e9 for v in row] for row in figs[kind]]
        lib.table(tm, kind, TEMPLATE, rows, tr, ld)
    return c


# ---------------------------------------------------------------- stand-alone check

def library(corner):
    """A library group with the units and thresholds of characterize.library."""
    return lib.library_head(f"ucharge_static__{corner}", corner, CORNERS[corner])


def layout_area():
    """um^2 of the drawn inv_3v3 (the cell generator's width times the row height)."""
    from ucharge.cells import static
    from ucharge.geometry.template import ROW_H
    return static.build()[0].width * ROW_H * 1e-6


def run_corner(corner, spice, rundir, loads=None):
    """(figures, seconds) of one corner, the benches alone in one ngspice process."""
    t0 = time.time()
    wave = session.run(corner, benches(spice, loads), [spice], TSTOP_S, TSTEP_S, rundir)
    return measure(wave, loads), time.time() - t0


def summary(corner, figs):
    """Capacitance, leakage, max_capacitance and the chain point at the sdc load, alone
    and with the next inverter's A beside it (ps, fF, fJ, pW)."""
    out = [f"{corner}: A {figs['c_a'] * 1e15:.3f} fF (rise {figs['c_rise'] * 1e15:.3f}, "
           f"fall {figs['c_fall'] * 1e15:.3f}); leakage !A {figs['leak_a0'] * 1e12:.2f} pW, "
           f"A {figs['leak_a1'] * 1e12:.2f} pW; max_capacitance "
           f"{(figs['max_capacitance'] or 0) * 1e15:.2f} fF"]
    for load in (SDC_LOAD, SDC_LOAD + figs["c_a"]):
        f_in, r_in = chain_point(figs, load)
        out.append(
            f"  chain, {load * 1e15:.2f} fF: Y rise {lookup(figs, 'cell_rise', f_in, load) * 1e12:.1f} ps, "
            f"tr {lookup(figs, 'rise_transition', f_in, load) * 1e12:.1f} ps; "
            f"Y fall {lookup(figs, 'cell_fall', r_in, load) * 1e12:.1f} ps, "
            f"tr {lookup(figs, 'fall_transition', r_in, load) * 1e12:.1f} ps; internal "
            f"A rise {lookup(figs, 'fall_internal', r_in, load) * 1e15:.2f} fJ, "
            f"A fall {lookup(figs, 'rise_internal', f_in, load) * 1e15:.2f} fJ")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description="inv_3v3 characterisation on its own")
    ap.add_argument("netlist", nargs="?", default=str(SPICE), help="inv_3v3 netlist ({corner} is replaced)")
    ap.add_argument("--out", default=str(BUILD / "views" / "char_static"))
    ap.add_argument("--area", type=float, help="um^2 (default: the cell generator's)")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    area = args.area if args.area is not None else layout_area()

    def one(corner):
        spice = Path(args.netlist.format(corner=corner)).resolve()
        figs, secs = run_corner(corner, spice, out / corner)
        L = library(corner)
        cell(L, figs, area)
        path = out / f"ucharge_static__{corner}.lib"
        path.write_text(lib.write(L, f"corner {corner}, netlist {spice}\n{HEADER}"))
        return corner, path, secs, figs

    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(one, CORNERS))
    for corner, path, secs, figs in done:
        print(f"{corner}: {path} ({secs:.1f} s)")
        print(summary(corner, figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
