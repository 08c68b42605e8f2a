"""Verilog models with the delays read from the tt Liberty file: the power-clocked cells
(eel_buf, ecrl_buf, eel_in) clocked by CK like their Liberty arcs, the static inv_3v3
combinational with its rise and fall delays; tap and fill_1/2/4 have no logic.

    PYTHONPATH=. python -m ucharge.views.verilog [--lib FILE] [--out DIR]

A cell missing from the Liberty file (or an arc missing from a cell) is an error naming
it; the models that need nothing from the file are written all the same.
"""
import argparse
import math
import sys
from pathlib import Path

from ucharge.kit import ROOT
from ucharge.spec import SPEC
from ucharge.views import liberty

LIB = ROOT / "views" / "lib" / "ucharge__tt_025C_3v30.lib"
OUT = ROOT / "views" / "verilog"
# The arc point of the power-clocked models: the spec's CK transition and the energy
# bench's load.
TRANSITION_NS = SPEC["phase_sdc"]["clock_transition_ns"]
LOAD_PF = SPEC["energy_bench"]["load_ff_per_output"] / 1000
# inv_3v3's point: a 0.1 ns input transition (the static chain's data edges are of that
# order) and the energy bench's load; its 5x5 tables must hold both indices.
INV_TRANSITION_NS = 0.1
INV_LOAD_PF = LOAD_PF

CLOCKED = ("eel_buf", "ecrl_buf", "eel_in")
NO_LOGIC = ("tap", "fill_1", "fill_2", "fill_4")
CELLS = CLOCKED + ("inv_3v3",) + NO_LOGIC


class LibertyMissing(ValueError):
    """The Liberty file lacks a cell, pin or arc a model needs."""


def _floats(text):
    return [float(w) for w in text.strip('"').replace(",", " ").split()]


def _timing_type(t) -> str:
    try:
        return t.attr("timing_type")
    except KeyError:
        return "combinational"          # Liberty's default


def arc_value(lib, cell, pin, timing_type, kind, transition=TRANSITION_NS, load=LOAD_PF):
    """The table entry of an arc at an index point the table holds (no interpolation)."""
    where = f"{lib.name}: {cell}/{pin}"
    cells = lib.find("cell", cell)
    if not cells:
        raise LibertyMissing(f"{lib.name}: no cell {cell} (characterise it before writing its model)")
    pins = cells[0].find("pin", pin)
    if not pins:
        raise LibertyMissing(f"{where}: no pin {pin}")
    timing = [t for t in pins[0].find("timing") if _timing_type(t) == timing_type]
    if len(timing) != 1:
        raise LibertyMissing(f"{where}: {len(timing)} {timing_type} arcs (one expected)")
    tables = timing[0].find(kind)
    if not tables:
        raise LibertyMissing(f"{where} {timing_type}: no {kind} table")
    t = tables[0]
    i1, i2 = _floats(t.attr("index_1")[0]), _floats(t.attr("index_2")[0])
    rows = [_floats(r) for r in t.attr("values")]
    i = [k for k, x in enumerate(i1) if math.isclose(x, transition, rel_tol=1e-6)]
    j = [k for k, x in enumerate(i2) if math.isclose(x, load, rel_tol=1e-6)]
    if not i or not j:
        raise LibertyMissing(f"{where} {kind}: no index point ({transition}, {load}) in {i1} x {i2}")
    return rows[i[0]][j[0]]


def delays(lib_path=LIB, cell: str = "eel_buf") -> dict:
    """{RISE_Y, FALL_Y, ...}: the delays (ns) a model of `cell` uses."""
    lib = liberty.read(lib_path)
    if cell == "inv_3v3":
        return {f"{e.upper()}_Y": arc_value(lib, cell, "Y", "combinational", f"cell_{e}",
                                             INV_TRANSITION_NS, INV_LOAD_PF) for e in ("rise", "fall")}
    arcs = (("rise", "rising_edge"), ("fall", "falling_edge"))
    return {f"{edge.upper()}_{pin}": arc_value(lib, cell, pin, arc, f"cell_{edge}")
            for pin in ("Y", "YB") for edge, arc in arcs}


def _params(d: dict) -> str:
    return "\n".join(f"  localparam real {k} = {liberty.num(v)};" for k, v in d.items())


