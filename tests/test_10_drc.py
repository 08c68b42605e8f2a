"""Cell DRC: Magic full style and the kit's KLayout deck, both zero, on each cell between
taps and on an abutment array; damaged copies and one-error reports must fail."""
from pathlib import Path

import pytest

from ucharge.cells.arrays import strip
from ucharge.cells.library import LOGIC, FILLS
from ucharge.rules.table import RULES
from ucharge.signoff.drc import (magic_drc, klayout_drc, read_magic_report, read_klayout_report,
                                 magic_rules, klayout_rules, gate, SignoffError)
from tests import damage

CASES = Path(__file__).parent / "cases" / "signoff"


@pytest.mark.parametrize("cell", LOGIC + FILLS)
@pytest.mark.parametrize("kind", ["strip", "array"])
def test_cell_drc_clean(signoff, cell, kind):
    """The sign-off run's counts of tap|cell|tap and the abutment array (reports/signoff.md)."""
    rec = signoff[cell]
    gate({"magic": rec[f"{kind}_magic"], "klayout": rec[f"{kind}_klayout"]})


def _met1_gap_copy(cells, rundir, gap):
    """eel_buf with its PULSE pin widened until it stands `gap` nm from the CK pin."""
    eel = cells["eel_buf"]
    pu = eel.pins["PULSE"].rects[0]
    ck = eel.pins["CK"].rects[0]
    assert ck[0] - pu[2] == RULES["m1_space"].relaxed
    box = (pu[2], pu[1], ck[0] - gap, pu[3])
    one = damage.add(eel.gds, rundir / "eel_buf.gds", "eel_buf", "met1", box)
    cells = dict(cells)
    cells["eel_buf"] = type(eel)(**{**eel.__dict__, "gds": one})
    return strip(cells, "eel_buf", rundir / "strip_eel_buf.gds")


def test_spacing_cut_below_kit_rule_caught_by_both_decks(cells, rundir):
    # every error item names the kit's met1 spacing rule, and no other rule
    gds = _met1_gap_copy(cells, rundir, RULES["m1_space"].kit - 5)
    n = magic_drc(gds, "strip_eel_buf", rundir / "magic")
    assert n >= 1
    assert magic_rules(rundir / "magic" / "magic_drc.rpt") == {"met1.2": n}
    n = klayout_drc(gds, "strip_eel_buf", rundir / "klayout")
    assert n >= 1
    assert klayout_rules(rundir / "klayout" / "klayout_drc.xml") == {"m1.2": n}


def test_spacing_at_kit_rule_passes_both_decks(cells, rundir):
    gds = _met1_gap_copy(cells, rundir, RULES["m1_space"].kit)
    gate({"magic": magic_drc(gds, "strip_eel_buf", rundir / "magic"),
          "klayout": klayout_drc(gds, "strip_eel_buf", rundir / "klayout")})


def test_one_error_fails_the_gate():
    with pytest.raises(SignoffError, match="magic"):
        gate({"magic": read_magic_report(CASES / "magic_one_error.rpt")})
    assert magic_rules(CASES / "magic_one_error.rpt") == {"met1.2": 1}
    with pytest.raises(SignoffError, match="klayout"):
        gate({"klayout": read_klayout_report(CASES / "klayout_one_error.xml")})
    # the report declares m1.1, m1.2 and li.3; only its one item counts
    assert klayout_rules(CASES / "klayout_one_error.xml") == {"m1.2": 1}
    gate({"magic": read_magic_report(CASES / "magic_clean.rpt"),
          "klayout": read_klayout_report(CASES / "klayout_clean.xml")})
    assert magic_rules(CASES / "magic_clean.rpt") == {}
    assert klayout_rules(CASES / "klayout_clean.xml") == {}


def test_missing_report_or_fast_style_is_a_failure(rundir):
    for read in (read_magic_report, magic_rules):
        with pytest.raises(SignoffError, match="no Magic DRC report"):
            read(rundir / "none.rpt")
        with pytest.raises(SignoffError, match="full style"):
            read(CASES / "magic_fast_style.rpt")
    for read in (read_klayout_report, klayout_rules):
        with pytest.raises(SignoffError, match="no KLayout DRC report"):
            read(rundir / "none.xml")
        with pytest.raises(SignoffError, match="no items section"):
            read(CASES / "klayout_no_items.xml")


def test_unreadable_or_uncounted_magic_items_are_a_failure(rundir):
    bad = rundir / "bad.rpt"
    bad.write_text("style drc(full)\ntotal 1\nerror: Metal1 spacing < 0.14um (met1.2)\n")
    with pytest.raises(SignoffError, match="unreadable error item"):
        magic_rules(bad)
    bad.write_text("style drc(full)\ntotal 1\n")
    with pytest.raises(SignoffError, match="total 1 but 0"):
        read_magic_report(bad)


def test_empty_or_missing_cell_is_a_failure(cells, rundir):
    with pytest.raises(SignoffError, match="cell no_such_cell not in"):
        magic_drc(cells["eel_buf"].gds, "no_such_cell", rundir / "magic")
    with pytest.raises(SignoffError, match="Unable to open file.*absent.gds"):
        klayout_drc(rundir / "absent.gds", "eel_buf", rundir / "klayout")


@pytest.mark.parametrize("gap, ok", [(RULES["li_space"].kit - 5, False), (RULES["li_space"].kit, True)])
def test_inv_3v3_li1_spacing_at_and_below_kit_rule(cells, rundir, gap, ok):
    """inv_3v3's A pin widened toward the Y strap until it stands `gap` nm from it."""
    inv = cells["inv_3v3"]
    a, y = inv.pins["A"].rects[0], inv.pins["Y"].rects[0]
    box = (a[2], a[1], y[0] - gap, a[3])
    one = damage.add(inv.gds, rundir / "inv_3v3.gds", "inv_3v3", "li1", box)
    c = dict(cells)
    c["inv_3v3"] = type(inv)(**{**inv.__dict__, "gds": one})
    gds = strip(c, "inv_3v3", rundir / "strip_inv_3v3.gds")
    n_magic = magic_drc(gds, "strip_inv_3v3", rundir / "magic")
    n_klayout = klayout_drc(gds, "strip_inv_3v3", rundir / "klayout")
    if ok:
        gate({"magic": n_magic, "klayout": n_klayout})
    else:
        assert set(magic_rules(rundir / "magic" / "magic_drc.rpt")) == {"li.3"}
        assert set(klayout_rules(rundir / "klayout" / "klayout_drc.xml")) == {"li.3"}
