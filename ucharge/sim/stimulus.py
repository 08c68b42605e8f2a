"""Power-clock, PULSE and data stimulus from spec.yaml (power_clock, energy_bench.data).

Phase p, cycle c starts at c*T + p*T/4 and has four equal quarters Q = T/4:
evaluate (linear ramp 0 -> VDD over the whole quarter, 50% at start + Q/2), hold at VDD,
recover (ramp VDD -> 0), wait at 0 V. Phase -1 is the phase before CK0 (CK3 one period
earlier); the ideal dual-rail source that drives stage 0 follows it.
PULSE(p) lives in CK(p)'s wait quarter: low for guard*Q, a linear rise over rise*Q, high, a
linear fall over fall*Q, low for the final guard*Q (spec.yaml power_clock.pulse).
"""
from dataclasses import dataclass

from ucharge.spec import SPEC, VDD

PC = SPEC["power_clock"]
DATA = SPEC["energy_bench"]["data"]


@dataclass(frozen=True)
class Clocking:
    freq_hz: float
    vdd: float = VDD
    guard: float = PC["pulse"]["guard_frac"]
    rise: float = PC["pulse"]["rise_frac"]
    fall: float = PC["pulse"]["fall_frac"]

    @property
    def period(self) -> float:
        return 1.0 / self.freq_hz

    @property
    def quarter(self) -> float:
        return self.period / 4

    def start(self, phase: int, cycle: int) -> float:
        """Start of the evaluate quarter of `cycle` on `phase`."""
        return cycle * self.period + phase * self.quarter

    def wait(self, phase: int, cycle: int) -> tuple:
        s = self.start(phase, cycle) + 3 * self.quarter
        return s, s + self.quarter

    def hold(self, phase: int, cycle: int) -> tuple:
        s = self.start(phase, cycle) + self.quarter
        return s, s + self.quarter

    def pulse_high(self, phase: int, cycle: int) -> tuple:
        """The PULSE-high plateau inside the wait quarter."""
        w0, _ = self.wait(phase, cycle)
        q = self.quarter
        return w0 + (self.guard + self.rise) * q, w0 + (1 - self.guard - self.fall) * q

    @property
    def pulse_50_fracs(self) -> tuple:
        """PULSE's rising and falling 50 % points, as fractions of the wait quarter."""
        return self.guard + self.rise / 2, 1 - self.guard - self.fall / 2

    def pulse_fallen(self, phase: int, cycle: int) -> float:
        """Time at which PULSE has finished falling in this wait quarter."""
        w0, _ = self.wait(phase, cycle)
        return w0 + (1 - self.guard) * self.quarter

    def ck_rise50(self, phase: int, cycle: int) -> float:
        return self.start(phase, cycle) + self.quarter / 2

    def ck_fall50(self, phase: int, cycle: int) -> float:
        return self.start(phase, cycle) + 5 * self.quarter / 2


def clean(points):
    """Sort, clip to t >= 0 (interpolating at 0) and drop repeated times."""
    pts = sorted(points)
    out = []
    for i, (t, v) in enumerate(pts):
        if t < 0:
            if i + 1 < len(pts) and pts[i + 1][0] > 0:
                t1, v1 = pts[i + 1]
                out.append((0.0, v + (v1 - v) * (0 - t) / (t1 - t)))
            continue
        if out and abs(t - out[-1][0]) < 1e-18:
            out[-1] = (out[-1][0], v)
            continue
        out.append((t, v))
    if not out or out[0][0] > 0:
        out.insert(0, (0.0, 0.0))
    return out


def cycle_trapezoid(clk: Clocking, phase: int, cycle: int, level: float):
    """One cycle's evaluate/hold/recover trapezoid of height `level`."""
    s, q = clk.start(phase, cycle), clk.quarter
    return [(s, 0.0), (s + q, level), (s + 2 * q, level), (s + 3 * q, 0.0)]


def ck_points(clk: Clocking, phase: int, cycles: int):
    """CK(phase): 0 V until its first evaluate, then `cycles` trapezoids."""
    pts = []
    for c in range(cycles):
        pts += cycle_trapezoid(clk, phase, c, clk.vdd)
    return clean(pts)


def pulse_points(clk: Clocking, phase: int, cycles: int):
    """PULSE(phase) in every wait quarter that lies wholly at t >= 0, up to `cycles`."""
    q, pts = clk.quarter, []
    for c in range(-1, cycles):
        w0, w1 = clk.wait(phase, c)
        if w0 < 0:
            continue
        r0 = w0 + clk.guard * q
        f1 = w1 - clk.guard * q
        pts += [(r0, 0.0), (r0 + clk.rise * q, clk.vdd), (f1 - clk.fall * q, clk.vdd), (f1, 0.0)]
    return clean(pts)


def data_points(clk: Clocking, bits, rail: int):
    """Ideal dual-rail source for stage 0: on phase -1, cycle c carries bits[c].
    rail 1 (A) swings when the bit is 1, rail 0 (AB) when it is 0."""
    pts = []
    for c, b in enumerate(bits):
        pts += cycle_trapezoid(clk, -1, c, clk.vdd if b == rail else 0.0)
    return clean(pts)


def level_points(clk: Clocking, bits, offset_s: float, edge_s: float):
    """A static CMOS level carrying bits[c] from c*T + offset_s on (bits[0] from t = 0):
    each change is a linear edge of edge_s centred on its time (its 50% point)."""
    pts = [(0.0, clk.vdd * bits[0])]
    for c in range(1, len(bits)):
        t, v0, v1 = c * clk.period + offset_s, clk.vdd * bits[c - 1], clk.vdd * bits[c]
        pts += [(t - edge_s / 2, v0), (t + edge_s / 2, v1)]
    return clean(pts)


def pwl_line(name: str, plus: str, minus: str, points) -> str:
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"{name} {plus} {minus} PWL({body})"


def prbs7(n: int, seed: int = None) -> list:
    """The spec's PRBS7 (x^7+x^6+1), read as follows.

    The 7-bit seed fills the generator so that the first seven output bits are the
    seed's bits from bit 6 down to bit 0 ("msb_first": 0x5B gives 1,0,1,1,0,1,1).
    Every later bit is b[n] = b[n-6] XOR b[n-7] (taps 6 and 7 of x^7+x^6+1).
    Equivalently: a left-shifting 7-bit register s outputs s[6], then
    s = ((s << 1) | (s[6] ^ s[5])) & 0x7F.
    """
    if seed is None:
        seed = int(DATA["seed"])
    assert DATA["polynomial"] == "x^7+x^6+1" and DATA["bit_order"] == "msb_first"
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    s, out = seed, []
    for _ in range(n):
        msb = (s >> 6) & 1
        out.append(msb)
        s = ((s << 1) | (msb ^ ((s >> 5) & 1))) & 0x7F
    return out
