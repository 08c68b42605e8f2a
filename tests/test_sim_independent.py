"""Independent Liberty bench (ucharge/sim/independent*.py): the committed Liberty files
against an independent simulation of the extracted eel_buf, ecrl_buf, eel_in and inv_3v3,
the library-level entries against spec.yaml, every cell against the built GDS and the LEF;
and the check itself: a calibrated copy passes, every damage of every entry is caught
wherever it changes a value beyond the gate's tolerance and listed as invisible where it
does not; every cell entry is re-simulated (none listed as not); unknown entries, a
crossing that is not found, a search without a boundary and a failing ngspice run all
raise or fail; reports/independent.md held to this run's text (tests/held.py)."""
import copy
import re
from pathlib import Path

import numpy as np
import pytest

from tests.held import assert_held
from tests.imports import imports
from tests.solvers import solvers
from ucharge import kit
from ucharge.committed import digest
from ucharge.sim import deckcheck
from ucharge.sim import independent as ind
from ucharge.sim import independent_check as chk
from ucharge.sim import independent_damage as dmg
from ucharge.sim import independent_deck as deck
from ucharge.sim import independent_measure as meas
from ucharge.sim import independent_run as run
from ucharge.spec import CORNERS, SPEC
from ucharge.views import liberty

FORBIDDEN = {"ucharge.sim.session", "ucharge.sim.stimulus", "ucharge.sim.netlist",
             "ucharge.sim.chain", "ucharge.sim.chains", "ucharge.views.characterize",
             "ucharge.views.char_clocked", "ucharge.views.char_static"}
ALLOWED = {"ucharge.spec", "ucharge.kit", "ucharge.committed", "ucharge.views.liberty", "ucharge.signoff.lvs",
           "ucharge.cells.library", "ucharge.views.lef", "ucharge.views.lefcheck", "ucharge.geometry.layers"}
CELLS = ["eel_buf", "ecrl_buf", "eel_in", "inv_3v3", "tap", "fill_1", "fill_2", "fill_4"]


@pytest.fixture(scope="module")
def netlists():
    return ind.extracted(kit.run_dir("sim", "tests", "independent_extract"))


@pytest.fixture(scope="module")
def sims(netlists):
    return ind.simulate_corners(netlists, kit.run_dir("sim", "tests", "independent"))


def committed(corner):
    return liberty.read(ind.lib_path(corner))


# ------------------------------------------------------------------ independence

def test_bench_shares_only_the_netlist_and_spec():
    files = sorted((kit.ROOT / "ucharge" / "sim").glob("independent*.py"))
    assert len(files) >= 2
    mods = {f"ucharge.sim.{f.stem}" for f in files}
    for f in files:
        ours = {m for m in imports(f) if m.startswith("ucharge")}
        assert not ours & FORBIDDEN, f"{f.name} imports {ours & FORBIDDEN}"
        assert ours <= ALLOWED | mods, f"{f.name} imports {ours - ALLOWED - mods}"


