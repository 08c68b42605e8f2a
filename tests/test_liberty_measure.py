"""The characterisation's measurements on synthetic waveforms with known answers: arcs
(EEL and the ECRL fall convention), the logic check, missing crossings, integrals, eel_in's
D energy per edge, its D stimulus, and the setup/hold pass rule and bisection run by
ngspice on synthetic rails whose pass boundaries are known."""
import subprocess

import numpy as np
import pytest

from ucharge.sim import session
from ucharge.spec import SPEC, VDD
from ucharge.views import char_clocked as cc

T = np.arange(0, cc.TSTOP + 1e-12, 10e-12)
RESOLUTION = 2 * cc.Q / 2 ** cc.BISECT_STEPS


def trapezoid(points):
    ts, vs = zip(*points)
    return np.interp(T, ts, vs)


def ideal(delay=1e-9, stop=None):
    """A bench whose rails copy the nominal CK, shifted by `delay`, in their data cycles;
    with `stop`, a rail falling in recover stops at that level (an ECRL rail)."""
    ck = trapezoid(cc.ck_points(cc.NOMINAL[0]))
    shifted = np.interp(T - delay, T, ck)
    r = {"time": T, "v(b_ck)": ck}
    for rail, bits in (("y", cc.DATA), ("yb", cc.EDATA)):
        v = np.zeros_like(T)
        for k, bit in enumerate(bits):
            m = (T >= cc.TE + k * cc.T) & (T < cc.TE + (k + 1) * cc.T)
            v[m] = bit * shifted[m]
            if stop is not None and bit:
                late = m & (T >= cc.TE + k * cc.T + 2 * cc.Q)
                v[late] = np.maximum(shifted[late], stop)
        r[f"v(b_{rail})"] = v
    return r


def test_table_indices_hold_the_nominal_point():
    tr = [round(0.6 * r * 1e9, 9) for r in cc.RAMPS]
    assert tr == [4.8, 6.0, 7.5] and [round(c * 1e12, 9) for c in cc.LOADS] == [0.005, 0.01, 0.02]
    assert SPEC["phase_sdc"]["clock_transition_ns"] in tr
    assert cc.nominal_name(cc.KINDS["eel_buf"]) == "bt11"


def test_arcs_of_a_shifted_copy():
    a = cc.arcs(ideal(1e-9), "b", "y", 2)
    assert a["rise"] == pytest.approx(1e-9, abs=1e-13)
    assert a["fall"] == pytest.approx(1e-9, abs=1e-13)
    assert a["rise_tr"] == pytest.approx(0.6 * cc.NOMINAL[0], abs=1e-13)
    assert a["fall_tr"] == pytest.approx(0.6 * cc.NOMINAL[0], abs=1e-13)


@pytest.mark.parametrize("stop", [0.9, 1.1])
def test_ecrl_fall_transition_spans_the_rail_own_excursion(stop):
    """A rail that follows CK down and stops at `stop`: 80 % to 20 % of VDD - stop takes
    0.6 x ramp x (VDD - stop) / VDD; the delay is still CK 50 % to rail 50 % of VDD."""
    r = ideal(1e-9, stop)
    a = cc.arcs(r, "b", "y", 2, reduced=True)
    assert a["fall_tr"] == pytest.approx(0.6 * cc.NOMINAL[0] * (VDD - stop) / VDD, abs=1e-13)
    assert a["fall"] == pytest.approx(1e-9, abs=1e-13)
    assert a["rise_tr"] == pytest.approx(0.6 * cc.NOMINAL[0], abs=1e-13)
    assert cc.fall_levels(r["time"], r["v(b_y)"], 2, True) == pytest.approx(
        (stop + 0.8 * (VDD - stop), stop + 0.2 * (VDD - stop)))
    with pytest.raises(RuntimeError, match="no falling crossing of 0.66"):
        cc.arcs(r, "b", "y", 2)                      # the EEL convention never gets there


def test_ecrl_convention_needs_a_fall():
    r = ideal(1e-9)
    r["v(b_y)"] = np.full_like(T, VDD)
    with pytest.raises(RuntimeError, match="not a fall"):
        cc.fall_levels(r["time"], r["v(b_y)"], 2, True)


def test_missing_crossing_raises():
    r = ideal(1e-9)
    r["v(b_y)"] = np.zeros_like(T)
    with pytest.raises(RuntimeError, match="no rising crossing"):
        cc.arcs(r, "b", "y", 2)
    with pytest.raises(RuntimeError, match="no falling crossing"):
        cc.crossing(T, np.full_like(T, VDD), VDD / 2, False, 0.0)


def test_logic_check():
    r = ideal()
    cc.check_logic(r, "b")
    swapped = dict(r, **{"v(b_y)": r["v(b_yb)"], "v(b_yb)": r["v(b_y)"]})
    with pytest.raises(RuntimeError, match="not the input"):
        cc.check_logic(swapped, "b")


