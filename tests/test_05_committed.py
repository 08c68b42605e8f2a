"""Committed reports a run remakes (ucharge.committed): a run's own last digits never
overwrite the committed figures; a word, a line, a count or a figure past the tolerance
(SPEC.md, Definitions, Tolerances: 1 %) does, and the files of one command are written
together, so the committed ones come from one run. CI runs the tests, not the commands:
every committed report a command writes is held to the tests' own run of it by a test
(HELD) that fails naming the report, the line and both figures."""
import ast
import re
import shutil

import pytest

from tests.held import largest, moved
from ucharge import committed as C
from ucharge import kit, report
from ucharge.spec import SPEC

# the committed reports written through ucharge.committed (REPORT.md and liberty.md are
# made from committed files alone and written whole)
WRITTEN = ["signoff.md", "chain.md", "independent.md", "block.md", "energy.csv", "energy.md",
           "energy_sweep.csv", "energy_check.md"]
DRAWN = ["REPORT.md", "liberty.md"]          # from committed files alone (a test below)
BY_NO_COMMAND = ["gates.md"]         # written beside the tests it names
# each written report -> the test that holds it to the text of the tests' own run (tests/held.py)
HELD = {
    "signoff.md": "tests/test_14_signoff.py::test_committed_signoff_report_is_this_runs",
    "chain.md": "tests/test_sim_chain.py::test_committed_chain_report_is_this_runs",
    "independent.md": "tests/test_sim_independent.py::test_committed_report_is_this_runs",
    "block.md": "tests/test_block.py::test_committed_block_report_is_this_runs",
    "energy.csv": "tests/test_sim_energy.py::test_committed_reports_are_this_runs",
    "energy.md": "tests/test_sim_energy.py::test_committed_reports_are_this_runs",
    "energy_sweep.csv": "tests/test_sim_energy.py::test_committed_reports_are_this_runs",
    "energy_check.md": "tests/test_sim_energy_check.py::test_committed_report_is_this_runs",
}


def test_every_report_is_written_drawn_or_by_no_command():
    assert sorted(p.name for p in (kit.ROOT / "reports").iterdir()) == sorted(WRITTEN + DRAWN + BY_NO_COMMAND)


@pytest.mark.parametrize("name", WRITTEN)
def test_every_written_report_is_held_to_a_run(name):
    """The named test function exists and holds a report to a run's text."""
    path, func = HELD[name].split("::")
    source = (kit.ROOT / path).read_text()
    found = [f for f in ast.parse(source).body if isinstance(f, ast.FunctionDef) and f.name == func]
    assert len(found) == 1, HELD[name]
    body = ast.get_source_segment(source, found[0])
    assert "assert_held(" in body, HELD[name]


def test_the_tolerance_is_the_specs():
    assert C.REL == SPEC["limits"]["liberty_regen_rel"] == 0.01


@pytest.mark.parametrize("old,new,stands", [
    ("187.921", "187.922", True),                      # a machine's last digit
    ("200.000", "201.990", True), ("200.000", "202.030", False),   # up: inside, just past
    ("200.000", "198.030", True), ("200.000", "197.990", False),   # down: inside, just past
    ("0.42", "0.43", True), ("0.42", "0.44", False),   # one unit of the last digit, two
    ("1.5e-03", "1.6e-03", True), ("1.5e-03", "1.7e-03", False),
    ("-0.50", "-0.51", True), ("-0.50", "0.50", False),
    ("0", "1", False), ("16", "17", False), ("98", "99", False), ("187", "188", True),
])
def test_a_figure_stands_within_the_tolerance_only(old, new, stands):
    assert C.within(old, new) is stands and C.within(new, old) is stands
    assert (C.differences(f"| x | {old} | pass |\n", f"| x | {new} | pass |\n") == []) is stands


@pytest.mark.parametrize("a,b", [("10000", "10101"), ("10101", "10000")])
def test_the_tolerance_is_of_the_larger_figure(a, b):
    """10000 and 10101 differ by 101: within 1 % of 10101 (101.01), not of 10000 (100)."""
    assert C.within(a, b)
    assert not C.within("10000", "10102") and not C.within("10102", "10000")


