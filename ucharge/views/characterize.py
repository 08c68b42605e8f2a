"""Characterise eel_buf (and describe tap) into one Liberty file per corner.

One ngspice process per corner (both corners in parallel), every bench in one circuit:
a transient for the tables, capacitances and energy (results by wrdata), then the setup
and hold bisections of A and AB as shorter transients in the same process (one loop,
results by echo).

Frame: T = phase_sdc period, q = T/4. CK evaluates from TE + kT (ramp centred in the
quarter), holds, recovers with the same ramp, waits; PULSE sits in each wait quarter
(spec guard and edge fractions). The data input is a previous-phase output: it evaluates
one quarter before CK with a full-quarter ramp, holds, recovers. Data per cycle 1, 0, 1
and a fourth bit 1 that only evaluates in the last wait (so every measured wait sees the
next data, as in a pipeline): cycle 0 warms up, YB is measured in cycle 1, Y in cycle 2.
Energy over cycles 1-2 of the nominal table bench (wait pairs 01, 11) and of an energy
bench with the complement data (pairs 10, 00).
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ucharge.geometry.template import ROW_H, SITE_W, sites
from ucharge.kit import ROOT, BUILD
from ucharge.sim import netlist, session
from ucharge.spec import CORNERS, SPEC, VDD
from ucharge.views import liberty as lib

CELL_WIDTH = {"eel_buf": 4320, "tap": 960}     # nm; the lead may move this to the template
SPICE = ROOT / "views" / "spice" / "eel_buf.spice"   # hand schematic (for comparison)

T = SPEC["phase_sdc"]["period_ns"] * 1e-9
Q = T / 4
TE = 2 * Q                     # CK evaluate start of cycle 0 (reset PULSE in [q, 2q])
CYCLES = 3
DATA = [1, 0, 1, 1]             # the last bit only evaluates in the last wait
EDATA = [1 - d for d in DATA]  # energy bench; its cycle 0 is also AB's reference
TSTEP = 10e-12
# Nominal point: the spec's CK transition (20-80 % = 0.6 x ramp) and the energy bench's
# load per rail; the tables add a shorter ramp and half the load.
NOMINAL = (SPEC["phase_sdc"]["clock_transition_ns"] * 1e-9 / 0.6,
           SPEC["energy_bench"]["load_ff_per_output"] * 1e-15)
RAMPS = [0.8 * NOMINAL[0], NOMINAL[0]]
LOADS = [0.5 * NOMINAL[1], NOMINAL[1]]  # on each rail
CK50 = TE + Q / 2              # CK rising 50 % of cycle 0
HOLD_MID = TE + 1.5 * Q        # middle of the hold quarter of cycle 0
BISECT_STEPS = 12              # over a 2q range: q / 2**11 = 4.9 ps resolution
PUSHOUT = 0.10                 # allowed growth of the CK -> output delay
LOW, HIGH = 0.1 * VDD, 0.9 * VDD

DEFINITIONS = f"""\
Setup and hold of a dual-rail return-to-zero input (A, AB) to the power clock CK,
each input characterised on its own (the other rail at 0 V; A drives Y, AB drives YB).
The input is a previous-phase output: one rail rises (data arrives), holds, and falls
(returns to zero), ramping over a full quarter ({Q * 1e9:g} ns); CK ramps over
{NOMINAL[0] * 1e9:g} ns, each rail carries {NOMINAL[1] * 1e12:g} pF. An output is correct when the
winning rail crosses 50 % no later than {PUSHOUT * 100:g} % past its delay with the input a
quarter early (a nominal bench, cycle 0) and reaches 90 % of VDD by the middle of the hold
quarter, while the losing rail stays below 10 % of VDD from the start of evaluate to the
middle of hold.
setup_rising (rise_constraint): the latest rising-rail 50 % arrival, before CK's rising
50 %, that still gives a correct output (negative: the input may arrive after CK's 50 %).
hold_rising (fall_constraint): the earliest 50 % return to zero of that rail, after CK's
rising 50 %, that still gives a correct output (negative: it may fall before).
Each is one bisection of {BISECT_STEPS} steps over +-{Q * 1e9:g} ns; the last passing point
is given."""


# ---------------------------------------------------------------- waveforms

def pwl(name, node, points):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def ck_points(ramp):
    pts = [(0.0, 0.0)]
    for k in range(CYCLES):
        c = TE + k * T + Q / 2
        pts += [(c - ramp / 2, 0), (c + ramp / 2, VDD),
                (c + 2 * Q - ramp / 2, VDD), (c + 2 * Q + ramp / 2, 0)]
    return pts


def pulse_points():
    g, e = SPEC["power_clock"]["pulse"]["guard_frac"], SPEC["power_clock"]["pulse"]["edge_frac"]
    amp = SPEC["power_clock"]["pulse"]["amplitude_v"]
    pts = [(0.0, 0.0)]
    for k in range(CYCLES + 1):
        w = TE + k * T - Q                 # wait quarter before cycle k
        pts += [(w + g * Q, 0), (w + (g + e) * Q, amp),
                (w + (1 - g - e) * Q, amp), (w + (1 - g) * Q, 0)]
    return pts


def data_points(bits):
    pts = [(0.0, 0.0)]
    for k, bit in enumerate(bits):
        s = TE + k * T - Q
        v = VDD if bit else 0.0
        pts += [(s, 0), (s + Q, v), (s + 2 * Q, v), (s + 3 * Q, 0)]
    return pts


# ---------------------------------------------------------------- benches

def cell_line(spice, b, a, ab):
    return netlist.instance(spice, "eel_buf", b, dict(
        A=a, AB=ab, CK=f"{b}_ck", PULSE=f"{b}_p", Y=f"{b}_y", YB=f"{b}_yb",
        VGND="0", VNB="0", VPB=f"{b}_vpb", VPWR=f"{b}_vpb",
        **netlist.tracks({0: f"{b}_ck"}, {0: f"{b}_p"})))


def common(b, ramp, load):
    lines = [pwl(f"{b}_ck", f"{b}_ck", ck_points(ramp)), pwl(f"{b}_p", f"{b}_p", pulse_points()),
             f"V{b}_vpb {b}_vpb 0 {VDD}"]
    if load:
        lines += [f"C{b}_y {b}_y 0 {load:.6g}", f"C{b}_yb {b}_yb 0 {load:.6g}"]
    return lines


def table_bench(spice, b, ramp, load, data=DATA):
    lines = common(b, ramp, load) + [
        pwl(f"{b}_a", f"{b}_a", data_points(data)),
        pwl(f"{b}_ab", f"{b}_ab", data_points([1 - d for d in data])),
        cell_line(spice, b, f"{b}_a", f"{b}_ab")]
    probes = [f"v({b}_ck)", f"v({b}_p)", f"v({b}_y)", f"v({b}_yb)",
              f"i(v{b}_ck)", f"i(v{b}_p)", f"i(v{b}_a)", f"i(v{b}_ab)"]
    return session.Bench(b, lines, probes)


def _pwl_expr(x, pts):
    return f"pwl({x}, " + ", ".join(f"{t:.9g}, {v:.6g}" for t, v in pts) + ")"


# Constraint benches: (setup bench, hold bench, driven input, winning output, reference
# output: the same rail rising in cycle 0 of a nominal bench, input a quarter early).
PINS = {"A": ("s", "h", "a", "y", "{nom}_y"), "AB": ("sb", "hb", "ab", "yb", "e_yb")}


def _inputs(b, rail, wave):
    """The driven rail follows the B-source expression `wave`; the other stays at 0 V."""
    other = "ab" if rail == "a" else "a"
    return [f"V{b}_sh {b}_sh 0 0", f"V{b}_{other} {b}_{other} 0 0", f"B{b}_{rail} {b}_{rail} 0 V = {wave}"]


def setup_bench(spice, b, rail):
    """The rail rises with its 50 % at CK50 + v(<b>_sh)."""
    rise = [(-1, 0), (-Q / 2, 0), (Q / 2, VDD), (1, VDD)]
    lines = common(b, NOMINAL[0], NOMINAL[1]) + _inputs(
        b, rail, _pwl_expr(f"time - {CK50:.9g} - v({b}_sh)", rise))
    return session.Bench(f"setup {rail}", lines + [cell_line(spice, b, f"{b}_a", f"{b}_ab")])


def hold_bench(spice, b, rail):
    """The rail rises over [0, q] and falls with its 50 % at CK50 + v(<b>_sh)."""
    rise = [(-1, 0), (0, 0), (Q, VDD), (1, VDD)]
    fall = [(-1, VDD), (-Q / 2, VDD), (Q / 2, 0), (1, 0)]
    wave = f"min({_pwl_expr('time', rise)}, {_pwl_expr(f'time - {CK50:.9g} - v({b}_sh)', fall)})"
    lines = common(b, NOMINAL[0], NOMINAL[1]) + _inputs(b, rail, wave)
    return session.Bench(f"hold {rail}", lines + [cell_line(spice, b, f"{b}_a", f"{b}_ab")])


def benches(spice):
    out = [table_bench(spice, f"t{i}{j}", r, c)
           for i, r in enumerate(RAMPS) for j, c in enumerate(LOADS)]
    out.append(table_bench(spice, "n0", NOMINAL[0], 0.0))      # unloaded: CK capacitance
    out.append(table_bench(spice, "e", NOMINAL[0], NOMINAL[1], EDATA))
    for s, h, rail, _, _ in PINS.values():
        out += [setup_bench(spice, s, rail), hold_bench(spice, h, rail)]
    return out


def nominal_name():
    return f"t{RAMPS.index(NOMINAL[0])}{LOADS.index(NOMINAL[1])}"


# ---------------------------------------------------------------- control script

def _trial(setup, hold):
    """One short transient with every setup bench at `setup` and every hold bench at
    `hold` ("mid" for each bench's own bisection point, or a number); leaves <b>_pass
    in the transient's plot."""
    lines = []
    for s, h, *_ in PINS.values():
        lines += [f"alter v{b}_sh dc = {'$&' + b + '_mid' if x == 'mid' else x}"
                  for b, x in ((s, setup), (h, hold))]
    lines.append(f"tran {TSTEP:.6g} {HOLD_MID + 1e-9:.9g} 0 {TSTEP:.6g}")
    for k, (s, h, _, win, ref) in enumerate(PINS.values()):
        lose = "yb" if win == "y" else "y"
        ref = ref.format(nom=nominal_name())
        lines += [f"meas tran tnom{k} WHEN v({ref})={VDD / 2:.6g} RISE=1 FROM={TE:.9g}",
                  f"let tlim{k} = tnom{k} + {PUSHOUT} * (tnom{k} - {CK50:.9g})"]
        for b in (s, h):
            lines += [f"meas tran {b}_win FIND v({b}_{win}) AT=$&tlim{k}",
                      f"meas tran {b}_lose MAX v({b}_{lose}) FROM={TE:.9g} TO={HOLD_MID:.9g}",
                      f"meas tran {b}_full FIND v({b}_{win}) AT={HOLD_MID:.9g}",
                      f"let {b}_pass = ({b}_win ge {VDD / 2:.6g}) and ({b}_lose le {LOW:.6g})"
                      f" and ({b}_full ge {HIGH:.6g})"]
    return lines


def control(probes, main_out, bisect_out):
    tstop = TE + CYCLES * T
    setups = [p[0] for p in PINS.values()]
    holds = [p[1] for p in PINS.values()]
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran {TSTEP:.6g} {tstop:.9g} 0 {TSTEP:.6g}",
             f"wrdata {main_out} " + " ".join(probes),
             "destroy all", "setplot const"]
    lines += [f"let {b}_ok{i} = -1" for b in setups + holds for i in (0, 1)]
    # brackets: setup passes at -q and fails at +q; hold fails at -q and passes at +q
    lines += _trial(-Q, Q) + [f"let const.{b}_ok0 = {b}_pass" for b in setups] + [
        f"let const.{b}_ok1 = {b}_pass" for b in holds] + ["destroy all", "setplot const"]
    lines += _trial(Q, -Q) + [f"let const.{b}_ok1 = {b}_pass" for b in setups] + [
        f"let const.{b}_ok0 = {b}_pass" for b in holds] + ["destroy all", "setplot const"]
    lines += [f"let {b}_{end} = {x:.9g}" for b in setups + holds for end, x in (("lo", -Q), ("hi", Q))]
    lines += [f"repeat {BISECT_STEPS}"] + [f"let {b}_mid = ({b}_lo + {b}_hi) / 2" for b in setups + holds]
    lines += _trial("mid", "mid")
    for b, up in [(b, "lo") for b in setups] + [(b, "hi") for b in holds]:
        down = "hi" if up == "lo" else "lo"
        lines += [f"if {b}_pass", f"let const.{b}_{up} = const.{b}_mid", "else",
                  f"let const.{b}_{down} = const.{b}_mid", "end"]
    lines += ["destroy all", "setplot const", "end"]
    words = []
    for s, h, *_ in PINS.values():
        words += [f"$&{s}_lo", f"$&{s}_hi", f"$&{h}_lo", f"$&{h}_hi",
                  f"$&{s}_ok0", f"$&{s}_ok1", f"$&{h}_ok0", f"$&{h}_ok1"]
    return lines + [f"echo {' '.join(words)} > {bisect_out}"]


# ---------------------------------------------------------------- measurements

def crossing(t, v, level, rising, after):
    """First crossing of `level` in the given sense after time `after` (interpolated)."""
    s = np.sign(v - level) if rising else np.sign(level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if not len(idx):
        sense = "rising" if rising else "falling"
        raise RuntimeError(f"no {sense} crossing of {level:g} V after {after:g} s")
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def integral(t, y, t0, t1, corners=()):
    """Trapezoids over [t0, t1]. At a stimulus corner (a breakpoint, hit exactly) a
    current jumps and the sample there is the value just before it: the step after a
    corner is integrated with its end value. Plain trapezoids there add about
    0.05 x max step x V x jump per corner (ngspice's first step after a breakpoint is a
    tenth of the max step): +0.03 fJ per cycle to PULSE's 0.11-0.22 fJ at 10 ps, still
    +0.006 fJ at 2.5 ps. With this rule PULSE's energy per wait moves by less than
    0.001 fJ (0.4 %) from 10 ps down to 0.625 ps (tt and ss, data 1,1,1,0,0,1,0,1) and is
    within 0.0003 fJ of an energy integrated inside ngspice (a B source into a capacitor)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    seg = 0.5 * (yy[1:] + yy[:-1])
    after = np.isin(np.round(tt[:-1] * 1e15), np.round(np.asarray(corners) * 1e15))
    seg[after] = yy[1:][after]
    return float(np.sum(seg * np.diff(tt)))


def corners(ramp, data):
    """Breakpoints of a table bench's sources."""
    return sorted({t for t, _ in ck_points(ramp) + pulse_points() + data_points(data)})


def arcs(r, b, rail, cycle):
    """Rise delay/transition and fall delay/transition (s) of one rail in one cycle."""
    t, ck, v = r["time"], r[f"v({b}_ck)"], r[f"v({b}_{rail})"]
    ev, rc = TE + cycle * T, TE + cycle * T + 2 * Q
    ck_r, ck_f = crossing(t, ck, VDD / 2, True, ev), crossing(t, ck, VDD / 2, False, rc)
    r20, r80 = crossing(t, v, 0.2 * VDD, True, ev), crossing(t, v, 0.8 * VDD, True, ev)
    f80 = crossing(t, v, 0.8 * VDD, False, rc)
    f20 = crossing(t, v, 0.2 * VDD, False, f80)
    return {"rise": crossing(t, v, VDD / 2, True, ev) - ck_r, "rise_tr": r80 - r20,
            "fall": crossing(t, v, VDD / 2, False, rc) - ck_f, "fall_tr": f20 - f80}


def check_logic(r, b, data=DATA):
    """Y = A while CK holds: the winning rail above 90 % at mid-hold, the losing rail below
    10 % over evaluate and hold, in every cycle (a swapped or broken netlist stops here)."""
    t = r["time"]
    for k, bit in enumerate(data[:CYCLES]):
        win, lose = ("y", "yb") if bit else ("yb", "y")
        m = (t >= TE + k * T) & (t <= TE + k * T + 2 * Q)
        full = np.interp(TE + k * T + 1.5 * Q, t, r[f"v({b}_{win})"])
        if full < HIGH or r[f"v({b}_{lose})"][m].max() > LOW:
            raise RuntimeError(f"bench {b}, cycle {k}: output is not the input (data {bit})")


def measure(r, bisect):
    """Every figure of eel_buf from one corner's results (SI units)."""
    figs = {"arcs": {}}
    for i, _ in enumerate(RAMPS):
        for j, _ in enumerate(LOADS):
            b = f"t{i}{j}"
            check_logic(r, b)
            figs["arcs"][(i, j)] = {"Y": arcs(r, b, "y", 2), "YB": arcs(r, b, "yb", 1)}
    check_logic(r, "n0")
    check_logic(r, "e", EDATA)
    t, b = r["time"], nominal_name()
    cyc = (TE + T, TE + 3 * T)
    for key, src in (("e_ck", "ck"), ("e_pulse", "p")):     # mean over 4 cycles, 2 benches
        figs[key] = -sum(integral(t, r[f"v({x}_{src})"] * r[f"i(v{x}_{src})"], *cyc,
                                  corners(NOMINAL[0], data)) for x, data in ((b, DATA), ("e", EDATA))) / 4
    figs["c_a"] = -integral(t, r[f"i(v{b}_a)"], TE + 2 * T - Q, TE + 2 * T) / VDD
    figs["c_ab"] = -integral(t, r[f"i(v{b}_ab)"], TE + T - Q, TE + T) / VDD
    figs["c_pulse"] = np.mean([-integral(t, r[f"i(v{b}_p)"], w, w + Q / 2) / VDD
                               for w in (TE + T - Q, TE + 2 * T - Q)])
    figs["c_ck"] = np.mean([-integral(t, r["i(vn0_ck)"], TE + k * T, TE + k * T + Q) / VDD
                            for k in (1, 2)])
    for k, pin in enumerate(PINS):
        figs[("setup", pin)], figs[("hold", pin)] = bisection(bisect[8 * k:8 * k + 8])
    return figs


def bisection(values):
    """(setup, hold) of one input from the script's echo: last passing setup point, first
    failing, last failing hold point, last passing, then the bracket pass flags (must be
    1 0 0 1)."""
    s_pass, _, _, h_pass, *ok = values
    if ok != [1, 0, 0, 1]:
        raise RuntimeError(f"setup/hold brackets not as expected (pass flags {ok})")
    return -s_pass, h_pass


def deck(corner, spice):
    """The whole ngspice deck of one corner (what characterize() runs)."""
    bs = benches(spice)
    return session.script_text(corner, bs, [spice], control([p for b in bs for p in b.probes],
                                                            "main.txt", "bisect.txt"))


def characterize(corner, spice, rundir):
    """Run one corner; returns (figures, seconds)."""
    t0 = time.time()
    bs = benches(spice)
    probes = [p for b in bs for p in b.probes]
    files = session.run_script(corner, bs, [spice], control(probes, "main.txt", "bisect.txt"),
                               rundir, ["main.txt", "bisect.txt"])
    r = session.read_wrdata(files["main.txt"])
    bisect = [float(w) for w in files["bisect.txt"].read_text().split()]
    return measure(r, bisect), time.time() - t0


# ---------------------------------------------------------------- Liberty

def area(cell):
    """um^2 from the row template: whole sites times the row height."""
    return sites(CELL_WIDTH[cell]) * SITE_W * ROW_H * 1e-6


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def header(corner, source):
    c = CORNERS[corner]
    return f"""ucharge library, corner {corner}: {c['models']} models, {c['vdd_v']} V, \
{c['temp_c']} C.
Characterised by ucharge.views.characterize (ngspice) on
{source}.
Units: ns, pF, V, mA, pW; internal_power values are energy per cycle in pJ (pF x V^2).
eel_buf is a register clocked by its power clock CK: rising_edge arcs CK -> Y/YB (output
becomes valid; CK 50 % to output 50 %; rise_transition 20-80 %), falling_edge arcs (return
to zero: the rail follows CK down in recover and PULSE finishes the fall in wait, so
fall_transition 80-20 % spans into the wait quarter). Tables are indexed by CK's 20-80 %
transition and the load on the measured rail; the other rail carries the same load.
The cell's own clock tracks (CK0 and PULSE0 over its width) are driven with CK and PULSE,
as a row's straps would be; the other six tracks are held at 0 V.
Capacitances: charge drawn from the pin over its rising ramp, divided by VDD (A and AB
over the input's evaluate ramp, PULSE over its rising edge, CK over its evaluate ramp
with both rails unloaded).
Energy: net integral of V*I of the CK (PULSE) source over whole cycles (charge returned
counts back), per cycle, CK ramp {NOMINAL[0] * 1e9:g} ns, {NOMINAL[1] * 1e12:g} pF per rail,
period {T * 1e9:g} ns; given as rise_power on CK (PULSE), fall_power 0. It is the mean over
the four data pairs (this cycle, next cycle) 00, 01, 10, 11, i.e. the mean for random
data, with the next data evaluating on the input during the wait quarter as in a
pipeline: CK's energy depends on which rail rises, PULSE's (a small net of large charge
exchanges) on the pair. A cycle runs from CK's evaluate start to the end of its wait.
{DEFINITIONS}"""


def library(corner, figs):
    c = CORNERS[corner]
    L = lib.Group("library", f"ucharge__{corner}")
    for name, value in [("delay_model", "table_lookup"), ("time_unit", '"1ns"'),
                        ("voltage_unit", '"1V"'), ("current_unit", '"1mA"'),
                        ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1kohm"')]:
        L.add(name, value)
    L.add("capacitive_load_unit", ("1", "pf"))
    for name in ("VPWR", "VPB"):
        L.add("voltage_map", (name, lib.num(c["vdd_v"])))
    for name in ("VGND", "VNB"):
        L.add("voltage_map", (name, "0"))
    for name, value in [("nom_process", 1), ("nom_temperature", c["temp_c"]),
                        ("nom_voltage", c["vdd_v"])]:
        L.add(name, lib.num(value))
    for edge in ("rise", "fall"):
        L.add(f"input_threshold_pct_{edge}", "50")
        L.add(f"output_threshold_pct_{edge}", "50")
        L.add(f"slew_lower_threshold_pct_{edge}", "20")
        L.add(f"slew_upper_threshold_pct_{edge}", "80")
    L.add("slew_derate_from_library", "1")
    L.add("default_operating_conditions", corner)
    oc = L.sub("operating_conditions", corner)
    oc.add("process", "1").add("temperature", lib.num(c["temp_c"]))
    oc.add("voltage", lib.num(c["vdd_v"]))
    tr = [0.6 * r * 1e9 for r in RAMPS]
    ld = [x * 1e12 for x in LOADS]
    tpl = L.sub("lu_table_template", "ck_tran_load")
    tpl.add("variable_1", "input_net_transition").add("variable_2", "total_output_net_capacitance")
    tpl.add("index_1", (lib.quoted(tr),)).add("index_2", (lib.quoted(ld),))
    eel_buf(L.sub("cell", "eel_buf"), figs, tr, ld)
    tap = L.sub("cell", "tap")
    tap.add("area", lib.num(area("tap")))
    pg_pins(tap, [("VPWR", "primary_power"), ("VGND", "primary_ground")])
    return L


def pg_pins(cell, pins):
    for name, kind in pins:
        cell.sub("pg_pin", name).add("voltage_name", name).add("pg_type", kind)


def _power(pin, energy_j):
    p = pin.sub("internal_power")
    lib.table(p, "rise_power", "scalar", energy_j * 1e12)
    lib.table(p, "fall_power", "scalar", 0.0)


def eel_buf(cell, figs, tr, ld):
    cell.add("area", lib.num(area("eel_buf")))
    pg_pins(cell, [("VPWR", "primary_power"), ("VGND", "primary_ground"),
                   ("VPB", "nwell"), ("VNB", "pwell")])

    def signal(name, direction, cap=None):
        p = cell.sub("pin", name).add("direction", direction)
        if cap is not None:
            p.add("capacitance", lib.num(cap * 1e12))
        return p.add("related_power_pin", "VPWR").add("related_ground_pin", "VGND")

    ck = signal("CK", "input", figs["c_ck"]).add("clock", "true")
    _power(ck, figs["e_ck"])
    for name in ("A", "AB"):
        p = signal(name, "input", figs["c_a" if name == "A" else "c_ab"])
        for kind, table_kind, value in [("setup_rising", "rise_constraint", figs[("setup", name)]),
                                        ("hold_rising", "fall_constraint", figs[("hold", name)])]:
            t = p.sub("timing").add("related_pin", '"CK"').add("timing_type", kind)
            lib.table(t, table_kind, "scalar", value * 1e9)
    _power(signal("PULSE", "input", figs["c_pulse"]), figs["e_pulse"])
    for name in ("Y", "YB"):
        p = signal(name, "output")
        for kind, edge in [("rising_edge", "rise"), ("falling_edge", "fall")]:
            t = p.sub("timing").add("related_pin", '"CK"').add("timing_type", kind)
            for table_kind, key in [(f"cell_{edge}", edge), (f"{edge}_transition", f"{edge}_tr")]:
                rows = [[figs["arcs"][(i, j)][name][key] * 1e9 for j in range(len(ld))]
                        for i in range(len(tr))]
                lib.table(t, table_kind, "ck_tran_load", rows, tr, ld)


def lib_name(corner):
    return f"ucharge__{corner}.lib"


def netlist_for(corner, arg, rundir):
    """(netlist path, how the Liberty header names it)."""
    if arg == "extracted":
        from ucharge.signoff.extract import extract_cell
        path = extract_cell("eel_buf", corner, rundir / "extract")
        return path, f"the Magic-extracted eel_buf ({CORNERS[corner]['rc']} RC, R and C)"
    path = Path(str(arg).format(corner=corner)).resolve()
    return path, shown(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="folder for the Liberty files")
    ap.add_argument("--netlist", default="extracted",
                    help="'extracted' (Magic, with R and C, at the corner's RC), or an eel_buf "
                         f"netlist file ({{corner}} is replaced), e.g. {shown(SPICE)}")
    ap.add_argument("--rundir", default=str(BUILD / "views" / "characterize"))
    ap.add_argument("--check", action="store_true",
                    help="then compare the committed views/lib files with the new ones")
    args = ap.parse_args(argv)
    out, rundir = Path(args.out), Path(args.rundir)
    out.mkdir(parents=True, exist_ok=True)

    def one(corner):
        spice, source = netlist_for(corner, args.netlist, rundir / corner)
        figs, secs = characterize(corner, spice, rundir / corner)
        path = out / lib_name(corner)
        path.write_text(lib.write(library(corner, figs), header(corner, source)))
        return corner, path, secs

    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(one, CORNERS))
    for corner, path, secs in done:
        print(f"{corner}: {path} ({secs:.0f} s)")
    if args.check:
        bad = 0
        for corner, path, _ in done:
            diffs = lib.compare_files(ROOT / "views" / "lib" / lib_name(corner), path)
            for d in diffs:
                print(f"{corner}: {d}")
            bad += len(diffs)
        print("liberty regeneration: " + ("FAIL" if bad else "pass"))
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