def _instances(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


@pytest.mark.parametrize("part", deck.PARTS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_deck_states_the_corner_and_ties_every_port(netlists, corner, part):
    text = ind.deck_text(corner, netlists[corner], part=part)
    assert deckcheck.check(text, corner) == []
    c = SPEC["corners"][corner]
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    libs = [l.split() for l in lines if l.startswith(".lib ")]
    assert len(libs) == 1 and libs[0][2] == c["models"]
    assert libs[0][1] == str(kit.tech_file(SPEC["process"]["models"]))
    assert [l for l in lines if l.startswith(".temp")] == [f".temp {c['temp_c']}"]
    assert [l for l in lines if l.startswith("Vsupply")] == [f"Vsupply vpwr 0 {c['vdd_v']:g}"]
    index = chk.committed_index(corner)
    n_ck = len(index["ck"][0]) * len(index["ck"][1])
    want = {"arcs": {"eel_buf": 2 + n_ck, "ecrl_buf": 2 + n_ck, "eel_in": 3 + n_ck},
            "constraints": {c: 2 + 4 * deck.K for c in deck.CLOCKED},
            "static": {"inv_3v3": len(index["inv"][0]) * len(index["inv"][1]) + len(index["inv_power"][0])
                       + len(deck.MAXCAP_LOADS)},
            "leakage": {"inv_3v3": 2, "eel_in": 2}}[part]
    cells = _instances(text)
    assert {c: sum(1 for w in cells if w[-1] == c) for c in set(w[-1] for w in cells) | set(want)} == want
    assert (".options klu" in lines) is (part != "leakage")
    gmin = [l for l in lines if l.startswith(".option gmin")]
    assert gmin == ([f".option gmin={deck.LEAK_GMIN:g} abstol={deck.LEAK_ABSTOL:g}"] if part == "leakage" else [])
    ports = {c: deck.subckt_ports(netlists[corner][c], c) for c in deck.CELLS}
    for words in cells:
        cell = words[-1]
        b, nodes = words[0][1:], dict(zip(ports[cell], words[1:-1]))
        assert len(words) == len(ports[cell]) + 2
        for k in ("CK", "PULSE"):
            assert nodes[f"{k}0"] == nodes.get(k, "0"), (b, k)
            assert all(nodes[f"{k}{j}"] == "0" for j in (1, 2, 3))
        assert nodes["VPWR"] == nodes["VPB"] and nodes["VGND"] == nodes["VNB"] == "0"
        assert nodes["VPWR"] in ("vpwr", f"{b}_vpwr")
        if cell == "ecrl_buf":                     # its benches start with both rails at 0 V
            assert f".ic v({nodes['Y']})=0 v({nodes['YB']})=0" in lines


def test_a_missing_kit_is_nokit(monkeypatch, rundir):
    monkeypatch.setenv("PDK_ROOT", str(rundir))
    with pytest.raises(kit.NoKit, match="nokit"):
        ind.deck_text("tt_025C_3v30", rundir / "eel_buf.spice")


@pytest.mark.parametrize("cell", deck.CELLS)
def test_an_untied_track_is_refused(netlists, rundir, cell):
    text = Path(netlists["tt_025C_3v30"][cell]).read_text()
    bad = rundir / f"{cell}.spice"
    bad.write_text(text.replace(" CK3", " CK3 CK4", 1))
    nets = dict(netlists["tt_025C_3v30"], **{cell: bad})
    part = "static" if cell == "inv_3v3" else "arcs"
    with pytest.raises(ValueError, match="float"):
        deck.benches(nets, 3.3, chk.committed_index("tt_025C_3v30"), part)


# ------------------------------------------------------------------ the committed files

@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_liberty_entry_matches(sims, corner):
    bad = ind.check(committed(corner), sims[corner])
    assert bad == [], f"{corner}: " + "; ".join(bad)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_transients_by_klu_and_leakage_by_sparse(sims, corner):
    """Each circuit's analyses as the log reports them: KLU for the transient circuits,
    SPARSE 1.3 for the leakage circuit, whose femtoampere figures the committed files hold."""
    log = kit.BUILD / "sim" / "tests" / "independent" / corner / f"{corner}.log"
    got = [(title.rsplit(" ", 1)[-1], set(s)) for title, s in solvers(log)]
    assert got == [(p, {"SPARSE" if p == "leakage" else "KLU"}) for p in deck.PARTS]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_the_committed_report_names_the_committed_liberty(corner):
    """reports/independent.md names each Liberty file by its digest, so a changed file
    changes the report's words and the next run writes it anew (ucharge.committed)."""
    path = ind.lib_path(corner)
    line = f"`{path.relative_to(kit.ROOT)}` ({digest(path.read_text())}): every entry within tolerance"
    assert line in ind.REPORT.read_text().splitlines()


def test_committed_report_is_this_runs(sims):
    text, bad = ind.report_of(sims)
    assert not bad, "an entry or a statement fails"
    assert_held(ind.REPORT, text)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_the_header_statements_match(sims, corner):
    got = ind.statements(corner, sims[corner])
    assert len(got) == 2 and all(ok for *_, ok in got), got


@pytest.mark.parametrize("corner", list(CORNERS))
def test_library_entries_and_every_cell_area_are_compared(sims, corner):
    lib = committed(corner)
    rows = ind.compare(lib, sims[corner])[0]
    labels = {(r[0], r[5]) for r in rows}
    for name in ("nom_process", "nom_temperature", "nom_voltage", "operating_conditions process",
                 "operating_conditions temperature", "operating_conditions voltage", "default_fanout_load",
                 "voltage_map VPWR", "voltage_map VPB", "voltage_map VGND", "voltage_map VNB"):
        assert any(e == f"library {name}" for e, _ in labels), name
    cells = [c.name for c in lib.find("cell")]
    assert sorted(cells) == sorted(CELLS)
    for c in cells:
        assert {(f"{c} area", "GDS boundary"), (f"{c} area", "LEF SIZE")} <= labels


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_cell_entry_is_resimulated(sims, corner):
    """Every number a cell states (areas and table indices aside) is compared with the
    bench's own simulation; the entries that are not are exactly NOT_RESIMULATED."""
    lib = committed(corner)
    rows = ind.compare(lib, sims[corner])[0]
    simulated = {r[0] for r in rows if r[5] == "independent"}
    cells = {c.name for c in lib.find("cell")}
    entries = {e for e, v in flat(lib).items() if isinstance(v, float) and e.split()[0] in cells
               and not e.endswith(" area") and " index_" not in e}
    assert entries - simulated == set(chk.NOT_RESIMULATED)
    text = ind.report({corner: ind.compare(lib, sims[corner])}, {corner: []})
    assert ("Entries not re-simulated: none." in text) == (not chk.NOT_RESIMULATED)
    for e in chk.NOT_RESIMULATED:
        assert f"- {e}: " in text


TYPES = {  # cell: entries whose kinds every new Liberty entry type reaches
    "inv_3v3": ["Y combinational cell_rise[5][6]", "Y combinational cell_fall[0][0]",
                "Y combinational rise_transition[2][3]", "Y combinational fall_transition[4][1]",
                "A capacitance", "A rise_capacitance", "A fall_capacitance", "A internal_power rise_power[0]",
                "A internal_power fall_power[5]", "leakage_power A value", "leakage_power !A value",
                "cell_leakage_power", "Y max_capacitance"],
    "ecrl_buf": ["Y falling_edge fall_transition[1][1]", "YB rising_edge rise_transition[0][2]",
                 "A setup_rising rise_constraint", "AB hold_rising fall_constraint", "CK capacitance",
                 "CK internal_power rise_power"],
    "eel_in": ["D setup_rising rise_constraint", "D setup_rising fall_constraint",
               "D hold_rising rise_constraint", "D hold_rising fall_constraint", "D capacitance",
               "D internal_power rise_power", "D internal_power fall_power", "leakage_power D value",
               "leakage_power !D value", "cell_leakage_power", "YB falling_edge cell_fall[2][2]",
               "PULSE internal_power rise_power"]}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_new_entry_type_is_compared(sims, corner):
    rows = {r[0]: r for r in ind.compare(committed(corner), sims[corner])[0]}
    for cell, entries in TYPES.items():
        for e in entries:
            assert rows[f"{cell} {e}"][5] == "independent", e     # agreement: the test above


# ------------------------------------------------------------------ the check itself

@pytest.mark.parametrize("corner", list(CORNERS))
def test_calibrated_copy_passes(sims, corner):
    lib = dmg.roundtrip(dmg.calibrated(committed(corner), sims[corner]))
    assert ind.check(lib, sims[corner]) == []


def _label(here, s):
    """A group's label, written here apart from the bench."""
    if s.kind == "cell":
        return s.name
    if s.kind == "pin":
        return f"{here} {s.name}"
    if s.kind == "pg_pin":
        return f"{here} pg_pin {s.name}"
    if s.kind.endswith("_template"):
        return f"{here} {s.kind} {s.name}"
    if s.kind == "timing":
        return f"{here} {s.attr('timing_type')}"
    if s.kind == "leakage_power":
        return f"{here} leakage_power {s.attr('when').strip(chr(34))}"
    return f"{here} {s.kind}"


def flat(lib) -> dict:
    """{entry: value} of every number in the file (and every other simple attribute as
    its text), walked here apart from the bench."""
    out = {}

    def walk(g, here):
        for n, v in g.attrs:
            if n == "values":
                rows = [[float(x) for x in r.strip('"').replace(",", " ").split()] for r in v]
                axes = sum(1 for a, _ in g.attrs if a.startswith("index_"))
                for i, r in enumerate(rows):
                    for j, x in enumerate(r):
                        out[here + ("", f"[{j}]", f"[{i}][{j}]")[axes]] = x
            elif n.startswith("index_"):
                for i, x in enumerate(v[0].strip('"').replace(",", " ").split()):
                    out[f"{here} {n}[{i}]"] = float(x)
            elif n == "voltage_map":
                out[f"{here} voltage_map {v[0]}"] = float(v[1])
            elif isinstance(v, str) and re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", v):
                out[f"{here} {n}"] = float(v)
            elif isinstance(v, str):
                out[f"{here} {n}"] = v.strip('"')
        for s in g.groups:
            walk(s, _label(here, s))
    walk(lib, "library")
    return out


def kind_of(entry):
    return re.sub(r"(\[\d+\])+$", "", entry.split()[-1])


def named(finding, entry):
    head = finding.split(": ", 1)[0]
    words = entry.split()
    return head in {entry, re.sub(r"(\[\d+\])+$", "", entry)} | {" ".join(words[:n]) for n in range(3, len(words))}


def _moved(base, before, after, k):
    if k not in before or k not in after:
        return True
    a, b = before[k], after[k]
    if isinstance(a, str) or isinstance(b, str):
        return a != b
    return abs(b - a) > chk.file_tolerance(base, kind_of(k), a)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_damage_caught_where_it_changes_a_value(sims, corner):
    sim = sims[corner]
    base = dmg.roundtrip(dmg.calibrated(committed(corner), sim))
    before = flat(base)
    listed = set(dmg.invisible(dmg.sweep(committed(corner), sim)))
    caught = unseen = 0
    for family, target, damage in dmg.damages(base):
        bad = copy.deepcopy(base)
        damage(bad)
        bad = dmg.roundtrip(bad)
        after, found = flat(bad), ind.check(bad, sim)
        touched = {k for k in set(before) | set(after) if before.get(k) != after.get(k)}
        changed = {k for k in touched if _moved(base, before, after, k)}
        for k in changed:
            assert any(named(f, k) for f in found), f"{corner} {family} on {target}: {k} not caught"
        for k in touched - changed:
            assert not any(named(f, k) for f in found), f"{corner} {family}: {k} flagged within tolerance"
            assert (family, target, k) in listed, f"{corner} {family} on {target}: {k} not listed"
        if not touched:
            assert (family, target, None) in listed
        caught += bool(changed)
        unseen += len(touched - changed) + (not touched)
    assert len(listed) == unseen and caught > 300


@pytest.mark.parametrize("corner", list(CORNERS))
def test_damages_reach_every_entry_of_their_kind(corner):
    lib = committed(corner)
    targets = {}
    for family, target, _ in dmg.damages(lib):
        targets.setdefault(family, set()).add(target)
    fl = flat(lib)
    entries = {re.sub(r"(\[\d+\])+$", "", k) for k, v in fl.items() if isinstance(v, float)}
    tables = {e for e in entries if kind_of(e) in chk.ARC_TABLES + chk.POWER_TABLES + chk.CONSTRAINT_TABLES
              and sum(1 for k in fl if re.sub(r"(\[\d+\])+$", "", k) == e) > 1}
    constraints = {e for e in entries if kind_of(e) in chk.CONSTRAINT_TABLES}
    assert entries == targets["x2"] == targets["x0.5"]
    # every 2-D and 1-D table, and the figures that are a maximum or a mean of a part
    assert targets["min for max"] == tables | {"inv_3v3 cell_leakage_power", "eel_in cell_leakage_power",
                                               "inv_3v3 A capacitance", "inv_3v3 Y max_capacitance"}
    assert len([t for t in tables if t.startswith("inv_3v3")]) == 6
    assert len([t for t in tables if not t.startswith("inv_3v3")]) == 3 * 2 * 4
    assert constraints == targets["constraint other end"] and len(constraints) == 2 * 4 + 4
    swaps = set()
    for c in ("eel_buf", "ecrl_buf", "eel_in"):
        swaps |= {f"{c} {p} {a} <-> {c} {p} {b}" for p in ("Y", "YB") for a, b in (
            ("rising_edge cell_rise", "falling_edge cell_fall"),
            ("rising_edge rise_transition", "falling_edge fall_transition"))}
        swaps |= {f"{c} {p} internal_power rise_power <-> {c} {p} internal_power fall_power"
                  for p in ("CK", "PULSE", "D") if (c, p) not in (("ecrl_buf", "PULSE"), ("eel_buf", "D"),
                                                                     ("ecrl_buf", "D"))}
    swaps |= {f"eel_in D {t} rise_constraint <-> fall_constraint" for t in ("setup_rising", "hold_rising")}
    swaps |= {f"inv_3v3 Y combinational {a} <-> inv_3v3 Y combinational {b}"
              for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))}
    swaps |= {"inv_3v3 A internal_power rise_power <-> inv_3v3 A internal_power fall_power",
              "inv_3v3 A rise_capacitance <-> fall_capacitance"}
    assert targets["rise/fall swapped"] == swaps
    senses = {f"{c} {p} rising_edge <-> falling_edge" for c in ("eel_buf", "ecrl_buf", "eel_in") for p in ("Y", "YB")}
    senses |= {f"{c} {p} {x}" for c, p in (("eel_buf", "A"), ("eel_buf", "AB"), ("ecrl_buf", "A"),
                                           ("ecrl_buf", "AB"), ("eel_in", "D")) for x in (
        "setup_rising <-> hold_rising", "setup_rising -> setup_falling", "hold_rising -> hold_falling")}
    senses |= {"inv_3v3 Y combinational timing_sense negative_unate -> positive_unate",
               "inv_3v3 Y function !A -> !(!A)",
               "inv_3v3 leakage_power A <-> inv_3v3 leakage_power !A",
               "eel_in leakage_power D <-> eel_in leakage_power !D"}
    assert targets["sense swapped"] == senses
    assert targets["setup/hold values swapped"] == {f"{c} {p} setup <-> hold" for c, p in (
        ("eel_buf", "A"), ("eel_buf", "AB"), ("ecrl_buf", "A"), ("ecrl_buf", "AB"), ("eel_in", "D"))}


