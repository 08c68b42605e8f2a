"""The routed block uses every cell: block input D through inv_3v3 into eel_in on CK0, then
eel_buf and ecrl_buf stages over two rounds of the four phases, fill cells in gaps, taps
at the ends and within 15 um; placed without gaps, power clocks pre-routed, data nets
routed by OpenROAD; the merged GDS passes Magic and KLayout DRC and netgen LVS; OpenSTA
at tt and ss (the static path into eel_in's D included) finds no violation (the
return-to-zero fall transition goes through UNMET.md); reports/block.md is this run's
summary (tests/held.py). Damaged inputs must fail."""
import copy
import dataclasses
import itertools
import re

import gdstk
import pytest

from ucharge import kit
from ucharge.cells.library import LOGIC
from ucharge.flow import run, block, corners, defwrite, phase_rule, summary, sta
from ucharge.geometry import template as T
from ucharge.signoff import lvs
from ucharge.spec import SPEC
from ucharge.views import liberty
from ucharge.views.pins import pin_order, ROW_RAIL
from tests import damage
from tests.held import assert_held


@pytest.fixture(scope="module")
def flow():
    d = kit.BUILD / "tests" / "test_block" / "run"
    return d, run.run(d)


def test_block_flow_passes(flow):
    d, res = flow
    assert run.failures(res) == []
    run.fall_slew_gate(res)
    text = (d / "summary.md").read_text()
    assert "Magic DRC" in text and "largest load" in text
    # copied into reports/: no run times, no paths
    assert re.search(r"\d s\b", text) is None and str(kit.ROOT) not in text


def test_committed_block_report_is_this_runs(flow):
    d, _ = flow
    assert_held(run.REPORT, (d / "summary.md").read_text())


def _gate_pins(cells):
    b = block.usecase(cells)
    endpoints, drivers = run.timing_pins(b, phase_rule.cell_pins())
    outputs = [d for d in drivers if "/" in d]
    return b, endpoints, outputs


@pytest.mark.parametrize("corner", list(corners.CORNERS))
def test_output_loads_within_max_capacitance(flow, cells, corner):
    """Every gate output's load in the routed block (pins, wire, SPEF; OpenSTA) is within
    max_capacitance and holds at least the receiving pin's Liberty capacitance; the
    same result with the largest load one step past the limit fails the flow's gate."""
    d, res = flow
    limit = SPEC["phase_sdc"]["max_capacitance_pf"]
    b, endpoints, outputs = _gate_pins(cells)
    drivers = outputs + list(b.inputs)
    s = res["sta"][corner]
    lib = liberty.read(corners.liberty(corner))
    pin_cap = {(c.name, p.name): float(p.attr("capacitance")) for c in lib.find("cell")
               for p in c.find("pin") if any(n == "capacitance" for n, _ in p.attrs)}
    for pin in outputs:
        load = s["loads"][pin]
        assert not load["clock"] and 0 < load["cap"] <= limit, (pin, load)
        assert 0 < load["sta_cap_limit"] <= limit + 1e-9, (pin, load)   # a cell's own limit may be tighter
    for pin in outputs:
        name, out = pin.split("/")
        net = next(i.conns[out] for i in b.insts if i.name == name)
        receivers = [(j.master, p) for j in block.logic_insts(b) for p, n in j.conns.items()
                     if n == net and not p.startswith(("CK", "PULSE")) and (j.name, p) != (name, out)]
        assert s["loads"][pin]["fanout"] == len(receivers) + (net in b.outputs), pin
        assert s["loads"][pin]["cap"] >= sum(pin_cap[r] for r in receivers), pin
    assert sta.problems(s, endpoints, drivers=drivers) == []
    worst = max(outputs, key=lambda p: s["loads"][p]["cap"])
    for steps, ok in ((1, False), (0, True)):
        moved = copy.deepcopy(s)
        moved["loads"][worst]["cap"] = round(limit + steps * sta.CAP_STEP_PF, sta.CAP_DIGITS)
        bad = sta.problems(moved, endpoints, drivers=drivers)
        assert (bad == []) is ok, bad
        if not ok:
            assert len(bad) == 1 and bad[0].startswith(f"{worst}: load"), bad