# Power-clocked models: (title, what the rails take after the rise delay, port list,
# validity of the input, Y's and YB's new value, what happens in wait).
DUAL_RAIL = ("(both x if A == AB: invalid dual-rail input)", "(A ^ AB) === 1'b1", "A", "AB")
CLOCKED = {
    "eel_buf": ("EEL dual-rail buffer", "take A and AB", "input A, input AB, input CK, input PULSE",
                *DUAL_RAIL, "return to 0\n// after the fall delay. PULSE (the wait-quarter reset) is "
                "not modelled on its own."),
    "ecrl_buf": ("ECRL dual-rail buffer (reduced swing, no PULSE)", "take A and AB",
                 "input A, input AB, input CK", *DUAL_RAIL,
                 "are 0 after\n// the fall delay: the rail that was high is left near |Vtp| in wait, a logic 0."),
    "eel_in": ("input driver, a static level D into an EEL stage", "take D (Y) and !D (YB)",
               "input D, input CK, input PULSE", "(both x if D is not 0 or 1)",
               "(D === 1'b0) || (D === 1'b1)", "D", "!D",
               "return to 0\n// after the fall delay. PULSE (the wait-quarter reset) is "
               "not modelled on its own."),
}


def clocked(cell, lib_path=LIB) -> str:
    """The model of a power-clocked cell, clocked by CK like its Liberty arcs."""
    title, takes, ports, invalid, valid, y, yb, wait = CLOCKED[cell]
    return f"""// {cell}: {title} clocked by its power clock CK.
// Generated by ucharge.views.verilog from {Path(lib_path).name}: the delays are the
// Liberty cell_rise / cell_fall of CK -> Y and CK -> YB at CK transition {TRANSITION_NS:g} ns
// and {LOAD_PF:g} pF (ns). After posedge CK the rails {takes} after the rise delay
// {invalid}; after negedge CK both rails {wait}
`timescale 1ns/1ps
module {cell}({ports}, output Y, output YB);
{_params(delays(lib_path, cell))}
  reg y = 1'b0;
  reg yb = 1'b0;
  wire valid = {valid};
  always @(posedge CK) begin
    y <= #(RISE_Y) valid ? {y} : 1'bx;
    yb <= #(RISE_YB) valid ? {yb} : 1'bx;
  end
  always @(negedge CK) begin
    y <= #(FALL_Y) 1'b0;
    yb <= #(FALL_YB) 1'b0;
  end
  assign Y = y;
  assign YB = yb;
endmodule
"""


def inv_3v3(lib_path=LIB) -> str:
    return f"""// inv_3v3: static CMOS inverter on VPWR (3.3 V), Y = !A.
// Generated by ucharge.views.verilog from {Path(lib_path).name}: the delays are the
// Liberty cell_rise / cell_fall of A -> Y at input transition {INV_TRANSITION_NS:g} ns
// and {INV_LOAD_PF:g} pF (ns): Y rises the rise delay after A falls, falls the fall delay
// after A rises (inertial: a shorter input pulse does not pass).
`timescale 1ns/1ps
module inv_3v3(input A, output Y);
{_params(delays(lib_path, "inv_3v3"))}
  assign #(RISE_Y, FALL_Y) Y = !A;
endmodule
"""


def no_logic(cell: str) -> str:
    sites = cell.split("_")[-1]
    what = ("well and substrate tie" if cell == "tap"
            else f"filler {sites} site{'s' * (sites != '1')} wide (rails, clock tracks, wells)")
    return f"""// {cell}: {what}; power pins only, no logic.
`timescale 1ns/1ps
module {cell} (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
"""


def tap() -> str:
    return no_logic("tap")


def model(cell: str, lib_path=LIB) -> str:
    if cell in NO_LOGIC:
        return no_logic(cell)
    return clocked(cell, lib_path) if cell in CLOCKED else inv_3v3(lib_path)


def write(out=OUT, lib_path=LIB, cells=CELLS) -> list:
    """Write every cell's model; raises LibertyMissing naming each cell it could not
    write (after writing the others)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    files, missing = [], []
    for cell in cells:
        try:
            text = model(cell, lib_path)
        except LibertyMissing as err:
            missing.append(str(err))
            continue
        (out / f"{cell}.v").write_text(text)
        files.append(out / f"{cell}.v")
    if missing:
        raise LibertyMissing("no model for: " + "; ".join(missing))
    return files


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="write the cells' Verilog models")
    ap.add_argument("--lib", default=str(LIB))
    ap.add_argument("--out", default=str(OUT))
    args = ap.parse_args()
    try:
        for f in write(args.out, args.lib):
            print(f)
    except LibertyMissing as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
