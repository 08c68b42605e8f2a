"""Chain figures from a wrdata waveform (see SPEC.md "Definitions"), per stage and rail:

- residual: max |V| over the last 10% of every measured wait quarter (PULSE has fallen);
- settled: max |V| over every measured PULSE-high plateau;
- high level: min, over the middle half of every measured hold quarter, of the rail
  that is high there (the swing the rail reaches); low level: max of the other rail
  there (the swing gate of the reduced-swing ECRL chain checks both);
- energy: net integral of V*I of the CK sources (and, apart, the PULSE sources) over
  each stage's measured cycles, divided by cycles and stages.

Stage k of a bench with prefix p is read from v(p_yk), v(p_ybk), v(p_ckk), v(p_plk),
i(vpckk), i(vpplk); stage k runs on phase k mod 4.
"""
import numpy as np

from ucharge.sim.session import read_wrdata
from ucharge.spec import SPEC

RAILS = ("Y", "YB")
LIMIT_MV = SPEC["limits"]["wait_residual_eel_mv"]


def column(wave: dict, name: str):
    if name not in wave:
        raise KeyError(f"waveform has no column {name!r} (has {sorted(wave)[:8]}...)")
    return wave[name]


def rail(wave: dict, prefix: str, stage: int, which: str):
    return column(wave, f"v({prefix}_{'y' if which == 'Y' else 'yb'}{stage})")


