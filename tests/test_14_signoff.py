"""reports/signoff.md held to the text of the session's sign-off run (tests/held.py): the
DRC counts, LVS verdicts, sites and area of every cell as `python -m ucharge.signoff.run`
writes them."""
from tests.held import assert_held
from ucharge.cells.library import FILLS, LOGIC
from ucharge.signoff import run


def test_committed_signoff_report_is_this_runs(signoff):
    recs = [signoff[c] for c in LOGIC + FILLS]
    assert [r["cell"] for r in recs if not r["ok"]] == []
    assert_held(run.REPORT, run.report_text(recs))