def test_every_data_net_routed_over_met3(flow):
    d, res = flow
    assert res["route"] == {"drvs": 0, "nets": 18, "unrouted": []}
    length, vias, _ = summary.wiring((d / "route" / "routed.def").read_text())
    assert length.get("met3", 0) > 0 and sum(vias.values()) > 0


def test_power_clocks_are_special_nets_with_one_via_pair_per_gate(flow, cells):
    d, res = flow
    text = (d / "route" / "routed.def").read_text()
    special = text[text.index("\nSPECIALNETS"):text.index("END SPECIALNETS")]
    nets = text[text.index("\nNETS"):text.index("END NETS")]
    b = block.usecase(cells)
    for k in range(4):
        for net in (f"CK{k}", f"PULSE{k}"):
            gates = [i.name for i in b.insts if net in i.conns.values()]
            body = re.search(rf"^\s*- {net} (.*?);", special, re.S | re.M).group(1)
            assert body.count("M1M2_PAIR") == len(gates), (net, gates)   # one pair per gate
            assert re.search(rf"^\s*- {net} ", nets, re.M) is None, net


def test_merged_gds_has_top_pins(flow):
    d, res = flow
    lib = gdstk.read_gds(str(d / "merge" / f"{res['top']}.gds"))
    top = next(c for c in lib.cells if c.name == res["top"])
    labels = {l.text: (l.layer, l.texttype) for l in top.labels}
    pins = {(p.layer, p.datatype) for p in top.polygons if p.datatype == 16}
    for port in ["D", "Y", "YB"] + [f"CK{k}" for k in range(4)] + [f"PULSE{k}" for k in range(4)]:
        assert port in labels, port
        assert (labels[port][0], 16) in pins, port


def test_schematic_with_one_gate_on_another_phase_fails_lvs(flow, rundir):
    d, res = flow
    text = (d / f"{res['top']}.spice").read_text()
    old = re.search(r"^Xs5 .*$", text, re.M).group(0)
    new = old.replace(" CK1 PULSE1 ", " CK2 PULSE2 ")
    assert new != old
    (rundir / "damaged.spice").write_text(text.replace(old, new))
    got = lvs.lvs(d / "merge" / f"{res['top']}.gds", res["top"], rundir / "damaged.spice", res["top"], rundir, flat=True)
    assert not got.match and got.why == "circuits differ", got
    # netgen's net mismatches name the four clock nets whose fanout moved (and the data nets
    # its matching could then no longer pair)
    text = got.report.read_text()
    mism = text[text.rindex("NET mismatches"):text.index("Netlists do not match.", text.rindex("NET mismatches"))]
    assert {"CK1", "PULSE1", "CK2", "PULSE2"} <= set(re.findall(r"Net: (\S+)", mism)), mism[:2000]


def test_clock_tap_off_its_pin_is_refused(cells):
    eel = cells["eel_buf"]
    defwrite.check_tap(eel, "CK", "CK0")
    moved = dataclasses.replace(eel, clock_taps={**eel.clock_taps, "CK": eel.clock_taps["CK"] + 5})
    with pytest.raises(ValueError, match="not inside its met1 pin"):
        defwrite.check_tap(moved, "CK", "CK0")


def test_block_is_gap_free(cells):
    b = block.usecase(cells)
    assert {i.master for i in b.insts} == set(cells)          # every cell of the library
    x = 0
    for i in b.insts:
        assert i.x == x
        x += cells[i.master].width
    assert x == b.width and b.width % T.SITE_W == 0
    assert b.insts[0].master == b.insts[-1].master == "tap"


@pytest.mark.parametrize("order", [1, -1])
def test_reported_worst_slacks_are_the_least_over_the_endpoints(order):
    """Setup slacks 0.2 and 1.0 ns, hold 0.9 and 0.5 ns on two endpoints, in either order."""
    pairs = [(0.2, 0.9), (1.0, 0.5)][::order]
    assert summary.worst_slacks(dict(zip(("a", "b"), pairs))) == (0.2, 0.5)


