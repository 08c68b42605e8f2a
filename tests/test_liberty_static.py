"""inv_3v3's characterisation (char_static): measurements on synthetic waveforms with
known answers, the Liberty cell it writes, and one real ngspice run of a few benches on
the hand schematic at tt."""
import numpy as np
import pytest

from ucharge.sim import session
from ucharge.spec import VDD
from ucharge.views import char_static as cs
from ucharge.views import liberty as lib

T = np.arange(0.0, cs.TSTOP_S + 0.5e-12, 1e-12)      # 1 ps grid; the edges' centres lie on it
Q_A = 2.5e-15 * VDD                                  # charge into A per edge
Q_P = {"rise": 30e-15, "fall": 4e-15}                # charge from VPWR per Y edge, beyond the load's
LEAK = (20e-12, 10e-12)                              # VPWR current, A = 0 and A = 1 (A)
J = 3                                                # the bench of LOADS_F[3]


def ramp_a(t):
    ts, vs = zip(*cs.a_points())
    return np.interp(t, ts, vs)


def triangle(t, centre, width, area):
    return area / width * np.clip(1 - np.abs(t - centre) / width, 0, None)


def synthetic(delay=30e-12, y=None):
    """Bench J and the leakage benches: Y is the inverse of A shifted by `delay`; A draws
    Q_A on each rising edge and gives it back on each falling one; VPWR gives its state's
    leakage plus, per edge, Q_P and (Y rising) the load's charge."""
    a = ramp_a(T)
    i_a, i_p = np.zeros_like(T), -np.where(a > VDD / 2, LEAK[1], LEAK[0])
    for t0, t1, rising, *_ in cs.edges():
        c = (t0 + t1) / 2
        i_a += triangle(T, c, 20e-12, Q_A if rising else -Q_A)
        q = Q_P["fall"] if rising else Q_P["rise"] + cs.LOADS_F[J] * VDD
        i_p -= triangle(T, c + delay, 20e-12, q)
    b = cs._name(J)
    return {"time": T, f"v({b}_a)": a, f"v({b}_y)": VDD - ramp_a(T - delay) if y is None else y,
            f"i(v{b}_a)": i_a, f"i(v{b}_p)": i_p,
            "v(ivq0_y)": np.full_like(T, VDD), "i(vivq0_p)": np.full_like(T, -LEAK[0]),
            "v(ivq1_y)": np.zeros_like(T), "i(vivq1_p)": np.full_like(T, -LEAK[1])}


def test_shifted_inverse_ramp_gives_delay_and_transition():
    f = cs.measure(synthetic(30e-12), loads=[J])
    for i, tr in enumerate(cs.TRANS_S):
        for key in ("cell_rise", "cell_fall"):
            assert f[key][i][0] == pytest.approx(30e-12, abs=1e-16)
        for key in ("rise_transition", "fall_transition"):
            assert f[key][i][0] == pytest.approx(tr, abs=1e-16)
    assert f["loads"] == [cs.LOADS_F[J]] and f["trans"] == cs.TRANS_S


def test_known_currents_give_capacitance_energy_and_leakage():
    f = cs.measure(synthetic(), loads=[J])
    assert f["c_rise"] == pytest.approx(Q_A / VDD, rel=1e-9, abs=0)
    assert f["c_fall"] == pytest.approx(Q_A / VDD, rel=1e-9, abs=0)
    assert f["leak_a0"] == pytest.approx(VDD * LEAK[0], rel=1e-9, abs=0)
    assert f["leak_a1"] == pytest.approx(VDD * LEAK[1], rel=1e-9, abs=0)
    assert f["leakage"] == pytest.approx(VDD * sum(LEAK) / 2, rel=1e-9, abs=0)
    for i, _ in enumerate(cs.TRANS_S):
        # leakage removed; the load's C VDD^2 removed on Y rising
        assert f["rise_internal"][i][0] == pytest.approx(VDD * Q_P["rise"], rel=1e-6, abs=0)
        assert f["fall_internal"][i][0] == pytest.approx(VDD * Q_P["fall"], rel=1e-6, abs=0)
        assert f["rise_energy"][i][0] > VDD * (Q_P["rise"] + cs.LOADS_F[J] * VDD)


def test_no_crossing_raises():
    flat = np.full_like(T, 1.0)
    with pytest.raises(RuntimeError, match="no rising crossing"):
        cs.crossing(T, flat, VDD / 2, True, 0.0, T[-1])
    with pytest.raises(RuntimeError, match="no falling crossing"):
        cs.crossing(T, VDD - ramp_a(T), VDD / 2, False, 0.0, 4e-9)   # before the first edge


