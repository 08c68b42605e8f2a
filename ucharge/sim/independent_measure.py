"""Independent bench, part 3: its own measurements on the waveforms it reads back.

Power-clocked arcs (every table point, worst over the measured cycles): cell_rise CK 50 %
-> rail 50 % rising, rise_transition 20 -> 80 %, in evaluate and hold; cell_fall CK 50 %
-> rail 50 % falling, fall_transition 80 -> 20 % in recover and wait, of VDD, or for a
reduced-swing rail (ecrl_buf) of its own excursion from VDD down to its level at the end of
recover. Such a rail that won the cycle before starts its evaluate near |Vtp|, above 20 %:
its rise_transition is taken from the cycles where it rises from below 20 %.
Capacitances: charge delivered over the pin's rising ramp / VDD (D: over the wait quarter
holding its rising edge), the largest over the measured cycles. Energies: net integral of
V*I of the CK (PULSE) source per cycle over cycles 1-4 (data pairs 00, 01, 11, 10, after
a 1, 0, 0, 1); D's: the VPWR energy of each cycle whose wait holds a D edge, mean per edge
direction.

inv_3v3: A 50 % -> Y 50 %, Y 20-80 %, per edge; A's charge per edge slot / VDD; VPWR energy
per slot less leakage (and, Y rising, less C_load VDD^2); the load at which Y's slower
transition reaches MAX_TRANSITION; sense and truth table from Y's settled levels. Leakage
(inv_3v3, eel_in): VDD x the DC current of the bench's own VPWR source. A crossing that
is not found raises: no NaN reaches a min or max.
"""
import numpy as np

from ucharge.sim.independent_deck import (BITS, FIRST, GUARD, RISE, LEAD, LEAK_PINS, MAX_TRANSITION,
                                          MAXCAP_LOADS, MEASURED, MID_HOLD, NOMINAL_LOAD, Q, SLOT,
                                          T50, TOGGLE, bench_name, start)

DELAY_PCT = 50          # delays from 50 % to 50 %
SLEW_PCT = (20, 80)     # transitions between these
PUSHOUT = 0.10          # a correct output's delay grows by at most 10 % (Liberty definition)
LOW, HIGH = 0.1, 0.9    # of VDD: losing rail below, winning rail above at mid-hold
SETTLED = 1e-3          # of VDD: a static output at the ends of its slot (energy benches)
SETTLED_TABLE = 1e-2    # ... of a table bench (A's charge: a 1 % unsettled Y moves it 1e-4)


class NoCrossing(RuntimeError):
    pass


def crossing(t, v, level: float, t0: float, t1: float, rising: bool):
    """First crossing of `level` in [t0, t1] in the given sense (interpolated), or None."""
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    above = vv >= level if rising else vv <= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def must_cross(t, v, level, t0, t1, rising, what: str) -> float:
    x = crossing(t, v, level, t0, t1, rising)
    if x is None:
        raise NoCrossing(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                         f"{level:.4g} V in [{t0 * 1e9:.4g}, {t1 * 1e9:.4g}] ns")
    return x


def at(w, probe: str, time: float) -> float:
    t = w["time"]
    if not t[0] <= time <= t[-1]:
        raise NoCrossing(f"{probe}: {time * 1e9:.4g} ns is outside the simulation")
    return float(np.interp(time, t, w[probe]))


# ------------------------------------------------------------------ power-clocked cells

