"""The stage runner: every test file belongs to a stage, a stage with no test file fails
the run, and the order is enforced (SPEC.md "The CI check"): after the first failed stage
no later stage runs, each is reported as not run with the stage that stopped it, and the
run fails. The planted stages below are small test files that pytest really runs; each
leaves a marker file when it runs, so a stage reported unrun is also proven unrun."""
from pathlib import Path

import pytest

from ucharge import stages

NAMES = [name for name, _ in stages.STAGES]

PASSING = """
from pathlib import Path
def test_runs():
    Path(__file__).with_suffix(".ran").write_text("")
def test_also_passes():
    assert True
"""
# One way each for a stage to fail, each just past passing: the rest of its tests pass.
FAILING = {
    "one test fails": PASSING + "def test_fails():\n    assert 1 == 2\n",
    "collection error": "import ucharge_no_such_module\n" + PASSING,
    "pytest crashes": PASSING + "import os\ndef test_crash():\n    os._exit(3)\n",
    "pytest exits 4 after its summary": "import atexit, os\natexit.register(os._exit, 4)\n" + PASSING,
    "one test skipped": PASSING + "import pytest\ndef test_skips():\n    pytest.skip('planted')\n",
    "one test xfailed": PASSING + "import pytest\n@pytest.mark.xfail\ndef test_x():\n    assert 0\n",
    "one test xpassed": PASSING + "import pytest\n@pytest.mark.xfail\ndef test_x():\n    assert 1\n",
    "no test in the file": "from pathlib import Path\nPath(__file__).with_suffix('.ran').write_text('')\n",
    "no test file": None,
}
REASON = {
    "one test fails": "FAILED: 2 passed, 1 failed (pytest exit 1)",
    "collection error": "FAILED: 0 passed, 1 failed (pytest exit 2)",
    "pytest crashes": "FAILED: 0 passed, 0 failed (pytest exit 3)",
    "pytest exits 4 after its summary": "FAILED: 2 passed, 0 failed (pytest exit 4)",
    "one test skipped": "FAILED: 2 passed, 0 failed (1 skipped)",
    "one test xfailed": "FAILED: 2 passed, 0 failed (1 xfailed)",
    "one test xpassed": "FAILED: 2 passed, 0 failed (1 xpassed)",
    "no test in the file": "FAILED: 0 passed, 0 failed (pytest exit 5)",
    "no test file": "FAILED: no test file",
}


def _files(names):
    return [Path("tests") / n for n in names]


def _plan(tmp_path, failing_at=None, kind="one test fails"):
    """The five stages, one planted file each; the stage at failing_at fails by kind."""
    plan = []
    for k, name in enumerate(NAMES):
        text = FAILING[kind] if k == failing_at else PASSING
        if text is None:
            plan.append((name, []))
            continue
        f = tmp_path / f"test_stage{k}.py"
        f.write_text(text)
        plan.append((name, [f]))
    return plan


def _ran(tmp_path):
    return [k for k in range(len(NAMES)) if (tmp_path / f"test_stage{k}.ran").exists()]


def _rows(report):
    lines = report.read_text().splitlines()[2:]
    return [[c.strip() for c in line.strip("|").split("|")] for line in lines]


def test_project_stages_all_have_tests():
    plan = stages.stage_files()
    assert stages.without_tests(plan) == []
    assert [name for name, _ in plan] == NAMES


def test_stage_without_test_file_fails():
    plan = stages.stage_files(_files(["test_01_spec.py", "test_10_drc.py", "test_sim_chain.py",
                                      "test_lef.py"]))
    assert stages.without_tests(plan) == ["block: SDC, phase rule, routed block"]


def test_file_in_no_stage_fails():
    with pytest.raises(SystemExit, match="test_zz_orphan.py"):
        stages.stage_files(_files(["test_01_spec.py", "test_zz_orphan.py"]))


