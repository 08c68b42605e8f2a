"""Power-clocked cells (eel_buf, ecrl_buf, eel_in): benches, the setup/hold bisection
script and the measurements behind their Liberty figures (characterize runs them).

Frame: T = phase_sdc period, q = T/4. CK evaluates from TE + kT (ramp centred in the
quarter), holds, recovers with the same ramp, waits; PULSE sits in each wait quarter
(spec.yaml's guard, rise and fall fractions). A dual-rail input (A, AB) is a previous-phase output: it
evaluates one quarter before CK with a full-quarter ramp, holds, recovers. eel_in's D is
a static level that changes, with a D_EDGE edge, at the middle of CK's wait quarter.
Data per cycle 1, 0, 1 and a fourth bit 1 that only evaluates in the last wait (so every
measured wait sees the next data, as in a pipeline): cycle 0 warms up, YB is measured in
cycle 1, Y in cycle 2. Energy over cycles 1-2 of the nominal table bench (wait pairs 01,
11) and of an energy bench with the complement data (pairs 10, 00). ecrl_buf has no
PULSE to reset its rails before cycle 0: its benches start them at 0 V (.ic).
Constraint benches run cycle 0 only, the moved input edge set by a DC source that the
bisection alters between short transients (bisect_control).
"""
from dataclasses import dataclass

import numpy as np

from ucharge.sim import netlist, session
from ucharge.spec import SPEC, VDD

T = SPEC["phase_sdc"]["period_ns"] * 1e-9
Q = T / 4
TE = Q                         # CK evaluate start of cycle 0 (reset PULSE in [0, q])
CYCLES = 3
TSTOP = TE + CYCLES * T
DATA = [1, 0, 1, 1]            # the last bit only evaluates in the last wait
EDATA = [1 - d for d in DATA]  # complement bench; its cycle 0 is also YB's reference
# Energy benches: cycles 1 and 2 of these four hold the eight (previous, this, next) data
# triples once each, so their mean is the energy for random data. An ECRL rail left near
# |Vtp| by the previous cycle makes its energy depend on the previous bit too.
ENERGY_DATA = ([0, 0, 0, 1], [0, 1, 0, 1], [0, 1, 1, 1], [1, 1, 0, 0])
TSTEP = 10e-12                 # main transient's max step (energy integrals)
# Max step of the bisection's short transients: at tt every constraint lands within two
# bisection steps (10 ps) of 10 ps trials, in 40 % of their time.
TRIAL_STEP = 25e-12
# Nominal point: the spec's CK transition (20-80 % = 0.6 x ramp; the Verilog models read
# this index point) and the energy bench's load per rail; tables 3 x 3 around it.
NOMINAL = (SPEC["phase_sdc"]["clock_transition_ns"] * 1e-9 / 0.6,
           SPEC["energy_bench"]["load_ff_per_output"] * 1e-15)
RAMPS = [0.8 * NOMINAL[0], NOMINAL[0], 1.25 * NOMINAL[0]]     # 4.8, 6, 7.5 ns (20-80 %)
LOADS = [0.5 * NOMINAL[1], NOMINAL[1], 2.0 * NOMINAL[1]]      # on each rail
CK50 = TE + Q / 2              # CK rising 50 % of cycle 0
HOLD_MID = TE + 1.5 * Q        # middle of the hold quarter of cycle 0
BISECT_STEPS = 12              # over a 2q range: q / 2**11 = 4.9 ps resolution
PUSHOUT = 0.10                 # allowed growth of the CK -> output delay
LOW, HIGH = 0.1 * VDD, 0.9 * VDD
D_EDGE = 0.1e-9                # eel_in's D: 0-100 % edge of the static level


@dataclass(frozen=True)
class Kind:
    """How a power-clocked cell is driven and measured."""
    name: str
    code: str            # bench name prefix
    static_in: bool      # eel_in: one static input D (else dual-rail A, AB)
    pulse: bool          # has PULSE (MNR1/MNR2): full swing
    reduced: bool        # ECRL: the high rail stops near |Vtp| in recover

    @property
    def inputs(self):
        return ["D"] if self.static_in else ["A", "AB"]


KINDS = {k.name: k for k in (Kind("eel_buf", "b", False, True, False),
                             Kind("ecrl_buf", "r", False, False, True),
                             Kind("eel_in", "i", True, True, False))}