def test_output_that_does_not_switch_or_settle_raises():
    b = cs._name(J)
    stuck = synthetic(y=np.full_like(T, VDD))
    with pytest.raises(RuntimeError, match="not an inverter"):
        cs.measure(stuck, loads=[J])
    buffer = synthetic(y=ramp_a(T))                     # Y follows A: not an inverter
    with pytest.raises(RuntimeError, match="not an inverter"):
        cs.measure(buffer, loads=[J])
    slow = synthetic(delay=cs.SLOT)                     # still switching at the slot's end
    with pytest.raises(RuntimeError, match="not settled"):
        cs.measure(slow, loads=[J])
    short = {k: v[T < cs.TSTOP_S / 2] for k, v in synthetic().items()}
    with pytest.raises(RuntimeError, match="transient ends"):
        cs.measure(short, loads=[J])
    wrong = synthetic()
    wrong["v(ivq1_y)"] = np.full_like(T, VDD)           # leakage bench not inverting
    with pytest.raises(RuntimeError, match="not !A"):
        cs.measure(wrong, loads=[J])
    wrong["v(ivq1_y)"] = np.zeros_like(T)
    del wrong[f"i(v{b}_p)"]
    with pytest.raises(KeyError, match="no column"):
        cs.measure(wrong, loads=[J])



@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("when", ["early", "late"])
@pytest.mark.parametrize("dv, ok", [(-0.1e-3, True), (0.1e-3, False)])
def test_leakage_bench_off_its_rail_over_part_of_the_window_raises(level, when, dv, ok):
    """One leakage bench's Y leaves its rail by SETTLED x VDD -+ 0.1 mV over only the early
    or late tenth of [LEAK_FROM, TSTOP_S]; the other bench is ideal."""
    span = cs.TSTOP_S - cs.LEAK_FROM
    t0 = cs.LEAK_FROM + (0.05 if when == "early" else 0.85) * span
    part = (T > t0) & (T < t0 + 0.1 * span)
    wave = synthetic()
    off = cs.SETTLED * VDD + dv
    wave[f"v(ivq{level}_y)"] = np.where(part, VDD - off if level == 0 else off, VDD * (1 - level))
    if ok:
        cs.measure(wave, loads=[J])
    else:
        with pytest.raises(RuntimeError, match=f"bench ivq{level}: Y is not !A"):
            cs.measure(wave, loads=[J])


def test_benches_use_their_own_names_and_tie_the_clock_tracks(tmp_path):
    ext = tmp_path / "inv_3v3.spice"                    # an extracted cell's port list
    ext.write_text(".subckt inv_3v3 VPWR VGND A Y VPB VNB CK0 CK1 CK2 CK3 PULSE0 PULSE1 "
                   "PULSE2 PULSE3\n.ends inv_3v3\n")
    bs = cs.benches(ext)
    assert [b.name for b in bs] == [f"iv{j}" for j in range(len(cs.LOADS_F))] + ["ivq0", "ivq1"]
    for b in bs:
        for line in b.lines:
            words = line.split()
            assert words[0][1:].lower().startswith("iv")
            nodes = words[1:-1] if words[0][0] == "X" else words[1:3]
            assert all(n == "0" or n.startswith("iv") for n in nodes), line
        x = next(line.split() for line in b.lines if line.startswith("X"))
        assert x[-1] == "inv_3v3" and x[7:15] == ["0"] * 8      # CK0..PULSE3 at 0 V
        assert all(p.startswith(("v(iv", "i(viv")) for p in b.probes)
    assert not any("PWL(" in line for b in bs for line in b.lines)   # no source breakpoints