@pytest.mark.parametrize("when", ["early", "late"])
@pytest.mark.parametrize("mv, ok", [(-1, True), (1, False)])
def test_logic_check_sees_a_losing_rail_bump_over_part_of_its_window(when, mv, ok):
    """Cycle 1 (data 0): Y, the losing rail, at LOW -+ 1 mV over only the early or late
    fifth of evaluate and hold; just past LOW the check stops there."""
    r = ideal()
    assert cc.DATA[1] == 0
    t0 = cc.TE + cc.T + (0.05 if when == "early" else 0.75) * 2 * cc.Q
    part = (T > t0) & (T < t0 + 0.4 * cc.Q)
    r["v(b_y)"] = np.where(part, cc.LOW + mv / 1000, r["v(b_y)"])
    if ok:
        cc.check_logic(r, "b")
    else:
        with pytest.raises(RuntimeError, match="cycle 1: output is not the input"):
            cc.check_logic(r, "b")


def test_charge_integral():
    i = np.full_like(T, -2e-6)                    # 2 uA out of the source for 10 ns
    assert -cc.integral(T, i, 20e-9, 30e-9) / VDD == pytest.approx(20e-15 / VDD, rel=1e-9)
    with pytest.raises(ValueError, match="empty or reversed"):
        cc.integral(T, i, 30e-9, 20e-9)


def test_integral_takes_the_end_value_after_a_stimulus_corner():
    """A current that jumps at a breakpoint: the sample at the corner is the value just
    before the jump; plain trapezoids would count half the jump over the first step."""
    t = np.array([0.0, 1e-9, 1.001e-9, 2e-9])     # corner at 1 ns, short first step after it
    y = np.array([0.0, 0.0, 1.0, 1.0])             # 0 before the corner, 1 after it
    exact = 1.0 * (2e-9 - 1e-9)
    assert abs(cc.integral(t, y, 0.0, 2e-9, corners=[1e-9]) - exact) < 1e-15
    assert abs(cc.integral(t, y, 0.0, 2e-9) - exact) > 4e-13   # the error the rule removes


def test_d_energy_goes_with_its_edge():
    """VPWR current pulses of known charge in the wait of every D edge (rise 2 fC, fall
    -1 fC) and none elsewhere: energy per rise VDD x 2 fC, per fall VDD x -1 fC."""
    kind = cc.KINDS["eel_in"]
    r = {"time": T}
    for b, bits in (("n", cc.DATA), ("e", cc.EDATA)):
        i = np.zeros_like(T)
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                m = np.abs(T - cc.d_edge(k)) < 0.5e-9
                i[m] = -(2e-15 if bits[k] else -1e-15) / 1e-9
        r[f"i(v{b}_vpb)"] = i
    e = cc.d_energy(r, kind, (("n", cc.DATA), ("e", cc.EDATA)))
    assert e["rise"] == pytest.approx(VDD * 2e-15, rel=1e-3)
    assert e["fall"] == pytest.approx(-VDD * 1e-15, rel=1e-3)


def test_d_level_changes_mid_wait():
    pts = cc.level_points(cc.DATA)
    assert pts[0] == (0.0, (1 - cc.DATA[0]) * VDD)
    edges = [(t0 + t1) / 2 for (t0, _), (t1, _) in zip(pts[1::2], pts[2::2])]
    want = [cc.d_edge(k) for k in range(len(cc.DATA)) if k == 0 or cc.DATA[k] != cc.DATA[k - 1]]
    assert edges == pytest.approx(want, abs=1e-15)
    assert all(cc.TE + k * cc.T - cc.Q < cc.d_edge(k) < cc.TE + k * cc.T for k in range(4))
    assert pts[2][0] - pts[1][0] == pytest.approx(cc.D_EDGE)


def test_bisection_reads_setup_and_hold():
    setup, hold = cc.constraints(cc.KINDS["eel_in"])[0], cc.constraints(cc.KINDS["eel_in"])[2]
    assert cc.bisection(setup, [-4e-10, -3.9e-10, 1, 0]) == pytest.approx(4e-10)
    assert cc.bisection(hold, [9.8e-9, 9.9e-9, 0, 1]) == pytest.approx(9.9e-9)
    with pytest.raises(RuntimeError, match="brackets"):
        cc.bisection(setup, [0, 1e-9, 1, 1])
    with pytest.raises(RuntimeError, match="brackets"):
        cc.bisection(hold, [0, 1e-9, 1, 1])


# ---------------------------------------------------------------- ngspice, no devices

def _ngspice(tmp_path, lines, control, out):
    deck = tmp_path / "synthetic.cir"
    deck.write_text("* synthetic\n" + "\n".join(lines) + "\n.control\n" + "\n".join(control)
                    + "\nquit\n.endc\n.end\n")
    log = tmp_path / "synthetic.log"
    with open(log, "w") as fh:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, stdout=fh,
                       stderr=subprocess.STDOUT, check=False)
    session.check_log(log)
    assert (tmp_path / out).is_file(), log.read_text()[-2000:]
    return tmp_path / out