def test_no_kit_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        run.run(tmp_path / "run")


def test_row_rules_refuse_a_bad_row(cells):
    b = block.usecase(cells)
    insts = list(b.insts)
    i = next(k for k, x in enumerate(insts) if x.master == "fill_1")
    bad = insts[:i - 1] + [block.Inst("s9", "eel_buf", 0), insts[i], block.Inst("s10", "eel_buf", 0)] + insts[i + 2:]
    with pytest.raises(ValueError, match="fill_1 between logic cells s9 and s10"):
        block.check_row(bad, cells)
    far = [insts[0]] + [block.Inst(f"x{k}", "eel_buf", insts[0].x + 960 + 4320 * k) for k in range(4)] + [insts[-1]]
    far[-1] = block.Inst("tapz", "tap", 960 + 4 * 4320)
    block.check_row(far, cells)                              # 17.3 um between taps: each cell within 15 um
    far = [insts[0]] + [block.Inst(f"x{k}", "eel_buf", 960 + 4320 * k) for k in range(8)] + \
        [block.Inst("tapz", "tap", 960 + 8 * 4320)]
    with pytest.raises(ValueError, match="x3 is .* nm from the nearest tap"):
        block.check_row(far, cells)
    with pytest.raises(ValueError, match="starts and ends with a tap"):
        block.check_row(far[1:], cells)


# ---------------------------------------------------------------- ports out of order
# A copy of the SPICE views with two ports of one cell swapped in its .subckt line. The
# block schematic instantiates each cell in the pin order of its Verilog and LEF
# (ucharge/views/pins.py), so the routed block's LVS fails, netgen naming the nets on the
# two pins of an instance of that cell. A cell's two rails (A/AB, Y/YB) swapped invert its
# data in every instance: along the block's one dual-rail path an even count of such
# instances cancels, and the damaged block is the same circuit (netgen: a match); an odd
# count leaves the block's outputs swapped. The cell LVS and the tap strip fail every
# swap (tests/test_11_lvs.py).

def _block_lvs_with_view(flow, cells, master, text, d):
    out, res = flow
    b = block.usecase(cells)
    assert block.spice(b) == (out / f"{res['top']}.spice").read_text()       # the flow's block
    d.mkdir(parents=True)
    sch = d / "block.spice"
    sch.write_text(block.spice(b, damage.spice_views(d / "views", master, text)))
    return b, lvs.netgen(out / "lvs" / f"{res['top']}.lvs.spice", res["top"], sch, res["top"], d)


def rail_pairs(cell) -> set:
    """The cell's dual rails: (P, PB) pin pairs."""
    pins = pin_order(cell)
    return {(p, p + "B") for p in pins if p + "B" in pins}


def _swap_verdict_holds(r, b, master, a, c) -> bool:
    failed = r.why in ("pin mismatch", "circuits differ")
    if (a, c) in rail_pairs(master):
        if sum(i.master == master for i in b.insts) % 2 == 0:
            return r.why == "match"
        return failed and set(b.outputs) <= r.named
    nets = [{i.conns.get(p) or ROW_RAIL[p] for p in (a, c)} for i in b.insts if i.master == master]
    return failed and any(n <= r.named for n in nets)


@pytest.mark.parametrize("master", LOGIC)
def test_two_ports_swapped_in_a_cell_view_fail_block_lvs(flow, cells, rundir, master):
    view = (lvs.SCHEMATICS / f"{master}.spice").read_text()
    pairs = [(a, c) for a, c in itertools.combinations(pin_order(master), 2)
             if ROW_RAIL.get(a, a) != ROW_RAIL.get(c, c)]
    wrong = []
    for a, c in pairs:
        b, r = _block_lvs_with_view(flow, cells, master, damage.swap_ports(view, master, a, c), rundir / f"{a}_{c}")
        if not _swap_verdict_holds(r, b, master, a, c):
            wrong.append((a, c, r.why, sorted(r.named)))
    assert pairs and not wrong, wrong
