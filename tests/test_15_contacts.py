"""Contacts per terminal (ucharge/signoff/contacts.py): at least
spec.yaml template.contacts_per_terminal_min contacts or vias on every terminal that has
room for them (SPEC.md, Design rules).

Drawn terminals (tests/cases/checks/terminals.py), one of each kind and of each keep-out
that bounds a room: where two cuts just fit, one cut fails alone while the rest pass and
two pass; 5 nm (and 1 nm, the GDS unit) shorter, one cut passes; a pitch longer, one cut
fails naming three and two pass (so a max taken for the min of rule and room fails too). Copies of the generators
patched to draw fewer cuts fail naming the cell, the terminal and its count; so do the
inputs of case c-contacts-room, built as its README says; every built cell holds the rule."""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ucharge import kit
from ucharge.cells import eel
from ucharge.cells.library import CELLS, build
from ucharge.geometry.layers import LAYERS
from ucharge.signoff import contacts
from ucharge.spec import SPEC

DRAW = Path(__file__).parent / "cases" / "checks" / "terminals.py"
CASE = "c-contacts-room"
CASE_DIRS = {"committed": Path(__file__).parent / "fixtures" / CASE,
             "shared": kit.ROOT.parent / "shared" / "cases" / CASE}


def load_draw():
    spec = importlib.util.spec_from_file_location("checks_terminals", DRAW)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


T = load_draw()
NAMES = list(T.LIMIT)


def found(terms, cell):
    """(cell, kind, net, cuts, room) of each terminal short of the rule; an unlabelled net is '$'."""
    return sorted((cell, t["kind"], "$" if t["net"].startswith("$") else t["net"], t["cuts"], t["room"])
                  for t in contacts.short(terms))


def at_x(terms, x0_nm):
    """The one terminal whose box starts at x0 (nm)."""
    mine = [t for t in terms if abs(t["box_um"][0] * 1000 - x0_nm) < 0.5]
    assert len(mine) == 1, (x0_nm, mine)
    return mine[0]


# ------------------------------------------------------------------ drawn terminals

def _sets():
    """GDS name -> rows [(terminal, length, cuts)]: the passing sets and, per terminal,
    the same set with that terminal alone holding one cut."""
    pitch = {n: T.PITCH[cut] for n, (_, cut, _) in T.LIMIT.items()}
    at = {n: length for n, (_, _, length) in T.LIMIT.items()}
    sets = {"at_two": [(n, at[n], 2) for n in NAMES],
            "under_one": [(n, at[n] - 5, 1) for n in NAMES],
            "one_nm_under": [(n, at[n] - 1, 1) for n in NAMES],      # the GDS unit: 1 nm
            "three_two": [(n, at[n] + pitch[n], 2) for n in NAMES]}
    for bad in NAMES:
        sets[f"at_one_{bad}"] = [(n, at[n], 1 if n == bad else 2) for n in NAMES]
        sets[f"three_one_{bad}"] = [(n, at[n] + pitch[n], 1 if n == bad else 2) for n in NAMES]
    return sets


@pytest.fixture(scope="module")
def drawn():
    out = kit.run_dir("checks", "test_contacts_drawn")
    paths, where = [], {}
    for name, rows in _sets().items():         # every set draws the terminals in one order
        paths.append(out / f"{name}.gds")
        where = T.write(paths[-1], name, rows)
    result = contacts.run(paths, out)
    return {gds.stem: terms for gds, terms in result.items()}, where


@pytest.mark.parametrize("name", NAMES)
def test_room_is_counted_to_the_nm(drawn, name):
    terms, where = drawn
    kind = T.LIMIT[name][0]
    for gds, room, cuts in (("one_nm_under", 1, 1), ("under_one", 1, 1), ("at_two", 2, 2), ("three_two", 3, 2)):
        t = at_x(terms[gds], where[name])
        assert (t["kind"], t["room"], t["cuts"]) == (kind, room, cuts), (gds, t)


