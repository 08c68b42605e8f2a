"""Independent bench, part 1: its own stimulus and its own ngspice decks for a corner.

Shares with characterisation only the extracted netlists and spec.yaml; the conditions
the Liberty header states (D's 0.1 ns edge, ecrl_buf's rails at 0 V at the start, the
static inverter's tied tracks, the leakage states) are the bench's own constants here.

Four circuits per corner, each its own deck, loaded one after the other in one ngspice
process: `arcs` (the power-clocked cells over BITS: every table point, the nominal,
unloaded and D-toggle benches), `constraints` (one CK cycle per trial of every setup and
hold search, altered in place round by round), `static` (inv_3v3 at every table point, its
power and maximum-load benches) with a fine step, and `leakage` (inv_3v3 and eel_in in
each input state) with a minimum conductance below the leakage it measures.

Clocked frame: period T (phase_sdc), quarter Q = T/4. CK cycle c evaluates over [S(c),
S(c) + Q], S(c) = Q + c*T, then holds, recovers and waits; its ramps are centred on their
quarters. PULSE fills each wait quarter (guard, rise and fall fractions of spec.yaml). A dual-rail
input is a previous-phase output: cycle c's rail rises over [S(c) - Q, S(c)], holds and
recovers one quarter before CK does. eel_in's D takes cycle c's bit at the middle of the
wait quarter before it. Levels: the corner's VDD.
"""
from pathlib import Path

import numpy as np

from ucharge import kit
from ucharge.spec import SPEC

T = SPEC["phase_sdc"]["period_ns"] * 1e-9
Q = T / 4
GUARD = SPEC["power_clock"]["pulse"]["guard_frac"]
RISE = SPEC["power_clock"]["pulse"]["rise_frac"]
FALL = SPEC["power_clock"]["pulse"]["fall_frac"]
NOMINAL_RAMP = SPEC["phase_sdc"]["clock_transition_ns"] * 1e-9 / 0.6   # 20-80 % of a ramp
NOMINAL_LOAD = SPEC["energy_bench"]["load_ff_per_output"] * 1e-15      # on each rail
BITS = (1, 0, 0, 1, 1, 0)        # cycle c carries BITS[c]; 0 warms up, 1-4 are measured
TOGGLE = (1, 0, 1, 0, 1, 0)      # eel_in's D-energy bench: two D rises, two falls in 1-4
MEASURED = range(1, len(BITS) - 1)   # each rail wins twice, after a 0 and after a 1
STEP = 10e-12                    # maximum time step, power-clocked circuits
K = 4                            # constraint trials per search and round
T50 = Q + Q / 2                  # constraint frame: CK's rising 50 % of cycle 0
MID_HOLD = T50 + Q               # ... and the middle of its hold quarter
TSTOP_CONSTRAINT = MID_HOLD + 0.1 * Q
PWL_POINTS = 8                   # every constraint input keeps this many points (alter)
D_EDGE = 0.1e-9                  # eel_in's D: linear 0-100 % edge (Liberty header)
INPUTS = {"A": ("a", "y", "yb"), "AB": ("ab", "yb", "y")}   # dual-rail input: (node, wins, loses)
D_EDGES = {"rise": (0, 1), "fall": (1, 0)}                  # D edge: (from, to)

# The power-clocked cells: PULSE pin, input kind, both rails at 0 V at the start (.ic),
# reduced swing (fall_transition of the rail's own excursion).
CLOCKED = {"eel_buf": {"pulse": True, "input": "dual", "ic": False, "reduced": False},
           "ecrl_buf": {"pulse": False, "input": "dual", "ic": True, "reduced": True},
           "eel_in": {"pulse": True, "input": "static", "ic": False, "reduced": False}}
STATIC = "inv_3v3"
CELLS = tuple(CLOCKED) + (STATIC,)
TAG = {"eel_buf": "eb", "ecrl_buf": "ec", "eel_in": "ei", "inv_3v3": "iv"}
SIGNALS = {"eel_buf": ("A", "AB", "CK", "PULSE", "Y", "YB"), "ecrl_buf": ("A", "AB", "CK", "Y", "YB"),
           "eel_in": ("CK", "D", "PULSE", "Y", "YB"), "inv_3v3": ("A", "Y")}
TRACKS = tuple(f"{k}{j}" for k in ("CK", "PULSE") for j in range(4))