def _plus(where, what):
    def damage(lib):
        g = lib
        for kind, name in where:
            g = [x for x in g.groups if x.kind == kind and (name is None or x.name == name)][0]
        what(g)
    return damage


def _set(name, value):
    return lambda g: g.attrs.__setitem__([n for n, _ in g.attrs].index(name), (name, value))


INV_Y = [("cell", "inv_3v3"), ("pin", "Y")]
UNKNOWN = {
    "library default_max_transition": _plus([], lambda g: g.add("default_max_transition", "1")),
    "library wire_load": _plus([], lambda g: g.sub("wire_load", "small")),
    "library lu_table_template spare": _plus([], lambda g: g.sub("lu_table_template", "spare")
                                             .add("variable_1", "input_net_transition")),
    "eel_buf cell_leakage_power": _plus([("cell", "eel_buf")], lambda g: g.add("cell_leakage_power", "1.0")),
    "eel_buf A max_transition": _plus([("cell", "eel_buf"), ("pin", "A")], lambda g: g.add("max_transition", "1")),
    "eel_buf Y rising_edge timing_sense": _plus([("cell", "eel_buf"), ("pin", "Y"), ("timing", None)],
                                                lambda g: g.add("timing_sense", "positive_unate")),
    "eel_buf Z": _plus([("cell", "eel_buf")], lambda g: g.sub("pin", "Z").add("direction", "output")),
    "ecrl_buf PULSE": _plus([("cell", "ecrl_buf")], lambda g: g.sub("pin", "PULSE").add("direction", "input")),
    "eel_in D direction": _plus([("cell", "eel_in"), ("pin", "D")], _set("direction", "output")),
    "eel_in leakage_power": _plus([("cell", "eel_in"), ("leakage_power", None)], _set("when", '"!D"')),
    "inv_3v3 A max_transition": _plus([("cell", "inv_3v3"), ("pin", "A")], lambda g: g.add("max_transition", "1")),
    "inv_3v3 Y function": _plus(INV_Y, _set("function", '"A"')),
    "inv_3v3 Y combinational timing_sense": _plus(INV_Y + [("timing", None)], _set("timing_sense", "non_unate")),
    "inv_3v3 Y combinational related_pin": _plus(INV_Y + [("timing", None)], _set("related_pin", '"Y"')),
    "inv_3v3 A internal_power related_pg_pin": _plus([("cell", "inv_3v3"), ("pin", "A"), ("internal_power", None)],
                                                     _set("related_pg_pin", "VGND")),
    "inv_3v3 Y clock": _plus(INV_Y, lambda g: g.add("clock", "true")),
    "tap X": _plus([("cell", "tap")], lambda g: g.sub("pin", "X").add("direction", "input")),
    "fill_2 pg_pin": _plus([("cell", "fill_2")], lambda g: g.sub("pg_pin", "VPB").add("pg_type", "nwell")),
    "tap pg_pin VDDX": _plus([("cell", "tap")], lambda g: g.sub("pg_pin", "VDDX").add("pg_type", "primary_power")),
    "fill_4 cell_leakage_power": _plus([("cell", "fill_4")], lambda g: g.add("cell_leakage_power", "1.0")),
    "foo": _plus([], lambda g: g.sub("cell", "foo").add("area", "1")),
    "library time_unit": _plus([], _set("time_unit", '"1ps"')),
    "library capacitive_load_unit": _plus([], _set("capacitive_load_unit", ("1", "ff"))),
    "library voltage_unit": _plus([], _set("voltage_unit", '"1mV"')),
    "library leakage_power_unit": _plus([], _set("leakage_power_unit", '"1nW"')),
    "library delay_model": _plus([], _set("delay_model", "generic_cmos")),
}