def arcs(w, b: str, vdd: float, reduced: bool = False) -> dict:
    """{(pin, table kind): worst value} of one arc bench; `reduced`: fall_transition of
    the rail's own excursion down to its level at the end of recover."""
    t, ck, out = w["time"], w[f"v({b}_ck)"], {}
    for pin, node, bit in (("Y", "y", 1), ("YB", "yb", 0)):
        v, vals = w[f"v({b}_{node})"], {}
        for c in MEASURED:
            if BITS[c] != bit:
                continue
            s = start(c)
            what = f"{b} {pin} cycle {c}"

            def x(sig, level, t0, t1, rising):
                return must_cross(t, sig, level, t0, t1, rising, what)
            mid, lo, hi = (p / 100 * vdd for p in (DELAY_PCT, *SLEW_PCT))
            ck_r, ck_f = x(ck, mid, s, s + 2 * Q, True), x(ck, mid, s + 2 * Q, s + 4 * Q, False)
            r50 = x(v, mid, s, s + 2 * Q, True)
            got = [("cell_rise", r50 - ck_r)]
            # a reduced-swing rail that won the cycle before starts near |Vtp|, above 20 %:
            # it has no 20-80 % rise then (its full rises are measured)
            if not (reduced and at(w, f"v({b}_{node})", s) >= lo):
                got.append(("rise_transition", x(v, hi, s, s + 2 * Q, True) - x(v, lo, s, s + 2 * Q, True)))
            base = at(w, f"v({b}_{node})", s + 3 * Q) if reduced else 0.0
            f_hi, f_lo = (base + p / 100 * (vdd - base) for p in (SLEW_PCT[1], SLEW_PCT[0]))
            f80 = x(v, f_hi, s + 2 * Q, s + 4 * Q, False)
            f50, f20 = x(v, mid, f80, s + 4 * Q, False), x(v, f_lo, f80, s + 4 * Q, False)
            for kind, value in got + [("cell_fall", f50 - ck_f), ("fall_transition", f20 - f80)]:
                vals.setdefault(kind, []).append(value)
        if len(vals) != 4:
            raise NoCrossing(f"{b} {pin}: measured cycles give only {sorted(vals)}")
        out.update({(pin, kind): max(xs) for kind, xs in vals.items()})
    return out


def recover_levels(w, b: str) -> dict:
    """{pin: mean level of the rail at the end of recover in the cycles it won}."""
    return {pin: float(np.mean([at(w, f"v({b}_{node})", start(c) + 3 * Q) for c in MEASURED if BITS[c] == bit]))
            for pin, node, bit in (("Y", "y", 1), ("YB", "yb", 0))}


def nominal(w, cell: str, vdd: float, pulsed: bool, dual: bool) -> dict:
    """Capacitances (F) and energies per cycle (J) of a cell's nominal and unloaded
    benches: {(cell, 'cap' | 'energy', pin): value}."""
    nom, unl = bench_name(cell, "nom"), bench_name(cell, "unl")

    def charge(node, t0, t1):
        return at(w, f"v({nom}_{node})", t1) - at(w, f"v({nom}_{node})", t0)
    out = {}
    if dual:
        for pin, bit in (("A", 1), ("AB", 0)):
            qs = [charge(f"q{pin.lower()}", start(c) - Q, start(c)) for c in MEASURED if BITS[c] == bit]
            out[(cell, "cap", pin)] = max(qs) / vdd
    else:
        qs = [charge("qd", start(c) - Q, start(c)) for c in MEASURED if BITS[c] == 1 and BITS[c - 1] == 0]
        if not qs:
            raise NoCrossing(f"{nom}: no rising D edge in a measured cycle")
        out[(cell, "cap", "D")] = max(qs) / vdd
    if pulsed:
        edge = [(start(c) - Q + GUARD * Q, start(c) - Q + (GUARD + RISE) * Q) for c in MEASURED]
        out[(cell, "cap", "PULSE")] = max(charge("qpl", a, b) for a, b in edge) / vdd
    out[(cell, "cap", "CK")] = max(at(w, f"v({unl}_qck)", start(c) + Q) - at(w, f"v({unl}_qck)", start(c))
                                   for c in MEASURED) / vdd
    c0, c1 = MEASURED[0], MEASURED[-1] + 1
    for pin, node in (("CK", "eck"), ("PULSE", "epl")) if pulsed else (("CK", "eck"),):
        out[(cell, "energy", pin)] = charge(node, start(c0), start(c1)) / (c1 - c0)
    return out


def d_energy(w) -> dict:
    """eel_in's D internal power: VPWR energy of each measured cycle whose wait quarter
    holds a D edge, mean per direction: {('eel_in', 'power', 'D', 'rise' | 'fall'): J}."""
    b, per = bench_name("eel_in", "tg"), {"rise": [], "fall": []}
    for c in MEASURED:
        if TOGGLE[c + 1] != TOGGLE[c]:
            e = at(w, f"v({b}_epw)", start(c + 1)) - at(w, f"v({b}_epw)", start(c))
            per["rise" if TOGGLE[c + 1] else "fall"].append(e)
    if not all(per.values()):
        raise NoCrossing(f"{b}: a D edge direction is missing from the measured cycles")
    return {("eel_in", "power", "D", d): float(np.mean(es)) for d, es in per.items()}


# ------------------------------------------------------------------ setup and hold

def reference_delay(w, ref: str, win: str, vdd: float) -> float:
    """CK 50 % -> winning rail 50 % of the reference bench (input a quarter early)."""
    return must_cross(w["time"], w[f"v({ref}_{win})"], DELAY_PCT / 100 * vdd, Q, MID_HOLD, True, ref) - T50