@dataclass(frozen=True)
class Constraint:
    """One bisected constraint: bench `bench` moves `pin`'s edge (`edge`, Liberty's
    rise_/fall_constraint) by v(<bench>_sh) around CK's rising 50 %; `win` must win,
    its delay compared with rail `ref` of a nominal bench."""
    bench: str
    kind: str            # setup | hold
    pin: str
    edge: str            # rise | fall (the data pin's edge)
    win: str             # y | yb
    ref: str             # node of the reference rail (rises in cycle 0)


# ---------------------------------------------------------------- waveforms

def pwl(name, node, points):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in _increasing(points)) + ")"


def _increasing(points):
    """Points with a repeated (time, value) dropped; time must then increase."""
    out = [points[0]]
    for t, v in points[1:]:
        if (t, v) == out[-1]:
            continue
        if t <= out[-1][0]:
            raise ValueError(f"PWL time {t:g} s after {out[-1][0]:g} s")
        out.append((t, v))
    return out


def ck_points(ramp):
    pts = [(0.0, 0.0)]
    for k in range(CYCLES):
        c = TE + k * T + Q / 2
        pts += [(c - ramp / 2, 0), (c + ramp / 2, VDD),
                (c + 2 * Q - ramp / 2, VDD), (c + 2 * Q + ramp / 2, 0)]
    return pts


def pulse_points():
    p = SPEC["power_clock"]["pulse"]
    g, r, f, amp = p["guard_frac"], p["rise_frac"], p["fall_frac"], p["amplitude_v"]
    pts = [(0.0, 0.0)]
    for k in range(CYCLES + 1):
        w = TE + k * T - Q                 # wait quarter before cycle k
        pts += [(w + g * Q, 0), (w + (g + r) * Q, amp),
                (w + (1 - g - f) * Q, amp), (w + (1 - g) * Q, 0)]
    return pts


def data_points(bits):
    """A dual-rail input rail: evaluates in the wait before each 1, holds, returns to 0."""
    pts = [(0.0, 0.0)]
    for k, bit in enumerate(bits):
        s = TE + k * T - Q
        v = VDD if bit else 0.0
        pts += [(s, 0), (s + Q, v), (s + 2 * Q, v), (s + 3 * Q, 0)]
    return pts


def d_edge(k):
    """Time (50 %) of eel_in's D edge before cycle k: the middle of the wait quarter."""
    return TE + k * T - Q / 2


def level_points(bits):
    """eel_in's D: the complement of bit 0 at first, bit k from the middle of the wait
    before cycle k (edges of D_EDGE)."""
    prev = (1 - bits[0]) * VDD
    pts = [(0.0, prev)]
    for k, bit in enumerate(bits):
        v = bit * VDD
        if v != prev:
            pts += [(d_edge(k) - D_EDGE / 2, prev), (d_edge(k) + D_EDGE / 2, v)]
        prev = v
    return pts


def input_points(kind, pin, bits):
    if kind.static_in:
        return level_points(bits)
    return data_points(bits if pin == "A" else [1 - d for d in bits])


def stimulus_corners(kind, ramp, bits):
    """Breakpoints of a table bench's sources."""
    pts = ck_points(ramp) + (pulse_points() if kind.pulse else [])
    for pin in kind.inputs:
        pts += input_points(kind, pin, bits)
    return sorted({t for t, _ in pts})


# ---------------------------------------------------------------- benches

def cell_line(spice, kind, b):
    nodes = dict(CK=f"{b}_ck", Y=f"{b}_y", YB=f"{b}_yb", VGND="0", VNB="0",
                 VPB=f"{b}_vpb", VPWR=f"{b}_vpb",
                 **netlist.tracks({0: f"{b}_ck"}, {0: f"{b}_p"} if kind.pulse else {}))
    if kind.pulse:
        nodes["PULSE"] = f"{b}_p"
    for pin in kind.inputs:
        nodes[pin] = f"{b}_{pin.lower()}"
    return netlist.instance(spice, kind.name, b, nodes)


def common(kind, b, ramp, load):
    lines = [pwl(f"{b}_ck", f"{b}_ck", ck_points(ramp)), f"V{b}_vpb {b}_vpb 0 {VDD}"]
    if kind.pulse:
        lines.append(pwl(f"{b}_p", f"{b}_p", pulse_points()))
    else:       # no reset before cycle 0: both rails start at 0 V, not at a floating level
        lines.append(f".ic v({b}_y)=0 v({b}_yb)=0")
    if load:
        lines += [f"C{b}_y {b}_y 0 {load:.6g}", f"C{b}_yb {b}_yb 0 {load:.6g}"]
    return lines


