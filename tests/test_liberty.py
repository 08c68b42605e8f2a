"""Liberty writer/parser and the regeneration check (committed vs regenerated figures)."""
import re
from pathlib import Path

import pytest

from ucharge.kit import ROOT
from ucharge.views import liberty

LIBS = [ROOT / "views" / "lib" / f"ucharge__{c}.lib" for c in ("tt_025C_3v30", "ss_100C_3v30")]
TT = LIBS[0]


def small_library():
    g = liberty.Group("library", "demo")
    g.add("time_unit", '"1ns"').add("capacitive_load_unit", ("1", "pf"))
    c = g.sub("cell", "x")
    c.add("area", "1.5")
    p = c.sub("pin", "Y").add("direction", "output")
    t = p.sub("timing").add("related_pin", '"CK"').add("timing_type", "rising_edge")
    liberty.table(t, "cell_rise", "tpl", [[1.0, 2.0], [3.0, 4.0]], [4.8, 6.0], [0.005, 0.01])
    liberty.table(t, "rise_transition", "scalar", 2.5)
    return g


def test_round_trip_of_written_text():
    g = small_library()
    text = liberty.write(g, "a comment\nover two lines")
    back = liberty.parse(text)
    assert back == g
    assert liberty.write(back) == liberty.write(g)


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_files_read_back_whole(path):
    text = Path(path).read_text()
    lib = liberty.parse(text)
    # every statement of the file is in the tree: re-writing gives the same body
    body = text[text.index("library ("):]
    assert liberty.write(lib) == body
    cell = lib.find("cell", "eel_buf")[0]
    assert {p.name for p in cell.find("pin")} == {"A", "AB", "CK", "PULSE", "Y", "YB"}
    assert lib.find("cell", "tap")[0].find("pin") == []


def test_parser_rejects_broken_text():
    text = liberty.write(small_library())
    with pytest.raises(ValueError):
        liberty.parse(text.rstrip()[:-1])          # missing closing brace
    with pytest.raises(ValueError):
        liberty.parse(text.replace("area : 1.5;", "area 1.5;"))


# ---------------------------------------------------------------- regeneration check

def _edit(text, kind, row, col, change):
    """Text with one entry of the first `kind` table of pin Y changed by change(x)."""
    start = text.index("pin (Y)")
    start = text.index(f"{kind} (", start)
    vstart = text.index("values (", start)
    vend = text.index(");", vstart)
    rows = re.findall(r'"([^"]*)"', text[vstart:vend])
    cells = [[float(x) for x in r.split(",")] for r in rows]
    old = cells[row][col]
    cells[row][col] = change(old)
    new_rows = ", \\\n".join('"' + ", ".join(liberty.num(x) for x in r) + '"' for r in cells)
    return text[:vstart] + f"values ({new_rows}" + text[vend:], old


def _check(tmp_path, text):
    path = tmp_path / "regenerated.lib"
    path.write_text(text)
    return liberty.compare_files(TT, path)


def test_identical_copy_passes(tmp_path):
    assert _check(tmp_path, TT.read_text()) == []


@pytest.mark.parametrize("factor,ok",
                         [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_time_tolerance_relative(tmp_path, factor, ok):
    # the CK -> Y rise delay at (6 ns, 0.01 pF): about 1 ns, so 1 % >> 0.5 ps
    text, old = _edit(TT.read_text(), "cell_rise", 1, 1, lambda x: x * factor)
    assert old * 0.01 > 0.0005
    assert (_check(tmp_path, text) == []) is ok


@pytest.mark.parametrize("delta_ps,ok", [(0.4, True), (0.6, False)])
def test_time_tolerance_absolute_floor(tmp_path, delta_ps, ok):
    # a 0.02 ns entry: 1 % is 0.2 ps, so the 0.5 ps floor governs
    text, _ = _edit(TT.read_text(), "cell_fall", 0, 0, lambda x: 0.02)
    committed = tmp_path / "committed.lib"
    committed.write_text(text)
    moved, _ = _edit(text, "cell_fall", 0, 0, lambda x: x + delta_ps / 1000)
    regenerated = tmp_path / "regenerated.lib"
    regenerated.write_text(moved)
    assert (liberty.compare_files(committed, regenerated) == []) is ok


@pytest.mark.parametrize("factor,ok", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_other_figure_tolerance(tmp_path, factor, ok):
    text = TT.read_text()
    m = re.search(r"(pin \(A\) \{\s*direction : input;\s*capacitance : )([0-9.e-]+);", text)
    new = text[:m.start(2)] + liberty.num(float(m.group(2)) * factor) + text[m.end(2):]
    assert (_check(tmp_path, new) == []) is ok


def test_halved_delay_fails(tmp_path):
    text, _ = _edit(TT.read_text(), "cell_rise", 0, 0, lambda x: x / 2)
    diffs = _check(tmp_path, text)
    assert len(diffs) == 1 and "cell_rise" in diffs[0]


def test_structure_changes_fail(tmp_path):
    text = TT.read_text()
    assert _check(tmp_path, text.replace('index_2 ("0.005, 0.01, 0.02")', 'index_2 ("0.005, 0.01, 0.03")', 1))
    assert _check(tmp_path, text.replace("setup_rising;", "setup_falling;", 1))
    no_yb = re.sub(r"    pin \(YB\) \{.*?\n    \}\n", "", text, flags=re.S)
    assert "pin (YB)" not in no_yb and _check(tmp_path, no_yb)


def test_missing_file_fails(tmp_path):
    assert liberty.compare_files(TT, tmp_path / "absent.lib")