# Static frame: a ramp starts FIRST + k*SLOT (k = 0 rising, 1 falling); slot k runs from
# LEAD before its ramp to LEAD before the next. 2 ps steps: against 0.25 ps steps no
# figure moves by more than 0.15 % (the fastest 20-80 % edges are about 36 ps).
STATIC_STEP = 2e-12
FIRST, SLOT, LEAD = 1e-9, 6e-9, 0.5e-9
STATIC_TSTOP = FIRST + 2 * SLOT           # the last slot ends LEAD before
LEAK_TSTOP = 0.1e-9              # leakage: the DC operating point, a short transient after it
# The leakage circuit's minimum conductance: ngspice's default 1e-12 S across every
# reverse-biased junction would add 3.3 pA (10.9 pW) per junction at 3.3 V, more than the
# models' own leakage; from 1e-18 S down the figures no longer move (1e-21 S: within 1 %).
# Its absolute current tolerance lies below the femtoamperes it measures (the default
# 1 pA leaves them to where Newton stops).
LEAK_GMIN, LEAK_ABSTOL = 1e-18, 1e-20
MAX_TRANSITION = SPEC["sdc"]["max_transition_ns"] * 1e-9      # inv_3v3's max_capacitance
MAXCAP_LOADS = tuple(np.arange(5, 101, 5) * 1e-15)           # grid searched for it


def start(c: int) -> float:
    """Start of CK's evaluate quarter in cycle c."""
    return Q + c * T


def tstop_arcs() -> float:
    """End of the last measured cycle's wait quarter."""
    return start(len(BITS) - 1)


def conditions(corner: str) -> dict:
    c = SPEC["corners"][corner]
    return {"section": c["models"], "vdd": float(c["vdd_v"]), "temp": c["temp_c"]}


# ------------------------------------------------------------------ waveforms

def _strict(points):
    """Merge points closer than 1 fs; times must then rise strictly."""
    out = []
    for t, v in points:
        if out and abs(t - out[-1][0]) < 1e-15:
            out[-1] = (out[-1][0], v)
        else:
            out.append((t, v))
    if any(b[0] <= a[0] for a, b in zip(out, out[1:])):
        raise ValueError(f"PWL times do not rise: {out}")
    return out


def clock(vdd: float, ramp: float, cycles) -> list:
    pts = [(0.0, 0.0)]
    for c in cycles:
        up, down = start(c) + Q / 2, start(c) + 2 * Q + Q / 2
        pts += [(up - ramp / 2, 0.0), (up + ramp / 2, vdd), (down - ramp / 2, vdd), (down + ramp / 2, 0.0)]
    return _strict(pts)


def pulse(vdd: float, cycles) -> list:
    """PULSE in the wait quarter before each cycle of `cycles`."""
    pts = [(0.0, 0.0)]
    for c in cycles:
        w = start(c) - Q
        pts += [(w + GUARD * Q, 0.0), (w + (GUARD + RISE) * Q, vdd),
                (w + (1 - GUARD - FALL) * Q, vdd), (w + (1 - GUARD) * Q, 0.0)]
    return _strict(pts)


def data(vdd: float, bits, rail: int) -> list:
    """Rail A (rail=1) swings in the cycles whose bit is 1, AB (rail=0) in the others."""
    pts = [(0.0, 0.0)]
    for c, b in enumerate(bits):
        s, v = start(c) - Q, (vdd if b == rail else 0.0)
        pts += [(s, 0.0), (s + Q, v), (s + 2 * Q, v), (s + 3 * Q, 0.0)]
    return _strict(pts)


def levels(vdd: float, bits) -> list:
    """eel_in's D: 0 V at first, then bit c from the middle of the wait before cycle c."""
    pts, now = [(0.0, 0.0)], 0
    for c, b in enumerate(bits):
        if b != now:
            t = start(c) - Q / 2
            pts += [(t - D_EDGE / 2, now * vdd), (t + D_EDGE / 2, b * vdd)]
            now = b
    return _strict(pts)


def step_input(vdd: float, v0: int, v1: int, t50: float) -> list:
    """A constraint D: level v0, one D_EDGE edge to v1 with its 50 % at t50; always four
    points, so that a trial can alter it in place."""
    return _strict([(0.0, v0 * vdd), (t50 - D_EDGE / 2, v0 * vdd), (t50 + D_EDGE / 2, v1 * vdd),
                    (t50 + D_EDGE / 2 + T, v1 * vdd)])