def correct(w, b: str, win: str, lose: str, vdd: float, d_ref: float) -> bool:
    """The output of trial bench b is correct: the winning rail crosses 50 % no later than
    (1 + PUSHOUT) x d_ref after CK's 50 % and is above HIGH at mid-hold; the losing rail
    stays below LOW from the start of evaluate to mid-hold."""
    t = w["time"]
    x = crossing(t, w[f"v({b}_{win})"], DELAY_PCT / 100 * vdd, Q, MID_HOLD, True)
    m = (t >= Q) & (t <= MID_HOLD)
    return bool(x is not None and x - T50 <= (1 + PUSHOUT) * d_ref
                and at(w, f"v({b}_{win})", MID_HOLD) >= HIGH * vdd
                and np.max(w[f"v({b}_{lose})"][m]) < LOW * vdd)


class NoBoundary(RuntimeError):
    pass


def narrow(kind: str, grid, ok, what: str) -> int:
    """i: trials i and i + 1 lie across the single pass/fail boundary. Setup
    passes early and fails late; hold fails early and passes late. Raises when the trials
    show no boundary or more than one."""
    want = [True, False] if kind == "setup" else [False, True]
    flips = [i for i in range(len(ok) - 1) if ok[i] != ok[i + 1]]
    if len(flips) != 1 or [ok[0], ok[-1]] != want:
        raise NoBoundary(f"{what}: trials {['pass' if o else 'fail' for o in ok]} at "
                         f"{[round(g * 1e9, 4) for g in grid]} ns show no single {kind} boundary")
    return flips[0]


def value(kind: str, lo: float, hi: float) -> float:
    """setup: the latest passing event before CK's 50 %; hold: the earliest passing one
    after it."""
    return -lo if kind == "setup" else hi


# ------------------------------------------------------------------ inv_3v3

SLOTS = ((FIRST - LEAD, FIRST + SLOT - LEAD), (FIRST + SLOT - LEAD, FIRST + 2 * SLOT - LEAD))


def static_edges(w, b: str, vdd: float, settled: float = SETTLED) -> dict:
    """One static bench: {'a50': (A rising 50 %, A falling 50 %), 'cell_rise',
    'rise_transition', 'cell_fall', 'fall_transition' (by Y's direction on each edge),
    'levels': Y at the three slot ends (A low, high, low)}. Y must be within `settled` x
    VDD of a rail at every slot end (charges and energies need it settled; a transition
    only needs it past its 20-80 % band)."""
    t, a, y = w["time"], w[f"v({b}_a)"], w[f"v({b}_y)"]
    mid, lo, hi = (p / 100 * vdd for p in (DELAY_PCT, *SLEW_PCT))
    (s0, s1), (_, s2) = SLOTS
    lv = [at(w, f"v({b}_y)", x) for x in (s0, s1, s2)]
    for x, v in zip((s0, s1, s2), lv):
        if min(abs(v), abs(vdd - v)) > settled * vdd:
            raise NoCrossing(f"{b}: Y at {v:.4g} V at {x * 1e9:.4g} ns is not settled")
    out = {"levels": lv}
    a_r, a_f = must_cross(t, a, mid, s0, s1, True, b), must_cross(t, a, mid, s1, s2, False, b)
    out["a50"] = (a_r, a_f)
    for k, ((t0, t1), a50) in enumerate(zip(SLOTS, (a_r, a_f))):
        rising = lv[k] < lv[k + 1]
        delay, slew = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
        if delay in out:
            raise NoCrossing(f"{b}: Y moves the same way on both A edges")
        y50 = must_cross(t, y, mid, t0, t1, rising, b)
        y20, y80 = must_cross(t, y, lo, t0, t1, rising, b), must_cross(t, y, hi, t0, t1, rising, b)
        out[delay], out[slew] = y50 - a50, abs(y80 - y20)
    return out


def sense(levels, vdd: float) -> str:
    """Unateness of Y in A from Y's settled levels with A low, high, low."""
    drop = [levels[0] - levels[1], levels[2] - levels[1]]
    if all(d > vdd / 2 for d in drop):
        return "negative_unate"
    if all(d < -vdd / 2 for d in drop):
        return "positive_unate"
    return "non_unate"


