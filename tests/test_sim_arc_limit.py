"""The re-simulation gate just past its limits, through the check the suite uses
(ucharge.sim.independent.check) on a calibrated Liberty copy: an arc value 5.1 % off
fails naming that entry, 4.9 % off passes, on each side, every arc kind, both corners; a
20 ps arc 2.1 ps off fails and 1.9 ps off passes (the 2 ps floor governs); setup 2.1 %
off fails and 1.9 % passes."""
import copy

import pytest

from ucharge import kit
from ucharge.sim import independent as ind
from ucharge.sim import independent_check as chk
from ucharge.sim import independent_damage as dmg
from ucharge.spec import CORNERS, SPEC
from ucharge.views import liberty

ARCS = [("Y", "rising_edge", "cell_rise"), ("YB", "rising_edge", "rise_transition"),
        ("Y", "falling_edge", "cell_fall"), ("YB", "falling_edge", "fall_transition")]


@pytest.fixture(scope="module")
def areas():
    return ind.cell_areas(kit.run_dir("sim", "tests", "arc_limit"))


def base(corner, areas):
    """The committed file and its own figures: the copy calibrated to them passes."""
    lib = liberty.read(ind.lib_path(corner))
    sim = dmg.figures(lib, corner, areas)
    lib = dmg.roundtrip(dmg.calibrated(lib, sim))
    assert ind.check(lib, sim) == []
    return lib, sim


def table(lib, pin, timing_type, kind):
    p = lib.find("cell", "eel_buf")[0].find("pin", pin)[0]
    g = [t for t in p.find("timing") if t.attr("timing_type") == timing_type][0]
    return g.find(kind)[0]


def set_point(lib, where, k, value):
    """Point k (row-major) of a table, in the file's units."""
    tab = table(lib, *where)
    rows = [[float(x) for x in r.strip('"').replace(",", " ").split()] for r in tab.attr("values")]
    n = len(rows[0])
    rows[k // n][k % n] = value
    tab.attrs = [(a, tuple(liberty.quoted(r) for r in rows) if a == "values" else v) for a, v in tab.attrs]


def point(lib, where, k):
    return [float(x) for r in table(lib, *where).attr("values") for x in r.strip('"').replace(",", " ").split()][k]


def findings(lib, sim):
    return ind.check(dmg.roundtrip(lib), sim)


def test_arc_limit_values_come_from_spec():
    assert ind.REL == SPEC["limits"]["arc_resim_rel"] == 0.05
    assert ind.ABS_S == SPEC["limits"]["arc_resim_abs_ps"] * 1e-12


@pytest.mark.parametrize("where", ARCS, ids=lambda w: " ".join(w))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_five_point_one_percent_off_fails_on_each_side(areas, corner, where):
    lib, sim = base(corner, areas)
    vals = [point(lib, where, k) for k in range(4)]
    k = vals.index(max(vals))
    entry = f"eel_buf {where[0]} {where[1]} {where[2]}[{k // 2}][{k % 2}]"
    assert 0.05 * vals[k] * chk.time_unit(lib) > 2 * ind.ABS_S     # the percentage governs
    for factor, fails in ((1.051, True), (0.949, True), (1.049, False), (0.951, False)):
        bad = copy.deepcopy(lib)
        set_point(bad, where, k, vals[k] * factor)
        found = findings(bad, sim)
        if fails:
            assert [f.split(": ")[0] for f in found] == [entry], (factor, found)
        else:
            assert found == [], (factor, found)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_two_picosecond_floor_governs_short_arcs(areas, corner):
    lib, sim = base(corner, areas)
    where, k = ("Y", "falling_edge", "cell_fall"), 0
    sim = dict(sim)
    sim[("Y", "cell_fall", 0, 0)] = 20e-12                 # 5 % = 1 ps: the floor governs
    lib = dmg.roundtrip(dmg.calibrated(lib, sim))
    assert ind.check(lib, sim) == []
    ts = chk.time_unit(lib)
    for delta, fails in ((2.1e-12, True), (-2.1e-12, True), (1.9e-12, False), (-1.9e-12, False)):
        bad = copy.deepcopy(lib)
        set_point(bad, where, k, (20e-12 + delta) / ts)
        found = findings(bad, sim)
        assert [f.split(": ")[0] for f in found] == (["eel_buf Y falling_edge cell_fall[0][0]"] if fails else []), \
            (delta, found)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_setup_two_point_one_percent_off_fails(areas, corner):
    lib, sim = base(corner, areas)
    where = ("AB", "setup_rising", "rise_constraint")
    v = point(lib, where, 0)
    assert 0.02 * abs(v) * chk.time_unit(lib) > 2 * ind.ABS_S
    for factor, fails in ((1.021, True), (0.979, True), (1.019, False), (0.981, False)):
        bad = copy.deepcopy(lib)
        set_point(bad, where, 0, v * factor)
        found = findings(bad, sim)
        assert [f.split(": ")[0] for f in found] == (["eel_buf AB setup_rising rise_constraint"] if fails else []), \
            (factor, found)