@pytest.mark.parametrize("name", sorted(UNKNOWN))
def test_unknown_or_wrong_entries_are_findings(sims, name):
    corner = "tt_025C_3v30"
    lib = dmg.roundtrip(dmg.calibrated(committed(corner), sims[corner]))
    UNKNOWN[name](lib)
    found = ind.check(dmg.roundtrip(lib), sims[corner])
    heads = {f.split(": ", 1)[0] for f in found}
    if name.endswith("_unit"):
        assert found, name                       # a unit moves every figure it scales
    else:
        assert name in heads, (name, found)


# ------------------------------------------------------------------ measurement and runs

def test_a_missing_crossing_raises():
    t = np.linspace(0, deck.tstop_arcs(), 2000)
    flat_w = {"time": t, **{f"v(b_{n})": np.zeros_like(t) for n in ("ck", "y", "yb")}}
    with pytest.raises(meas.NoCrossing):
        meas.arcs(flat_w, "b", 3.3)
    with pytest.raises(meas.NoCrossing):
        meas.must_cross(t, np.zeros_like(t), 1.0, 0, t[-1], True, "flat")
    assert meas.crossing(t, np.zeros_like(t), 1.0, 0, t[-1], True) is None


def _static_wave(y_of_t):
    t = np.linspace(0, deck.STATIC_TSTOP, 20001)
    a = np.interp(t, *zip(*deck.ramps(3.3, 0.1e-9)))
    return {"time": t, "v(b_a)": a, "v(b_y)": y_of_t(t, a)}


