"""LVS against the hand schematics (netgen, from its report), each cell instantiated in the
pin order of its Verilog and LEF; the tap test; damaged copies of the layout and of the
SPICE view, each failing for netgen's reason (tools that did nothing:
tests/test_04_silent_tools.py)."""
import itertools
import re
from pathlib import Path

import pytest

from ucharge.cells import eel
from ucharge.geometry import template as T
from ucharge.cells.arrays import strip
from ucharge.cells.library import CELLS, LOGIC, FILLS
from ucharge.rules.table import R
from ucharge.signoff.drc import magic_drc, klayout_drc, gate, SignoffError
from ucharge.signoff import fillrow
from ucharge.kit import ROOT, netgen_setup
from ucharge.signoff.lvs import extract, netgen, read_report, SCHEMATICS
from ucharge.signoff.run import strip_schematic, cell_schematic, cell_lvs, in_pin_order
from ucharge.views.pins import pin_order, ROW_RAIL, VERILOG_DIR
from ucharge.sim.netlist import subckt_ports
from tests import damage

CASES = Path(__file__).parent / "cases" / "lvs"


def _cell_lvs(gds, rundir, cell="eel_buf"):
    return cell_lvs(gds, cell, cell_schematic(cell, rundir / f"{cell}_sch.spice"), rundir / "lvs")


def _fails(r, kind, netgen_says):
    """Not a match, for netgen's reason `kind`, in netgen's words `netgen_says`."""
    assert not r.match
    assert r.why == kind, r.details
    assert netgen_says in r.details, r.details


@pytest.mark.parametrize("cell", list(CELLS))
def test_pin_order_of_the_views_is_each_subckt_line(cell):
    """LVS instantiates a cell in the order of its Verilog header and LEF supplies; the
    committed SPICE view's .subckt line lists its ports in that order."""
    assert pin_order(cell) == subckt_ports(SCHEMATICS / f"{cell}.spice", cell)


def test_pin_order_follows_the_verilog_header_and_needs_the_lef_pins(rundir):
    text = (VERILOG_DIR / "eel_buf.v").read_text()
    (rundir / "eel_buf.v").write_text(text.replace("(input A, input AB,", "(input AB, input A,"))
    assert pin_order("eel_buf", rundir) == ["AB", "A", "CK", "PULSE", "Y", "YB", "VGND", "VNB", "VPB", "VPWR"]
    (rundir / "eel_buf.v").write_text(text.replace("output YB)", "output QB)"))
    with pytest.raises(ValueError, match="eel_buf: Verilog ports .* and LEF pins .* differ"):
        pin_order("eel_buf", rundir)


@pytest.mark.parametrize("cell", LOGIC)
def test_cell_matches_its_hand_schematic(signoff, cell):
    """The sign-off run's LVS: netgen's 'Circuits match uniquely.' with no property error."""
    assert signoff[cell]["lvs"] == "match", signoff[cell]


@pytest.mark.parametrize("cell", LOGIC)
def test_tap_strip_bodies_reach_rails_only_through_taps(signoff, cell):
    """tap|cell|tap matches its schematic; without the taps the substrate is a net of its
    own (VSUBS), not VGND, and netgen's top-cell comparison fails."""
    rec = signoff[cell]
    assert rec["tap_strip_lvs"] == "match" and rec["no_tap_lvs"] == "circuits differ", rec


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
    _fails(_cell_lvs(gds, rundir, "inv_3v3"), "circuits differ", "Netlists do not match.")


@pytest.mark.parametrize("cell", FILLS)
def test_fill_row_has_the_strip_devices_and_whole_nets(signoff, cell):
    rec = signoff[cell]
    assert rec["lvs"] == "row match" and rec["tap_strip_lvs"] == "broken nets none", rec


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
    _fails(_cell_lvs(gds, rundir, "ecrl_buf"), "circuits differ", "Final result: Netlists do not match.")


def test_eel_in_complement_net_cut_fails(cells, rundir):
    """A piece of the li1 line from the inverter's drains to the AB gate contact cut."""
    box = (3650, eel.YB_LEVEL - 50, 3800, eel.YB_LEVEL + R("licon_size") + 50)
    gds = damage.erase(cells["eel_in"].gds, rundir / "cut.gds", "eel_in", "li1", box)
    _fails(_cell_lvs(gds, rundir, "eel_in"), "circuits differ", "Netlists do not match.")


# ---------------------------------------------------------------- damaged SPICE views
# Each damage is a patch on a copy of the views/spice folder (tests/damage.py); the
# schematic that LVS reads is written from that copy. The layout is extracted once per
# cell and test.