@pytest.mark.parametrize("a,b", [("0.42", "0.430"), ("0.430", "0.42")])
def test_the_coarser_printing_gives_the_unit(a, b):
    assert C.within(a, b)


def test_names_are_words_not_figures():
    line = "tt_025C_3v30 CK0 PULSE0..3 met2 sha256_0123456789abcdef x41"
    assert C.FIGURE.findall(line) == []
    assert C.FIGURE.findall("41.3 mV (74-79 mV), at 2.5e+06 Hz, 1 %.") == ["41.3", "74", "79", "2.5e+06", "1"]
    assert C.differences(line, line.replace("3v30", "3v31")) != []


TABLE = "".join(f"| tt_025C_3v30 | {k} | Y | {30 + k / 7:.2f} | pass |\n" for k in range(20))


def _moved(text, line, factor):
    """`text` with the figure in column 4 of row `line` (0-based) times `factor`."""
    rows = text.splitlines(keepends=True)
    cells = rows[line].split(" | ")
    cells[3] = f"{float(cells[3]) * factor:.2f}"
    rows[line] = " | ".join(cells)
    return "".join(rows)


@pytest.mark.parametrize("row", [0, 19])
@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_one_figure_past_among_many_within_is_named(row, factor):
    jittered = _jitter(TABLE)
    assert C.differences(TABLE, jittered) == []
    found = C.differences(TABLE, _moved(jittered, row, factor))
    assert len(found) == 1 and found[0].startswith(f"line {row + 1}: committed "), found


def _row(k, change):
    """A change to row k of a table's text."""
    def apply(text):
        rows = text.splitlines(keepends=True)
        rows[k] = change(rows[k])
        return "".join(rows)
    return apply


@pytest.mark.parametrize("change,why", [
    (_row(7, lambda r: r.replace("| pass |", "| FAIL |")), "line 8: words differ"),
    (lambda t: t + "| tt_025C_3v30 | 20 | Y | 32.86 | pass |\n", "20 lines committed, 21 in this run"),
    (_row(3, lambda r: r.replace("| pass |", "| 1 | pass |")), "line 4: words differ"),
    (_row(0, lambda r: r.replace("| 0 | Y |", "| 1 | Y |")), "line 1: committed 0, this run 1"),
])
def test_a_change_in_words_lines_or_counts_is_written(change, why):
    found = C.differences(TABLE, change(_jitter(TABLE)))
    assert len(found) == 1 and found[0].startswith(why), found


def _jitter(text):
    """Every decimal figure moved by one unit of its last digit, up and down in turn: what
    another machine may print."""
    step = iter([1, -1] * len(text))

    def one(m):
        tok = m.group(0)
        unit = C._unit(tok)
        if not unit:
            return tok
        mantissa, e, exp = tok.partition("e") if "e" in tok else tok.partition("E")
        places = len(mantissa.split(".")[1])
        value = float(mantissa) + next(step) * 10.0 ** -places
        return f"{value:.{places}f}{e}{exp}"
    return C.FIGURE.sub(one, text)


@pytest.mark.parametrize("name", WRITTEN)
def test_each_committed_report_stands_a_machines_digits_not_a_change(name):
    path = kit.ROOT / "reports" / name
    text = path.read_text()
    assert C.differences(text, text) == []
    jittered = _jitter(text)
    assert jittered != text and C.differences(text, jittered) == []
    n, m = largest(text)
    bent_text, bent = moved(text, n, m, 1.02)
    found = C.differences(text, bent_text)
    assert found == [f"line {n}: committed {m.group(0)}, this run {bent} (beyond 1%)"], found


def _sweep_moved(text, by):
    """The sweep CSV with e_driven_fj of the ss row at 2.5 MHz moved by `by` (fJ)."""
    rows = [r.split(",") for r in text.splitlines()]
    r = next(r for r in rows if r[:2] == ["ss_100C_3v30", "2500000"])
    col = rows[0].index("e_driven_fj")
    r[col] = f"{float(r[col]) + by:.3f}"
    return "".join(",".join(r) + "\n" for r in rows)


