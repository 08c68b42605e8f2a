"""The unmet list, item by item: a miss is excused only at the items its figure row names
and only while it measures what the row states (within the regeneration tolerance); a
listed item that passes, or that its gate does not measure, fails; the deliverables
table parses beside it. The routed EEL row's residual sets of the shared case
c-unmet-items go through the energy bench's own gate."""
import pytest

from tests import energy_fake as fake
from ucharge import unmet
from ucharge.kit import ROOT
from ucharge.sim import energy_bench as E
from ucharge.unmet import Item

TEXT = """| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_fall_transition` | fall | 8 ns | `eel_buf tt` 9.4 ns; `eel_in ss` 10.24 ns (CK 7.5 ns) | views/lib |
"""


def _items(buf=9.4, eel_in=10.24, other=7.9):
    return [Item("eel_buf tt", buf, "ns", buf <= 8.0), Item("eel_in ss", eel_in, "ns", eel_in <= 8.0),
            Item("eel_buf ss", other, "ns", other <= 8.0)]


def test_rows_and_entries_parse():
    assert list(unmet.rows(TEXT)) == ["eel_fall_transition"]
    assert unmet.rows(TEXT)["eel_fall_transition"]["limit"] == "8 ns"
    assert unmet.listed("eel_fall_transition", TEXT) == {"eel_buf tt": (9.4, "ns"), "eel_in ss": (10.24, "ns")}
    assert unmet.listed("residual_tt", TEXT) is None
    assert unmet.entries("`tt 25 MHz` 0.963; `ss` 25 MHz (50.7 mV at 50 MHz)") == \
        {"tt 25 MHz": (0.963, ""), "ss": (25.0, "MHz")}


@pytest.mark.parametrize("measured", ["9.4 ns", "`eel_buf tt` 9.4 ns and more", "`eel_buf tt` ns",
                                      "`a` 1 mV; `a` 2 mV"])
def test_a_malformed_measured_column_fails(measured):
    with pytest.raises(unmet.UnmetError, match="measured column|twice"):
        unmet.entries(measured, "k")


def test_listed_items_within_tolerance_pass():
    unmet.gate("eel_fall_transition", _items(), TEXT)
    unmet.gate("eel_fall_transition", _items(buf=9.4 * 1.0099, eel_in=10.24 * 0.9901), TEXT)


@pytest.mark.parametrize("side", [1.0101, 0.9899])
@pytest.mark.parametrize("which", ["buf", "eel_in"])
def test_a_listed_item_past_the_tolerance_fails_alone(side, which):
    """One named item moved just past 1 % (up, or down while still a miss), the other
    as stated: the gate names that item."""
    kw = {"buf": 9.4 * side} if which == "buf" else {"eel_in": 10.24 * side}
    with pytest.raises(unmet.UnmetError, match="regeneration tolerance") as e:
        unmet.gate("eel_fall_transition", _items(**kw), TEXT)
    name = "eel_buf tt" if which == "buf" else "eel_in ss"
    assert f"at {name} measures" in str(e.value) and str(e.value).count("measures") == 1


def test_a_miss_at_an_item_the_row_does_not_name_fails():
    unmet.gate("eel_fall_transition", _items(other=8.0), TEXT)
    with pytest.raises(unmet.UnmetError, match="at eel_buf ss .* does not name"):
        unmet.gate("eel_fall_transition", _items(other=8.01), TEXT)


def test_a_listed_item_that_passes_fails():
    with pytest.raises(unmet.UnmetError, match="now meets its limit at eel_buf tt .*take the item off"):
        unmet.gate("eel_fall_transition", _items(buf=8.0), TEXT)
    with pytest.raises(unmet.UnmetError, match="remove its row"):
        unmet.gate("eel_fall_transition", _items(buf=8.0, eel_in=7.99), TEXT)


def test_a_named_item_the_gate_does_not_measure_fails():
    with pytest.raises(unmet.UnmetError, match="eel_in ss, an item its gate does not measure"):
        unmet.gate("eel_fall_transition", _items()[:1] + _items()[2:], TEXT)


def test_an_unlisted_figure_fails_at_its_one_missed_item_and_passes_when_all_pass():
    items = [Item("tt 25 MHz", 50.0, "mV", True), Item("ss 25 MHz", 50.01, "mV", False)]
    with pytest.raises(unmet.UnmetError, match="at ss 25 MHz .*not on UNMET.md") as e:
        unmet.gate("residual_tt", items, TEXT)
    assert str(e.value).count("misses its limit") == 1
    unmet.gate("residual_tt", items[:1], TEXT)


def test_project_list_parses():
    figures = unmet.tables()["figure"]
    for key, row in figures.items():
        assert row["limit"] and row["where"], key
        assert unmet.listed(key), key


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


# ---------------------------------------------------------------- case c-unmet-items

KEY = "eel_chain_wait_residual"
SHARED_CASE = ROOT.parent / "shared" / "cases" / "c-unmet-items" / "residuals.csv"
COMMITTED_CASE = ROOT / "tests" / "fixtures" / "c-unmet-items" / "residuals.csv"
LANDED = (ROOT / "tests" / "cases" / "checks" / "unmet_chain_residual_landed.md").read_text()
SETS = [(src, name, rows) for src, path in (("committed", COMMITTED_CASE), ("shared", SHARED_CASE))
        if path.exists() for name, rows in fake.case_sets(path).items()]


def test_the_shared_case_is_there_and_committed():
    assert SHARED_CASE.exists(), f"missing {SHARED_CASE}"
    assert {n for s, n, _ in SETS if s == "shared"} >= {n for s, n, _ in SETS if s == "committed"}


@pytest.mark.parametrize("src, name, rows", SETS, ids=[f"{s}-{n}" for s, n, _ in SETS])
def test_unmet_items_case(src, name, rows):
    """Every counted stage and rail at its corner and frequency's value, the driver's
    rails at 40 mV; the gate the energy test applies, against the row as it stood."""
    res = fake.results()
    for corner, f, mv, _ in rows:
        fake.set_stages(res, corner, f, mv)
    items = E.check(res, KEY)
    fails = [(E.item_name(c, f), mv) for c, f, mv, want in rows if want.upper().startswith("FAIL")]
    if not fails:
        unmet.gate(KEY, items, LANDED)
        return
    with pytest.raises(unmet.UnmetError) as e:
        unmet.gate(KEY, items, LANDED)
    named = unmet.listed(KEY, LANDED)
    for item, mv in fails:
        why = "regeneration tolerance" if item in named else "does not name"
        assert f"at {item} " in str(e.value) and why in str(e.value), (item, str(e.value))