PAST, INSIDE = 1.1, 0.9           # a damage's distance from the tolerance, in tolerances


def setup_tolerance(model) -> dict:
    """{property: relative tolerance} that the kit's netgen setup gives MOS `model`."""
    for group in netgen_setup().read_text().split("set devices {}")[1:]:
        if re.search(rf"^lappend devices {model}\s*$", group, re.M):
            line = re.search(r"tolerance((?: \{\w+ [\d.]+\})+)", group)[1]
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([\d.]+)\}", line)}
    raise LookupError(f"{model}: not in {netgen_setup()}")


def _view(cell) -> str:
    return (SCHEMATICS / f"{cell}.spice").read_text()


def _cell_layout(cells, cell, rundir):
    return extract(cells[cell].gds, cell, rundir / "ext")


def _strip_layout(cells, cell, rundir):
    top = f"strip_{cell}"
    return extract(strip(cells, cell, rundir / f"{top}.gds"), top, rundir / "strip_ext", flat=True)


def _copy_lvs(layout, cell, text, d):
    """The cell LVS with `text` as the cell's SPICE view (in a copy of the views in d)."""
    sch = cell_schematic(cell, d / "sch.spice", damage.spice_views(d / "views", cell, text))
    return netgen(layout, cell, sch, in_pin_order(cell), d)


def _copy_strip_lvs(layout, cell, text, d):
    """The tap strip LVS with `text` as the cell's SPICE view."""
    sch = strip_schematic(cell, d / "sch.spice", damage.spice_views(d / "views", cell, text))
    return netgen(layout, f"strip_{cell}", sch, f"strip_{cell}", d)


def w_l_cases(view):
    """(device, property, factor, past) for every device, W and L, both sides, just past
    and just inside the kit's tolerance."""
    for inst, model, _ in damage.devices(view):
        tol = setup_tolerance(model)
        for prop in ("w", "l"):
            for side in (1, -1):
                for k in (PAST, INSIDE):
                    yield inst, prop, 1 + side * k * tol[prop], k == PAST


@pytest.mark.parametrize("cell", LOGIC)
def test_one_device_w_or_l_just_past_the_tolerance_fails_just_inside_matches(cells, rundir, cell):
    """Past: property errors naming that device and property alone; inside: a match."""
    layout, view = _cell_layout(cells, cell, rundir), _view(cell)
    cases, wrong = list(w_l_cases(view)), []
    for inst, prop, factor, past in cases:
        r = _copy_lvs(layout, cell, damage.scale_device(view, inst, prop, factor),
                      rundir / f"{inst}_{prop}_{factor:.4f}")
        named = {(dev, p) for dev, p, _ in r.property_errors}
        ok = (r.why == "property errors" and named == {(inst[1:], prop)}) if past else r.why == "match"
        if not ok:
            wrong.append((inst, prop, factor, r.why, r.property_errors))
    assert len(cases) == 8 * len(damage.devices(view)) > 0
    assert not wrong, wrong


def port_pairs(cell, row=False):
    """Every pair of the cell's ports; row=True: only pairs on different nets in a row,
    where the bodies share the rails."""
    return [(a, b) for a, b in itertools.combinations(pin_order(cell), 2)
            if not row or ROW_RAIL.get(a, a) != ROW_RAIL.get(b, b)]


def _swap_fails(r, a, b, nets=None) -> bool:
    """netgen fails the copy and names the nets of both ports (pin table or net
    mismatches); `nets`: port -> net where the top names them otherwise."""
    nets = nets or {}
    return r.why in ("pin mismatch", "circuits differ") and {nets.get(a, a), nets.get(b, b)} <= r.named


@pytest.mark.parametrize("cell", LOGIC)
def test_two_ports_swapped_in_the_subckt_line_fail_lvs(cells, rundir, cell):
    """Every pair of ports swapped in the view's .subckt line fails the cell LVS; netgen's
    pairing of the pins by name alone matches each copy (the devices are unchanged)."""
    layout, view = _cell_layout(cells, cell, rundir), _view(cell)
    wrong = []
    for a, b in port_pairs(cell):
        d = rundir / f"{a}_{b}"
        r = _copy_lvs(layout, cell, damage.swap_ports(view, cell, a, b), d)
        by_name = netgen(layout, cell, d / "views" / f"{cell}.spice", cell, d / "by_name")
        if not _swap_fails(r, a, b) or by_name.why != "match":
            wrong.append((a, b, r.why, sorted(r.named), by_name.why))
    assert not wrong, wrong


