"""Independent bench, part 1: its own stimulus and its own ngspice deck for a corner.

Shares with characterisation only the extracted netlist and spec.yaml. Frame: period T
(phase_sdc), quarter Q = T/4. CK cycle c evaluates over [S(c), S(c) + Q], S(c) = Q + c*T,
then holds, recovers and waits; its ramps (width `ramp`) are centred on their quarters.
PULSE fills each wait quarter (guard and edge fractions of spec.yaml). The data input is a
previous-phase output: cycle c's rail rises over [S(c) - Q, S(c)] (CK's wait quarter, as
in a pipeline), holds and recovers one quarter before CK does. Levels: the corner's VDD.
"""
from pathlib import Path

import numpy as np

from ucharge import kit
from ucharge.spec import SPEC

T = SPEC["phase_sdc"]["period_ns"] * 1e-9
Q = T / 4
GUARD = SPEC["power_clock"]["pulse"]["guard_frac"]
EDGE = SPEC["power_clock"]["pulse"]["edge_frac"]
NOMINAL_RAMP = SPEC["phase_sdc"]["clock_transition_ns"] * 1e-9 / 0.6   # 20-80 % of a ramp
NOMINAL_LOAD = SPEC["energy_bench"]["load_ff_per_output"] * 1e-15      # on each rail
BITS = (1, 0, 0, 1, 1, 0)        # cycle c carries BITS[c]; 0 warms up, 1-4 are measured
MEASURED = range(1, len(BITS) - 1)   # each rail wins twice, after a 0 and after a 1
STEP = 10e-12                    # maximum time step
K = 4                            # constraint trials per (kind, input) and round
T50 = Q + Q / 2                  # constraint frame: CK's rising 50 % of cycle 0
MID_HOLD = T50 + Q               # ... and the middle of its hold quarter
TSTOP_CONSTRAINT = MID_HOLD + 0.1 * Q
PWL_POINTS = 8                   # every constraint input keeps this many points (alter)
INPUTS = {"A": ("a", "y", "yb"), "AB": ("ab", "yb", "y")}   # input: (node, wins, loses)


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
        pts += [(w + GUARD * Q, 0.0), (w + (GUARD + EDGE) * Q, vdd),
                (w + (1 - GUARD - EDGE) * Q, vdd), (w + (1 - GUARD) * Q, 0.0)]
    return _strict(pts)


def data(vdd: float, bits, rail: int) -> list:
    """Rail A (rail=1) swings in the cycles whose bit is 1, AB (rail=0) in the others."""
    pts = [(0.0, 0.0)]
    for c, b in enumerate(bits):
        s, v = start(c) - Q, (vdd if b == rail else 0.0)
        pts += [(s, 0.0), (s + Q, v), (s + 2 * Q, v), (s + 3 * Q, 0.0)]
    return _strict(pts)


def one_event(vdd: float, rise50: float, fall50: float) -> list:
    """A constraint input: a full-quarter rise with its 50 % at rise50 and a full-quarter
    fall with its 50 % at fall50; where the ramps overlap, the lower of the two. Always
    PWL_POINTS points, so that a trial can alter it in place."""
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


def pwl(name: str, node: str, points) -> str:
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def pwl_vector(points) -> str:
    """The same points as an ngspice vector, for `alter @vname[pwl] = [...]`."""
    return "[ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + " ]"


# ------------------------------------------------------------------ the cell

