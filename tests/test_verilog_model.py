"""The Verilog models: every library cell has one; the committed ones are the generator's
output on the tt Liberty file and their delays are its values at the stated point; Icarus
runs every model. The generators are also run on tests/cases/views/shape.lib (the
Liberty file's shape with made-up numbers, make_cases.py), so they are tested whether or
not the real file holds a cell yet; a cell or index point missing from the file fails
naming it."""
import re
import subprocess
from pathlib import Path

import pytest

from ucharge.cells import library
from ucharge.kit import ROOT
from ucharge.views import liberty, verilog

MODELS = ROOT / "views" / "verilog"
CASES = Path(__file__).parent / "cases" / "views"
SHAPE = CASES / "shape.lib"
TIMED = list(verilog.CLOCKED) + ["inv_3v3"]
# (cell, pin, timing type, table, index_1, index_2): the point each model's delay comes from
POINTS = {c: [(p, f"{t}_edge", f"cell_{e}", 6.0, 0.010) for p in ("Y", "YB")
              for e, t in (("rise", "rising"), ("fall", "falling"))] for c in verilog.CLOCKED}
POINTS["inv_3v3"] = [("Y", "combinational", f"cell_{e}", 0.1, 0.010) for e in ("rise", "fall")]


def model_delays(path):
    found = re.findall(r"localparam real (\w+) = ([0-9.eE+-]+);", Path(path).read_text())
    return {k: float(v) for k, v in found}


def _name(pin, kind):
    return f"{kind.split('_')[1].upper()}_{pin}"


def test_every_library_cell_has_a_model():
    assert set(verilog.CELLS) == set(library.CELLS)
    assert set(verilog.CLOCKED) == set(library.CLOCKED)


@pytest.mark.parametrize("cell", verilog.CELLS)
def test_committed_model_is_generated(cell):
    path = MODELS / f"{cell}.v"
    assert path.is_file(), f"no committed model {path.name} (python -m ucharge.views.verilog)"
    assert path.read_text() == verilog.model(cell, verilog.LIB)


@pytest.mark.parametrize("cell", TIMED)
def test_delays_equal_liberty_values(cell):
    lib = liberty.read(verilog.LIB)
    want = {_name(pin, kind): verilog.arc_value(lib, cell, pin, tt, kind, transition=tr, load=ld)
            for pin, tt, kind, tr, ld in POINTS[cell]}
    assert model_delays(MODELS / f"{cell}.v") == want


@pytest.mark.parametrize("cell", TIMED)
def test_shape_liberty_delays(cell, tmp_path):
    """On shape.lib each delay is the table entry read here with regular expressions alone
    (row = index_1, column = index_2) at the model's point."""
    text = SHAPE.read_text()
    (tmp_path / f"{cell}.v").write_text(verilog.model(cell, SHAPE))
    want = {}
    for pin, tt, kind, tr, ld in POINTS[cell]:
        _, i1, i2, rows = _table(text, cell, pin, tt, kind)
        want[_name(pin, kind)] = rows[i1.index(tr)][i2.index(ld)]
    assert model_delays(tmp_path / f"{cell}.v") == want
    assert len(set(want.values())) == len(want)


def test_missing_cell_fails_naming_it(tmp_path):
    text = SHAPE.read_text()
    start = text.index("  cell (ecrl_buf)")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:start] + text[text.index("  cell (eel_in)"):])
    with pytest.raises(verilog.LibertyMissing, match="no cell ecrl_buf"):
        verilog.model("ecrl_buf", cut)
    with pytest.raises(verilog.LibertyMissing, match="ecrl_buf") as err:
        verilog.write(tmp_path / "out", cut)
    assert "eel_in" not in str(err.value)
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == sorted(
        f"{c}.v" for c in verilog.CELLS if c != "ecrl_buf")


def test_missing_index_point_fails_naming_it(tmp_path):
    text = SHAPE.read_text()
    moved = tmp_path / "moved.lib"
    moved.write_text(text.replace('"0.05, 0.1, 0.2,', '"0.05, 0.11, 0.2,'))
    with pytest.raises(verilog.LibertyMissing, match=r"inv_3v3/Y cell_rise: no index point \(0.1, 0.01\)"):
        verilog.model("inv_3v3", moved)


def test_changed_liberty_changes_model(tmp_path):
    text = verilog.LIB.read_text()
    rise = model_delays(MODELS / "eel_buf.v")["RISE_Y"]
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(liberty.num(rise), liberty.num(rise * 2)))
    (tmp_path / "model.v").write_text(verilog.clocked("eel_buf", changed))
    assert model_delays(tmp_path / "model.v")["RISE_Y"] == float(liberty.num(rise * 2))