def test_a_static_output_that_does_not_move_or_settle_raises():
    with pytest.raises(meas.NoCrossing, match="same way|crossing"):
        meas.static_edges(_static_wave(lambda t, a: 3.3 - a * 0), "b", 3.3)
    with pytest.raises(meas.NoCrossing, match="not settled"):
        meas.static_edges(_static_wave(lambda t, a: 3.3 - a * 0.99), "b", 3.3)
    e = meas.static_edges(_static_wave(lambda t, a: 3.3 - a), "b", 3.3)
    assert e["cell_fall"] == pytest.approx(0, abs=1e-13) and meas.sense(e["levels"], 3.3) == "negative_unate"


def _clocked_wave(per_cycle, t=None):
    """An arc bench 'b': nominal CK; in each measured cycle the winning rail (Y where BITS
    is 1) rises `delay` after CK over `stretch` x Q and falls `delay` after CK over Q;
    per_cycle {cycle: (delay, stretch)}."""
    t = np.linspace(0, deck.tstop_arcs(), 60001) if t is None else t
    q, vdd = deck.Q, 3.3
    ck_pts = [(0.0, 0.0)] + [p for c in range(len(deck.BITS)) for p in
                             ((deck.start(c), 0), (deck.start(c) + q, vdd), (deck.start(c) + 2 * q, vdd),
                              (deck.start(c) + 3 * q, 0))]
    w = {"time": t, "v(b_ck)": np.interp(t, *zip(*ck_pts))}
    for node, bit in (("y", 1), ("yb", 0)):
        v = np.zeros_like(t)
        for c in meas.MEASURED:
            if deck.BITS[c] == bit:
                d, k = per_cycle.get(c, (0.5e-9, 1.0))
                s0 = deck.start(c)
                v += np.interp(t, [s0 + d, s0 + d + k * q, s0 + 2 * q + d, s0 + 3 * q + d], [0, vdd, vdd, 0],
                               left=0, right=0)
        w[f"v(b_{node})"] = v
    return w