def one_event(vdd: float, rise50: float, fall50: float) -> list:
    """A dual-rail constraint input: a full-quarter rise with its 50 % at rise50 and a
    full-quarter fall with its 50 % at fall50; where the ramps overlap, the lower of the
    two. Always PWL_POINTS points, so that a trial can alter it in place."""
    r0, f1 = rise50 - Q / 2, fall50 + Q / 2

    def v(t):
        return min(vdd, max(0.0, vdd * (t - r0) / Q), max(0.0, vdd * (f1 - t) / Q))
    ts = sorted({0.0, r0, r0 + Q, f1 - Q, f1, (r0 + f1) / 2})
    pts = _strict([(t, v(t)) for t in ts if t >= 0])
    if pts[0][0] > 0:
        pts.insert(0, (0.0, 0.0))
    while len(pts) < PWL_POINTS:
        pts.append((pts[-1][0] + T, pts[-1][1]))
    if len(pts) != PWL_POINTS:
        raise ValueError(f"constraint input needs {len(pts)} points")
    return pts


def ramps(vdd: float, full: float) -> list:
    """inv_3v3's A: a rising ramp of length `full` at FIRST, a falling one SLOT later."""
    a, b = FIRST, FIRST + SLOT
    return _strict([(0.0, 0.0), (a, 0.0), (a + full, vdd), (b, vdd), (b + full, 0.0)])


def pwl(name: str, node: str, points) -> str:
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def pwl_vector(points) -> str:
    """The same points as an ngspice vector, for `alter @vname[pwl] = [...]`."""
    return "[ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + " ]"


# ------------------------------------------------------------------ the cells

def subckt_ports(netlist, cell: str = "eel_buf") -> list:
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def instance(ports, cell: str, b: str, signals: dict, vpwr: str = "vpwr") -> str:
    """Cell `cell` of bench b, its signal pins on `signals`. Supplies as in a row (VPWR and
    VPB on `vpwr`, VGND and VNB at 0 V); the met2 tracks as a row's straps tie them: CK0 to
    the cell's CK, PULSE0 to its PULSE (where it has them), the other tracks to 0 V."""
    if set(signals) != set(SIGNALS[cell]):
        raise ValueError(f"{cell}: bench drives {sorted(signals)}, the cell has {sorted(SIGNALS[cell])}")
    nodes = dict(signals, VPWR=vpwr, VPB=vpwr, VGND="0", VNB="0")
    nodes.update({t: "0" for t in TRACKS})
    nodes.update({f"{p}0": signals[p] for p in ("CK", "PULSE") if p in signals})
    unknown = [p for p in ports if p not in nodes]
    if unknown:
        raise ValueError(f"{cell} ports {unknown}: no bench connection (no node may float)")
    missing = sorted(set(nodes) - set(ports))
    if missing:
        raise ValueError(f"{cell} has no ports {missing}: not the tracked extracted netlist")
    return f"X{b} " + " ".join(nodes[p] for p in ports) + f" {cell}"


def integrator(b: str, name: str, expr: str) -> list:
    """v(<b>_<name>) = integral of expr dt: a current into 1 F, held at DC by 1 ohm
    (tau = 1 s; a larger R would park the DC leakage times R on the node, far above the
    femtocoulombs it integrates)."""
    n = f"{b}_{name}"
    return [f"B{n} 0 {n} I = {expr}", f"C{n} {n} 0 1", f"R{n} {n} 0 1"]


def own_supply(b: str, vdd: float) -> list:
    """A VPWR source of bench b alone, so that its current is the cell's."""
    return [f"V{b}_pwr {b}_vpwr 0 {vdd:g}"]


# ------------------------------------------------------------------ benches

class Bench:
    def __init__(self, name, lines, probes):
        self.name, self.lines, self.probes = name, lines, probes


def bench_name(cell: str, what: str) -> str:
    return f"{TAG[cell]}_{what}"


def _clocked_inputs(cell, b, vdd, bits) -> tuple:
    """(source lines, signal nodes) of a clocked cell's data input(s) over `bits`."""
    if CLOCKED[cell]["input"] == "dual":
        return ([pwl(f"V{b}_a", f"{b}_a", data(vdd, bits, 1)), pwl(f"V{b}_ab", f"{b}_ab", data(vdd, bits, 0))],
                {"A": f"{b}_a", "AB": f"{b}_ab"})
    return [pwl(f"V{b}_d", f"{b}_d", levels(vdd, bits))], {"D": f"{b}_d"}


