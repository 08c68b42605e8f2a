"""The re-simulation gate just past its limits, through the check the suite uses
(ucharge.sim.independent.check) on a calibrated Liberty copy: an arc value 5.1 % off
fails naming that entry, 4.9 % off passes, on each side, every arc kind, every cell with
arcs (power-clocked and combinational), both corners; a 20 ps arc 2.1 ps off fails and
1.9 ps off passes (the 2 ps floor governs); a setup or hold 2.1 % off fails and 1.9 %
passes; a leakage, a capacitance and a maximum load 5.1 % off fail and 4.9 % pass."""
import copy

import pytest

from ucharge import kit
from ucharge.sim import independent as ind
from ucharge.sim import independent_check as chk
from ucharge.sim import independent_damage as dmg
from ucharge.spec import CORNERS, SPEC
from ucharge.views import liberty

ARCS = [("eel_buf", "Y", "rising_edge", "cell_rise"), ("eel_buf", "YB", "rising_edge", "rise_transition"),
        ("eel_buf", "Y", "falling_edge", "cell_fall"), ("eel_buf", "YB", "falling_edge", "fall_transition"),
        ("ecrl_buf", "YB", "rising_edge", "cell_rise"), ("ecrl_buf", "Y", "falling_edge", "fall_transition"),
        ("eel_in", "Y", "rising_edge", "rise_transition"), ("eel_in", "YB", "falling_edge", "cell_fall"),
        ("inv_3v3", "Y", "combinational", "cell_rise"), ("inv_3v3", "Y", "combinational", "rise_transition"),
        ("inv_3v3", "Y", "combinational", "cell_fall"), ("inv_3v3", "Y", "combinational", "fall_transition")]
CONSTRAINTS = [("eel_buf", "AB", "setup_rising", "rise_constraint"),
               ("ecrl_buf", "A", "hold_rising", "fall_constraint"),
               ("eel_in", "D", "setup_rising", "fall_constraint"), ("eel_in", "D", "hold_rising", "rise_constraint")]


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


def table(lib, cell, pin, timing_type, kind):
    p = lib.find("cell", cell)[0].find("pin", pin)[0]
    g = [t for t in p.find("timing") if t.attr("timing_type") == timing_type][0]
    return g.find(kind)[0]


def rows(tab):
    return [[float(x) for x in r.strip('"').replace(",", " ").split()] for r in tab.attr("values")]


def set_point(lib, where, k, value):
    """Point k (row-major) of a table, in the file's units."""
    tab = table(lib, *where)
    rs = rows(tab)
    n = len(rs[0])
    rs[k // n][k % n] = value
    tab.attrs = [(a, tuple(liberty.quoted(r) for r in rs) if a == "values" else v) for a, v in tab.attrs]


def findings(lib, sim):
    return ind.check(dmg.roundtrip(lib), sim)


def test_arc_limit_values_come_from_spec():
    assert ind.REL == SPEC["limits"]["arc_resim_rel"] == 0.05
    assert ind.ABS_S == SPEC["limits"]["arc_resim_abs_ps"] * 1e-12


@pytest.mark.parametrize("where", ARCS, ids=lambda w: " ".join(w))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_five_point_one_percent_off_fails_on_each_side(areas, corner, where):
    lib, sim = base(corner, areas)
    rs = rows(table(lib, *where))
    vals, n = [x for r in rs for x in r], len(rs[0])
    k = vals.index(max(vals))
    entry = f"{where[0]} {where[1]} {where[2]} {where[3]}[{k // n}][{k % n}]"
    assert 0.05 * vals[k] * chk.time_unit(lib) > 2 * ind.ABS_S     # the percentage governs
    for factor, fails in ((1.051, True), (0.949, True), (1.049, False), (0.951, False)):
        bad = copy.deepcopy(lib)
        set_point(bad, where, k, vals[k] * factor)
        found = findings(bad, sim)
        if fails:
            assert [f.split(": ")[0] for f in found] == [entry], (factor, found)
        else:
            assert found == [], (factor, found)


@pytest.mark.parametrize("where", [("eel_buf", "Y", "falling_edge", "cell_fall"),
                                   ("inv_3v3", "Y", "combinational", "cell_fall")], ids=lambda w: w[0])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_two_picosecond_floor_governs_short_arcs(areas, corner, where):
    lib, sim = base(corner, areas)
    sim = dict(sim)
    sim[(where[0], where[1], where[3], 0, 0)] = 20e-12      # 5 % = 1 ps: the floor governs
    lib = dmg.roundtrip(dmg.calibrated(lib, sim))
    assert ind.check(lib, sim) == []
    ts = chk.time_unit(lib)
    for delta, fails in ((2.1e-12, True), (-2.1e-12, True), (1.9e-12, False), (-1.9e-12, False)):
        bad = copy.deepcopy(lib)
        set_point(bad, where, 0, (20e-12 + delta) / ts)
        found = findings(bad, sim)
        assert [f.split(": ")[0] for f in found] == ([" ".join(where) + "[0][0]"] if fails else []), \
            (delta, found)


@pytest.mark.parametrize("where", CONSTRAINTS, ids=lambda w: " ".join(w))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_constraint_two_point_one_percent_off_fails(areas, corner, where):
    lib, sim = base(corner, areas)
    v = rows(table(lib, *where))[0][0]
    assert 0.02 * abs(v) * chk.time_unit(lib) > 2 * ind.ABS_S
    for factor, fails in ((1.021, True), (0.979, True), (1.019, False), (0.981, False)):
        bad = copy.deepcopy(lib)
        set_point(bad, where, 0, v * factor)
        found = findings(bad, sim)
        assert [f.split(": ")[0] for f in found] == ([" ".join(where)] if fails else []), (factor, found)


def _attr_group(lib, path):
    g = lib
    for kind, name in path:
        g = [x for x in g.groups if x.kind == kind and (name is None or x.name == name)][0]
    return g


FIGURES = [("inv_3v3 leakage_power !A value", [("cell", "inv_3v3"), ("leakage_power", None)], "value"),
           ("eel_in cell_leakage_power", [("cell", "eel_in")], "cell_leakage_power"),
           ("inv_3v3 A rise_capacitance", [("cell", "inv_3v3"), ("pin", "A")], "rise_capacitance"),
           ("inv_3v3 Y max_capacitance", [("cell", "inv_3v3"), ("pin", "Y")], "max_capacitance"),
           ("eel_in D capacitance", [("cell", "eel_in"), ("pin", "D")], "capacitance")]


@pytest.mark.parametrize("entry,path,attr", FIGURES, ids=lambda x: x if isinstance(x, str) else "")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_other_figures_five_point_one_percent_off_fail(areas, corner, entry, path, attr):
    lib, sim = base(corner, areas)
    g = _attr_group(lib, path)
    if attr == "value":
        g = [x for x in _attr_group(lib, path[:1]).find("leakage_power") if x.attr("when").strip('"') == "!A"][0]
    v = float(g.attr(attr))
    for factor, fails in ((1.051, True), (0.949, True), (1.049, False), (0.951, False)):
        bad = copy.deepcopy(lib)
        gb = _attr_group(bad, path)
        if attr == "value":
            gb = [x for x in _attr_group(bad, path[:1]).find("leakage_power") if x.attr("when").strip('"') == "!A"][0]
        gb.attrs = [(n, liberty.num(v * factor) if n == attr else x) for n, x in gb.attrs]
        found = findings(bad, sim)
        assert [f.split(": ")[0] for f in found] == ([entry] if fails else []), (factor, found)