def table_name(kind, i, j):
    return f"{kind.code}t{i}{j}"


def nominal_name(kind):
    return table_name(kind, RAMPS.index(NOMINAL[0]), LOADS.index(NOMINAL[1]))


def table_bench(spice, kind, b, ramp, load, data=DATA, currents=False):
    """Rails and CK (and with `currents` the sources' currents: energy, capacitances)."""
    lines = common(kind, b, ramp, load)
    lines += [pwl(f"{b}_{p.lower()}", f"{b}_{p.lower()}", input_points(kind, p, data))
              for p in kind.inputs]
    probes = [f"v({b}_ck)", f"v({b}_y)", f"v({b}_yb)"]
    if currents:
        probes.append(f"i(v{b}_ck)")
        if kind.pulse:
            probes += [f"v({b}_p)", f"i(v{b}_p)"]
        probes += [f"i(v{b}_{p.lower()})" for p in kind.inputs]
        if kind.static_in:
            probes.append(f"i(v{b}_vpb)")
    return session.Bench(b, lines + [cell_line(spice, kind, b)], probes)


def _pwl_expr(x, pts):
    return f"pwl({x}, " + ", ".join(f"{t:.9g}, {v:.6g}" for t, v in pts) + ")"


def constraints(kind):
    """The cell's constraint benches. Dual rail: each input on its own (the other rail at
    0 V; A wins Y, AB wins YB), setup of its rise and hold of its return to zero. eel_in:
    D rising (Y wins) and falling (YB wins) for setup; for hold D leaving 0 (YB must win)
    and leaving 1 (Y must win)."""
    c, nom = kind.code, f"{nominal_name(kind)}_y"
    ref = {"y": nom, "yb": f"{c}e_yb"}
    if kind.static_in:
        return [Constraint(f"{c}sr", "setup", "D", "rise", "y", ref["y"]),
                Constraint(f"{c}sf", "setup", "D", "fall", "yb", ref["yb"]),
                Constraint(f"{c}hr", "hold", "D", "rise", "yb", ref["yb"]),
                Constraint(f"{c}hf", "hold", "D", "fall", "y", ref["y"])]
    out = []
    for pin, win in (("A", "y"), ("AB", "yb")):
        tag = pin.lower()
        out += [Constraint(f"{c}s{tag}", "setup", pin, "rise", win, ref[win]),
                Constraint(f"{c}h{tag}", "hold", pin, "fall", win, ref[win])]
    return out


def _moved(b):
    """Time relative to the moved edge: CK's rising 50 % plus v(<b>_sh)."""
    return f"time - {CK50:.9g} - v({b}_sh)"


def input_wave(kind, con):
    """B-source expression of the input a constraint bench drives."""
    b = con.bench
    if kind.static_in:
        e = D_EDGE / 2
        up = [(-1, 0), (-e, 0), (e, VDD), (1, VDD)]
        down = [(t, VDD - v) for t, v in up]
        t0 = d_edge(0)
        if con.kind == "setup":       # the other level until the moved edge
            return _pwl_expr(_moved(b), up if con.edge == "rise" else down)
        if con.edge == "rise":        # 0 from the nominal edge, rising at the moved edge
            return f"max({_pwl_expr(f'time - {t0:.9g}', down)}, {_pwl_expr(_moved(b), up)})"
        return f"min({_pwl_expr(f'time - {t0:.9g}', up)}, {_pwl_expr(_moved(b), down)})"
    if con.kind == "setup":           # the rail rises (full-quarter ramp) at the moved 50 %
        return _pwl_expr(_moved(b), [(-1, 0), (-Q / 2, 0), (Q / 2, VDD), (1, VDD)])
    # rises over [TE - q, TE], returns to zero at the moved 50 %
    return (f"min({_pwl_expr('time', [(-1, 0), (TE - Q, 0), (TE, VDD), (1, VDD)])}, "
            f"{_pwl_expr(_moved(b), [(-1, VDD), (-Q / 2, VDD), (Q / 2, 0), (1, 0)])})")