def _clocked(ports, cell, b, vdd, ramp, cycles, inputs, signals, load, vpwr="vpwr") -> list:
    """CK (and PULSE) over `cycles`, the inputs, the cell, both rails loaded."""
    pulsed = CLOCKED[cell]["pulse"]
    lines = [pwl(f"V{b}_ck", f"{b}_ck", clock(vdd, ramp, cycles))] + inputs
    sig = dict(signals, CK=f"{b}_ck", Y=f"{b}_y", YB=f"{b}_yb")
    if pulsed:
        lines.append(pwl(f"V{b}_pl", f"{b}_pl", pulse(vdd, cycles)))
        sig["PULSE"] = f"{b}_pl"
    lines.append(instance(ports, cell, b, sig, vpwr))
    if load:
        lines += [f"C{b}_y {b}_y 0 {load:.6g}", f"C{b}_yb {b}_yb 0 {load:.6g}"]
    if CLOCKED[cell]["ic"]:
        lines.append(f".ic v({b}_y)=0 v({b}_yb)=0")
    return lines


def arc_bench(ports, cell, vdd, what, ramp, load, nominal=False) -> Bench:
    """BITS through one clocked cell. The nominal bench also integrates the CK and PULSE
    energy and the input and PULSE charges; an unloaded one (load 0) the CK charge."""
    b = bench_name(cell, what)
    inputs, signals = _clocked_inputs(cell, b, vdd, BITS)
    lines = _clocked(ports, cell, b, vdd, ramp, range(len(BITS)), inputs, signals, load)
    probes = [f"v({b}_ck)", f"v({b}_y)", f"v({b}_yb)"]
    ints = []
    if nominal:
        ints = [("eck", f"-v({b}_ck) * i(V{b}_ck)")]
        ints += [(f"q{n.lower()}", f"-i(V{b}_{n.lower()})") for n in signals]
        if CLOCKED[cell]["pulse"]:
            ints += [("epl", f"-v({b}_pl) * i(V{b}_pl)"), ("qpl", f"-i(V{b}_pl)")]
    if not load:
        ints.append(("qck", f"-i(V{b}_ck)"))
    for n, expr in ints:
        lines += integrator(b, n, expr)
        probes.append(f"v({b}_{n})")
    return Bench(b, lines, probes)


def toggle_bench(ports, vdd) -> Bench:
    """eel_in with D toggling every cycle at the nominal ramp and load, on a VPWR source
    of its own whose energy is integrated (D's internal power)."""
    b = bench_name("eel_in", "tg")
    inputs, signals = _clocked_inputs("eel_in", b, vdd, TOGGLE)
    lines = own_supply(b, vdd) + _clocked(ports, "eel_in", b, vdd, NOMINAL_RAMP, range(len(TOGGLE)),
                                          inputs, signals, NOMINAL_LOAD, f"{b}_vpwr")
    lines += integrator(b, "epw", f"-v({b}_vpwr) * i(V{b}_pwr)")
    return Bench(b, lines, [f"v({b}_d)", f"v({b}_epw)"])


# -- setup and hold

class Search:
    """One setup or hold search: trials k = 0..K-1 of cell's `pin` (a D edge `edge`, or a
    dual-rail input), judged against the reference bench `ref` on rails win/lose."""

    def __init__(self, cell, pin, kind, edge=None):
        self.cell, self.pin, self.kind, self.edge = cell, pin, kind, edge
        if edge is None:
            _, self.win, self.lose = INPUTS[pin]
            self.ref = bench_name(cell, f"r{pin.lower()}")
        else:
            wins_one = (edge == "rise") == (kind == "setup")   # D ends at 1, or leaves 1
            self.win, self.lose = ("y", "yb") if wins_one else ("yb", "y")
            self.ref = bench_name(cell, "rrise" if wins_one else "rfall")

    @property
    def key(self):
        return (self.cell, self.pin, self.kind, self.edge)

    def trial(self, k) -> str:
        return bench_name(self.cell, f"{self.kind[0]}{self.pin.lower()}{(self.edge or '')[:1]}{k}")

    def input(self, vdd, offset) -> list:
        """Trial input with its event at CK's rising 50 % + offset."""
        if self.edge is None:
            return constraint_input(vdd, self.kind, offset)
        v0, v1 = D_EDGES[self.edge]
        return step_input(vdd, v0, v1, T50 + offset)