def test_the_passing_sets_pass(drawn):
    terms, _ = drawn
    for gds in ("at_two", "under_one", "one_nm_under", "three_two"):
        assert len(terms[gds]) == len(NAMES) and contacts.short(terms[gds]) == [], gds


@pytest.mark.parametrize("fit", (2, 3))
@pytest.mark.parametrize("name", NAMES)
def test_one_cut_fails_alone_where_two_or_three_fit(drawn, name, fit):
    terms, where = drawn
    gds = {2: "at_one", 3: "three_one"}[fit] + f"_{name}"
    bad = contacts.short(terms[gds])
    assert [(t["kind"], t["cuts"], t["room"]) for t in bad] == [(T.LIMIT[name][0], 1, fit)]
    assert bad[0] is at_x(terms[gds], where[name])
    assert re.fullmatch(rf"c: {T.LIMIT[name][0]} terminal of net \$\d+ at \(.*\) um: 1 {T.LIMIT[name][1]} "
                        rf"where {fit} fit", contacts.describe("c", bad[0]))


def test_the_minimum_is_the_specs():
    assert contacts.MIN_CUTS == SPEC["template"]["contacts_per_terminal_min"] == 2
    rows = [{"cuts": c, "room": r} for c, r in ((1, 1), (2, 3), (1, 2), (1, 3), (2, 2), (3, 3))]
    assert [contacts.required(t) for t in rows] == [1, 2, 2, 2, 2, 2]


# ------------------------------------------------------------------ the library

@pytest.fixture(scope="module")
def library():
    out = kit.run_dir("checks", "test_contacts_library")
    cells = build(out / "cells")
    result = contacts.run([c.gds for c in cells.values()], out)
    return {gds.stem: terms for gds, terms in result.items()}


@pytest.mark.parametrize("cell", list(CELLS))
def test_every_built_cell_holds_the_rule(library, cell):
    terms = library[cell]
    assert {t["net"] for t in terms if t["kind"] == "mcon"} >= {"VGND", "VPWR"}, terms
    assert [contacts.describe(cell, t) for t in contacts.short(terms)] == []
    # the room found is never below the cuts drawn (the rules allow what is drawn)
    assert [contacts.describe(cell, t) for t in terms if t["room"] < t["cuts"]] == []


# cell -> its terminals with one cut, (kind, net): README, eel_buf and "How the gates decide"
N_STRIP = [("diff", "CK"), ("diff", "VGND"), ("diff", "VGND"), ("diff", "Y"), ("diff", "YB")]
CROSS = [("poly", "Y"), ("poly", "YB")]
ONE_CUT = {"eel_buf": N_STRIP + CROSS + [("mcon", "CK")],
           "ecrl_buf": [("diff", "VGND"), ("diff", "Y"), ("diff", "YB")] + CROSS,
           "eel_in": N_STRIP + [("diff", "$")] + CROSS,
           "fill_1": [("mcon", "VGND"), ("mcon", "VPWR")]}


@pytest.mark.parametrize("cell", list(CELLS))
def test_one_cut_terminals_are_the_readmes(library, cell):
    """Each one-cut terminal has room for one only, and they are the ones the README names."""
    one = [t for t in library[cell] if t["cuts"] == 1]
    assert sorted((t["kind"], "$" if t["net"].startswith("$") else t["net"]) for t in one) == \
        sorted(ONE_CUT.get(cell, []))
    assert all(t["room"] == 1 for t in one)
    if cell == "eel_buf":
        n_strip = (eel.NY0 / 1000, eel.NY1 / 1000)
        assert all(t["box_um"][1::2] == n_strip for t in one if t["kind"] == "diff")


