"""Independent Liberty bench (ucharge/sim/independent*.py): the committed Liberty files
against an independent simulation of the extracted eel_buf, the library-level entries
against spec.yaml, the built GDS and the LEF; and the check itself: a calibrated copy
passes, every damage of every entry is caught wherever it changes a value beyond the
gate's tolerance and listed as invisible where it does not; unknown entries, a crossing
that is not found, a search without a boundary and a failing ngspice run all raise or
fail."""
import ast
import copy
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from ucharge import kit
from ucharge.sim import independent as ind
from ucharge.sim import independent_check as chk
from ucharge.sim import independent_damage as dmg
from ucharge.sim import independent_deck as deck
from ucharge.sim import independent_measure as meas
from ucharge.sim import independent_run as run
from ucharge.spec import CORNERS, SPEC
from ucharge.views import liberty

FORBIDDEN = {"ucharge.sim.session", "ucharge.sim.stimulus", "ucharge.sim.netlist",
             "ucharge.sim.chain", "ucharge.views.characterize"}
ALLOWED = {"ucharge.spec", "ucharge.kit", "ucharge.views.liberty", "ucharge.signoff.lvs",
           "ucharge.cells.library", "ucharge.views.lef", "ucharge.views.lefcheck", "ucharge.geometry.layers"}


@pytest.fixture(scope="module")
def netlists():
    return ind.extracted(kit.run_dir("sim", "tests", "independent_extract"))


@pytest.fixture(scope="module")
def sims(netlists):
    return ind.simulate_corners(netlists, kit.run_dir("sim", "tests", "independent"))


def committed(corner):
    return liberty.read(ind.lib_path(corner))


# ------------------------------------------------------------------ independence

def _imports(path):
    """Modules a file imports (`from package import module` names the module)."""
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            for a in node.names:
                sub = f"{node.module}.{a.name}"
                out.add(sub if importlib.util.find_spec(node.module).submodule_search_locations
                        and importlib.util.find_spec(sub) else node.module)
    return out


def test_bench_shares_only_the_netlist_and_spec():
    files = sorted((kit.ROOT / "ucharge" / "sim").glob("independent*.py"))
    assert len(files) >= 2
    mods = {f"ucharge.sim.{f.stem}" for f in files}
    for f in files:
        ours = {m for m in _imports(f) if m.startswith("ucharge")}
        assert not ours & FORBIDDEN, f"{f.name} imports {ours & FORBIDDEN}"
        assert ours <= ALLOWED | mods, f"{f.name} imports {ours - ALLOWED - mods}"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_deck_states_the_corner_and_ties_every_port(netlists, corner):
    text = ind.deck_text(corner, netlists[corner])
    c = SPEC["corners"][corner]
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    libs = [l.split() for l in lines if l.startswith(".lib ")]
    assert len(libs) == 1 and libs[0][2] == c["models"]
    assert libs[0][1] == str(kit.tech_file(SPEC["process"]["models"]))
    assert [l for l in lines if l.startswith(".temp")] == [f".temp {c['temp_c']}"]
    assert [l for l in lines if l.startswith("Vsupply")] == [f"Vsupply vpwr 0 {c['vdd_v']:g}"]
    ports = deck.subckt_ports(netlists[corner])
    cells = [l.split() for l in lines if l.startswith("X")]
    assert len(cells) == 2 + 4 + len(deck.INPUTS) * (1 + 2 * deck.K)
    for words in cells:
        b, nodes = words[0][1:], dict(zip(ports, words[1:-1]))
        assert words[-1] == "eel_buf" and len(words) == len(ports) + 2
        assert nodes["CK0"] == nodes["CK"] == f"{b}_ck" and nodes["PULSE0"] == nodes["PULSE"] == f"{b}_pl"
        assert all(nodes[f"{k}{j}"] == "0" for k in ("CK", "PULSE") for j in (1, 2, 3))
        assert nodes["VPWR"] == nodes["VPB"] == "vpwr" and nodes["VGND"] == nodes["VNB"] == "0"


def test_a_missing_kit_is_nokit(monkeypatch, rundir):
    monkeypatch.setenv("PDK_ROOT", str(rundir))
    with pytest.raises(kit.NoKit, match="nokit"):
        ind.deck_text("tt_025C_3v30", rundir / "eel_buf.spice")


def test_an_untied_track_is_refused(netlists, rundir):
    text = Path(netlists["tt_025C_3v30"]).read_text()
    bad = rundir / "eel_buf.spice"
    bad.write_text(text.replace(" CK3", " CK3 CK4", 1))
    with pytest.raises(ValueError, match="float"):
        deck.benches(bad, 3.3, chk.committed_index("tt_025C_3v30"))


# ------------------------------------------------------------------ the committed files