@pytest.mark.parametrize("order", [1, -1])
def test_arcs_are_the_worst_over_the_measured_cycles(order):
    """Y wins two measured cycles: one later (1.0 ns), one with the slower rise (1.2 Q),
    in either order; each table kind is the worst of its own cycles."""
    q = deck.Q
    won = [c for c in meas.MEASURED if deck.BITS[c] == 1]
    assert len(won) == 2
    a = meas.arcs(_clocked_wave(dict(zip(won[::order], [(1.0e-9, 1.0), (0.5e-9, 1.2)]))), "b", 3.3)
    assert a[("Y", "cell_rise")] == pytest.approx(max(1.0e-9, 0.5e-9 + 0.1 * q), abs=1e-12)
    assert a[("Y", "rise_transition")] == pytest.approx(0.6 * 1.2 * q, abs=1e-12)
    assert a[("Y", "cell_fall")] == pytest.approx(1.0e-9, abs=1e-12)
    assert a[("YB", "cell_fall")] == pytest.approx(0.5e-9, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_capacitances_are_the_largest_over_the_measured_cycles(order):
    """Each pin's charge differs between the cycles it is measured in (2 and 3 fC, in either
    order; CK 4 and 5 fC): the capacitance is the larger over VDD."""
    vdd, t = 3.3, np.linspace(0, deck.tstop_arcs(), 21001)     # 10 ps: every window end a sample
    nom, unl = deck.bench_name("eel_buf", "nom"), deck.bench_name("eel_buf", "unl")

    def steps(windows, charges):
        return sum(q * np.clip((t - a) / (b - a), 0, 1) for (a, b), q in zip(windows, charges))
    w = {"time": t}
    for pin, bit in (("a", 1), ("ab", 0)):
        cs = [c for c in meas.MEASURED if deck.BITS[c] == bit]
        w[f"v({nom}_q{pin})"] = steps([(deck.start(c) - deck.Q, deck.start(c)) for c in cs], [2e-15, 3e-15][::order])
    edge = [(deck.start(c) - deck.Q + deck.GUARD * deck.Q, deck.start(c) - deck.Q + (deck.GUARD + deck.RISE) * deck.Q)
            for c in meas.MEASURED]
    w[f"v({nom}_qpl)"] = steps(edge, [2e-15, 3e-15, 2.5e-15, 1e-15][::order])
    w[f"v({unl}_qck)"] = steps([(deck.start(c), deck.start(c) + deck.Q) for c in meas.MEASURED],
                               [4e-15, 5e-15, 4.5e-15, 4e-15][::order])
    w[f"v({nom}_eck)"] = w[f"v({nom}_epl)"] = np.zeros_like(t)
    got = meas.nominal(w, "eel_buf", vdd, pulsed=True, dual=True)
    for pin, q in (("A", 3e-15), ("AB", 3e-15), ("PULSE", 3e-15), ("CK", 5e-15)):
        assert got[("eel_buf", "cap", pin)] == pytest.approx(q / vdd, rel=1e-9, abs=0), pin


@pytest.mark.parametrize("order", [1, -1])
def test_maximum_load_is_where_the_slower_edge_reaches_the_limit(order):
    """At grid load k one edge's 20-80 % transition is (0.5 + 0.04 k) x MAX_TRANSITION, the
    other's (0.5 + 0.03 k) x, in either order: the slower reaches it at k = 12.5."""
    t = np.linspace(0, deck.STATIC_TSTOP, 24001)
    a = np.interp(t, *zip(*deck.ramps(3.3, deck.MAX_TRANSITION / 0.6)))
    w = {"time": t}
    for k in range(len(deck.MAXCAP_LOADS)):
        fall, rise = [(0.5 + x * k) * deck.MAX_TRANSITION / 0.6 for x in (0.04, 0.03)][::order]
        y0, y1 = deck.FIRST, deck.FIRST + deck.SLOT
        w[f"v(iv_m{k}_a)"] = a
        w[f"v(iv_m{k}_y)"] = np.interp(t, [0, y0, y0 + fall, y1, y1 + rise], [3.3, 3.3, 0, 0, 3.3])
    loads = deck.MAXCAP_LOADS
    assert meas.max_load(w, 3.3) == pytest.approx((loads[12] + loads[13]) / 2, rel=1e-6, abs=0)


def test_no_maximum_load_in_the_grid_raises():
    t = np.linspace(0, deck.STATIC_TSTOP, 4001)
    a = np.interp(t, *zip(*deck.ramps(3.3, deck.MAX_TRANSITION / 0.6)))
    fast = np.interp(t, *zip(*deck.ramps(3.3, deck.MAX_TRANSITION / 2 / 0.6)))   # Y at half the limit
    w = {"time": t, **{f"v(iv_m{k}_a)": a for k in range(len(deck.MAXCAP_LOADS))},
         **{f"v(iv_m{k}_y)": 3.3 - fast for k in range(len(deck.MAXCAP_LOADS))}}
    with pytest.raises(meas.NoCrossing, match="does not cross"):
        meas.max_load(w, 3.3)


@pytest.mark.parametrize("kind,ok", [("setup", [True] * 4), ("setup", [False] * 4),
                                     ("setup", [True, False, True, False]), ("setup", [False, False, True, True]),
                                     ("hold", [True] * 4), ("hold", [True, True, False, False])])
def test_a_search_without_one_boundary_raises(kind, ok):
    with pytest.raises(meas.NoBoundary):
        meas.narrow(kind, [-1, 0, 1, 2], ok, "test")


def test_a_search_finds_its_boundary():
    assert meas.narrow("setup", [-1, 0, 1, 2], [True, True, False, False], "t") == 1
    assert meas.narrow("hold", [-1, 0, 1, 2], [False, True, True, True], "t") == 0


@pytest.mark.parametrize("when", ["early", "late"])
@pytest.mark.parametrize("mv, ok", [(-1, True), (1, False)])
def test_a_trial_whose_losing_rail_bumps_over_part_of_its_window_is_not_correct(when, mv, ok):
    """The winning rail rises on time; the losing one holds LOW x VDD -+ 1 mV over only the
    early or late fifth of evaluate-to-mid-hold: just past LOW the trial is not correct."""
    vdd, t = 3.3, np.linspace(0, deck.MID_HOLD + deck.Q, 40001)
    span = deck.MID_HOLD - deck.Q
    t0 = deck.Q + (0.05 if when == "early" else 0.75) * span
    lose = np.where((t > t0) & (t < t0 + 0.2 * span), meas.LOW * vdd + mv / 1000, 0.0)
    w = {"time": t, "v(b_y)": np.interp(t, [deck.Q, 2 * deck.Q], [0, vdd]), "v(b_yb)": lose}
    assert meas.correct(w, "b", "y", "yb", vdd, 0.1e-9) is ok


@pytest.mark.parametrize("offset", [-deck.Q, -deck.Q / 3, 0.0, deck.Q / 2, deck.Q])
@pytest.mark.parametrize("search", deck.searches(), ids=lambda s: "-".join(str(x) for x in s.key))
def test_a_constraint_input_keeps_its_points(search, offset):
    pts = search.input(3.3, offset)
    ref = search.input(3.3, -deck.Q)
    assert len(pts) == len(ref) and pts[0][0] == 0.0
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])) and max(v for _, v in pts) <= 3.3


