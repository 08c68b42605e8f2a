"""Item 6 of the CI check: every committed Liberty figure is within max(1 %, 0.5 ps) (times)
or 1 % (other figures) of a fresh characterisation, and the structure is the same. Also
the writer's structure for every cell (OpenSTA reads it) and where netlists come from."""
import os
import subprocess

import pytest

from tests.solvers import solvers
from ucharge import kit
from ucharge.spec import CORNERS
from ucharge.views import char_clocked as cc
from ucharge.views import characterize, liberty

CORNER = "tt_025C_3v30"


def test_committed_liberty_matches_regenerated():
    """Also: each corner's one circuit has its transients solved by KLU and its leakage
    operating point, last, by SPARSE 1.3, as the committed figures were."""
    out = kit.run_dir("views", "regen")
    assert characterize.main(["--out", str(out), "--rundir", str(out / "run")]) == 0
    for corner in CORNERS:
        name = characterize.lib_name(corner)
        assert liberty.compare_files(kit.ROOT / "views" / "lib" / name, out / name) == []
        (_, used), = solvers(out / "run" / corner / f"{corner}.log")
        assert len(used) > 1 and used == ["KLU"] * (len(used) - 1) + ["SPARSE"], corner


def synthetic_figs(kind):
    """Figures of the shape cc.measure returns (values arbitrary)."""
    arc = {"rise": 1e-9, "rise_tr": 2.5e-9, "fall": 0.3e-9, "fall_tr": 5e-9}
    figs = {"arcs": {(i, j): {"Y": dict(arc), "YB": dict(arc)}
                     for i in range(len(cc.RAMPS)) for j in range(len(cc.LOADS))},
            "cap": {p: 1e-15 for p in ["CK"] + kind.inputs + (["PULSE"] if kind.pulse else [])},
            "constraint": {(c.kind, c.pin, c.edge): 1e-10 for c in cc.constraints(kind)},
            "e_ck": 4e-14}
    if kind.pulse:
        figs["e_pulse"] = 2e-16
    if kind.static_in:
        figs["e_d"] = {"rise": -9e-15, "fall": 4e-14}
        figs["leak"] = {0: 6e-11, 1: 5e-11}
    if kind.reduced:
        figs["stop"] = {"y": 1.0, "yb": 1.0}
    return figs


ARCS = {"eel_buf": {("Y", "rise", "rise", "Reg Clk to Q"), ("Y", "fall", "fall", "Reg Clk to Q"),
                    ("YB", "rise", "rise", "Reg Clk to Q"), ("YB", "fall", "fall", "Reg Clk to Q"),
                    ("A", "rise", "rise", "setup"), ("A", "rise", "fall", "hold"),
                    ("AB", "rise", "rise", "setup"), ("AB", "rise", "fall", "hold")}}
ARCS["ecrl_buf"] = ARCS["eel_buf"]
ARCS["eel_in"] = {a for a in ARCS["eel_buf"] if a[0] in ("Y", "YB")} | {
    ("D", "rise", e, role) for e in ("rise", "fall") for role in ("setup", "hold")}
PINS = {"eel_buf": {"A", "AB", "CK", "PULSE", "Y", "YB"}, "ecrl_buf": {"A", "AB", "CK", "Y", "YB"},
        "eel_in": {"D", "CK", "PULSE", "Y", "YB"}}


def test_library_structure_read_by_opensta(cells, tmp_path):
    """Every power-clocked cell and the built tap and fill cells (area only), as OpenSTA
    reads them: CK the one clock, the arcs of the timing model, default_fanout_load."""
    figs = {name: synthetic_figs(kind) for name, kind in cc.KINDS.items()}
    areas = {n: c.width * c.height * 1e-6 for n, c in cells.items()}
    L = characterize.library(CORNER, figs, areas)
    path = tmp_path / "synthetic.lib"
    path.write_text(liberty.write(L, characterize.header(CORNER, {c: "synthetic" for c in figs}, figs)))
    back = liberty.read(path)
    assert back.attr("default_fanout_load") == "1"
    names = [c.name for c in back.find("cell")]
    assert names == list(cc.KINDS) + characterize.area_only(areas)
    assert {"tap", "fill_1", "fill_2", "fill_4"} <= set(names)
    for name in characterize.area_only(areas):
        assert float(back.find("cell", name)[0].attr("area")) == pytest.approx(areas[name])
    eel_in = back.find("cell", "eel_in")[0]
    assert float(eel_in.attr("cell_leakage_power")) == pytest.approx(55)
    assert {g.attr("when"): float(g.attr("value")) for g in eel_in.find("leakage_power")} == {
        '"D"': pytest.approx(50), '"!D"': pytest.approx(60)}
    d = eel_in.find("pin", "D")[0]
    power = d.find("internal_power")[0]
    assert liberty._numbers(power.find("rise_power")[0].attr("values")) == pytest.approx([-0.009])
    assert liberty._numbers(power.find("fall_power")[0].attr("values")) == pytest.approx([0.04])

    report = tmp_path / "sta.txt"
    env = dict(os.environ, UCHARGE_LIBS=str(path), UCHARGE_REPORT=str(report))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                          str(kit.ROOT / "tests" / "test_liberty_sta.tcl")],
                         env=env, cwd=tmp_path, capture_output=True, text=True)
    assert report.is_file() and "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    lines = [w.split() for w in report.read_text().splitlines()]
    assert lines[-1] == ["end"]
    lib = f"ucharge__{CORNER}"
    for cell, pins in PINS.items():
        got = {w[3]: w[5] for w in lines if w[:3] == ["pin", lib, cell]}
        assert set(got) == pins and {p for p, c in got.items() if c == "clock=1"} == {"CK"}
        arcs = {(w[4], w[5], w[6], " ".join(w[7:])) for w in lines
                if w[:3] == ["arc", lib, cell] and w[3] == "CK"}
        assert arcs == ARCS[cell]
    for name in characterize.area_only(areas):
        assert not [w for w in lines if w[:3] == ["pin", lib, name]]


def test_netlists_are_extracted_unless_a_schematic_is_asked_for(tmp_path):
    with pytest.raises(ValueError, match="does not build"):
        characterize.netlist_for("eel_in", CORNER, tmp_path, built={})
    path, source = characterize.netlist_for("eel_in", CORNER, tmp_path, built={}, schematic=["eel_in"])
    assert path == characterize.SCHEMATICS / "eel_in.spice" and "hand schematic" in source
    assert characterize.cells_in(path) == {"eel_in": path}
