"""Extraction for simulation carries parasitics: each corner's pex netlist has R and C
elements, the slow corner's RC style gives more total capacitance than the typical one,
and the eight clock tracks are ports (a bench ties them; none floats)."""
import re

import pytest

from ucharge import kit
from ucharge.geometry import template as T
from ucharge.signoff.extract import extract_cell
from ucharge.sim.netlist import subckt_ports
from ucharge.spec import CORNERS

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


@pytest.fixture(scope="module")
def netlists():
    rundir = kit.run_dir("sim", "tests", "extract")
    return {c: extract_cell("eel_buf", c, rundir) for c in CORNERS}


def elements(path):
    """{'R': [ohm], 'C': [F]} of a netlist."""
    out = {"R": [], "C": []}
    for line in path.read_text().splitlines():
        w = line.split()
        if len(w) == 4 and w[0][0] in "RC":
            m = re.fullmatch(r"([0-9.eE+-]+)([fpan]?)", w[3])
            out[w[0][0]].append(float(m.group(1)) * UNITS.get(m.group(2), 1.0))
    return out


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pex_netlist_has_r_and_c(netlists, corner):
    e = elements(netlists[corner])
    assert len(e["R"]) > 0 and len(e["C"]) > 0, corner
    assert sum(e["C"]) > 1e-15 and min(e["R"]) > 0


def test_slow_corner_has_more_capacitance(netlists):
    tt, ss = (sum(elements(netlists[c])["C"]) for c in ("tt_025C_3v30", "ss_100C_3v30"))
    assert CORNERS["ss_100C_3v30"]["rc"] == "max" and CORNERS["tt_025C_3v30"]["rc"] == "nom"
    assert ss > tt, (ss, tt)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_clock_tracks_are_ports(netlists, corner):
    ports = subckt_ports(netlists[corner], "eel_buf")
    assert set(T.TRACK_NETS) <= set(ports)
    assert not re.search(r"\bm2_\d+_\d+#", netlists[corner].read_text())