def test_searches_cover_every_constraint():
    keys = {s.key for s in deck.searches()}
    assert keys == {(c, p, k, None) for c in ("eel_buf", "ecrl_buf") for p in ("A", "AB") for k in ("setup", "hold")} \
        | {("eel_in", "D", k, e) for k in ("setup", "hold") for e in ("rise", "fall")}
    wins = {s.key: s.win for s in deck.searches() if s.cell == "eel_in"}
    assert wins == {("eel_in", "D", "setup", "rise"): "y", ("eel_in", "D", "setup", "fall"): "yb",
                    ("eel_in", "D", "hold", "rise"): "yb", ("eel_in", "D", "hold", "fall"): "y"}


@pytest.mark.parametrize("expr,table", [("!A", {0: 1, 1: 0}), ("A'", {0: 1, 1: 0}), ("A", {0: 0, 1: 1}),
                                        ("!(!A)", {0: 0, 1: 1}), ("A | !A", {0: 1, 1: 1}), ("A & !A", {0: 0, 1: 0}),
                                        ("A ^ 1", {0: 1, 1: 0}), ("(A+0)*1", {0: 0, 1: 1})])
def test_boolean_functions(expr, table):
    assert chk.truth_table(expr, ["A"]) == {(("A", v),): o for v, o in table.items()}


