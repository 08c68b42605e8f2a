"""The committed Liberty figures against the limits of spec.yaml phase_sdc, through the
unmet list: every cell's output transitions within max_transition. The return-to-zero
fall of the EEL outputs (eel_buf, eel_in) is one figure, `eel_fall_transition`.
(max_capacitance limits output loads, not input pin capacitances: the routed block's
loads are checked against it in tests/test_block.py.)"""
import pytest

from ucharge import unmet
from ucharge.cells.library import LOGIC
from ucharge.kit import ROOT
from ucharge.spec import SPEC, CORNERS
from ucharge.views import liberty
from ucharge.views.liberty import _numbers

EEL_RETURN = ("eel_buf", "eel_in")


def _tables(corner, cell, kind):
    lib = liberty.read(ROOT / "views" / "lib" / f"ucharge__{corner}.lib")
    vals = []
    for pin in lib.find("cell", cell)[0].find("pin"):
        for t in pin.find("timing"):
            for tab in t.find(kind):
                vals += _numbers(tab.attr("values"))
    assert vals, f"no {kind} of {cell} in {corner}"
    return vals


def _key(cell, kind):
    return "eel_fall_transition" if cell in EEL_RETURN and kind == "fall_transition" else f"{cell}_{kind}"


FIGURES = sorted({_key(c, k) for c in LOGIC for k in ("rise_transition", "fall_transition")})


def items(limit, tables) -> list:
    """One item per cell and corner: the largest value of its tables (`tables`:
    {(cell, corner): [values]})."""
    return [unmet.Item(f"{cell} {corner.split('_')[0]}", max(v), "ns", max(v) <= limit)
            for (cell, corner), v in tables.items()]


@pytest.mark.parametrize("key", FIGURES)
def test_output_transition_within_max_transition(key):
    limit = SPEC["phase_sdc"]["max_transition_ns"]
    parts = [(c, k) for c in LOGIC for k in ("rise_transition", "fall_transition") if _key(c, k) == key]
    tables = {(cell, corner): _tables(corner, cell, kind) for cell, kind in parts for corner in CORNERS}
    unmet.gate(key, items(limit, tables))


@pytest.mark.parametrize("order", [1, -1])
def test_an_item_is_its_tables_largest_value(order):
    """Unequal values in both orders: the item is the max, and one value just past the
    limit fails that item alone."""
    tables = {("eel_buf", "tt_025C_3v30"): [7.0, 8.0][::order], ("eel_in", "ss_100C_3v30"): [8.01, 6.0][::order]}
    got = {i.name: (i.value, i.passed) for i in items(8.0, tables)}
    assert got == {"eel_buf tt": (8.0, True), "eel_in ss": (8.01, False)}