def test_the_case_of_the_sweep_file():
    """The committed energy_sweep.csv with the ss 2.5 MHz driven figure's last digit moved
    (one machine's 187.921 against another's 187.922) stands; 2 % moved does not."""
    text = (kit.ROOT / "reports" / "energy_sweep.csv").read_text()
    assert _sweep_moved(text, 0) == text
    assert C.differences(text, _sweep_moved(text, 0.001)) == []
    assert C.differences(text, _sweep_moved(text, -0.001)) == []
    found = C.differences(text, _sweep_moved(text, 0.02 * 190))
    assert len(found) == 1 and found[0].startswith("line 8: committed "), found


def _files(rundir, **texts):
    paths = {rundir / name: text for name, text in texts.items()}
    for p, t in paths.items():
        p.write_text(t)
    return paths


def test_a_run_within_the_tolerance_leaves_the_files(rundir):
    paths = _files(rundir, a=TABLE, b="x\n")
    before = {p: p.stat().st_mtime_ns for p in paths}
    found = C.write({rundir / "a": _jitter(TABLE), rundir / "b": "x\n"})
    assert found == {rundir / "a": [], rundir / "b": []}
    assert (rundir / "a").read_text() == TABLE and {p: p.stat().st_mtime_ns for p in paths} == before
    assert C.fresh_path(rundir / "a").read_text() == _jitter(TABLE)


@pytest.mark.parametrize("which", ["a", "b"])
def test_one_file_past_the_tolerance_writes_all_of_its_run(rundir, which):
    _files(rundir, a=TABLE, b=TABLE)
    new = {rundir / "a": _jitter(TABLE), rundir / "b": _jitter(TABLE)}
    new[rundir / which] = _moved(new[rundir / which], 5, 1.05)
    found = C.write(new)
    assert [p.name for p, d in found.items() if d] == [which]
    assert all(p.read_text() == t for p, t in new.items())


def test_a_missing_file_is_written_with_the_rest(rundir):
    _files(rundir, a=TABLE)
    new = {rundir / "a": _jitter(TABLE), rundir / "b": "x\n"}
    assert C.write(new)[rundir / "b"] == ["not there"]
    assert all(p.read_text() == t for p, t in new.items())


def test_stale_names_the_file_its_lines_and_a_missing_one(rundir):
    """What CI fails on: each finding names the committed file; a file that is not there
    is one finding; a run within the tolerance is none."""
    path = rundir / "a.md"
    assert C.stale(path, TABLE) == [f"{kit.shown(path)}: not there"]
    path.write_text(TABLE)
    assert C.stale(path, _jitter(TABLE)) == []
    found = C.stale(path, _moved(TABLE, 5, 1.05))
    assert len(found) == 1 and found[0].startswith(f"{kit.shown(path)} line 6: committed "), found
    assert C.fresh_path(path).read_text() == _moved(TABLE, 5, 1.05) and path.read_text() == TABLE


def test_a_digest_is_one_word_that_follows_the_text():
    d1, d2 = C.digest("1\n"), C.digest("2\n")
    assert re.fullmatch(r"sha256_[0-9a-f]{16}", d1) and d1 != d2
    assert C.FIGURE.findall(f"({d1}): ok") == [] and C.differences(f"({d1})", f"({d2})") != []


def test_the_committed_summary_is_what_its_command_writes():
    """REPORT.md and liberty.md are made from committed files alone: the committed ones
    equal what `python -m ucharge.report` writes from them."""
    assert (report.REPORTS / "liberty.md").read_text() == report.liberty_md()
    assert (report.REPORTS / "REPORT.md").read_text() == report.report_md()


@pytest.mark.parametrize("name", [name for _, name, _ in report.SECTIONS])
def test_a_changed_or_missing_report_changes_the_summary(rundir, name):
    reports = rundir / "reports"
    shutil.copytree(report.REPORTS, reports)
    assert report.report_md(reports) == (report.REPORTS / "REPORT.md").read_text()
    title, rest = (reports / name).read_text().split("\n", 1)
    (reports / name).write_text(f"{title}\nA planted line.\n{rest}")
    assert "\nA planted line.\n" in report.report_md(reports)
    (reports / name).unlink()
    assert f"not produced: reports/{name} is missing." in report.report_md(reports)