def window(t, v, t0: float, t1: float):
    """Samples of v inside [t0, t1], plus v interpolated at both ends."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s lies outside the waveform")
    if not t1 > t0:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s is empty")
    inside = (t > t0) & (t < t1)
    return np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1], ends interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def measured_cycles(setup):
    return range(setup.warmup, setup.warmup + setup.measured)


def residual(wave: dict, setup, prefix: str = "ch") -> dict:
    t, clk, out = wave["time"], setup.clk, {}
    for k in range(setup.stages):
        for r in RAILS:
            v = rail(wave, prefix, k, r)
            worst = 0.0
            for c in measured_cycles(setup):
                w0, w1 = clk.wait(k % 4, c)
                t0 = max(w1 - 0.1 * clk.quarter, clk.pulse_fallen(k % 4, c))
                worst = max(worst, float(np.max(np.abs(window(t, v, t0, w1)))))
            out[(k, r)] = worst
    return out


def settled(wave: dict, setup, prefix: str = "ch") -> dict:
    t, clk, out = wave["time"], setup.clk, {}
    for k in range(setup.stages):
        for r in RAILS:
            v = rail(wave, prefix, k, r)
            out[(k, r)] = max(float(np.max(np.abs(window(t, v, *clk.pulse_high(k % 4, c)))))
                              for c in measured_cycles(setup))
    return out


def _hold_windows(wave: dict, setup, prefix: str, stage: int):
    """(rail that is high, its window, the other rail's window) over the middle half of
    every measured hold quarter of `stage`."""
    t, clk = wave["time"], setup.clk
    y, yb = rail(wave, prefix, stage, "Y"), rail(wave, prefix, stage, "YB")
    for c in measured_cycles(setup):
        h0, h1 = clk.hold(stage % 4, c)
        a, b = h0 + clk.quarter / 4, h1 - clk.quarter / 4
        wy, wyb = window(t, y, a, b), window(t, yb, a, b)
        yield ("Y", wy, wyb) if wy.mean() >= wyb.mean() else ("YB", wyb, wy)


def high_level(wave: dict, setup, prefix: str = "ch") -> dict:
    """{(stage, rail): min level of that rail over the hold quarters where it is high}."""
    out = {}
    for k in range(setup.stages):
        for r, whi, _ in _hold_windows(wave, setup, prefix, k):
            out[(k, r)] = min(out.get((k, r), np.inf), float(whi.min()))
    return out


def low_level(wave: dict, setup, prefix: str = "ch") -> dict:
    """{(stage, rail): max level of that rail over the hold quarters where it is low}."""
    out = {}
    for k in range(setup.stages):
        for hi, _, wlo in _hold_windows(wave, setup, prefix, k):
            lo = "YB" if hi == "Y" else "Y"
            out[(k, lo)] = max(out.get((k, lo), -np.inf), float(wlo.max()))
    return out


# Swing gate of the reduced-swing (ECRL) chain, as fractions of VDD over the middle half of
# every measured hold quarter: the high rail at least SWING_HIGH_MIN, the low one at most
# SWING_LOW_MAX.
SWING_HIGH_MIN = 0.95
SWING_LOW_MAX = 0.05


def swing_failures(high: dict, low: dict, vdd: float,
                   high_min: float = SWING_HIGH_MIN, low_max: float = SWING_LOW_MAX) -> list:
    """[(stage, rail, 'high'|'low', V)] of every rail level outside the swing limits."""
    bad = [(k, r, "high", v) for (k, r), v in sorted(high.items()) if v < high_min * vdd]
    bad += [(k, r, "low", v) for (k, r), v in sorted(low.items()) if v > low_max * vdd]
    return sorted(bad)


def check_swing_file(path, setup, prefix: str = "ch") -> list:
    """The swing gate on a waveform file (a missing file raises); [] means pass."""
    wave = read_wrdata(path)
    return swing_failures(high_level(wave, setup, prefix), low_level(wave, setup, prefix), setup.clk.vdd)


def static_levels(wave: dict, setup, prefix: str) -> dict:
    """{stage: (lowest high, highest low)} of a static chain's outputs v(p_yk) at the
    middle of every measured cycle (None where the output never took that level)."""
    t, clk, out = wave["time"], setup.clk, {}
    for k in range(setup.stages):
        v = [float(np.interp((c + 0.5) * clk.period, t, column(wave, f"v({prefix}_y{k})")))
             for c in measured_cycles(setup)]
        hi, lo = [x for x in v if x >= clk.vdd / 2], [x for x in v if x < clk.vdd / 2]
        out[k] = (min(hi) if hi else None, max(lo) if lo else None)
    return out


def energy(wave: dict, setup, prefix: str = "ch", source: str = "ck") -> float:
    """Energy per cycle per stage delivered by the CK (source='ck') or PULSE ('pl')
    sources: -V*I integrated over each stage's own measured cycles (charge returned to
    the source counts back)."""
    t, clk, total = wave["time"], setup.clk, 0.0
    node = "ck" if source == "ck" else "pl"
    for k in range(setup.stages):
        v = column(wave, f"v({prefix}_{node}{k})")
        i = column(wave, f"i(v{prefix}{node}{k})")
        t0 = clk.start(k % 4, setup.warmup)
        t1 = clk.start(k % 4, setup.warmup + setup.measured)
        total += integral(t, -v * i, t0, t1)
    return total / (setup.measured * setup.stages)


def chain_figures(wave: dict, setup, prefix: str = "ch") -> dict:
    return {"residual": residual(wave, setup, prefix),
            "settled": settled(wave, setup, prefix),
            "high": high_level(wave, setup, prefix),
            "energy_ck": energy(wave, setup, prefix, "ck"),
            "energy_pulse": energy(wave, setup, prefix, "pl")}


def residual_failures(residuals: dict, limit_mv: float = LIMIT_MV) -> list:
    """[(stage, rail, mV)] of every rail whose residual exceeds the limit."""
    return [(k, r, v * 1e3) for (k, r), v in sorted(residuals.items()) if v * 1e3 > limit_mv]


def check_residual_file(path, setup, prefix: str = "ch", limit_mv: float = LIMIT_MV) -> list:
    """The residual gate on a waveform file (a missing file raises); [] means pass."""
    return residual_failures(residual(read_wrdata(path), setup, prefix), limit_mv)
