"""The STA gate of the block flow (ucharge/flow/sta.py parse + problems, fall_slew_ok) on
synthetic sta.tcl reports: each limit of spec.yaml phase_sdc fails just past it and passes
just inside it; a report missing a section fails; OpenSTA's own counts and limits are a
second opinion that can only add failures."""
import re
from pathlib import Path

import pytest

from ucharge import unmet
from ucharge.flow import run, sta
from ucharge.spec import SPEC

CASE = Path(__file__).parent / "cases" / "flow" / "sta_report.txt"
LIM = SPEC["phase_sdc"]
ENDPOINTS = ["s0/A", "s0/AB", "s1/A", "s1/AB", "Y", "YB"]
DRIVERS = ["s0/Y", "s0/YB", "s1/Y", "s1/YB", "A", "AB"]


def report(cap_limit=None, fanout_limit=None):
    """The case report with OpenSTA's limits as sta.tcl writes them (spec.yaml's by default)."""
    cap = f"{LIM['max_capacitance_pf'] if cap_limit is None else cap_limit:.6f}"
    fan = str(LIM["max_fanout"] if fanout_limit is None else fanout_limit)
    return CASE.read_text().replace("{CAP_LIMIT}", cap).replace("{FANOUT_LIMIT}", fan)


def gate(text):
    return sta.problems(sta.parse(text), ENDPOINTS, drivers=DRIVERS)


def set_word(text, head, index, value):
    """`text` with word `index` of the line starting with `head` set to `value`."""
    pat = re.compile(rf"^{re.escape(head)} .*$", re.M)
    lines = pat.findall(text)
    assert len(lines) == 1, head
    w = lines[0].split()
    w[index] = value
    return pat.sub(" ".join(w), text)


def set_load(text, pin, key, value):
    line = re.search(rf"^load {re.escape(pin)} .*$", text, re.M).group(0).split()
    return set_word(text, f"load {pin}", line.index(key) + 1, value)


def drop(text, head):
    kept = [ln for ln in text.splitlines() if not ln.startswith(head)]
    assert len(kept) < len(text.splitlines()), head
    return "\n".join(kept) + "\n"


def test_case_report_passes():
    res = sta.parse(report())
    assert gate(report()) == []
    assert sta.fall_slew_ok(res)
    assert set(DRIVERS) <= set(res["loads"]) and set(ENDPOINTS) <= set(res["endpoints"])


# ------------------------------------------------------------ just past / just inside

@pytest.mark.parametrize("kind,index", [("setup", 3), ("hold", 5)])
@pytest.mark.parametrize("slack,ok", [(-0.001, False), (0.0, True), (0.001, True)])
def test_slack(kind, index, slack, ok):
    text = set_word(report(), "endpoint s1/A", index, f"{slack:.6f}")
    bad = gate(text)
    assert (bad == []) is ok, bad
    if not ok:
        assert bad == [f"s1/A: {kind} slack {slack:.3f} ns"]


@pytest.mark.parametrize("delta,ok", [(0.001, False), (0.0, True), (-0.001, True)])
def test_rise_transition(delta, ok):
    text = set_word(report(), "slew s1/Y", 2, f"{LIM['max_transition_ns'] + delta:.6f}")
    bad = gate(text)
    assert (bad == []) is ok, bad
    if not ok:
        assert len(bad) == 1 and "rise transition" in bad[0]


@pytest.mark.parametrize("delta,ok", [(0.001, False), (0.0, True), (-0.001, True)])
def test_fall_transition_is_its_own_figure(delta, ok):
    # return to zero: fall_slew_ok, gated by the caller through UNMET.md block_fall_transition
    text = set_word(report(), "slew s1/Y", 3, f"{LIM['max_transition_ns'] + delta:.6f}")
    assert sta.fall_slew_ok(sta.parse(text)) is ok
    assert gate(text) == []


@pytest.mark.parametrize("order", [1, -1])
def test_block_fall_transition_is_judged_per_corner(order):
    """One corner just past max_transition, the other inside, in both orders: the
    UNMET.md gate names that corner alone."""
    limit = LIM["max_transition_ns"]
    corners = ["tt_025C_3v30", "ss_100C_3v30"][::order]
    res = {"sta": {}}
    for corner, delta in zip(corners, (0.001, -0.001)):
        text = set_word(report(), "slew s1/Y", 3, f"{limit + delta:.6f}")
        s = sta.parse(text)
        s["fall_slew"], s["fall_slew_ok"] = sta.worst_slew(s, "fall"), sta.fall_slew_ok(s)
        res["sta"][corner] = s
    failed = [i.name for i in run.fall_slew_items(res) if not i.passed]
    assert failed == [corners[0].split("_")[0]]
    with pytest.raises(unmet.UnmetError, match=f"at {failed[0]} .*not on UNMET.md"):
        unmet.gate("block_fall_transition", run.fall_slew_items(res), "")


