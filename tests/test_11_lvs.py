"""LVS against the hand schematics (netgen, from its report); the tap test; damaged copies,
each failing for netgen's reason (tools that did nothing: tests/test_04_silent_tools.py)."""
from pathlib import Path

import pytest

from ucharge.cells import eel
from ucharge.geometry import template as T
from ucharge.cells.arrays import strip
from ucharge.cells.library import LOGIC, FILLS
from ucharge.rules.table import R
from ucharge.signoff.drc import magic_drc, klayout_drc, gate, SignoffError
from ucharge.signoff import fillrow
from ucharge.signoff.lvs import lvs, schematic, read_report
from ucharge.signoff.run import strip_schematic
from tests import damage

CASES = Path(__file__).parent / "cases" / "lvs"


def _cell_lvs(gds, rundir, schem=None, sub="lvs"):
    schem = schem or schematic(["eel_buf"], "", rundir / "eel_buf_sch.spice")
    return lvs(gds, "eel_buf", schem, "eel_buf", rundir / sub)


def _fails(r, kind, netgen_says):
    """Not a match, for netgen's reason `kind`, in netgen's words `netgen_says`."""
    assert not r.match
    assert r.why == kind, r.details
    assert netgen_says in r.details, r.details


@pytest.mark.parametrize("cell", LOGIC)
def test_cell_matches_its_hand_schematic(cells, rundir, cell):
    sch = schematic([cell], "", rundir / f"{cell}_sch.spice")
    r = lvs(cells[cell].gds, cell, sch, cell, rundir / "lvs")
    assert r.match and r.why == "match", r.details
    assert "Final result: Circuits match uniquely." in r.details


@pytest.mark.parametrize("cell", LOGIC)
def test_tap_strip_bodies_reach_rails_only_through_taps(cells, rundir, cell):
    sch = strip_schematic(cell, rundir / "strip_sch.spice")
    top = f"strip_{cell}"
    ok = lvs(strip(cells, cell, rundir / "strip.gds"), top, sch, top, rundir / "with_taps", flat=True)
    assert ok.match and ok.why == "match", ok.details
    bare = lvs(strip(cells, cell, rundir / "bare.gds", taps=False), top, sch, top, rundir / "no_taps", flat=True)
    # the substrate is a net of its own (VSUBS), not VGND
    _fails(bare, "circuits differ", "Netlists do not match.")


def test_only_contact_removed_fails(cells, rundir):
    # the gY poly contact (low level) is a single licon: removing it opens MP1's gate from Y
    x, y = eel._xg(1), eel.YB_LEVEL + R("licon_size") // 2
    gds = damage.erase(cells["eel_buf"].gds, rundir / "cut.gds", "eel_buf", "licon1",
                       (x - 100, y - 100, x + 100, y + 100))
    _fails(_cell_lvs(gds, rundir), "circuits differ", "Netlists do not match.")


def test_one_of_a_doubled_pair_removed_is_harmless(cells, rundir):
    # the A poly contact has two licons; remove the upper one
    x, y = eel._xg(0), eel.YA_LEVEL + R("licon_size") // 2
    gds = damage.erase(cells["eel_buf"].gds, rundir / "eel_buf.gds", "eel_buf", "licon1",
                       (x - 100, y - 100, x + 100, y + 100))
    r = _cell_lvs(gds, rundir)
    assert r.match and r.why == "match", r.details
    c = dict(cells)
    c["eel_buf"] = type(cells["eel_buf"])(**{**cells["eel_buf"].__dict__, "gds": gds})
    s = strip(c, "eel_buf", rundir / "strip_eel_buf.gds")
    gate({"magic": magic_drc(s, "strip_eel_buf", rundir / "magic"),
          "klayout": klayout_drc(s, "strip_eel_buf", rundir / "klayout")})


def test_inputs_swapped_fails(cells, rundir):
    gds = damage.swap_labels(cells["eel_buf"].gds, rundir / "swap.gds", "eel_buf", "A", "AB")
    _fails(_cell_lvs(gds, rundir), "circuits differ", "Final result: Netlists do not match.")


def test_output_pin_renamed_fails_pin_matching(cells, rundir):
    # Y's labels renamed Q: the devices and nets match, the pin lists do not
    gds = damage.swap_labels(cells["eel_buf"].gds, rundir / "renamed.gds", "eel_buf", "Y", "Q")
    r = _cell_lvs(gds, rundir)
    _fails(r, "pin mismatch", "Final result: Top level cell failed pin matching.")
    assert "Netlists match uniquely." in r.details


def test_mnr1_drain_cut_fails(cells, rundir):
    # cut the diffusion between MNR1's gate (PULSE, right) and the Y contact column
    gate_right = eel._xg(2) + eel.L // 2
    col_left = eel._xc(3) - R("licon_size") // 2
    gds = damage.erase(cells["eel_buf"].gds, rundir / "cut.gds", "eel_buf", "diff",
                       (gate_right + 10, eel.NY0 - 10, col_left - 10, eel.NY1 + 10))
    _fails(_cell_lvs(gds, rundir), "circuits differ", "Final result: Netlists do not match.")


