"""Power clocks, PULSE, data source and PRBS7 (ucharge/sim/stimulus.py)."""
import numpy as np
import pytest

from ucharge.sim import stimulus as st
from ucharge.spec import SPEC

CLK = st.Clocking(25e6)


def wave(points, t):
    ts, vs = zip(*points)
    return np.interp(t, ts, vs)


def crossing(points, level, t0, t1, rising):
    """First time in [t0, t1] where the PWL crosses `level` in the given direction."""
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if tb < t0 or ta > t1:
            continue
        if (va < level <= vb) if rising else (va > level >= vb):
            return ta + (level - va) * (tb - ta) / (vb - va)
    raise AssertionError("no crossing")


def test_prbs7_known_sequence():
    # b0..b6 = 0x5B msb first, then b[n] = b[n-6] ^ b[n-7], written out term by term
    assert st.prbs7(20) == [1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0]


def test_prbs7_is_maximal_length():
    seq = st.prbs7(254)
    assert seq[:127] == seq[127:]
    assert sum(seq[:127]) == 64
    assert all(seq[:p] + seq[p:127] != seq[p:127] + seq[:p] for p in range(1, 127))


def test_prbs7_other_seed_and_bad_seed():
    assert st.prbs7(7, seed=0x40) == [1, 0, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        st.prbs7(4, seed=0)


def test_ck_50_percent_points_match_phase_sdc():
    period = SPEC["phase_sdc"]["period_ns"] * 1e-9
    assert abs(CLK.period - period) < 1e-15
    for i, name in enumerate(SPEC["phase_sdc"]["clocks"]):
        rise, fall = (x * 1e-9 for x in SPEC["phase_sdc"]["waveforms_ns"][name])
        pts = st.ck_points(CLK, i, 3)
        assert abs(crossing(pts, CLK.vdd / 2, 0, period + rise, True) - rise) < 1e-13
        assert abs(crossing(pts, CLK.vdd / 2, rise, 2 * period, False) - fall) < 1e-13


def test_ck_quarters():
    pts = st.ck_points(CLK, 2, 3)
    q, s = CLK.quarter, CLK.start(2, 1)
    assert wave(pts, s) == 0 and wave(pts, s + q) == CLK.vdd
    assert abs(wave(pts, s + q / 4) - CLK.vdd / 4) < 1e-9             # linear ramp
    assert wave(pts, s + 1.5 * q) == CLK.vdd                          # hold
    assert abs(wave(pts, s + 2.5 * q) - CLK.vdd / 2) < 1e-9           # recover
    assert wave(pts, s + 3.5 * q) == 0                                # wait
    assert wave(pts, CLK.start(2, 0) - q / 2) == 0                    # 0 V before the first cycle


def test_pulse_inside_wait_quarter():
    q = CLK.quarter
    for ph in range(4):
        pl, ck = st.pulse_points(CLK, ph, 4), st.ck_points(CLK, ph, 4)
        t = np.linspace(0, 4 * CLK.period, 40001)
        assert np.max(wave(pl, t) * wave(ck, t)) == 0                  # never together
        w0, w1 = CLK.wait(ph, 2)
        g, r, f = (SPEC["power_clock"]["pulse"][k] for k in ("guard_frac", "rise_frac", "fall_frac"))
        assert wave(pl, w0 + g * q - 1e-13) == 0
        assert abs(wave(pl, w0 + (g + r / 2) * q) - CLK.vdd / 2) < 1e-9
        assert wave(pl, w0 + (g + r) * q) == CLK.vdd and wave(pl, w0 + (1 - g - f) * q) == CLK.vdd
        assert abs(wave(pl, w0 + (1 - g - f / 4) * q) - CLK.vdd / 4) < 1e-9     # linear fall
        assert abs(wave(pl, w0 + (1 - g - f / 2) * q) - CLK.vdd / 2) < 1e-9
        assert abs(wave(pl, w0 + (1 - g) * q)) < 1e-9 and wave(pl, w1) == 0
        assert CLK.pulse_high(ph, 2) == pytest.approx((w0 + (g + r) * q, w0 + (1 - g - f) * q), abs=1e-18)
        assert CLK.pulse_50_fracs == pytest.approx((g + r / 2, 1 - g - f / 2))
        assert CLK.pulse_fallen(ph, 2) == pytest.approx(w1 - g * q, abs=1e-18)


def test_pulse_shape_is_the_specs():
    # SPEC.md "Power clock and PULSE": guard, rise, plateau, slow fall, guard; the
    # residual window (the last 10 % of the wait) sees PULSE at 0 V
    p = SPEC["power_clock"]["pulse"]
    assert (p["guard_frac"], p["rise_frac"], p["fall_frac"]) == (0.10, 0.10, 0.40)
    assert (CLK.guard, CLK.rise, CLK.fall) == (0.10, 0.10, 0.40)
    assert p["guard_frac"] >= 0.10 and p["fall_frac"] > p["rise_frac"]


def test_data_source_follows_phase_before_ck0():
    bits = [1, 0, 1, 1, 0]
    a, ab = st.data_points(CLK, bits, 1), st.data_points(CLK, bits, 0)
    ck3 = st.ck_points(CLK, 3, 5)
    t = np.linspace(0, 4 * CLK.period, 20001)
    for c, b in enumerate(bits[:4]):
        tm = CLK.start(0, c) + CLK.quarter / 2     # the source holds while CK0 evaluates
        assert wave(a, tm) == b * CLK.vdd and wave(ab, tm) == (1 - b) * CLK.vdd
    # cycle c of the source is CK3's cycle c-1, gated by the bit of the cycle it feeds
    for c in range(1, 4):
        s = CLK.start(-1, c)
        assert abs(s - CLK.start(3, c - 1)) < 1e-15
        seg = (t >= s) & (t < s + CLK.period)
        assert np.allclose(wave(a, t[seg]), bits[c] * wave(ck3, t[seg]))
    assert np.max(wave(a, t) * wave(ab, t)) == 0


def test_pwl_line():
    line = st.pwl_line("Vx", "n1", "0", [(0.0, 0.0), (1e-9, 3.3)])
    assert line == "Vx n1 0 PWL(0 0 1e-09 3.3)"