def leakage(w, b: str, vdd: float) -> float:
    """VDD x the current the bench's own VPWR source delivers (W) at the operating point
    (the transient's first point): the benches are DC, and the time steps after it only
    add Newton noise of reltol x the femtoamperes measured."""
    if w["time"][0] != 0.0:
        raise NoCrossing(f"{b}: the leakage transient does not start at its operating point")
    return -vdd * float(w[f"i(V{b}_pwr)"][0])


def leakages(w, vdd: float) -> dict:
    """inv_3v3's and eel_in's leakage per input state and their mean (W)."""
    out = {}
    for c, pin in LEAK_PINS.items():
        for v in (0, 1):
            out[(c, "leak", ((pin, v),))] = leakage(w, bench_name(c, f"l{v}"), vdd)
        out[(c, "cell_leak")] = (out[(c, "leak", ((pin, 0),))] + out[(c, "leak", ((pin, 1),))]) / 2
    return out


def static(w, vdd: float, index, leak: dict) -> dict:
    """Every inv_3v3 figure but its leakage (`leak`, from leakages(), corrects its
    internal power), SI units."""
    cell, out = "inv_3v3", {}
    trans, loads = index["inv"]
    qr, qf, senses, truths = [], [], set(), set()
    for i in range(len(trans)):
        for j in range(len(loads)):
            b = bench_name(cell, f"t{i}_{j}")
            e = static_edges(w, b, vdd, SETTLED_TABLE)
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out[(cell, "Y", kind, i, j)] = e[kind]
            (s0, s1), (_, s2) = SLOTS
            q = [at(w, f"v({b}_qa)", x) for x in (s0, s1, s2)]
            qr.append(q[1] - q[0])
            qf.append(q[1] - q[2])
            senses.add(sense(e["levels"], vdd))
            truths.add(((("A", 0),), int(e["levels"][0] > vdd / 2)))
            truths.add(((("A", 1),), int(e["levels"][1] > vdd / 2)))
    if len(senses) != 1 or len(truths) != 2:
        raise NoCrossing(f"{cell}: the table benches disagree on Y's sense {senses} or levels {truths}")
    out[(cell, "sense", "Y", "A")] = senses.pop()
    out[(cell, "function", "Y")] = dict(truths)
    out[(cell, "rise_capacitance", "A")] = float(np.mean(qr)) / vdd
    out[(cell, "fall_capacitance", "A")] = float(np.mean(qf)) / vdd
    out[(cell, "cap", "A")] = (out[(cell, "rise_capacitance", "A")] + out[(cell, "fall_capacitance", "A")]) / 2
    p_lo, p_hi = leak[(cell, "leak", (("A", 0),))], leak[(cell, "leak", (("A", 1),))]
    for i in range(len(index["inv_power"][0])):
        b = bench_name(cell, f"p{i}")
        a_r, a_f = static_edges(w, b, vdd)["a50"]
        (s0, s1), (_, s2) = SLOTS
        e = [at(w, f"v({b}_epw)", x) for x in (s0, s1, s2)]
        out[(cell, "power", "A", "rise", i)] = e[1] - e[0] - p_lo * (a_r - s0) - p_hi * (s1 - a_r)
        out[(cell, "power", "A", "fall", i)] = (e[2] - e[1] - p_hi * (a_f - s1) - p_lo * (s2 - a_f)
                                                - NOMINAL_LOAD * vdd ** 2)
    out[(cell, "max_cap", "Y")] = max_load(w, vdd)
    return out


def max_load(w, vdd: float) -> float:
    """The load at which Y's slower 20-80 % transition reaches MAX_TRANSITION, A at that
    transition: linear between the two grid loads around it."""
    slow = []
    for k in range(len(MAXCAP_LOADS)):
        e = static_edges(w, bench_name("inv_3v3", f"m{k}"), vdd, settled=SLEW_PCT[0] / 100)
        slow.append(max(e["rise_transition"], e["fall_transition"]))
    for k in range(1, len(slow)):
        if slow[k - 1] < MAX_TRANSITION <= slow[k]:
            c0, c1 = MAXCAP_LOADS[k - 1], MAXCAP_LOADS[k]
            return float(c0 + (c1 - c0) * (MAX_TRANSITION - slow[k - 1]) / (slow[k] - slow[k - 1]))
    raise NoCrossing(f"inv_3v3: the slower transition {[round(s * 1e9, 4) for s in slow]} ns does not "
                     f"cross {MAX_TRANSITION * 1e9:g} ns over loads {MAXCAP_LOADS[0] * 1e15:g}-"
                     f"{MAXCAP_LOADS[-1] * 1e15:g} fF")