@pytest.mark.parametrize("cell", LOGIC)
def test_two_ports_swapped_in_the_subckt_line_fail_the_tap_strip(cells, rundir, cell):
    """The strip instantiates the cell by position: every pair of ports on different row
    nets swapped in the view's .subckt line fails it."""
    layout, view = _strip_layout(cells, cell, rundir), _view(cell)
    wrong = []
    for a, b in port_pairs(cell, row=True):
        r = _copy_strip_lvs(layout, cell, damage.swap_ports(view, cell, a, b), rundir / f"{a}_{b}")
        if not _swap_fails(r, a, b, ROW_RAIL):
            wrong.append((a, b, r.why, sorted(r.named)))
    assert not wrong, wrong


# ---------------------------------------------------------------- case c-lvs-tol
# Every file of the shared case (and of its committed copy) as the cell's SPICE view, with
# the verdict its README's table states. What changed is read against the committed view:
# one device's W or L (the cell LVS must fail with netgen's property error on that device
# and property, or match inside the tolerance), or two ports of the .subckt line (the cell
# LVS and the tap strip, which instantiate the cell by position, must fail naming both).

SHARED_LVS = ROOT.parent / "shared" / "cases" / "c-lvs-tol"
COMMITTED_LVS = ROOT / "tests" / "fixtures" / "c-lvs-tol"


def lvs_case_rows(folder) -> list:
    """[(file, verdict)] of the case README's table: ('property', w or l), ('match',) or
    ('by position',); a verdict in other words raises."""
    rows = []
    for line in (folder / "README.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or ".spice" not in cols[0]:
            continue
        said = cols[1]
        if m := re.match(r"fail \(property error on (w|l)\b", said):
            verdict = ("property", m[1])
        elif said.startswith("match"):
            verdict = ("match",)
        elif re.match(r"fail, in an LVS that instantiates \w+ by position", said):
            verdict = ("by position",)
        else:
            raise ValueError(f"{folder}/README.md: verdict not understood: {said!r}")
        rows.append((cols[0].split(",")[0].split()[0], verdict))
    return rows


def view_changes(text):
    """(cell, [(device, property)] changed, [ports] moved) of a damaged view against the
    committed one."""
    cell = next(w[1] for w in map(str.split, text.splitlines()) if w[:1] == [".subckt"] and w[1] in LOGIC)
    view = _view(cell)
    props = {(i, p) for (i, _, a), (j, _, b) in zip(damage.devices(view), damage.devices(text))
             for p in a if (i, a[p]) != (j, b.get(p))}
    moved = [p for p, q in zip(pin_order(cell), next(w[2:] for w in map(str.split, text.splitlines())
                                                      if w[:2] == [".subckt", cell])) if p != q]
    return cell, sorted(props), moved


def test_the_lvs_case_is_there_and_committed():
    assert SHARED_LVS.exists(), f"missing {SHARED_LVS}"
    for folder in (SHARED_LVS, COMMITTED_LVS):
        assert sorted(r[0] for r in lvs_case_rows(folder)) == sorted(p.name for p in folder.glob("*.spice"))


@pytest.mark.parametrize("folder", [COMMITTED_LVS, SHARED_LVS], ids=["committed", "shared"])
def test_lvs_case_files_get_their_verdicts(cells, rundir, folder):
    assert folder.exists(), f"missing {folder}"
    layouts, wrong = {}, []
    for name, verdict in lvs_case_rows(folder):
        text = (folder / name).read_text()
        cell, props, moved = view_changes(text)
        if cell not in layouts:
            layouts[cell] = _cell_layout(cells, cell, rundir / cell)
        r = _copy_lvs(layouts[cell], cell, text, rundir / name)
        if verdict[0] == "property":
            got = {(d, p) for d, p, _ in r.property_errors}
            ok = (not moved and len(props) == 1 and props[0][1] == verdict[1] and r.why == "property errors"
                  and got == {(props[0][0][1:], verdict[1])})
        elif verdict == ("match",):
            ok = not moved and r.why == "match"
        else:
            a, b = moved if len(moved) == 2 else (None, None)
            s = _copy_strip_lvs(_strip_layout(cells, cell, rundir / name), cell, text, rundir / name / "strip")
            ok = not props and a is not None and _swap_fails(r, a, b) and _swap_fails(s, a, b, ROW_RAIL)
        if not ok:
            wrong.append((name, verdict, props, moved, r.why, r.property_errors, sorted(r.named)))
    assert not wrong, wrong
