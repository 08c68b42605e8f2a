"""Phase rule on the block netlist: the generated 8-stage chain obeys it; a copy with one
gate on the wrong phase, a block input declared for the wrong phase, a PULSE on another
phase or an undriven input must each fail."""
from pathlib import Path

import pytest

from ucharge.flow import block, phase_rule

CASES = Path(__file__).parent / "cases" / "flow"
WRONG = CASES / "eel_chain8_s5_on_ck2.v"


@pytest.fixture
def netlist(cells):
    return block.verilog(block.chain(cells))


def _check(text):
    return phase_rule.check(phase_rule.parse_verilog(text), phase_rule.cell_pins())


def test_block_netlist_obeys_the_phase_rule(netlist):
    mod = phase_rule.parse_verilog(netlist)
    assert len(mod["insts"]) == 8
    assert mod["ports"]["A"] == ("input", 3) and mod["ports"]["Y"] == ("output", 3)
    assert _check(netlist) == []


def test_case_is_a_copy_with_one_gate_moved(netlist):
    new = [l for l in WRONG.read_text().splitlines() if not l.startswith("//")]
    old = [l for l in netlist.splitlines() if not l.startswith("//")]
    diff = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and len(diff) == 1 and " s5 " in diff[0][0]


def test_gate_on_the_wrong_phase_fails():
    bad = phase_rule.check_file(WRONG)
    assert sorted(bad) == sorted([
        "s5.A on CK2: fed by s4 on CK0, needs CK1", "s5.AB on CK2: fed by s4 on CK0, needs CK1",
        "s6.A on CK2: fed by s5 on CK2, needs CK1", "s6.AB on CK2: fed by s5 on CK2, needs CK1"])


def test_input_declared_for_the_wrong_phase_fails(netlist):
    bad = _check(netlist.replace("(* phase = 3 *) input AB;", "(* phase = 0 *) input AB;"))
    assert bad == ["s0.AB on CK0: block input AB declared for phase 0, needs 3"]


def test_undeclared_input_fails(netlist):
    bad = _check(netlist.replace("(* phase = 3 *) input A;", "input A;"))
    assert bad == ["s0.A on CK0: block input A declared for phase None, needs 3"]


def test_pulse_on_another_phase_fails(netlist):
    bad = _check(netlist.replace(".CK(CK3), .PULSE(PULSE3)", ".CK(CK3), .PULSE(PULSE2)", 1))
    assert bad == ["s3: on CK3 but PULSE on 'PULSE2'"]


def test_undriven_input_fails(netlist):
    bad = _check(netlist.replace(".A(y1),", ".A(nowhere),"))
    assert bad == ["s2.A: net 'nowhere' has 0 drivers"]


def test_output_declared_for_another_phase_fails(netlist):
    bad = _check(netlist.replace("(* phase = 3 *) output Y;", "(* phase = 2 *) output Y;"))
    assert bad == ["output Y declared for phase 2: driven by ['s7']"]


# A static driver timed for the phase: block input D (declared for phase 3) through two
# static inverters into eel_in on CK0, then eel_buf on CK1. Pins as the cells' LEF views
# give them (synthetic here, so the rule is tested apart from the library's LEF files).
STATIC_PINS = {
    "inv_3v3": {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL")},
    "eel_in": {"D": ("INPUT", "SIGNAL"), "CK": ("INPUT", "CLOCK"), "PULSE": ("INPUT", "SIGNAL"),
               "Y": ("OUTPUT", "SIGNAL"), "YB": ("OUTPUT", "SIGNAL")},
    "eel_buf": {"A": ("INPUT", "SIGNAL"), "AB": ("INPUT", "SIGNAL"), "CK": ("INPUT", "CLOCK"),
                "PULSE": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "YB": ("OUTPUT", "SIGNAL")},
}
STATIC = """module b (D, Y, YB, CK0, CK1, CK2, CK3, PULSE0, PULSE1, PULSE2, PULSE3);
  (* phase = 3 *) input D;
  (* phase = 1 *) output Y;
  (* phase = 1 *) output YB;
  input CK0; input CK1; input CK2; input CK3;
  input PULSE0; input PULSE1; input PULSE2; input PULSE3;
  wire dn; wire d; wire y0; wire yb0;
  inv_3v3 u0 (.A(D), .Y(dn));
  inv_3v3 u1 (.A(dn), .Y(d));
  eel_in d0 (.D(d), .CK(CK0), .PULSE(PULSE0), .Y(y0), .YB(yb0));
  eel_buf s1 (.A(y0), .AB(yb0), .CK(CK1), .PULSE(PULSE1), .Y(Y), .YB(YB));
endmodule
"""


def _static(text):
    return phase_rule.check(phase_rule.parse_verilog(text), STATIC_PINS)


def test_static_driver_timed_for_the_phase_passes():
    assert _static(STATIC) == []


def test_static_driver_from_an_input_of_another_phase_fails():
    bad = _static(STATIC.replace("(* phase = 3 *) input D;", "(* phase = 2 *) input D;"))
    assert bad == ["d0.D on CK0: block input D declared for phase 2 through static u1, u0, needs 3"]


def test_static_driver_fed_by_a_gate_on_another_phase_fails():
    text = STATIC.replace("inv_3v3 u0 (.A(D), .Y(dn));", "inv_3v3 u0 (.A(Y), .Y(dn));")
    bad = _static(text)
    assert bad == ["d0.D on CK0: fed by s1 on CK1 through static u1, u0, needs CK3"]


def test_static_loop_fails():
    text = STATIC.replace("inv_3v3 u0 (.A(D), .Y(dn));", "inv_3v3 u0 (.A(d), .Y(dn));")
    assert _static(text) == ["d0.D: static loop at u1 through static u1, u0"]


@pytest.fixture
def usecase(cells):
    return block.verilog(block.usecase(cells))


def test_usecase_block_with_its_static_driver_obeys_the_rule(usecase):
    mod = phase_rule.parse_verilog(usecase)
    assert ("inv_3v3", "u0", {"A": "D", "Y": "dn"}) in mod["insts"]
    assert _check(usecase) == []


def test_usecase_static_input_declared_for_another_phase_fails(usecase):
    bad = _check(usecase.replace("(* phase = 3 *) input D;", "(* phase = 0 *) input D;"))
    assert bad == ["s0.D on CK0: block input D declared for phase 0 through static u0, needs 3"]


def test_usecase_gate_on_the_wrong_phase_fails(usecase):
    line = next(l for l in usecase.splitlines() if " s5 " in l)
    bad = _check(usecase.replace(line, line.replace("CK1", "CK2").replace("PULSE1", "PULSE2")))
    assert sorted(bad) == sorted([
        "s5.A on CK2: fed by s4 on CK0, needs CK1", "s5.AB on CK2: fed by s4 on CK0, needs CK1",
        "s6.A on CK2: fed by s5 on CK2, needs CK1", "s6.AB on CK2: fed by s5 on CK2, needs CK1"])
