"""The stage runner: every test file belongs to a stage, and a stage with no test file
fails the run."""
from pathlib import Path

import pytest

from ucharge import stages


def _files(names):
    return [Path("tests") / n for n in names]


def test_project_stages_all_have_tests():
    plan = stages.stage_files()
    assert stages.without_tests(plan) == []
    assert [name for name, _ in plan] == [name for name, _ in stages.STAGES]


def test_stage_without_test_file_fails():
    plan = stages.stage_files(_files(["test_01_spec.py", "test_10_drc.py", "test_sim_chain.py",
                                      "test_lef.py"]))
    assert stages.without_tests(plan) == ["block: SDC, phase rule, routed block"]


def test_file_in_no_stage_fails():
    with pytest.raises(SystemExit, match="test_zz_orphan.py"):
        stages.stage_files(_files(["test_01_spec.py", "test_zz_orphan.py"]))


def test_closing_line_counts():
    assert stages.counts("...\n3 failed, 40 passed, 1 error in 2.0s\n") == {"passed": 40, "failed": 3, "error": 1}
