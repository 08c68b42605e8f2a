"""The use case 1 chains as routed blocks: EEL (eel_in on CK3, four eel_buf on
CK0..CK3, a dummy eel_buf on CK0), ECRL (the same with ecrl_buf) and static (six inv_3v3)
rows route clean (DRC 0/0, LVS match); each merged GDS extracted whole by Magic (flat, R
and C, each corner's style) has R and C, the bench's ports, every clock pin on its track
and no floating node, and loads in ngspice without a singular matrix. Damaged copies (a
via drop removed, a port label missing, a dangling node) fail for the stated reason."""
import os
import stat

import gdstk
import pytest

from ucharge import kit
from ucharge.flow import block, defwrite, energy_blocks as eb, phase_rule
from ucharge.geometry import template as T
from ucharge.geometry.layers import LAYERS
from ucharge.signoff import lvs
from ucharge.signoff.drc import SignoffError
from ucharge.sim.session import SimError
from ucharge.spec import CORNERS

TT = "tt_025C_3v30"


@pytest.fixture(scope="module")
def built():
    d = kit.BUILD / "tests" / "test_block_energy" / "run"
    return {k: eb.build(k, d / k) for k in eb.KINDS}


@pytest.mark.parametrize("kind", eb.KINDS)
def test_chain_row(cells, kind):
    b = block.energy_chain(cells, kind)
    first, rest = block.ENERGY_KINDS[kind]
    assert [i.master for i in b.insts] == ["tap", first] + [rest] * 5 + ["tap"]
    x = 0
    for i in b.insts:                                  # gap-free, so the tracks join
        assert i.x == x
        x += cells[i.master].width
    assert x == b.width and b.inputs == {"D": 2} and b.outputs == {}
    gates = {i.name: i.conns for i in block.logic_insts(b)}
    if kind != "static":
        assert gates["drv"]["CK"] == "CK3" and gates["drv"].get("PULSE", "PULSE3") == "PULSE3"
        for s in range(5):
            assert gates[f"s{s}"]["CK"] == f"CK{s % 4}"
            assert gates[f"s{s}"].get("PULSE") == (f"PULSE{s % 4}" if kind == "eel" else None)
    assert phase_rule.check(phase_rule.parse_verilog(block.verilog(b)), phase_rule.cell_pins()) == []
    assert eb.expected_ports(b) >= {"D", "VPWR", "VGND", "y0", "y3", "y4"}


def test_one_pin_nets_are_not_routed(cells):
    b = block.energy_chain(cells, "eel")
    nets = defwrite.write_def(block.routable(b), cells).split("\nNETS ")[1]
    assert "- y4 " not in nets and "- yb4 " not in nets and "- y3 " in nets
    assert any(ln.startswith("Xs4 ") and " y4 " in ln for ln in block.spice(b).splitlines())   # LVS keeps it
    u = block.usecase(cells)                           # the use-case block is unchanged
    assert block.routable(u) == u


@pytest.mark.parametrize("kind", eb.KINDS)
def test_block_routes_clean(built, kind):
    res = built[kind].result
    assert eb.flow.failures(res) == []
    assert res["magic_drc"] == 0 and res["klayout_drc"] == 0 and res["lvs"] == "match"
    assert res["route"]["drvs"] == 0 and res["route"]["unrouted"] == []
    if kind == "static":
        assert res["sta"] == {}                        # no clock, no endpoint: STA skipped
    else:
        assert sorted(res["sta"]) == sorted(CORNERS)
        assert all(s["problems"] == [] for s in res["sta"].values())


@pytest.mark.parametrize("kind", eb.KINDS)
def test_flat_pex_netlists(built, kind):
    x = built[kind]
    total = {}
    for corner in CORNERS:
        pex = eb.parse(x.netlists[corner], x.block.name)
        s = eb.sizes(pex)
        assert s["R"] > 0 and s["C"] > 0, s
        assert set(pex.ports) == eb.expected_ports(x.block)
        assert eb.check(pex, x.block) == []
        total[corner] = s["C_total_fF"]
    assert total["ss_100C_3v30"] > 1.1 * total[TT]     # max RC style, not the nominal one again


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pex_netlists_load_in_ngspice(built, corner, rundir):
    op = eb.op_check(list(built.values()), corner, rundir)
    assert "oeel_yd" in op.read_text().lower()