@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_liberty_entry_matches(sims, corner):
    bad = ind.check(committed(corner), sims[corner])
    assert bad == [], f"{corner}: " + "; ".join(bad)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_library_entries_and_every_cell_area_are_compared(sims, corner):
    lib = committed(corner)
    rows = ind.compare(lib, sims[corner])[0]
    labels = {(r[0], r[5]) for r in rows}
    for name in ("nom_process", "nom_temperature", "nom_voltage", "operating_conditions process",
                 "operating_conditions temperature", "operating_conditions voltage",
                 "voltage_map VPWR", "voltage_map VPB", "voltage_map VGND", "voltage_map VNB"):
        assert any(e == f"library {name}" for e, _ in labels), name
    cells = [c.name for c in lib.find("cell")]
    assert set(cells) == {"eel_buf", "tap"}
    for c in cells:
        assert {(f"{c} area", "GDS boundary"), (f"{c} area", "LEF SIZE")} <= labels


# ------------------------------------------------------------------ the check itself

@pytest.mark.parametrize("corner", list(CORNERS))
def test_calibrated_copy_passes(sims, corner):
    lib = dmg.roundtrip(dmg.calibrated(committed(corner), sims[corner]))
    assert ind.check(lib, sims[corner]) == []


def flat(lib) -> dict:
    """{entry: number} of every number in the file, walked here apart from the bench."""
    out = {}

    def walk(g, here):
        for n, v in g.attrs:
            if n == "values":
                rows = [[float(x) for x in r.strip('"').replace(",", " ").split()] for r in v]
                indexed = any(a.startswith("index_") for a, _ in g.attrs)
                for i, r in enumerate(rows):
                    for j, x in enumerate(r):
                        out[f"{here}[{i}][{j}]" if indexed else here] = x
            elif n.startswith("index_"):
                for i, x in enumerate(v[0].strip('"').replace(",", " ").split()):
                    out[f"{here} {n}[{i}]"] = float(x)
            elif n == "voltage_map":
                out[f"{here} voltage_map {v[0]}"] = float(v[1])
            elif isinstance(v, str) and re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", v):
                out[f"{here} {n}"] = float(v)
        for s in g.groups:
            if s.kind == "cell":
                name = s.name
            elif s.kind == "pin":
                name = f"{here} {s.name}"
            elif s.kind == "pg_pin":
                name = f"{here} pg_pin {s.name}"
            elif s.kind == "timing":
                name = f"{here} {s.attr('timing_type')}"
            else:
                name = f"{here} {s.kind}"
            walk(s, name)
    walk(lib, "library")
    return out


def kind_of(entry):
    return re.sub(r"(\[\d+\])+$", "", entry.split()[-1])


def named(finding, entry):
    head = finding.split(": ", 1)[0]
    words = entry.split()
    return head in {entry, re.sub(r"(\[\d+\])+$", "", entry)} | {" ".join(words[:n]) for n in range(3, len(words))}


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
        changed = {k for k in touched if k not in before or k not in after
                   or abs(after[k] - before[k]) > chk.file_tolerance(base, kind_of(k), before[k])}
        for k in changed:
            assert any(named(f, k) for f in found), f"{corner} {family} on {target}: {k} not caught"
        for k in touched - changed:
            assert not any(named(f, k) for f in found), f"{corner} {family}: {k} flagged within tolerance"
            assert (family, target, k) in listed, f"{corner} {family} on {target}: {k} not listed"
        if not touched:
            assert (family, target, None) in listed
        caught += bool(changed)
        unseen += len(touched - changed) + (not touched)
    assert len(listed) == unseen and caught > 100


@pytest.mark.parametrize("corner", list(CORNERS))
def test_damages_reach_every_entry_of_their_kind(corner):
    lib = committed(corner)
    targets = {}
    for family, target, _ in dmg.damages(lib):
        targets.setdefault(family, set()).add(target)
    entries = {re.sub(r"(\[\d+\])+$", "", k) for k in flat(lib)}
    tables = {e for e in entries if kind_of(e) in chk.ARC_TABLES}
    constraints = {e for e in entries if kind_of(e) in chk.CONSTRAINT_TABLES}
    assert entries == targets["x2"] == targets["x0.5"]
    assert tables == targets["min for max"] and len(tables) == 8
    assert constraints == targets["constraint other end"] and len(constraints) == 4
    swaps = {f"eel_buf {p} {a} <-> eel_buf {p} {b}" for p in ("Y", "YB") for a, b in (
        ("rising_edge cell_rise", "falling_edge cell_fall"),
        ("rising_edge rise_transition", "falling_edge fall_transition"))}
    swaps |= {f"eel_buf {p} internal_power rise_power <-> eel_buf {p} internal_power fall_power"
              for p in ("CK", "PULSE")}
    assert targets["rise/fall swapped"] == swaps
    senses = {f"eel_buf {p} rising_edge <-> falling_edge" for p in ("Y", "YB")}
    senses |= {f"eel_buf {p} {x}" for p in ("A", "AB") for x in (
        "setup_rising <-> hold_rising", "setup_rising -> setup_falling", "hold_rising -> hold_falling")}
    assert targets["sense swapped"] == senses
    assert targets["setup/hold values swapped"] == {f"eel_buf {p} setup <-> hold" for p in ("A", "AB")}