def searches() -> list:
    out = []
    for cell, cfg in CLOCKED.items():
        for kind in ("setup", "hold"):
            if cfg["input"] == "dual":
                out += [Search(cell, pin, kind) for pin in INPUTS]
            else:
                out += [Search(cell, "D", kind, edge) for edge in D_EDGES]
    return out


def constraint_input(vdd, kind: str, offset: float) -> list:
    """The winning dual-rail input around CK's rising 50 % (T50): nominally it rises a
    quarter before and returns a quarter after; setup moves the rise to T50 + offset, hold
    moves the return to T50 + offset."""
    rise50, fall50 = T50 - Q, T50 + Q
    if kind == "setup":
        rise50 = T50 + offset
    elif kind == "hold":
        fall50 = T50 + offset
    return one_event(vdd, rise50, fall50)


def constraint_bench(ports, cell, vdd, b, points, pin) -> Bench:
    """One CK cycle (cycle 0) with PULSE in the wait before it, the nominal load, and the
    input `pin` driven by `points` (a dual-rail cell's other rail at 0 V)."""
    src = pwl(f"V{b}_in", f"{b}_in", points)
    if pin == "D":
        signals = {"D": f"{b}_in"}
    else:
        signals = {"A": f"{b}_in", "AB": "0"} if pin == "A" else {"A": "0", "AB": f"{b}_in"}
    lines = _clocked(ports, cell, b, vdd, NOMINAL_RAMP, [0], [src], signals, NOMINAL_LOAD)
    return Bench(b, lines, [f"v({b}_y)", f"v({b}_yb)"])


def first_grid() -> np.ndarray:
    """Round 0 of every search: K trials over [-Q, Q], both ends included."""
    return np.linspace(-Q, Q, K)


def reference_benches(ports, cell, vdd) -> list:
    """The input a quarter early: each dual-rail input's nominal event, or D's rising and
    falling edge a quarter before CK's rising 50 %."""
    if CLOCKED[cell]["input"] == "dual":
        return [constraint_bench(ports[cell], cell, vdd, bench_name(cell, f"r{pin.lower()}"),
                                 constraint_input(vdd, "ref", 0.0), pin) for pin in INPUTS]
    return [constraint_bench(ports[cell], cell, vdd, bench_name(cell, f"r{edge}"),
                             step_input(vdd, v0, v1, T50 - Q), "D") for edge, (v0, v1) in D_EDGES.items()]


# -- the static circuit

def static_arc_bench(ports, vdd, b, tran, load, supply=False) -> Bench:
    """inv_3v3: A rises at FIRST and falls SLOT later (20-80 % transition `tran`), Y
    loaded by `load`; the charge into A is integrated, and with `supply` the energy of a
    VPWR source of the bench's own."""
    vpwr = f"{b}_vpwr" if supply else "vpwr"
    lines = own_supply(b, vdd) if supply else []
    lines += [pwl(f"V{b}_a", f"{b}_a", ramps(vdd, tran / 0.6)),
              instance(ports, STATIC, b, {"A": f"{b}_a", "Y": f"{b}_y"}, vpwr),
              f"C{b}_y {b}_y 0 {load:.6g}"] + integrator(b, "qa", f"-i(V{b}_a)")
    probes = [f"v({b}_a)", f"v({b}_y)", f"v({b}_qa)"]
    if supply:
        lines += integrator(b, "epw", f"-v({b}_vpwr) * i(V{b}_pwr)")
        probes.append(f"v({b}_epw)")
    return Bench(b, lines, probes)


def leak_bench(ports, cell, vdd, b, pin, value) -> Bench:
    """`cell` with input `pin` tied to its own VPWR (value 1) or to VGND (0), CK and PULSE
    at 0 V (the wait state); the current of that VPWR source is the cell's."""
    vpwr = f"{b}_vpwr"
    signals = {p: "0" for p in SIGNALS[cell]}
    signals.update({p: f"{b}_{p.lower()}" for p in SIGNALS[cell] if p in ("Y", "YB")})
    signals[pin] = vpwr if value else "0"
    return Bench(b, own_supply(b, vdd) + [instance(ports, cell, b, signals, vpwr)], [f"i(V{b}_pwr)"])


LEAK_PINS = {"inv_3v3": "A", "eel_in": "D"}