def test_the_readme_names_the_one_cut_terminals():
    readme = " ".join((kit.ROOT / "README.md").read_text().split())
    for text in ("The n strip has one contact per terminal (a 0.42 um strip has no room for two); the "
                 "cross-coupled gate contacts have one each (no room between the strips); the CK shield "
                 "joins the CK pin by one mcon (its li1 is one cut high); every other terminal has two or more",
                 "The built cells' one-cut terminals all have room for one only: the n-strip terminals and "
                 "cross-coupled gates of eel_buf, ecrl_buf and eel_in, eel_buf's CK shield mcon, fill_1's "
                 "rail mcons."):
        assert text in readme


# ------------------------------------------------------------------ patched generators

# name -> ([(file, old, new)], what the check must find: (cell, kind, net, cuts, room))
PATCHES = {
    "tap_one_licon_per_tie": (
        [("ucharge/cells/tap.py", "licons(cv, cx, (nbot + ntop) // 2, n)", "licons(cv, cx, (nbot + ntop) // 2, 1)"),
         ("ucharge/cells/tap.py", "licons(cv, cx, (pbot + ptop) // 2, n)", "licons(cv, cx, (pbot + ptop) // 2, 1)")],
        [("tap", "tap", "VGND", 1, 2), ("tap", "tap", "VPWR", 1, 2)]),
    "p_columns_one_licon": (
        [("ucharge/cells/eel.py", "pcols = [_sd_column(cv, _xc(i), PY0, PY1, 3) for i in (1, 2, 3)]",
          "pcols = [_sd_column(cv, _xc(i), PY0, PY1, 1) for i in (1, 2, 3)]")],
        [(c, "diff", n, 1, 3) for c in ("eel_buf", "eel_in") for n in ("CK", "Y", "YB")]),
    "input_gates_one_licon": (
        [("ucharge/cells/eel.py", "licons(cv, x, (YB_LEVEL + YA_LEVEL + lic) // 2, 2)",
          "licons(cv, x, (YB_LEVEL + YA_LEVEL + lic) // 2, 1)")],
        [("eel_buf", "poly", "A", 1, 3), ("eel_buf", "poly", "AB", 1, 3),
         ("eel_in", "poly", "$", 1, 2), ("eel_in", "poly", "D", 1, 2)]),
    "pulse_bar_one_licon": (
        [("ucharge/cells/eel.py", "for x in (pl_x, X0):\n        licons(cv, x, bar_lic + h, 1)",
          "for x in (pl_x,):\n        licons(cv, x, bar_lic + h, 1)")],
        [("eel_buf", "poly", "PULSE", 1, 3), ("eel_in", "poly", "PULSE", 1, 3)]),
    "inverter_n_one_licon": (
        [("ucharge/cells/static.py", "ns, nd = column(nsx, nyc, 2), column(ndx, nyc, 2)",
          "ns, nd = column(nsx, nyc, 1), column(ndx, nyc, 1)")],
        [("inv_3v3", "diff", "VGND", 1, 2), ("inv_3v3", "diff", "Y", 1, 2)]),
    "pulse_pin_one_mcon": (
        [("ucharge/cells/eel.py", 'pu_mc = mcons(cv, pu_x, bar_lic + h, 2, axis="x")',
          'pu_mc = mcons(cv, pu_x, bar_lic + h, 1, axis="x")')],
        [("eel_buf", "mcon", "PULSE", 1, 2), ("eel_in", "mcon", "PULSE", 1, 2)]),
    "rail_mcon_every_other_site": (    # the wider cells keep two or more: they pass
        [("ucharge/cells/row.py", "for x in range(T.SITE_W // 2, width, T.SITE_W):",
          "for x in range(T.SITE_W // 2, width, 2 * T.SITE_W):")],
        [(c, "mcon", n, 1, 2) for c in ("fill_2", "tap") for n in ("VGND", "VPWR")]),
}


