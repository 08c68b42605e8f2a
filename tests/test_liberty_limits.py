"""The committed Liberty figures against the limits of spec.yaml phase_sdc, through the
unmet list: output transitions within max_transition. (max_capacitance limits output
loads, not input pin capacitances: the routed block's loads are checked against it in
tests/test_block.py.)"""
import pytest

from ucharge import unmet
from ucharge.kit import ROOT
from ucharge.spec import SPEC, CORNERS
from ucharge.views import liberty
from ucharge.views.liberty import _numbers


def _tables(corner, kind):
    lib = liberty.read(ROOT / "views" / "lib" / f"ucharge__{corner}.lib")
    vals = []
    for pin in lib.find("cell", "eel_buf")[0].find("pin"):
        for t in pin.find("timing"):
            for tab in t.find(kind):
                vals += _numbers(tab.attr("values"))
    assert vals, f"no {kind} in {corner}"
    return vals


@pytest.mark.parametrize("kind, key", [("rise_transition", "eel_rise_transition"),
                                       ("fall_transition", "eel_fall_transition")])
def test_output_transition_within_max_transition(kind, key):
    limit = SPEC["phase_sdc"]["max_transition_ns"]
    worst = {c: max(_tables(c, kind)) for c in CORNERS}
    unmet.gate(key, all(v <= limit for v in worst.values()),
               ", ".join(f"{c} {v:.2f} ns" for c, v in worst.items()))