@pytest.mark.parametrize("pin", ["s1/Y", "A", "PULSE0"])
@pytest.mark.parametrize("steps,ok", [(1, False), (0, True), (-1, True)])
def test_load_capacitance(pin, steps, ok):
    cap = LIM["max_capacitance_pf"] + steps * sta.CAP_STEP_PF
    text = set_load(report(), pin, "cap", f"{cap:.{sta.CAP_DIGITS}f}")
    bad = gate(text)
    assert (bad == []) is ok, bad
    if not ok:
        assert len(bad) == 1 and bad[0].startswith(f"{pin}: load") and "max_capacitance" in bad[0]


@pytest.mark.parametrize("pin", ["s1/Y", "A", "PULSE0"])
@pytest.mark.parametrize("more,ok", [(1, False), (0, True), (-1, True)])
def test_fanout(pin, more, ok):
    text = set_load(report(), pin, "fanout", str(LIM["max_fanout"] + more))
    bad = gate(text)
    assert (bad == []) is ok, bad
    if not ok:
        assert bad == [f"{pin}: fanout {LIM['max_fanout'] + more} over max_fanout {LIM['max_fanout']}"]


def test_power_clock_sources_are_not_load_checked():
    # CK ports are ideal clocks (pre-routed straps): neither OpenSTA nor the gate checks
    # them; the same line as a data driver fails
    big = f"{LIM['max_capacitance_pf'] * 2:.{sta.CAP_DIGITS}f}"
    text = set_load(set_load(report(), "CK0", "cap", big), "CK0", "fanout", str(LIM["max_fanout"] + 1))
    assert gate(text) == []
    assert len(gate(set_load(text, "CK0", "clock", "0"))) == 4     # cap, fanout, no OpenSTA limits


# ------------------------------------------------------------ missing sections

@pytest.mark.parametrize("head", ["endpoint ", "slew ", "load ", "slew_violations",
                                  "cap_violations", "fanout_violations"])
def test_report_missing_a_section_fails(head):
    assert gate(drop(report(), head))


@pytest.mark.parametrize("head", ["endpoint s1/AB ", "load s1/YB ", "load A "])
def test_missing_expected_pin_fails(head):
    bad = gate(drop(report(), head))
    assert len(bad) == 1 and bad[0].startswith(head.split()[1] + ":")


def test_empty_report_fails():
    bad = gate("")
    for what in ("no endpoints", "no slews", "no driver loads", "no slew check", "no cap check",
                 "no fanout check"):
        assert any(what in b for b in bad), what
    assert not sta.fall_slew_ok(sta.parse(""))


@pytest.mark.parametrize("value", ["nan", "INF"])
def test_untimed_endpoint_fails(value):
    assert gate(set_word(report(), "endpoint s1/A", 3, value))


# ------------------------------------------------------------ OpenSTA's second opinion

@pytest.mark.parametrize("head,n", [("cap_violations", 1), ("fanout_violations", 1)])
def test_openstas_count_fails_alone(head, n):
    bad = gate(set_word(report(), head, 1, str(n)))
    assert bad == [f"OpenSTA counts {n} max {head.split('_')[0]} violations"]


def test_openstas_slew_count_must_be_explained():
    # a count with every slew inside the limit fails; with a fall past it, the count is
    # the fall's (fall_slew_ok)
    counted = set_word(report(), "slew_violations", 1, "2")
    assert gate(counted) and "max slew" in gate(counted)[0]
    fall = set_word(counted, "slew s1/Y", 3, f"{LIM['max_transition_ns'] + 0.001:.6f}")
    assert gate(fall) == [] and not sta.fall_slew_ok(sta.parse(fall))


@pytest.mark.parametrize("key", ["sta_cap_limit", "sta_fanout_limit"])
def test_driver_openstas_does_not_check_fails(key):
    bad = gate(set_load(report(), "s0/Y", key, "none"))
    assert len(bad) == 1 and bad[0].startswith("s0/Y: OpenSTA checks no max")


def test_openstas_looser_limit_fails():
    # OpenSTA checking a looser limit than spec.yaml is no second opinion on it
    assert gate(report(cap_limit=LIM["max_capacitance_pf"] + sta.CAP_STEP_PF))
    assert gate(report(fanout_limit=LIM["max_fanout"] + 1))
    assert gate(report(cap_limit=LIM["max_capacitance_pf"] / 2, fanout_limit=LIM["max_fanout"] - 1)) == []