@pytest.mark.parametrize("sh", [-0.4e-9, 0.3e-9])
def test_d_constraint_stimulus(tmp_path, sh):
    """eel_in's constraint benches move D's edge to CK's rising 50 % + v(sh): setup
    benches switch once there; hold benches take the held value at the nominal edge (the
    middle of the wait quarter) and leave it there."""
    kind = cc.KINDS["eel_in"]
    lines, probes = [], []
    for con in cc.constraints(kind):
        b = con.bench
        lines += [f"V{b}_sh {b}_sh 0 {sh:.9g}", f"B{b}_d {b}_d 0 V = {cc.input_wave(kind, con)}"]
        probes.append(f"v({b}_d)")
    out = _ngspice(tmp_path, lines, ["set wr_singlescale", "set wr_vecnames",
                                      f"tran 1e-11 {cc.HOLD_MID:.9g} 0 1e-11",
                                      "wrdata d.txt " + " ".join(probes)], "d.txt")
    r = session.read_wrdata(out)
    t, edge = r["time"], cc.CK50 + sh
    for con in cc.constraints(kind):
        d = r[f"v({con.bench}_d)"]
        rising = con.edge == "rise"
        assert cc.crossing(t, d, VDD / 2, rising, cc.TE) == pytest.approx(edge, abs=2e-12)
        if con.kind == "setup":
            assert d[0] == pytest.approx(0 if rising else VDD)
        else:                         # the held value from the nominal edge on
            assert d[0] == pytest.approx(VDD if rising else 0)
            assert cc.crossing(t, d, VDD / 2, not rising, 0.0) == pytest.approx(cc.d_edge(0), abs=2e-12)


# Synthetic rails for eel_in's four constraint benches: each fails past a known boundary,
# by one criterion of the pass rule each (late: the winning rail's 50 % pushed out by
# 0.5 ns; glitch: the losing rail at 0.5 V; low: the winning rail tops out at 2.5 V).
D0 = 1e-9                      # nominal CK 50 % -> rail 50 % delay of the synthetic rails
BOUNDARIES = {"isr": (0.35e-9, "late"), "isf": (0.42e-9, "glitch"),
              "ihr": (9.9e-9, "low"), "ihf": (-1.5e-9, "late")}


def _rise(shift):
    return (f"pwl(time - {cc.CK50 + D0:.9g} - {shift}, -1, 0, -1e-9, 0, 1e-9, {VDD}, 1, {VDD})")


def synthetic_rails(cons):
    lines = [f"V{ref} {ref} 0 PWL(0 0 {cc.CK50 + D0 - 1e-9:.9g} 0 {cc.CK50 + D0 + 1e-9:.9g} {VDD})"
             for ref in dict.fromkeys(c.ref for c in cons)]
    for c in cons:
        b, (x, mode) = c.bench, BOUNDARIES[c.bench]
        fail = (f"(v({b}_sh) > {-x:.9g} ? 1 : 0)" if c.kind == "setup"
                else f"(v({b}_sh) < {x:.9g} ? 1 : 0)")
        lose = "yb" if c.win == "y" else "y"
        win = _rise(f"5e-10 * {fail}" if mode == "late" else "0")
        if mode == "low":
            win = f"min({win}, {VDD} - 0.8 * {fail})"
        lines += [f"V{b}_sh {b}_sh 0 0", f"B{b}_{c.win} {b}_{c.win} 0 V = {win}",
                  f"B{b}_{lose} {b}_{lose} 0 V = " + (f"0.5 * {fail}" if mode == "glitch" else "0")]
    return lines


def test_pass_rule_and_bisection_find_known_boundaries(tmp_path):
    """The control script's pass rule (pushout, losing rail, full level) and bisection,
    run by ngspice: setup lands within one step above its boundary, hold likewise."""
    cons = cc.constraints(cc.KINDS["eel_in"])
    out = _ngspice(tmp_path, synthetic_rails(cons), cc.bisect_control(cons, "bisect.txt"), "bisect.txt")
    values = [float(w) for w in out.read_text().split()]
    assert len(values) == 4 * len(cons)
    for n, c in enumerate(cons):
        got = cc.bisection(c, values[4 * n:4 * n + 4])
        x = BOUNDARIES[c.bench][0]
        assert x <= got < x + RESOLUTION + 1e-15, (c, got, x)


def test_pass_rule_rejects_a_bench_that_never_passes(tmp_path):
    """A winning rail that is late whatever the edge: the brackets say so and bisection()
    raises (no constraint is made up)."""
    cons = cc.constraints(cc.KINDS["eel_in"])[:1]
    lines = [ln.replace("? 1 : 0", "? 1 : 1") for ln in synthetic_rails(cons)]
    out = _ngspice(tmp_path, lines, cc.bisect_control(cons, "bisect.txt"), "bisect.txt")
    with pytest.raises(RuntimeError, match="brackets"):
        cc.bisection(cons[0], [float(w) for w in out.read_text().split()])