def _plus(where, what):
    def damage(lib):
        g = lib
        for kind, name in where:
            g = [x for x in g.groups if x.kind == kind and (name is None or x.name == name)][0]
        what(g)
    return damage


UNKNOWN = {
    "library default_max_transition": _plus([], lambda g: g.add("default_max_transition", "1")),
    "library wire_load": _plus([], lambda g: g.sub("wire_load", "small")),
    "eel_buf cell_leakage_power": _plus([("cell", "eel_buf")], lambda g: g.add("cell_leakage_power", "1.0")),
    "eel_buf A max_transition": _plus([("cell", "eel_buf"), ("pin", "A")], lambda g: g.add("max_transition", "1")),
    "eel_buf Y rising_edge timing_sense": _plus([("cell", "eel_buf"), ("pin", "Y"), ("timing", None)],
                                                lambda g: g.add("timing_sense", "positive_unate")),
    "eel_buf Z": _plus([("cell", "eel_buf")], lambda g: g.sub("pin", "Z").add("direction", "output")),
    "tap X": _plus([("cell", "tap")], lambda g: g.sub("pin", "X").add("direction", "input")),
    "tap pg_pin VDDX": _plus([("cell", "tap")], lambda g: g.sub("pg_pin", "VDDX").add("pg_type", "primary_power")),
    "foo": _plus([], lambda g: g.sub("cell", "foo").add("area", "1")),
    "library time_unit": _plus([], lambda g: g.attrs.__setitem__(
        [n for n, _ in g.attrs].index("time_unit"), ("time_unit", '"1ps"'))),
    "library capacitive_load_unit": _plus([], lambda g: g.attrs.__setitem__(
        [n for n, _ in g.attrs].index("capacitive_load_unit"), ("capacitive_load_unit", ("1", "ff")))),
    "library voltage_unit": _plus([], lambda g: g.attrs.__setitem__(
        [n for n, _ in g.attrs].index("voltage_unit"), ("voltage_unit", '"1mV"'))),
    "library delay_model": _plus([], lambda g: g.attrs.__setitem__(
        [n for n, _ in g.attrs].index("delay_model"), ("delay_model", "generic_cmos"))),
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


@pytest.mark.parametrize("kind,ok", [("setup", [True] * 4), ("setup", [False] * 4),
                                     ("setup", [True, False, True, False]), ("setup", [False, False, True, True]),
                                     ("hold", [True] * 4), ("hold", [True, True, False, False])])
def test_a_search_without_one_boundary_raises(kind, ok):
    with pytest.raises(meas.NoBoundary):
        meas.narrow(kind, [-1, 0, 1, 2], ok, "test")


def test_a_search_finds_its_boundary():
    assert meas.narrow("setup", [-1, 0, 1, 2], [True, True, False, False], "t") == 1
    assert meas.narrow("hold", [-1, 0, 1, 2], [False, True, True, True], "t") == 0


@pytest.mark.parametrize("offset", [-deck.Q, -deck.Q / 3, 0.0, deck.Q / 2, deck.Q])
@pytest.mark.parametrize("kind", ["setup", "hold", "ref"])
def test_a_constraint_input_keeps_its_points(kind, offset):
    pts = deck.constraint_input(3.3, kind, offset)
    assert len(pts) == deck.PWL_POINTS and pts[0] == (0.0, 0.0)
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])) and max(v for _, v in pts) <= 3.3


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
    with run.Ngspice(rundir / "rc.cir", rundir / "rc.log") as ng:
        w = ng.tran(10e-12, 3e-9, rundir / "rc.txt", ["v(b)"])
    # a 1 ns ramp into RC = 1 ns: e^-1 at 1 ns, then 1 - (1 - e^-1) e^-2 at 3 ns
    assert abs(np.interp(3e-9, w["time"], w["v(b)"]) - (1 - (1 - np.exp(-1)) * np.exp(-2))) < 1e-3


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
    assert chk.tolerance("rise_power", 40e-15) == pytest.approx(2e-15)
    assert chk.tolerance("fall_power", 0.0) == pytest.approx(0.01e-15)
    assert chk.tolerance("nom_voltage", 3.3) == pytest.approx(3.3e-5)
    assert chk.tolerance("voltage_map", 0.0) == 0.0


@pytest.mark.parametrize("corner", list(CORNERS))
def test_report_lists_the_invisible_damages(sims, corner):
    sim = sims[corner]
    recs = dmg.sweep(committed(corner), sim)
    text = ind.report({corner: ind.compare(committed(corner), sim)}, {corner: recs})
    for fam, target, entry in dmg.invisible(recs):
        assert f"| {fam} | {corner} | {target} | {entry or 'no number changes'} |" in text