def figures():
    """Made-up figures on the full index: delay and transition linear in the load."""
    n, m = len(cs.TRANS_S), len(cs.LOADS_F)
    grid = [[(0.2 * tr + 12e3 * c) for c in cs.LOADS_F] for tr in cs.TRANS_S]
    f = {k: grid for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    f.update({k: [[1e-15 * (i + 1)] * m for i in range(n)] for k in ("rise_internal", "fall_internal")})
    f.update(trans=list(cs.TRANS_S), loads=list(cs.LOADS_F), c_rise=2.4e-15, c_fall=2.2e-15,
             c_a=2.3e-15, leak_a0=20e-12, leak_a1=10e-12, leakage=15e-12)
    f["max_capacitance"] = cs.max_capacitance(f)
    return f


def test_max_capacitance_is_where_the_output_reaches_max_transition():
    f = figures()
    # 0.2 x 0.75 ns + 12 kOhm x C = 0.75 ns: 50 fF, between the 40 and 60 fF points
    assert f["max_capacitance"] == pytest.approx((cs.MAX_TR - 0.2 * cs.MAX_TR) / 12e3, rel=1e-9, abs=0)
    fast = dict(f, rise_transition=[[1e-12] * len(cs.LOADS_F)] * len(cs.TRANS_S),
                fall_transition=[[1e-12] * len(cs.LOADS_F)] * len(cs.TRANS_S))
    assert cs.max_capacitance(fast) is None


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_follows_the_slower_transition(order):
    """One transition table as figures(), the other steeper in the load (16 against
    12 kOhm), in either order: the steeper one reaches max_transition first, at 37.5 fF."""
    f = figures()
    steep = [[0.2 * tr + 16e3 * c for c in cs.LOADS_F] for tr in cs.TRANS_S]
    f["rise_transition"], f["fall_transition"] = [f["rise_transition"], steep][::order]
    assert cs.max_capacitance(f) == pytest.approx((cs.MAX_TR - 0.2 * cs.MAX_TR) / 16e3, rel=1e-9, abs=0)


def test_cell_group_reads_back():
    L = lib.Group("library", "x")
    L.sub("cell", "eel_buf")
    cs.cell(L, figures(), 7.8144)
    back = lib.parse(lib.write(L, cs.HEADER))
    kinds = [(g.kind, g.name) for g in back.groups]
    assert kinds.index(("lu_table_template", cs.TEMPLATE)) < kinds.index(("cell", "eel_buf"))
    assert kinds.index(("power_lut_template", cs.POWER_TEMPLATE)) < kinds.index(("cell", "eel_buf"))
    c = back.find("cell", "inv_3v3")[0]
    assert float(c.attr("area")) == pytest.approx(7.8144)
    assert float(c.attr("cell_leakage_power")) == pytest.approx(15.0)       # pW
    when = {g.attr("when"): float(g.attr("value")) for g in c.find("leakage_power")}
    assert when == {'"A"': pytest.approx(10.0), '"!A"': pytest.approx(20.0)}
    assert [g.name for g in c.find("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]
    a = c.find("pin", "A")[0]
    assert float(a.attr("capacitance")) == pytest.approx(0.0023)              # pF
    power = a.find("internal_power")[0]
    rise = power.find("rise_power", cs.POWER_TEMPLATE)[0]                     # A rising: Y falls
    assert lib._numbers(rise.attr("values")) == pytest.approx([1e-3 * (i + 1) for i in range(6)])
    y = c.find("pin", "Y")[0]
    assert y.attr("function") == '"!A"'
    assert float(y.attr("max_capacitance")) == pytest.approx(0.05)
    t = y.find("timing")[0]
    assert t.attr("related_pin") == '"A"' and t.attr("timing_sense") == "negative_unate"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        g = t.find(kind, cs.TEMPLATE)[0]
        assert lib._numbers(g.attr("index_1")) == pytest.approx([x * 1e9 for x in cs.TRANS_S])
        assert lib._numbers(g.attr("index_2")) == pytest.approx([x * 1e12 for x in cs.LOADS_F])
        assert len(lib._numbers(g.attr("values"))) == len(cs.TRANS_S) * len(cs.LOADS_F)
    cs.cell(L, figures(), 7.8144)                       # a second cell reuses the templates
    assert len(L.find("lu_table_template", cs.TEMPLATE)) == 1


def test_inverter_on_ngspice(rundir):
    """Two loads at tt on the hand schematic: delay grows with load and with input
    transition, cell_rise is Y rising after A falls, and the figures are physical."""
    loads = [1, 5]                                      # 2 fF, 40 fF
    wave = session.run("tt_025C_3v30", cs.benches(cs.SPICE, loads), [cs.SPICE],
                       cs.TSTOP_S, cs.TSTEP_S, rundir)
    f = cs.measure(wave, loads)
    for key in ("cell_rise", "cell_fall"):
        d = np.array(f[key])
        assert np.all(d[:, 1] > d[:, 0] + 0.2e-9)       # 38 fF more: hundreds of ps
        assert np.all(np.diff(d[:, 1]) > 0)             # slower input, later output
    # not swapped: the second edge is A falling; Y rises after it, by cell_rise
    b, (t0, t1, rising, i, w0, w1) = cs._name(1), cs.edges()[1]
    t, y = wave["time"], wave[f"v({b}_y)"]
    assert not rising and np.interp(w0, t, y) < 0.01 and np.interp(w1, t, y) > VDD - 0.01
    a50 = cs.crossing(t, wave[f"v({b}_a)"], VDD / 2, False, w0, w1)
    y50 = cs.crossing(t, y, VDD / 2, True, w0, w1)
    assert f["cell_rise"][i][0] == pytest.approx(y50 - a50, abs=1e-15)
    # hand physics: 0.69 R C from the delay's slope with load, gate capacitance, leakage
    slope = ((np.array(f["cell_rise"])[0, 1] - np.array(f["cell_rise"])[0, 0])
             / (cs.LOADS_F[5] - cs.LOADS_F[1]))
    assert 5e3 < slope / 0.69 < 40e3                    # ohm: VDD / Idsat of a W/L 2 PMOS
    assert 1e-15 < f["c_a"] < 5e-15                     # (1.0 + 0.42) x 0.5 um2 x 3 fF/um2 + overlap
    assert abs(f["c_rise"] - f["c_fall"]) < 0.01 * f["c_a"]   # a state function of A
    assert 0.1e-12 < f["leak_a0"] < 1e-9 and 0.1e-12 < f["leak_a1"] < 1e-9