def _without_via1(gds, top, x_nm, y_nm, dst):
    """A copy of the merged GDS without the via1 cuts of the pair at (x_nm, y_nm)."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == top)
    half = T.VIA_PAIR_W / 2000

    def centre(p):
        (x0, y0), (x1, y1) = p.bounding_box()
        return (x0 + x1) / 2, (y0 + y1) / 2
    cuts = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["via"]
            and abs(centre(p)[0] - x_nm / 1000) < half and abs(centre(p)[1] - y_nm / 1000) < 0.15]
    assert len(cuts) == 2, cuts
    cell.remove(*cuts)
    lib.write_gds(str(dst))
    return dst


@pytest.mark.parametrize("pin", ["CK", "PULSE"])
def test_via_drop_removed_is_caught(built, cells, rundir, pin):
    x = built["eel"]
    s1 = next(i for i in x.block.insts if i.name == "s1")
    net = s1.conns[pin]
    gds = _without_via1(x.gds, x.block.name, s1.x + cells["eel_buf"].clock_taps[pin],
                        defwrite.MARGIN + T.TRACK_Y[net], rundir / "damaged.gds")
    path = lvs.extract_block(gds, x.block.name, TT, rundir, eb.output_ports(x.block, cells))
    bad = eb.check(eb.parse(path, x.block.name), x.block)
    if pin == "CK":                                   # the pin still reaches device sources
        assert bad and all(b.startswith("s1: ") for b in bad), bad
        assert any("PMOS sources on" in b and "not on its track CK1" in b for b in bad), bad
    else:                                             # the pin holds only the MNR gates: it floats
        assert len(bad) == 2 and bad[0].startswith("nodes with no DC path"), bad
        assert bad[1].startswith("s1: MNR pair") and "want gates on PULSE1" in bad[1], bad


def test_port_label_missing_is_caught(built, cells, rundir):
    x = built["eel"]
    ports = [p for p in eb.output_ports(x.block, cells) if p[0] != "y2"]
    path = lvs.extract_block(x.gds, x.block.name, TT, rundir, ports)
    bad = eb.check(eb.parse(path, x.block.name), x.block)
    assert bad[0] == "ports missing: ['y2']", bad


def test_dangling_node_is_caught(built, rundir):
    x = built["ecrl"]
    text = x.netlists[TT].read_text()
    end = text.rindex(".ends")
    damaged = rundir / "dangling.spice"
    damaged.write_text(text[:end] + "Cdangle dangling y1 1f\n" + text[end:])
    assert eb.check(eb.parse(damaged, x.block.name), x.block) == \
        ["nodes with no DC path (no device terminal, no port): ['dangling']"]
    bad = eb.Built("ecrl", x.block, {}, x.gds, {TT: damaged})
    with pytest.raises(SimError, match="singular matrix"):
        eb.op_check([bad], TT, rundir / "op")


@pytest.mark.parametrize("how", ["unknown", "missing"])
@pytest.mark.parametrize("step", ["build", "extract", "op"])
def test_no_kit_is_nokit(built, monkeypatch, rundir, how, step):
    x = built["static"]
    calls = {"build": lambda: eb.build("static", rundir / "b"),
             "extract": lambda: lvs.extract_block(x.gds, x.block.name, TT, rundir / "x"),
             "op": lambda: eb.op_check([x], TT, rundir / "op")}
    if how == "unknown":
        monkeypatch.setenv("PDK", "nokit")
    else:
        monkeypatch.setenv("PDK_ROOT", str(rundir / "empty"))
    with pytest.raises(kit.NoKit, match="nokit"):
        calls[step]()


@pytest.mark.parametrize("tool", ["magic", "ngspice"])
def test_silent_tool_makes_it_raise(built, monkeypatch, rundir, tool):
    """magic (extraction) or ngspice (operating point) replaced by a stand-in that prints
    and writes nothing and exits 0."""
    d = rundir / "silent_bin"
    d.mkdir()
    exe = d / tool
    exe.write_text("#!/bin/sh\nexit 0\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    x = built["static"]
    if tool == "magic":
        with pytest.raises(SignoffError, match="extraction"):
            lvs.extract_block(x.gds, x.block.name, TT, rundir / "x")
    else:
        with pytest.raises(SimError, match="printed nothing"):
            eb.op_check([x], TT, rundir / "op")