def subckt_ports(netlist, cell: str = "eel_buf") -> list:
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def instance(ports, b: str, a: str, ab: str) -> str:
    """eel_buf of bench b. Supplies as in a row; the met2 tracks as characterisation ties
    them: CK0 to the cell's CK, PULSE0 to its PULSE, the other six to 0 V."""
    nodes = {"A": a, "AB": ab, "CK": f"{b}_ck", "PULSE": f"{b}_pl", "Y": f"{b}_y", "YB": f"{b}_yb",
             "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "CK0": f"{b}_ck", "PULSE0": f"{b}_pl"}
    nodes.update({f"{kind}{j}": "0" for kind in ("CK", "PULSE") for j in (1, 2, 3)})
    unknown = [p for p in ports if p not in nodes]
    if unknown:
        raise ValueError(f"eel_buf ports {unknown}: no bench connection (no node may float)")
    missing = sorted(set(nodes) - set(ports))
    if missing:
        raise ValueError(f"eel_buf has no ports {missing}: not the tracked extracted netlist")
    return f"X{b} " + " ".join(nodes[p] for p in ports) + " eel_buf"


def integrator(b: str, name: str, expr: str) -> list:
    """v(<b>_<name>) = integral of expr dt: a current into 1 F, held at DC by 1 ohm
    (tau = 1 s; a larger R would park the DC leakage times R on the node, far above the
    femtocoulombs it integrates)."""
    n = f"{b}_{name}"
    return [f"B{n} 0 {n} I = {expr}", f"C{n} {n} 0 1", f"R{n} {n} 0 1"]


# ------------------------------------------------------------------ benches

class Bench:
    def __init__(self, name, lines, probes):
        self.name, self.lines, self.probes = name, lines, probes


def arc_bench(ports, vdd, b, ramp, load, nominal=False) -> Bench:
    """BITS through one cell. The nominal bench also integrates the CK and PULSE energy and
    the A, AB, PULSE charge; an unloaded one (load 0) the CK charge."""
    cycles = range(len(BITS))
    lines = [pwl(f"V{b}_ck", f"{b}_ck", clock(vdd, ramp, cycles)),
             pwl(f"V{b}_pl", f"{b}_pl", pulse(vdd, range(len(BITS)))),
             pwl(f"V{b}_a", f"{b}_a", data(vdd, BITS, 1)),
             pwl(f"V{b}_ab", f"{b}_ab", data(vdd, BITS, 0)),
             instance(ports, b, f"{b}_a", f"{b}_ab")]
    if load:
        lines += [f"C{b}_y {b}_y 0 {load:.6g}", f"C{b}_yb {b}_yb 0 {load:.6g}"]
    probes = [f"v({b}_ck)", f"v({b}_y)", f"v({b}_yb)"]
    if nominal:
        for n, expr in (("eck", f"-v({b}_ck) * i(V{b}_ck)"), ("epl", f"-v({b}_pl) * i(V{b}_pl)"),
                        ("qa", f"-i(V{b}_a)"), ("qab", f"-i(V{b}_ab)"), ("qpl", f"-i(V{b}_pl)")):
            lines += integrator(b, n, expr)
            probes.append(f"v({b}_{n})")
    if not load:
        lines += integrator(b, "qck", f"-i(V{b}_ck)")
        probes.append(f"v({b}_qck)")
    return Bench(b, lines, probes)


def constraint_name(kind: str, pin: str, k) -> str:
    """Bench of trial k of `kind` ('setup', 'hold' or 'ref') on input `pin`."""
    return f"{kind[0]}{pin.lower()}{k}"


def constraint_input(vdd, kind: str, offset: float) -> list:
    """The winning input around CK's rising 50 % (T50): nominally it rises a quarter
    before and returns a quarter after; setup moves the rise to T50 + offset, hold moves
    the return to T50 + offset."""
    rise50, fall50 = T50 - Q, T50 + Q
    if kind == "setup":
        rise50 = T50 + offset
    elif kind == "hold":
        fall50 = T50 + offset
    return one_event(vdd, rise50, fall50)


def constraint_bench(ports, vdd, kind, pin, k, offset) -> Bench:
    """One CK cycle (cycle 0) with PULSE in the wait before it, the nominal load, and one
    input rail driven (the other at 0 V)."""
    b = constraint_name(kind, pin, k)
    node, win, lose = INPUTS[pin]
    rail = pwl(f"V{b}_in", f"{b}_in", constraint_input(vdd, kind, offset))
    a, ab = (f"{b}_in", "0") if pin == "A" else ("0", f"{b}_in")
    lines = [pwl(f"V{b}_ck", f"{b}_ck", clock(vdd, NOMINAL_RAMP, [0])),
             pwl(f"V{b}_pl", f"{b}_pl", pulse(vdd, [0])), rail, instance(ports, b, a, ab),
             f"C{b}_y {b}_y 0 {NOMINAL_LOAD:.6g}", f"C{b}_yb {b}_yb 0 {NOMINAL_LOAD:.6g}"]
    return Bench(b, lines, [f"v({b}_{win})", f"v({b}_{lose})"])


def first_grid() -> np.ndarray:
    """Round 0 of the constraint search: K trials over [-Q, Q], both ends included."""
    return np.linspace(-Q, Q, K)


def benches(netlist, vdd: float, index) -> list:
    """Every bench of one corner; `index` = (CK transitions s, loads F) of the tables."""
    ports = subckt_ports(netlist)
    trans, loads = index
    out = [arc_bench(ports, vdd, "nom", NOMINAL_RAMP, NOMINAL_LOAD, nominal=True),
           arc_bench(ports, vdd, "unl", NOMINAL_RAMP, 0.0)]
    out += [arc_bench(ports, vdd, f"t{i}{j}", tr / 0.6, ld)
            for i, tr in enumerate(trans) for j, ld in enumerate(loads)]
    for pin in INPUTS:
        out.append(constraint_bench(ports, vdd, "ref", pin, "", 0.0))
        for kind in ("setup", "hold"):
            out += [constraint_bench(ports, vdd, kind, pin, k, x) for k, x in enumerate(first_grid())]
    return out


def deck_text(corner: str, netlist, index=None) -> str:
    """The ngspice deck of one corner (round 0 of the constraint search), not run.
    `index` defaults to the committed Liberty file's table index."""
    if index is None:
        from ucharge.sim.independent_check import committed_index
        index = committed_index(corner)
    cond = conditions(corner)
    models = kit.tech_file(SPEC["process"]["models"])
    bs = benches(netlist, cond["vdd"], index)
    lines = [f"* ucharge independent bench, corner {corner}",
             f".lib {models} {cond['section']}",
             f".temp {cond['temp']}",
             ".option scale=1e-6",                      # Magic writes lengths in um
             f".include {Path(netlist).resolve()}",
             f"Vsupply vpwr 0 {cond['vdd']:g}"]
    for b in bs:
        lines += [f"* bench {b.name}"] + b.lines
    probes = [p for b in bs for p in b.probes]
    lines += [".save " + " ".join(probes[i:i + 8]) for i in range(0, len(probes), 8)]
    return "\n".join(lines + [".end"]) + "\n"
