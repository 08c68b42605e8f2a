"""Energy figures of use case 1 (SPEC.md "Definitions: Energy"), from a wrdata waveform.

Every figure is over whole measured cycles and per counted stage and cycle: the sources'
total divided by the measured cycles and by the number of cells that hang on those
sources (in a routed row every cell of phase k is on the one CK(k)/PULSE(k) track, and
every static cell on the one VPWR rail, so a chain's energy cannot be split by cell).

- net energy of a source: the integral of V*I it delivers (charge it takes back counts
  back); clock energy is that of the CK sources, PULSE energy that of the PULSE sources;
- PULSE square energy: VDD times the charge the PULSE sources deliver (charge returned
  not counted), what a CMOS buffer driving the PULSE nets would draw;
- DC energy: the net energy of the VPWR supply.
ngspice's i(vX) is the current into the source's + node through the source, so a source
delivers -v*i.
"""
import numpy as np


def _window(t, y, t0, t1):
    if not (t[0] - 1e-15 <= t0 < t1 <= t[-1] + 1e-15):
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s is empty or outside the waveform")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tt, yy


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1], ends interpolated."""
    tt, yy = _window(t, y, t0, t1)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def delivered(t, v, i, t0, t1) -> float:
    """Net energy a source delivers over [t0, t1] (J)."""
    return integral(t, -v * i, t0, t1)


def charge_out(t, i, t0, t1) -> float:
    """Charge a source pushes out over [t0, t1], returned charge not counted (C). The
    trapezoids are split where the current changes sign."""
    tt, ii = _window(t, -i, t0, t1)
    a, b, dt = ii[:-1], ii[1:], np.diff(tt)
    both = np.where((a >= 0) & (b >= 0), (a + b) / 2 * dt, 0.0)
    cross = (a > 0) != (b > 0)
    with np.errstate(invalid="ignore", divide="ignore"):
        frac = np.where(cross, np.maximum(a, b) / (np.abs(a) + np.abs(b)), 0.0)
    part = np.where(cross, np.maximum(a, b) * frac * dt / 2, 0.0)
    return float(np.sum(both + part))


def per_stage(total_j: float, cycles: int, cells: int) -> float:
    """A row total over `cycles` measured cycles, per cycle and per cell on the sources."""
    if cycles <= 0 or cells <= 0:
        raise ValueError(f"{cycles} cycles, {cells} cells")
    return total_j / (cycles * cells)


def at_corners(t, t0: float, t1: float, corners) -> tuple:
    """(times of the window as integral() takes them, mask of the steps that start at a
    stimulus corner). A corner is matched to a sample within 1e-9 of its time (wrdata's
    nine digits)."""
    tt, _ = _window(t, t, t0, t1)
    c = np.asarray(sorted(x for x in corners if t0 <= x < t1), dtype=float)
    start = np.zeros(len(tt) - 1, dtype=bool)
    if len(c):
        k = np.clip(np.searchsorted(tt, c), 0, len(tt) - 1)
        for kk in (k, np.maximum(k - 1, 0)):
            hit = (np.abs(tt[kk] - c) <= 1e-9 * np.maximum(np.abs(c), 1e-12)) & (kk < len(start))
            start[kk[hit]] = True
    return tt, start


def integral_corners(t, y, t0: float, t1: float, corners) -> float:
    """integral() for a current whose slope or value jumps at stimulus corners (PWL
    breakpoints, which ngspice hits exactly): the sample at a corner is the value just
    before the jump, so the step that starts there is integrated with its end value
    (plain trapezoids there err by half a step times the jump)."""
    tt, start = at_corners(t, t0, t1, corners)
    _, yy = _window(t, y, t0, t1)
    seg = np.where(start, yy[1:], (yy[1:] + yy[:-1]) / 2)
    return float(np.sum(seg * np.diff(tt)))


def delivered_corners(t, v, i, t0, t1, corners) -> float:
    """delivered() with the corner rule of integral_corners (J)."""
    return integral_corners(t, -v * i, t0, t1, corners)


def charge_out_windows(t, i, windows) -> float:
    """charge_out() summed over windows [(t0, t1)] (C)."""
    return sum(charge_out(t, i, a, b) for a, b in windows)