def test_hvi_removed_fails_as_01v8(cells, rundir):
    gds = damage.drop_layer(cells["eel_buf"].gds, rundir / "nohvi.gds", "eel_buf", "hvi")
    _fails(_cell_lvs(gds, rundir), "circuits differ", "Netlists do not match.")
    assert "01v8" in (rundir / "lvs" / "eel_buf.lvs.spice").read_text()


def test_nsdm_removed_fails_device_vanishes(cells, rundir):
    gds = damage.drop_layer(cells["eel_buf"].gds, rundir / "nonsdm.gds", "eel_buf", "nsdm")
    _fails(_cell_lvs(gds, rundir), "circuits differ", "Netlists do not match.")
    assert "nfet_g5v0d10v5" not in (rundir / "lvs" / "eel_buf.lvs.spice").read_text()


def test_width_two_percent_off_fails_one_half_percent_passes(cells, rundir):
    # the kit's netgen setup allows 1 % on w and l
    r = _cell_lvs(cells["eel_buf"].gds, rundir, CASES / "eel_buf_mn1_w2pct.spice", "w2pct")
    _fails(r, "property errors", "Netlists match uniquely with property errors.")
    assert "circuit2: 0.4284" in r.report.read_text()
    r = _cell_lvs(cells["eel_buf"].gds, rundir, CASES / "eel_buf_mn1_w05pct.spice", "w05pct")
    assert r.match and r.why == "match", r.details


def test_missing_empty_or_verdictless_report_is_a_failure(rundir):
    with pytest.raises(SignoffError, match="netgen wrote no report"):
        read_report(rundir / "none.rpt")
    (rundir / "empty.rpt").write_text("")
    with pytest.raises(SignoffError, match="empty"):
        read_report(rundir / "empty.rpt")
    # a real match report cut before netgen's final verdict
    with pytest.raises(SignoffError, match="without a final verdict"):
        read_report(CASES / "netgen_no_verdict.rpt")


def test_inv_3v3_output_contacts_removed_fails(cells, rundir):
    """Y's n drain has its two licons (the only contacts of that terminal) removed."""
    inv = cells["inv_3v3"]
    y = inv.pins["Y"].rects[0]
    gds = damage.erase(inv.gds, rundir / "cut.gds", "inv_3v3", "licon1", (y[0] + 70, y[1] + 70, y[2] + 10, 1305))
    sch = schematic(["inv_3v3"], "", rundir / "inv_3v3_sch.spice")
    _fails(lvs(gds, "inv_3v3", sch, "inv_3v3", rundir / "lvs"), "circuits differ", "Netlists do not match.")


@pytest.mark.parametrize("cell", FILLS)
def test_fill_row_has_the_strip_devices_and_whole_nets(cells, rundir, cell):
    res = fillrow.check(cells, int(cell.split("_")[1]), rundir)
    assert res["lvs"] == "match" and res["broken"] == [], res


def _cut_fill(cells, rundir, boxes):
    """fill_2 with 100 nm gaps cut through the shapes of `boxes` ({layer: box nm})."""
    gds = cells["fill_2"].gds
    for layer, box in boxes.items():
        gds = damage.erase(gds, rundir / f"fill_2_{layer}.gds", "fill_2", layer, box)
        gds = damage.erase(gds, rundir / f"fill_2_{layer}_pin.gds", "fill_2", layer, box, pin=True)
    c = dict(cells)
    c["fill_2"] = type(cells["fill_2"])(**{**cells["fill_2"].__dict__, "gds": gds})
    return c


def test_fill_with_a_track_cut_breaks_that_track(cells, rundir):
    y = T.TRACK_Y["CK2"]
    c = _cut_fill(cells, rundir, {"met2": (430, y - 90, 530, y + 90)})
    assert fillrow.continuity(c, 2, rundir / "b") == ["CK2"]


def test_fill_with_the_ground_rail_cut_breaks_vgnd(cells, rundir):
    c = _cut_fill(cells, rundir, {"met1": (430, -240, 530, 240), "li1": (430, -240, 530, 240)})
    assert fillrow.continuity(c, 2, rundir / "b") == ["VGND"]
    r = fillrow.lvs_row(c, 2, rundir / "a")
    _fails(r, "circuits differ", "Netlists do not match.")


def test_ecrl_buf_inputs_swapped_fails(cells, rundir):
    gds = damage.swap_labels(cells["ecrl_buf"].gds, rundir / "swap.gds", "ecrl_buf", "A", "AB")
    sch = schematic(["ecrl_buf"], "", rundir / "ecrl_buf_sch.spice")
    _fails(lvs(gds, "ecrl_buf", sch, "ecrl_buf", rundir / "lvs"), "circuits differ",
           "Final result: Netlists do not match.")


def test_eel_in_complement_net_cut_fails(cells, rundir):
    """A piece of the li1 line from the inverter's drains to the AB gate contact cut."""
    box = (3650, eel.YB_LEVEL - 50, 3800, eel.YB_LEVEL + R("licon_size") + 50)
    gds = damage.erase(cells["eel_in"].gds, rundir / "cut.gds", "eel_in", "li1", box)
    sch = schematic(["eel_in"], "", rundir / "eel_in_sch.spice")
    _fails(lvs(gds, "eel_in", sch, "eel_in", rundir / "lvs"), "circuits differ", "Netlists do not match.")
