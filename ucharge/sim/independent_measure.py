"""Independent bench, part 3: its own measurements on the waveforms it reads back.

Arcs (every table point, worst over the measured cycles): cell_rise CK 50 % -> rail 50 %
rising, rise_transition 20 -> 80 %, in evaluate and hold; cell_fall CK 50 % -> rail 50 %
falling, fall_transition 80 -> 20 %, in recover and wait. Capacitances: charge delivered
over the pin's rising ramp / VDD, the largest over the measured cycles. Energies: net
integral of V*I of the CK (PULSE) source per cycle over cycles 1-4 (data pairs 00, 01, 11,
10). A crossing that is not found raises: no NaN reaches a min or max.
"""
import numpy as np

from ucharge.sim.independent_deck import (BITS, EDGE, GUARD, INPUTS, MEASURED, MID_HOLD, Q, T50,
                                          constraint_name, start)

DELAY_PCT = 50          # delays from 50 % to 50 %
SLEW_PCT = (20, 80)     # transitions between these
PUSHOUT = 0.10          # a correct output's delay grows by at most 10 % (Liberty definition)
LOW, HIGH = 0.1, 0.9    # of VDD: losing rail below, winning rail above at mid-hold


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


def arcs(w, b: str, vdd: float) -> dict:
    """{(pin, table kind): worst value} of one arc bench."""
    t, ck, out = w["time"], w[f"v({b}_ck)"], {}
    for pin, node, bit in (("Y", "y", 1), ("YB", "yb", 0)):
        v, vals = w[f"v({b}_{node})"], {}
        for c in MEASURED:
            if BITS[c] != bit:
                continue
            s = start(c)
            what = f"{b} {pin} cycle {c}"

            def x(sig, frac, t0, t1, rising):
                return must_cross(t, sig, frac * vdd, t0, t1, rising, what)
            mid, lo, hi = DELAY_PCT / 100, SLEW_PCT[0] / 100, SLEW_PCT[1] / 100
            ck_r, ck_f = x(ck, mid, s, s + 2 * Q, True), x(ck, mid, s + 2 * Q, s + 4 * Q, False)
            r20, r50, r80 = (x(v, f, s, s + 2 * Q, True) for f in (lo, mid, hi))
            f80 = x(v, hi, s + 2 * Q, s + 4 * Q, False)
            f50, f20 = x(v, mid, f80, s + 4 * Q, False), x(v, lo, f80, s + 4 * Q, False)
            for kind, value in (("cell_rise", r50 - ck_r), ("rise_transition", r80 - r20),
                                ("cell_fall", f50 - ck_f), ("fall_transition", f20 - f80)):
                vals.setdefault(kind, []).append(value)
        if not vals:
            raise NoCrossing(f"{b} {pin}: no measured cycle")
        out.update({(pin, kind): max(xs) for kind, xs in vals.items()})
    return out


def nominal(w, vdd: float) -> dict:
    """Capacitances (F) and energies per cycle (J) of the nominal and unloaded benches."""
    out = {}
    for pin, node, bit in (("A", "qa", 1), ("AB", "qab", 0)):
        qs = [at(w, f"v(nom_{node})", start(c)) - at(w, f"v(nom_{node})", start(c) - Q)
              for c in MEASURED if BITS[c] == bit]
        out[("cap", pin)] = max(qs) / vdd
    edge = [(start(c) - Q + GUARD * Q, start(c) - Q + (GUARD + EDGE) * Q) for c in MEASURED]
    out[("cap", "PULSE")] = max(at(w, "v(nom_qpl)", b) - at(w, "v(nom_qpl)", a) for a, b in edge) / vdd
    out[("cap", "CK")] = max(at(w, "v(unl_qck)", start(c) + Q) - at(w, "v(unl_qck)", start(c))
                             for c in MEASURED) / vdd
    c0, c1 = MEASURED[0], MEASURED[-1] + 1
    for pin, node in (("CK", "eck"), ("PULSE", "epl")):
        out[("energy", pin)] = (at(w, f"v(nom_{node})", start(c1)) - at(w, f"v(nom_{node})", start(c0))) / (c1 - c0)
    return out


# ------------------------------------------------------------------ setup and hold

def reference_delay(w, pin: str, vdd: float) -> float:
    """CK 50 % -> winning rail 50 % with the input a quarter early."""
    b = constraint_name("ref", pin, "")
    win = INPUTS[pin][1]
    return must_cross(w["time"], w[f"v({b}_{win})"], DELAY_PCT / 100 * vdd, Q, MID_HOLD, True, b) - T50


def correct(w, b: str, pin: str, vdd: float, d_ref: float) -> bool:
    """The output of trial bench b is correct: the winning rail crosses 50 % no later than
    (1 + PUSHOUT) x d_ref after CK's 50 % and is above HIGH at mid-hold; the losing rail
    stays below LOW from the start of evaluate to mid-hold."""
    _, win, lose = INPUTS[pin]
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
    """setup: the latest passing arrival before CK's 50 %; hold: the earliest passing return."""
    return -lo if kind == "setup" else hi
