"""Writes shape.lib: a Liberty file with the shape the characterisation gives the library's
cells (pins, timing types, templates and table indices) and made-up numbers, on which the
Verilog generators are tested before the real file holds every cell:

    PYTHONPATH=. .venv/bin/python tests/cases/views/make_cases.py

Every table entry is distinct: value = 0.1 * n + 0.01 * row + 0.001 * column (ns; row =
index_1, column = index_2), with n = 1, 2, ... of its own per cell, pin, arc and table, so
a lookup at the wrong point, pin, edge or cell gives another number; all are below 3 ns,
so the models also run the chains' Verilog benches.
"""
from pathlib import Path

from ucharge.views import liberty as lib
from ucharge.views import verilog

HERE = Path(__file__).parent
CK_TRAN = [4.8, verilog.TRANSITION_NS]                 # as the characterisation writes them
CK_LOAD = [0.005, verilog.LOAD_PF]
INV_TRAN = [0.05, verilog.INV_TRANSITION_NS, 0.2, 0.4, 0.75, 1.2]
INV_LOAD = [0.0005, 0.002, 0.005, verilog.INV_LOAD_PF, 0.02, 0.05, 0.1]


def rows(base, tr, ld):
    return [[round(0.1 * base + 0.01 * i + 0.001 * j, 6) for j in range(len(ld))] for i in range(len(tr))]


class Bases:
    def __init__(self):
        self.n = 0

    def next(self):
        self.n += 1
        return float(self.n)


def pins(cell, names, direction, related=None, kinds=()):
    for name in names:
        p = cell.sub("pin", name).add("direction", direction)
        if direction == "input":
            p.add("capacitance", "0.002")
        if name == "CK":
            p.add("clock", "true")
        for k in kinds:
            t = p.sub("timing").add("related_pin", f'"{related}"').add("timing_type", k)
            lib.table(t, "rise_constraint" if k.startswith("setup") else "fall_constraint", "scalar", -1.0)


def clocked(L, name, inputs, pulse, b):
    cell = L.sub("cell", name).add("area", "1")
    pins(cell, ["CK"], "input")
    pins(cell, inputs, "input", "CK", ("setup_rising", "hold_rising"))
    if pulse:
        pins(cell, ["PULSE"], "input")
    for out in ("Y", "YB"):
        p = cell.sub("pin", out).add("direction", "output")
        for kind, edge in (("rising_edge", "rise"), ("falling_edge", "fall")):
            t = p.sub("timing").add("related_pin", '"CK"').add("timing_type", kind)
            for table in (f"cell_{edge}", f"{edge}_transition"):
                lib.table(t, table, "ck_tran_load", rows(b.next(), CK_TRAN, CK_LOAD), CK_TRAN, CK_LOAD)


def inverter(L, b):
    cell = L.sub("cell", "inv_3v3").add("area", "1")
    pins(cell, ["A"], "input")
    p = cell.sub("pin", "Y").add("direction", "output").add("function", '"!A"')
    t = p.sub("timing").add("related_pin", '"A"').add("timing_sense", "negative_unate")
    t.add("timing_type", "combinational")
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lib.table(t, table, "inv_tran_load", rows(b.next(), INV_TRAN, INV_LOAD), INV_TRAN, INV_LOAD)


def library():
    L = lib.Group("library", "shape")
    L.add("time_unit", '"1ns"').add("capacitive_load_unit", ("1", "pf"))
    for name, tr, ld in (("ck_tran_load", CK_TRAN, CK_LOAD), ("inv_tran_load", INV_TRAN, INV_LOAD)):
        tpl = L.sub("lu_table_template", name)
        tpl.add("variable_1", "input_net_transition").add("variable_2", "total_output_net_capacitance")
        tpl.add("index_1", (lib.quoted(tr),)).add("index_2", (lib.quoted(ld),))
    b = Bases()
    clocked(L, "eel_buf", ["A", "AB"], True, b)
    clocked(L, "ecrl_buf", ["A", "AB"], False, b)
    clocked(L, "eel_in", ["D"], True, b)
    inverter(L, b)
    L.sub("cell", "tap").add("area", "1")
    return L


if __name__ == "__main__":
    (HERE / "shape.lib").write_text(lib.write(library(), "Shape of the library's Liberty file, made-up "
                                              "numbers (tests/cases/views/make_cases.py)."))