def constraint_bench(spice, kind, con):
    b = con.bench
    lines = common(kind, b, NOMINAL[0], NOMINAL[1]) + [f"V{b}_sh {b}_sh 0 0"]
    pin = con.pin.lower()
    if not kind.static_in:            # the other rail at 0 V
        lines.append(f"V{b}_{'ab' if pin == 'a' else 'a'} {b}_{'ab' if pin == 'a' else 'a'} 0 0")
    lines.append(f"B{b}_{pin} {b}_{pin} 0 V = {input_wave(kind, con)}")
    return session.Bench(f"{con.kind} {con.pin} {con.edge} ({kind.name})",
                         lines + [cell_line(spice, kind, b)])


def benches(spice, kind):
    """Every bench of one cell: the tables, an unloaded bench (CK capacitance), the
    energy bench (complement data), the constraint benches."""
    nom = nominal_name(kind)
    out = [table_bench(spice, kind, table_name(kind, i, j), r, c,
                       currents=table_name(kind, i, j) == nom)
           for i, r in enumerate(RAMPS) for j, c in enumerate(LOADS)]
    out.append(table_bench(spice, kind, f"{kind.code}n0", NOMINAL[0], 0.0, currents=True))
    out.append(table_bench(spice, kind, f"{kind.code}e", NOMINAL[0], NOMINAL[1], EDATA, True))
    out += [table_bench(spice, kind, f"{kind.code}w{k}", NOMINAL[0], NOMINAL[1], bits, True)
            for k, bits in enumerate(ENERGY_DATA)]
    if kind.static_in:
        out += [leakage_bench(spice, kind, level) for level in (0, 1)]
    return out + [constraint_bench(spice, kind, c) for c in constraints(kind)]


def leak_probes(kind) -> list:
    """Supply currents characterize reads at its small-gmin operating point."""
    return [f"i(v{kind.code}q{level}_vpb)" for level in (0, 1)] if kind.static_in else []


def leakage_bench(spice, kind, level):
    """The static input tied to `level`, CK and PULSE at 0 V (the wait state)."""
    b = f"{kind.code}q{level}"
    lines = [f"V{b}_ck {b}_ck 0 0", f"V{b}_p {b}_p 0 0", f"V{b}_vpb {b}_vpb 0 {VDD}",
             f"V{b}_d {b}_d 0 {level * VDD}", cell_line(spice, kind, b)]
    return session.Bench(b, lines, [f"i(v{b}_vpb)"])


# ---------------------------------------------------------------- control script

def _trial(cons, setup, hold):
    """One short transient with every setup bench at `setup` and every hold bench at
    `hold` ("mid" for each bench's own bisection point, or a number); leaves <b>_pass
    in the transient's plot."""
    lines = [f"alter v{c.bench}_sh dc = " + ("$&" + c.bench + "_mid" if x == "mid" else f"{x:.9g}")
             for c in cons for x in [setup if c.kind == "setup" else hold]]
    lines.append(f"tran {TRIAL_STEP:.6g} {HOLD_MID + 1e-9:.9g} 0 {TRIAL_STEP:.6g}")
    refs = list(dict.fromkeys(c.ref for c in cons))
    for k, ref in enumerate(refs):
        lines += [f"meas tran tnom{k} WHEN v({ref})={VDD / 2:.6g} RISE=1 FROM={TE:.9g}",
                  f"let tlim{k} = tnom{k} + {PUSHOUT} * (tnom{k} - {CK50:.9g})"]
    for c in cons:
        b, lose = c.bench, "yb" if c.win == "y" else "y"
        lines += [f"meas tran {b}_win FIND v({b}_{c.win}) AT=$&tlim{refs.index(c.ref)}",
                  f"meas tran {b}_lose MAX v({b}_{lose}) FROM={TE:.9g} TO={HOLD_MID:.9g}",
                  f"meas tran {b}_full FIND v({b}_{c.win}) AT={HOLD_MID:.9g}",
                  f"let {b}_pass = ({b}_win ge {VDD / 2:.6g}) and ({b}_lose le {LOW:.6g})"
                  f" and ({b}_full ge {HIGH:.6g})"]
    return lines


