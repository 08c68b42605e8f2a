"""OpenSTA reads both Liberty files: every cell of the library is there; the power-clocked
cells have CK as their one clock pin and the arcs of the power-clock model; inv_3v3 has
its two combinational arcs; taps and fills have no pins."""
import os
import subprocess
from pathlib import Path

from ucharge.cells.library import CELLS, KIND
from ucharge.kit import ROOT

SCRIPT = Path(__file__).with_suffix(".tcl")
CORNERS = ("tt_025C_3v30", "ss_100C_3v30")
REG = "Reg Clk to Q"
OUT_ARCS = {(y, e, e, REG) for y in ("Y", "YB") for e in ("rise", "fall")}
DUAL_RAIL = {(a, "rise", edge, role) for a in ("A", "AB") for edge, role in (("rise", "setup"), ("fall", "hold"))}
ARCS = {
    "eel_buf": {("CK", *a) for a in OUT_ARCS | DUAL_RAIL},
    "ecrl_buf": {("CK", *a) for a in OUT_ARCS | DUAL_RAIL},
    "eel_in": {("CK", *a) for a in OUT_ARCS | {("D", "rise", e, r) for e in ("rise", "fall")
                                               for r in ("setup", "hold")}},
    "inv_3v3": {("A", "Y", "rise", "fall", "combinational"), ("A", "Y", "fall", "rise", "combinational")},
}
PINS = {
    "eel_buf": {"CK": "input", "A": "input", "AB": "input", "PULSE": "input", "Y": "output", "YB": "output"},
    "ecrl_buf": {"CK": "input", "A": "input", "AB": "input", "Y": "output", "YB": "output"},
    "eel_in": {"CK": "input", "D": "input", "PULSE": "input", "Y": "output", "YB": "output"},
    "inv_3v3": {"A": "input", "Y": "output"},
}


def test_every_logic_cell_is_described_here():
    assert set(ARCS) == set(PINS) == {n for n, k in KIND.items() if k not in ("tap", "fill")}


def test_sta_reads_liberty(tmp_path):
    libs = [ROOT / "views" / "lib" / f"ucharge__{c}.lib" for c in CORNERS]
    report = tmp_path / "liberty_sta.txt"
    env = dict(os.environ, UCHARGE_LIBS=" ".join(str(p) for p in libs), UCHARGE_REPORT=str(report))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env,
                         cwd=tmp_path, capture_output=True, text=True)
    assert report.is_file(), f"sta wrote no report:\n{run.stdout}{run.stderr}"
    lines = [line.split() for line in report.read_text().splitlines()]
    assert lines and lines[-1] == ["end"], f"sta stopped early:\n{run.stdout}{run.stderr}"
    assert "Error" not in run.stdout + run.stderr and "Warning" not in run.stdout + run.stderr
    for corner in CORNERS:
        lib = f"ucharge__{corner}"
        assert ["library", lib] in lines
        assert {w[2] for w in lines if w[0] == "cell" and w[1] == lib} == set(CELLS)
        for cell in CELLS:
            pins = {w[3]: (w[4], w[5]) for w in lines if w[:3] == ["pin", lib, cell]}
            arcs = [tuple(w[3:5]) + (w[5], w[6], " ".join(w[7:]))
                    for w in lines if w[0] == "arc" and w[1] == lib and w[2] == cell]
            if cell not in PINS:
                assert pins == {} and arcs == [], cell
                continue
            clock = "CK" if "CK" in PINS[cell] else None
            assert pins == {p: (d, f"clock={int(p == clock)}") for p, d in PINS[cell].items()}, cell
            assert set(arcs) == ARCS[cell] and len(arcs) == len(ARCS[cell]), cell
