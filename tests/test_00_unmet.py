"""The unmet list: a miss must be listed, a listed figure must still miss."""
import pytest

from ucharge import unmet

TEXT = """| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_fall_transition` | fall | 8 ns | 9.4 ns | views/lib |
"""


def test_rows_parse():
    assert list(unmet.rows(TEXT)) == ["eel_fall_transition"]
    assert unmet.rows(TEXT)["eel_fall_transition"]["limit"] == "8 ns"


def test_listed_miss_passes_unlisted_miss_fails():
    unmet.gate("eel_fall_transition", False, "9.4 ns", TEXT)
    with pytest.raises(unmet.UnmetError):
        unmet.gate("residual_tt", False, "51 mV", TEXT)


def test_listed_figure_that_passes_must_leave():
    with pytest.raises(unmet.UnmetError):
        unmet.gate("eel_fall_transition", True, "7.9 ns", TEXT)
    unmet.gate("residual_tt", True, "12 mV", TEXT)


def test_project_list_parses():
    figures = unmet.tables()["figure"]
    for key, row in figures.items():
        assert row["limit"] and row["measured"] and row["where"], key


TWO = TEXT + """
| key | deliverable | SPEC.md | missing |
|---|---|---|---|
| `eel_and2` | cell | Use case 2 | not drawn |
"""


def test_both_tables_parse_by_their_headers():
    t = unmet.tables(TWO)
    assert list(t) == ["figure", "deliverable"]
    assert t["deliverable"]["eel_and2"]["missing"] == "not drawn"
    assert sorted(unmet.rows(TWO)) == ["eel_and2", "eel_fall_transition"]


def test_malformed_or_twice_listed_row_fails():
    with pytest.raises(unmet.UnmetError, match="malformed"):
        unmet.tables(TWO + "| `eel_or2` | cell | Use case 2 |\n")
    with pytest.raises(unmet.UnmetError, match="malformed"):
        unmet.tables(TWO + "| eel_or2 | cell | Use case 2 | not drawn |\n")
    with pytest.raises(unmet.UnmetError, match="listed twice"):
        unmet.tables(TWO + "| `eel_fall_transition` | cell | Use case 2 | not drawn |\n")