def bisect_control(cons, out):
    """The bisections of every constraint bench at once (one loop of shared transients),
    from the const plot; echoes lo hi ok(-q) ok(+q) per constraint to `out`."""
    reset = ["destroy all", "setplot const"]
    setups = [c.bench for c in cons if c.kind == "setup"]
    holds = [c.bench for c in cons if c.kind == "hold"]
    lines = [f"let {c.bench}_ok{i} = -1" for c in cons for i in (0, 1)]
    # brackets: setup passes at -q and fails at +q; hold fails at -q and passes at +q
    lines += _trial(cons, -Q, Q) + [f"let const.{b}_ok0 = {b}_pass" for b in setups] + [
        f"let const.{b}_ok1 = {b}_pass" for b in holds] + reset
    lines += _trial(cons, Q, -Q) + [f"let const.{b}_ok1 = {b}_pass" for b in setups] + [
        f"let const.{b}_ok0 = {b}_pass" for b in holds] + reset
    lines += [f"let {c.bench}_{end} = {x:.9g}" for c in cons for end, x in (("lo", -Q), ("hi", Q))]
    lines += [f"repeat {BISECT_STEPS}"] + [f"let {c.bench}_mid = ({c.bench}_lo + {c.bench}_hi) / 2"
                                          for c in cons]
    lines += _trial(cons, "mid", "mid")
    for c in cons:
        b, up = c.bench, "lo" if c.kind == "setup" else "hi"
        down = "hi" if up == "lo" else "lo"
        lines += [f"if {b}_pass", f"let const.{b}_{up} = const.{b}_mid", "else",
                  f"let const.{b}_{down} = const.{b}_mid", "end"]
    lines += reset + ["end"]
    words = [f"$&{c.bench}_{w}" for c in cons for w in ("lo", "hi", "ok0", "ok1")]
    return lines + [f"echo {' '.join(words)} > {out}"]


def bisection(con, values):
    """A constraint (s) from its four echoed numbers: lo, hi, pass at -q, pass at +q.
    Setup: the last passing edge is lo (given before CK: -lo); hold: hi."""
    lo, hi, *ok = values
    want = [1, 0] if con.kind == "setup" else [0, 1]
    if ok != want:
        raise RuntimeError(f"{con.kind} of {con.pin} ({con.edge}, bench {con.bench}): brackets "
                           f"not as expected (pass at -q, +q: {ok}, want {want})")
    return -lo if con.kind == "setup" else hi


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
    if not t0 < t1:
        raise ValueError(f"empty or reversed window {t0:g}..{t1:g} s")
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    seg = 0.5 * (yy[1:] + yy[:-1])
    after = np.isin(np.round(tt[:-1] * 1e15), np.round(np.asarray(corners) * 1e15))
    seg[after] = yy[1:][after]
    return float(np.sum(seg * np.diff(tt)))


def fall_levels(t, v, cycle, reduced):
    """(upper, lower) levels of fall_transition: 80 % and 20 % of VDD, or for a reduced-
    swing rail 80 % and 20 % of its excursion from VDD down to its level at the end of
    the recover quarter (where it stops)."""
    if not reduced:
        return 0.8 * VDD, 0.2 * VDD
    stop = float(np.interp(TE + cycle * T + 3 * Q, t, v))
    if not 0 <= stop < 0.5 * VDD:
        raise RuntimeError(f"rail stops at {stop:.3g} V at the end of recover, not a fall")
    return stop + 0.8 * (VDD - stop), stop + 0.2 * (VDD - stop)


def arcs(r, b, rail, cycle, reduced=False):
    """Rise delay/transition and fall delay/transition (s) of one rail in one cycle;
    `reduced`: fall_transition over the rail's own excursion (see fall_levels)."""
    t, ck, v = r["time"], r[f"v({b}_ck)"], r[f"v({b}_{rail})"]
    ev, rc = TE + cycle * T, TE + cycle * T + 2 * Q
    ck_r, ck_f = crossing(t, ck, VDD / 2, True, ev), crossing(t, ck, VDD / 2, False, rc)
    r20, r80 = crossing(t, v, 0.2 * VDD, True, ev), crossing(t, v, 0.8 * VDD, True, ev)
    hi, lo = fall_levels(t, v, cycle, reduced)
    f_hi = crossing(t, v, hi, False, rc)
    f_lo = crossing(t, v, lo, False, f_hi)
    return {"rise": crossing(t, v, VDD / 2, True, ev) - ck_r, "rise_tr": r80 - r20,
            "fall": crossing(t, v, VDD / 2, False, rc) - ck_f, "fall_tr": f_lo - f_hi}


def check_logic(r, b, data=DATA):
    """Y = input while CK holds: the winning rail above 90 % at mid-hold, the losing rail
    below 10 % over evaluate and hold, in every cycle (a swapped or broken netlist stops
    here)."""
    t = r["time"]
    for k, bit in enumerate(data[:CYCLES]):
        win, lose = ("y", "yb") if bit else ("yb", "y")
        m = (t >= TE + k * T) & (t <= TE + k * T + 2 * Q)
        full = np.interp(TE + k * T + 1.5 * Q, t, r[f"v({b}_{win})"])
        if full < HIGH or r[f"v({b}_{lose})"][m].max() > LOW:
            raise RuntimeError(f"bench {b}, cycle {k}: output is not the input (data {bit})")


