"""The block SDC read back through OpenSTA equals spec.yaml phase_sdc: clocks, waveforms,
clock transition, derates, limits and port delays. An SDC with one figure just off (past
the 1e-4 ns read-back resolution) or a port delay on the wrong clock must fail."""
import pytest

from ucharge.flow import block, sdc, corners

LIB = corners.liberty("tt_025C_3v30")


@pytest.fixture
def chain(cells):
    return block.chain(cells)


def _readback(chain, rundir, text):
    (rundir / "block.v").write_text(block.verilog(chain))
    (rundir / "block.sdc").write_text(text)
    return sdc.readback(LIB, rundir / "block.v", chain.name, rundir / "block.sdc", rundir)


def test_sdc_read_back_equals_spec(chain, rundir):
    got = _readback(chain, rundir, sdc.phase_sdc(chain))
    assert sdc.compare(got, chain) == []
    assert sorted(got["clocks"]) == ["CK0", "CK1", "CK2", "CK3"]
    assert got["input_delay"]["A"][0][0] == "CK3" and got["output_delay"]["Y"][0][0] == "CK0"


# (what the damaged SDC changes, the line it writes instead, the word compare must report)
DAMAGE = [
    ("create_clock -name CK1 -period 40.0 ", "create_clock -name CK1 -period 40.001 ", "CK1: period"),
    ("-waveform {25.0 45.0}", "-waveform {25.001 45.0}", "CK2: waveform"),
    ("set_clock_transition 6.0 ", "set_clock_transition 6.001 ", "clock transition"),
    ("set_timing_derate -late -cell_delay 1.05", "set_timing_derate -late -cell_delay 1.051", "derate cell_late"),
    ("set_timing_derate -early -net_delay 0.95", "set_timing_derate -early -net_delay 0.949", "derate net_early"),
    ("set_max_transition 8.0 ", "set_max_transition 8.001 ", "max_transition"),
    ("set_max_capacitance 0.05 ", "set_max_capacitance 0.0502 ", "max_capacitance"),
    ("set_max_fanout 4 ", "set_max_fanout 5 ", "max_fanout"),
    ("set_input_delay 2.0 -clock CK3 [get_ports AB]", "set_input_delay 2.0 -clock CK0 [get_ports AB]", "input_delay AB"),
    ("set_output_delay 2.0 -clock CK0 [get_ports Y]", "set_output_delay 2.001 -clock CK0 [get_ports Y]", "output_delay Y"),
]


@pytest.mark.parametrize("old,new,word", DAMAGE, ids=[d[2] for d in DAMAGE])
def test_sdc_just_off_fails(chain, rundir, old, new, word):
    text = sdc.phase_sdc(chain)
    assert text.count(old) == 1, old
    bad = sdc.compare(_readback(chain, rundir, text.replace(old, new)), chain)
    assert bad and all(word in b for b in bad), bad


def test_missing_clock_fails(chain, rundir):
    text = "\n".join(l for l in sdc.phase_sdc(chain).splitlines() if "-name CK2 " not in l)
    text = text.replace("CK0 CK1 CK2 CK3", "CK0 CK1 CK3")
    bad = sdc.compare(_readback(chain, rundir, text), chain)
    assert any(b.startswith("clocks") for b in bad)


def test_missing_readback_report_is_a_failure(chain, rundir):
    from ucharge.flow.tools import FlowError
    with pytest.raises(FlowError, match="exited 2, said 'sdc_readback.tcl: "):
        _readback(chain, rundir, "this is not sdc\n")