def test_a_two_input_function_and_a_bad_one():
    assert chk.truth_table("A B", ["A", "B"])[(("A", 1), ("B", 1))] == 1
    assert chk.truth_table("A B", ["A", "B"])[(("A", 1), ("B", 0))] == 0
    for bad in ("B", "!(A", "A &", "A $ B"):
        with pytest.raises(ValueError):
            chk.truth_table(bad, ["A"])


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node v1#branch",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "Error: no such vector nonexist",
                                  "Warning: Dynamic gmin stepping failed",
                                  "Warning: source stepping failed",
                                  "Error: The operating point could not be simulated successfully."])
def test_a_fatal_ngspice_line_is_a_problem(line):
    assert run.problems("No. of Data Rows : 311\n" + line + "\n") == [line]


def test_quiet_ngspice_lines_are_not_problems():
    assert run.problems("Note: No compatibility mode selected!\nInitial Transient Solution\n"
                        "No. of Data Rows : 311\nDoing analysis at TEMP = 25.000000\n") == []


RC = "* rc\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n{extra}.end\n"


def test_the_runner_reads_a_transient(rundir):
    (rundir / "rc.cir").write_text(RC.format(extra=""))
    (rundir / "rc2.cir").write_text(RC.format(extra="").replace("1k", "2k"))
    with run.Ngspice(rundir / "rc.cir", rundir / "rc.log") as ng:
        w = ng.tran(10e-12, 3e-9, rundir / "rc.txt", ["v(b)"])
        ng.load(rundir / "rc2.cir")
        w2 = ng.tran(10e-12, 3e-9, rundir / "rc2.txt", ["v(b)", "i(V1)"])
    # a 1 ns ramp into RC = 1 ns: e^-1 at 1 ns, then 1 - (1 - e^-1) e^-2 at 3 ns
    assert abs(np.interp(3e-9, w["time"], w["v(b)"]) - (1 - (1 - np.exp(-1)) * np.exp(-2))) < 1e-3
    # the second circuit (RC = 2 ns) is the one that ran
    assert abs(np.interp(3e-9, w2["time"], w2["v(b)"]) - (1 - 2 * (1 - np.exp(-0.5)) * np.exp(-1))) < 1e-3
    assert np.interp(3e-9, w2["time"], w2["i(V1)"]) < 0


@pytest.mark.parametrize("extra,commands,why", [("V2 a 0 2\n", None, "singular matrix"),
                                                ("", ["wrdata x.txt v(nonexist)"], "no such vector"),
                                                ("X1 a b nosuchcell\n", None, "unknown subckt")])
def test_the_runner_fails_on_a_bad_run(rundir, extra, commands, why):
    (rundir / "bad.cir").write_text(RC.format(extra=extra))
    with pytest.raises(run.NgspiceError, match=why):
        with run.Ngspice(rundir / "bad.cir", rundir / "bad.log") as ng:
            if commands:
                ng.send(["tran 10p 3n 0 10p"] + commands)
            else:
                ng.tran(10e-12, 3e-9, rundir / "bad.txt", ["v(b)"])


def test_tolerances_come_from_spec():
    assert chk.REL == SPEC["limits"]["arc_resim_rel"]
    assert chk.ABS_S == SPEC["limits"]["arc_resim_abs_ps"] * 1e-12
    assert chk.CONSTRAINT_REL < chk.REL
    assert chk.tolerance("cell_rise", 1e-9) == pytest.approx(0.05e-9)
    assert chk.tolerance("cell_fall", 10e-12) == pytest.approx(2e-12)
    assert chk.tolerance("rise_constraint", -1.5e-9) == pytest.approx(0.03e-9)
    assert chk.tolerance("fall_constraint", 50e-12) == pytest.approx(2e-12)
    assert chk.tolerance("capacitance", 2e-15) == pytest.approx(0.1e-15)
    assert chk.tolerance("capacitance", 0.1e-15) == pytest.approx(0.01e-15)
    assert chk.tolerance("max_capacitance", 40e-15) == pytest.approx(2e-15)
    assert chk.tolerance("rise_capacitance", 4e-15) == pytest.approx(0.2e-15)
    assert chk.tolerance("rise_power", 40e-15) == pytest.approx(2e-15)
    assert chk.tolerance("fall_power", 0.0) == pytest.approx(0.01e-15)
    assert chk.tolerance("value", 20e-12) == pytest.approx(1e-12)
    assert chk.tolerance("cell_leakage_power", 0.0) == pytest.approx(0.01e-12)
    assert chk.tolerance("nom_voltage", 3.3) == pytest.approx(3.3e-5)
    assert chk.tolerance("default_fanout_load", 1.0) == pytest.approx(1e-5)
    assert chk.tolerance("voltage_map", 0.0) == 0.0
    assert deck.MAX_TRANSITION == SPEC["sdc"]["max_transition_ns"] * 1e-9


@pytest.mark.parametrize("corner", list(CORNERS))
def test_report_lists_the_invisible_damages(sims, corner):
    sim = sims[corner]
    recs = dmg.sweep(committed(corner), sim)
    text = ind.report({corner: ind.compare(committed(corner), sim)}, {corner: recs})
    for fam, target, entry in dmg.invisible(recs):
        assert f"| {fam} | {corner} | {target} | {entry or 'no number changes'} |" in text