def d_energy(r, kind, cycle_bits):
    """eel_in: energy from VPWR (its inverter) per D edge: over whole cycles (CK evaluate
    start to the end of its wait) whose wait holds one D edge; {rise, fall} means over
    cycles 0-1 of the nominal and the energy bench (two edges each)."""
    t, out = r["time"], {"rise": [], "fall": []}
    for b, bits in cycle_bits:
        for k in (0, 1):
            if bits[k + 1] == bits[k]:
                continue
            w = (TE + k * T, TE + (k + 1) * T)
            e = -VDD * integral(t, r[f"i(v{b}_vpb)"], *w, stimulus_corners(kind, NOMINAL[0], bits))
            out["rise" if bits[k + 1] else "fall"].append(e)
    return {edge: float(np.mean(v)) for edge, v in out.items()}


def measure(kind, r, bisect):
    """Every figure of one cell from its corner's results (SI units); `bisect` holds the
    four echoed numbers of each of constraints(kind), in order."""
    figs = {"arcs": {}, "cap": {}, "constraint": {}}
    for i, _ in enumerate(RAMPS):
        for j, _ in enumerate(LOADS):
            b = table_name(kind, i, j)
            check_logic(r, b)
            figs["arcs"][(i, j)] = {"Y": arcs(r, b, "y", 2, kind.reduced),
                                    "YB": arcs(r, b, "yb", 1, kind.reduced)}
    c = kind.code
    check_logic(r, f"{c}n0")
    check_logic(r, f"{c}e", EDATA)
    t, b = r["time"], nominal_name(kind)
    benches = ((b, DATA), (f"{c}e", EDATA))
    cyc = (TE + T, TE + 3 * T)
    energy_benches = [(f"{c}w{k}", bits) for k, bits in enumerate(ENERGY_DATA)]
    for x, bits in energy_benches:
        check_logic(r, x, bits)
    for key, src in (("e_ck", "ck"), ("e_pulse", "p")) if kind.pulse else (("e_ck", "ck"),):
        figs[key] = -sum(integral(t, r[f"v({x}_{src})"] * r[f"i(v{x}_{src})"], *cyc,
                                  stimulus_corners(kind, NOMINAL[0], data))
                         for x, data in energy_benches) / (2 * len(energy_benches))   # 8 triples
    if kind.static_in:
        k = 2                                            # D rises before cycle 2
        figs["cap"]["D"] = -integral(t, r[f"i(v{b}_d)"], d_edge(k) - Q / 2, d_edge(k) + Q / 2) / VDD
        figs["e_d"] = d_energy(r, kind, benches)
        figs["leak"] = {level: -VDD * float(r[f"op i(v{c}q{level}_vpb)"]) for level in (0, 1)}
    else:
        figs["cap"]["A"] = -integral(t, r[f"i(v{b}_a)"], TE + 2 * T - Q, TE + 2 * T) / VDD
        figs["cap"]["AB"] = -integral(t, r[f"i(v{b}_ab)"], TE + T - Q, TE + T) / VDD
    if kind.pulse:
        figs["cap"]["PULSE"] = float(np.mean([-integral(t, r[f"i(v{b}_p)"], w, w + Q / 2) / VDD
                                              for w in (TE + T - Q, TE + 2 * T - Q)]))
    figs["cap"]["CK"] = float(np.mean([-integral(t, r[f"i(v{c}n0_ck)"], TE + k * T, TE + k * T + Q) / VDD
                                       for k in (1, 2)]))
    if kind.reduced:                                     # where the rails stop (header)
        figs["stop"] = {rail: float(np.interp(TE + cy * T + 3 * Q, t, r[f"v({b}_{rail})"]))
                        for rail, cy in (("y", 2), ("yb", 1))}
    cons = constraints(kind)
    if len(bisect) != 4 * len(cons):
        raise RuntimeError(f"{kind.name}: {len(bisect)} bisection numbers for {len(cons)} constraints")
    for n, con in enumerate(cons):
        figs["constraint"][(con.kind, con.pin, con.edge)] = bisection(con, bisect[4 * n:4 * n + 4])
    return figs