def patched_library(patches, out) -> dict:
    """The library built by a copy of the source with `patches` applied: {cell: GDS}."""
    src = out / "src"
    shutil.rmtree(src, ignore_errors=True)
    shutil.copytree(kit.ROOT / "ucharge", src / "ucharge", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(kit.ROOT / "spec.yaml", src / "spec.yaml")
    for rel, old, new in patches:
        path = src / rel
        text = path.read_text()
        assert text.count(old) == 1, (rel, old)
        path.write_text(text.replace(old, new))
    env = {**os.environ, "PYTHONPATH": str(src), "UCHARGE_BUILD": str(out / "build")}
    proc = subprocess.run([sys.executable, "-m", "ucharge.cells.library", str(out / "cells")],
                          cwd=src, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    return {name: out / "cells" / f"{name}.gds" for name in CELLS}


@pytest.mark.parametrize("name", list(PATCHES))
def test_a_generator_drawing_fewer_cuts_fails(name):
    patches, want = PATCHES[name]
    out = kit.run_dir("checks", f"test_contacts_{name}")
    gds = patched_library(patches, out)
    result = contacts.run(list(gds.values()), out / "check")
    got = sorted(f for g, terms in result.items() for f in found(terms, g.stem))
    assert got == sorted(want)
    for g, terms in result.items():
        for t in contacts.short(terms):
            assert contacts.describe(g.stem, t).startswith(f"{g.stem}: {t['kind']} terminal of net {t['net']} at (")


# ------------------------------------------------------------------ case c-contacts-room

BOX = re.compile(r"([\d.]+) x ([\d.]+) um at x ([\d.]+), y ([\d.]+) um")
COLUMNS = re.compile(r"columns at x = ([\d., ]+?) um")
HOLD = re.compile(r"hold (\d+) licon each; the landed \w+ holds (\d+) in each")
VERDICT = re.compile(r"fails, naming (.+) of (\w+): (\d+) contact where (\d+) fit")


def case_rows(folder) -> list:
    """The README's table: one dict per input file with the terminals it names (tap boxes
    in nm, or p diffusion column x in nm), the cuts it holds and the verdict."""
    rows = []
    for line in (folder / "README.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) != 4 or not cols[0].endswith(".gds"):
            continue
        name, top, differs, expected = cols
        boxes = [tuple(round(float(v) * 1000) for v in m) for m in BOX.findall(differs)]
        xs = [round(float(v) * 1000) for m in COLUMNS.findall(differs) for v in m.split(",")]
        held, landed = map(int, HOLD.search(differs).groups())
        what, cell, cuts, room = VERDICT.search(expected).groups()
        rows.append({"file": name, "top": top, "ties": [(x, y, x + w, y + h) for w, h, x, y in boxes],
                     "p_columns": xs, "held": held, "landed": landed, "names": what, "cell": cell,
                     "cuts": int(cuts), "room": int(room)})
    return rows


def _inside(c, b):
    return b[0] <= c[0] and b[1] <= c[1] and c[2] <= b[2] and c[3] <= b[3]


def _boxes(cell, layer):
    return [tuple(round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.polygons if (p.layer, p.datatype) == LAYERS[layer]]


def case_terminals(cell, row) -> list:
    """The terminals the row names, as boxes (nm) of the landed cell: its tap shapes, or the
    p diffusion (under psdm) around each named column."""
    if row["ties"]:
        taps = _boxes(cell, "tap")
        assert sorted(row["ties"]) == sorted(b for b in taps if b in row["ties"]), (row["ties"], taps)
        return row["ties"]
    psdm = _boxes(cell, "psdm")
    pdiff = [b for b in _boxes(cell, "diff") if any(_inside(b, p) for p in psdm)]
    return [(x - 85, p[1], x + 85, p[3]) for x in row["p_columns"] for p in pdiff if p[0] < x < p[2]]


def build_case_input(row, landed, path) -> list:
    """The row's input: the landed cell with all but `held` licon1 cuts (the lowest) of each
    named terminal left out. Returns the named terminals' boxes (nm)."""
    lib = gdstk.read_gds(str(landed))
    cell = next(c for c in lib.top_level() if c.name == row["top"])
    terms = case_terminals(cell, row)
    assert len(terms) == len(row["ties"]) + len(row["p_columns"]), terms
    drop = []
    for b in terms:
        cuts = sorted((p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["licon1"]
                       and _inside(tuple(round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1])), b)),
                      key=lambda p: p.bounding_box()[0][1])
        assert len(cuts) == row["landed"], (b, len(cuts))
        drop += cuts[row["held"]:]
    cell.remove(*drop)
    lib.write_gds(str(path))
    return terms


@pytest.fixture(scope="module")
def case_result():
    out = kit.run_dir("checks", "test_contacts_case")
    cells = build(out / "cells")
    result = {}
    for which, folder in CASE_DIRS.items():
        assert (folder / "README.md").is_file(), f"case {CASE} not found at {folder}"
        rows = case_rows(folder)
        paths, named = [], {}
        for row in rows:
            path = out / which / row["file"]
            path.parent.mkdir(parents=True, exist_ok=True)
            named[row["file"]] = build_case_input(row, cells[row["top"]].gds, path)
            paths.append(path)
        checked = contacts.run(paths, out / which / "check")
        result[which] = [(row, named[row["file"]], checked[out / which / row["file"]]) for row in rows]
    return result


def test_the_shared_case_is_there_and_committed():
    assert (CASE_DIRS["shared"] / "README.md").read_text() == (CASE_DIRS["committed"] / "README.md").read_text()
    rows = case_rows(CASE_DIRS["committed"])
    assert [(r["file"], r["top"], r["cell"], len(r["ties"]), len(r["p_columns"]), r["held"], r["landed"],
             r["cuts"], r["room"]) for r in rows] == [
        ("tap_one_licon_per_tie.gds", "tap", "tap", 2, 0, 1, 2, 1, 2),
        ("eel_buf_one_licon_per_p_column.gds", "eel_buf", "eel_buf", 0, 3, 1, 3, 1, 3)]


@pytest.mark.parametrize("which", list(CASE_DIRS))
def test_case_contacts_room(case_result, which):
    for row, named, terms in case_result[which]:
        bad = contacts.short(terms)
        text = [contacts.describe(row["cell"], t) for t in bad]
        assert len(bad) == len(named), text
        for b, t in zip(sorted(named), sorted(bad, key=lambda t: t["box_um"])):
            x0, y0, x1, y1 = (v * 1000 for v in t["box_um"])
            assert x0 - 0.5 <= b[0] and b[2] <= x1 + 0.5 and y0 - 0.5 <= b[1] and b[3] <= y1 + 0.5, (b, text)
            assert (t["cuts"], t["room"]) == (row["cuts"], row["room"]), text
            assert contacts.describe(row["cell"], t).endswith(f": {row['cuts']} licon1 where {row['room']} fit")


# ------------------------------------------------------------------ the report

def test_an_incomplete_report_fails():
    line = "terminal\tkind=tap\tcut=licon1\tnet=VPWR\tbox_um=0,0,1,1\tcuts=2\troom=2\n"
    assert len(contacts.parse(line + "done\tterminals=1\n")) == 1
    with pytest.raises(contacts.ContactsError, match="no 'done'"):
        contacts.parse(line)
    with pytest.raises(contacts.ContactsError, match="unknown terminal kind"):
        contacts.parse(line.replace("kind=tap", "kind=well") + "done\n")
    with pytest.raises(contacts.ContactsError, match="reason"):
        contacts.parse("error\tgds=x.gds\treason=2 top cells\ndone\n")


def test_unreadable_or_two_top_cells_fail():
    out = kit.run_dir("checks", "test_contacts_bad_input")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("a", "b"):
        lib.add(gdstk.Cell(name))
    lib.write_gds(str(out / "two_tops.gds"))
    with pytest.raises(contacts.ContactsError, match="2 top cells"):
        contacts.run([out / "two_tops.gds"], out)
    with pytest.raises(contacts.ContactsError, match="cannot read"):
        contacts.run([out / "absent.gds"], out)