def test_closing_line_counts():
    assert stages.counts("...\n3 failed, 40 passed, 1 error in 2.0s\n") == {
        "passed": 40, "failed": 3, "error": 1, "skipped": 0, "xfailed": 0, "xpassed": 0}
    assert stages.counts("x\n5 passed, 2 skipped, 1 xfailed, 1 xpassed, 2 errors in 1s\n") == {
        "passed": 5, "failed": 0, "error": 2, "skipped": 2, "xfailed": 1, "xpassed": 1}


def test_every_stage_runs_when_each_passes(tmp_path, capsys):
    report = tmp_path / "stage_times.md"
    assert stages.run(_plan(tmp_path), report) == 0
    assert _ran(tmp_path) == list(range(len(NAMES)))
    assert [(r[0], r[2]) for r in _rows(report)] == [(n, "ok: 2 passed, 0 failed") for n in NAMES]
    assert capsys.readouterr().out.rstrip().splitlines()[-1] == "10 passed, 0 failed"


@pytest.mark.parametrize("failing_at", range(len(NAMES)), ids=NAMES)
def test_first_failed_stage_stops_the_later_ones(tmp_path, capsys, failing_at):
    """A failing first, middle or last stage: the earlier ones ran and passed, no later one
    ran, each later one is listed as not run with the stage that stopped it, and the run
    fails."""
    report = tmp_path / "stage_times.md"
    assert stages.run(_plan(tmp_path, failing_at), report) == 1
    assert _ran(tmp_path) == list(range(failing_at + 1))
    stopper = NAMES[failing_at]
    want = [(n, "ok: 2 passed, 0 failed") for n in NAMES[:failing_at]]
    want += [(stopper, REASON["one test fails"])]
    want += [(n, f"NOT RUN: stopped by stage '{stopper}'") for n in NAMES[failing_at + 1:]]
    rows = _rows(report)
    assert [(r[0], r[2]) for r in rows] == want
    assert [r[1] == "-" for r in rows] == [k > failing_at for k in range(len(NAMES))]
    out = capsys.readouterr().out
    for n in NAMES[failing_at + 1:]:
        assert f"== stage '{n}': NOT RUN, stopped by stage '{stopper}'" in out
    unrun = len(NAMES) - failing_at - 1
    tail = f"; {unrun} stage{'s' * (unrun > 1)} not run, stopped by stage '{stopper}'" if unrun else ""
    assert out.rstrip().splitlines()[-1] == f"{2 * failing_at + 2} passed, 1 failed{tail}"


@pytest.mark.parametrize("kind", list(FAILING))
def test_each_kind_of_failure_stops_the_run(tmp_path, kind):
    """Each way a stage fails, planted in the middle stage with the rest of it passing,
    stops the two stages after it."""
    report = tmp_path / "stage_times.md"
    assert stages.run(_plan(tmp_path, 2, kind), report) == 1
    ran = [0, 1] if kind in ("collection error", "no test file") else [0, 1, 2]
    assert _ran(tmp_path) == ran
    assert [r[2] for r in _rows(report)] == ["ok: 2 passed, 0 failed"] * 2 + [REASON[kind]] + [
        f"NOT RUN: stopped by stage '{NAMES[2]}'"] * 2


def test_main_exits_nonzero_and_writes_the_table(tmp_path, monkeypatch):
    """`make test` calls main(): the planted plan stops at its first stage, main exits 1
    and build/stage_times.md lists the four stages not run."""
    monkeypatch.setattr(stages, "stage_files", lambda: _plan(tmp_path, 0))
    monkeypatch.setattr(stages, "BUILD", tmp_path / "build")
    with pytest.raises(SystemExit) as stop:
        stages.main()
    assert stop.value.code == 1
    assert [r[2] for r in _rows(tmp_path / "build" / "stage_times.md")][1:] == [
        f"NOT RUN: stopped by stage '{NAMES[0]}'"] * 4


def test_no_stage_at_all_fails(tmp_path):
    assert stages.run([], tmp_path / "stage_times.md") == 1
