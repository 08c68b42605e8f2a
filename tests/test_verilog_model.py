"""The eel_buf Verilog model: its delays are the tt Liberty's, and Icarus runs it."""
import re
import subprocess
from pathlib import Path

from ucharge.kit import ROOT
from ucharge.views import liberty, verilog

MODEL, TAP = ROOT / "views" / "verilog" / "eel_buf.v", ROOT / "views" / "verilog" / "tap.v"
BENCH = Path(__file__).parent / "cases" / "views" / "eel_buf_tb.v"


def model_delays(path=MODEL):
    found = re.findall(r"localparam real (\w+) = ([0-9.eE+-]+);", Path(path).read_text())
    return {k: float(v) for k, v in found}


def test_delays_equal_liberty_values():
    lib = liberty.read(verilog.LIB)
    want = {f"{e.upper()}_{pin}": verilog.arc_value(lib, "eel_buf", pin, f"{t}_edge", f"cell_{e}",
                                                   transition=6.0, load=0.010)
            for pin in ("Y", "YB") for e, t in (("rise", "rising"), ("fall", "falling"))}
    assert model_delays() == want
    assert MODEL.read_text() == verilog.eel_buf() and TAP.read_text() == verilog.tap()


def test_changed_liberty_changes_model(tmp_path):
    text = verilog.LIB.read_text()
    rise = model_delays()["RISE_Y"]
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(liberty.num(rise), liberty.num(rise * 2)))
    doubled = model_delays_of(verilog.eel_buf(changed), tmp_path)["RISE_Y"]
    assert doubled == float(liberty.num(rise * 2))


def model_delays_of(text, tmp_path):
    path = tmp_path / "model.v"
    path.write_text(text)
    return model_delays(path)


def test_icarus_runs_model(tmp_path):
    run = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", str(MODEL), str(TAP), str(BENCH)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    out = tmp_path / "eel_buf_tb.out"
    assert out.is_file(), "the bench wrote no output"
    lines = [line.split() for line in out.read_text().splitlines()]
    d = model_delays()
    # hold samples: data 1, 0, invalid, invalid, 1; wait samples: both rails 0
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


def _table(text, pin, timing_type, kind):
    """(variables, index_1, index_2, rows) of one eel_buf table, read from the Liberty text
    with regular expressions alone (not through ucharge.views.liberty)."""
    cell = text[text.index("cell (eel_buf)"):]
    body = cell[cell.index(f"pin ({pin})"):]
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
    """arc_value at the two off-diagonal points of every CK -> Y/YB delay table equals the
    table read here (row = index_1 = CK transition, column = index_2 = load); a transposed
    lookup (row by load, column by transition) gives another number at each."""
    text = verilog.LIB.read_text()
    lib = liberty.read(verilog.LIB)
    for pin in ("Y", "YB"):
        for edge, timing_type in (("rise", "rising_edge"), ("fall", "falling_edge")):
            kind = f"cell_{edge}"
            variables, trans, loads, rows = _table(text, pin, timing_type, kind)
            assert variables == ["input_net_transition", "total_output_net_capacitance"]
            assert len(rows) == len(trans) == 2 and all(len(r) == len(loads) == 2 for r in rows)
            for i, j in ((0, 1), (1, 0)):
                got = verilog.arc_value(lib, "eel_buf", pin, timing_type, kind,
                                        transition=trans[i], load=loads[j])
                assert got == rows[i][j], (pin, kind, trans[i], loads[j])
                assert rows[j][i] != got, (pin, kind, "transposed lookup gives the same number")