def static_benches(ports, vdd, index) -> list:
    trans, loads = index["inv"]
    out = [static_arc_bench(ports[STATIC], vdd, bench_name(STATIC, f"t{i}_{j}"), tr, ld)
           for i, tr in enumerate(trans) for j, ld in enumerate(loads)]
    out += [static_arc_bench(ports[STATIC], vdd, bench_name(STATIC, f"p{i}"), tr, NOMINAL_LOAD, supply=True)
            for i, tr in enumerate(index["inv_power"][0])]
    out += [static_arc_bench(ports[STATIC], vdd, bench_name(STATIC, f"m{k}"), MAX_TRANSITION, ld)
            for k, ld in enumerate(MAXCAP_LOADS)]
    return out


def leak_benches(ports, vdd) -> list:
    return [leak_bench(ports[cell], cell, vdd, bench_name(cell, f"l{v}"), pin, v)
            for cell, pin in LEAK_PINS.items() if cell in ports for v in (0, 1)]


# ------------------------------------------------------------------ decks

PARTS = ("arcs", "constraints", "static", "leakage")    # in the order they run; leakage last


def benches(netlists, vdd: float, index, part: str) -> list:
    """The benches of one circuit; `index` = {'ck': (CK transitions, loads), 'inv': (A
    transitions, loads), 'inv_power': A transitions}, SI units. `netlists` = {cell: path};
    cells without a netlist get no bench."""
    ports = {c: subckt_ports(p, c) for c, p in netlists.items()}
    out = []
    if part == "static":
        return static_benches(ports, vdd, index) if STATIC in ports else []
    if part == "leakage":
        return leak_benches(ports, vdd)
    trans, loads = index["ck"]
    for cell in (c for c in CLOCKED if c in ports):
        if part == "arcs":
            out += [arc_bench(ports[cell], cell, vdd, "nom", NOMINAL_RAMP, NOMINAL_LOAD, nominal=True),
                    arc_bench(ports[cell], cell, vdd, "unl", NOMINAL_RAMP, 0.0)]
            out += [arc_bench(ports[cell], cell, vdd, f"t{i}{j}", tr / 0.6, ld)
                    for i, tr in enumerate(trans) for j, ld in enumerate(loads)]
            if cell == "eel_in":
                out.append(toggle_bench(ports[cell], vdd))
        elif part == "constraints":
            out += reference_benches(ports, cell, vdd)
            for s in (s for s in searches() if s.cell == cell):
                out += [constraint_bench(ports[cell], cell, vdd, s.trial(k), s.input(vdd, x), s.pin)
                        for k, x in enumerate(first_grid())]
        else:
            raise ValueError(f"no circuit {part!r}")
    return out


def as_netlists(netlists) -> dict:
    """{cell: path}; a single path is eel_buf's."""
    return dict(netlists) if isinstance(netlists, dict) else {"eel_buf": netlists}


def deck_text(corner: str, netlists, index=None, part: str = "arcs") -> str:
    """The ngspice deck of one circuit of a corner, not run. `netlists`: {cell: path} or
    eel_buf's path; `index` defaults to the committed Liberty file's."""
    cond = conditions(corner)
    models = kit.tech_file(SPEC["process"]["models"])
    if index is None:
        from ucharge.sim.independent_check import committed_index
        index = committed_index(corner)
    netlists = as_netlists(netlists)
    bs = benches(netlists, cond["vdd"], index, part)
    lines = [f"* ucharge independent bench, corner {corner}, circuit {part}",
             f".lib {models} {cond['section']}",
             f".temp {cond['temp']}",
             ".option scale=1e-6"]                      # Magic writes lengths in um
    # The solver: KLU (SPARSE's equations, faster), but the leakage circuit keeps ngspice's
    # default SPARSE 1.3, as its femtoampere currents move 1 % between the two.
    if part == "leakage":
        lines.append(f".option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g}")
    else:
        lines.append(".options klu")
    lines += [f".include {Path(p).resolve()}" for p in netlists.values()]
    lines.append(f"Vsupply vpwr 0 {cond['vdd']:g}")
    for b in bs:
        lines += [f"* bench {b.name}"] + b.lines
    probes = [p for b in bs for p in b.probes]
    lines += [".save " + " ".join(probes[i:i + 8]) for i in range(0, len(probes), 8)]
    return "\n".join(lines + [".end"]) + "\n"