def _icarus(cell, model, tmp_path, defines=()):
    bench = CASES / (f"{cell}_tb.v" if cell in TIMED else "nologic_tb.v")
    if cell not in TIMED:
        defines = (f"-DCELL={cell}", *defines)
    run = subprocess.run(["iverilog", "-g2012", *defines, "-o", "tb.vvp", str(model), str(bench)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    out = tmp_path / f"{bench.stem}.out"
    assert out.is_file(), "the bench wrote no output"
    return [line.split() for line in out.read_text().splitlines()]


def check_clocked(lines, d):
    """The five cycles of the clocked benches: data 1, 0, invalid, invalid, 1."""
    holds = [w[2:] for w in lines if w[0] == "hold"]
    assert holds == [["1", "0"], ["0", "1"], ["x", "x"], ["x", "x"], ["1", "0"]]
    assert [w[2:] for w in lines if w[0] == "wait"] == [["0", "0"]] * 5
    # every change: at CK rise (5 + 40k ns) plus the rise delay, at CK fall plus the fall delay
    want = []
    for k, (y, yb) in enumerate([("1", "0"), ("0", "1"), ("x", "x"), ("x", "x"), ("1", "0")]):
        for rail, v in (("Y", y), ("YB", yb)):
            if v != "0":
                want += [(rail, 5 + 40 * k + d[f"RISE_{rail}"], v),
                         (rail, 25 + 40 * k + d[f"FALL_{rail}"], "0")]
    got = [(w[2], float(w[1]), w[3]) for w in lines if w[0] == "change"]
    assert len(got) == len(want)
    for (rail, t, v), (wrail, wt, wv) in zip(sorted(got), sorted(want)):
        assert (rail, v) == (wrail, wv) and abs(t - wt) <= 0.0005 + 1e-9, (rail, t, wt)


def check_inverter(lines, d):
    assert [w[1:] for w in lines if w[0] == "sample"] == [[str(k), str(k % 2), str(1 - k % 2)]
                                                         for k in range(5)]
    got = [(float(w[1]), w[3]) for w in lines if w[0] == "change"]
    want = [(d["RISE_Y"], "1")] + [(10 * k + d["FALL_Y" if k % 2 else "RISE_Y"], str(1 - k % 2))
                                   for k in range(1, 5)]
    assert len(got) == len(want)
    for (t, v), (wt, wv) in zip(got, want):
        assert v == wv and abs(t - wt) <= 0.0005 + 1e-9, (t, wt)


def check(cell, model, tmp_path):
    if cell in TIMED:
        lines = _icarus(cell, model, tmp_path)
        (check_clocked if cell in verilog.CLOCKED else check_inverter)(lines, model_delays(model))
    else:
        for i, defines in enumerate(((), ("-DUSE_POWER_PINS",))):
            (tmp_path / str(i)).mkdir()
            assert _icarus(cell, model, tmp_path / str(i), defines) == [["ok"]]


@pytest.mark.parametrize("cell", verilog.CELLS)
def test_icarus_runs_committed_model(cell, tmp_path):
    model = MODELS / f"{cell}.v"
    assert model.is_file(), f"no committed model {model.name}"
    check(cell, model, tmp_path)


@pytest.mark.parametrize("cell", verilog.CELLS)
def test_icarus_runs_shape_model(cell, tmp_path):
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.model(cell, SHAPE))
    check(cell, model, tmp_path)


def _table(text, cell, pin, timing_type, kind):
    """(variables, index_1, index_2, rows) of one table, read from the Liberty text with
    regular expressions alone (not through ucharge.views.liberty)."""
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
    body = body[body.index(f"pin ({pin})"):]
    body = body[:body.index("\n    pin (") if "\n    pin (" in body else len(body)]
    arc = next(t for t in body.split("timing ()")[1:] if f"timing_type : {timing_type};" in t)
    m = re.search(rf"{kind} \((\w+)\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);"
                  rf"\s*values \(([^;]*)\);", arc)
    tpl = re.search(rf"lu_table_template \({m.group(1)}\) \{{([^}}]*)\}}", text).group(1)
    variables = re.findall(r"variable_\d : (\w+);", tpl)
    floats = lambda s: [float(x) for x in s.split(",")]
    rows = [floats(r) for r in re.findall(r'"([^"]*)"', m.group(4))]
    return variables, floats(m.group(2)), floats(m.group(3)), rows


def test_off_diagonal_entries_read_row_transition_column_load():
    """arc_value at every off-diagonal point of every CK -> Y/YB delay table equals the
    table read here (row = index_1 = CK transition, column = index_2 = load); a transposed
    lookup (row by load, column by transition) gives another number at each."""
    text = verilog.LIB.read_text()
    lib = liberty.read(verilog.LIB)
    for pin in ("Y", "YB"):
        for edge, timing_type in (("rise", "rising_edge"), ("fall", "falling_edge")):
            kind = f"cell_{edge}"
            variables, trans, loads, rows = _table(text, "eel_buf", pin, timing_type, kind)
            assert variables == ["input_net_transition", "total_output_net_capacitance"]
            n = len(trans)
            assert len(rows) == n == len(loads) >= 2 and all(len(r) == n for r in rows)
            for i, j in [(i, j) for i in range(n) for j in range(n) if i != j]:
                got = verilog.arc_value(lib, "eel_buf", pin, timing_type, kind,
                                        transition=trans[i], load=loads[j])
                assert got == rows[i][j], (pin, kind, trans[i], loads[j])
                assert rows[j][i] != got, (pin, kind, "transposed lookup gives the same number")
