"""ngspice sessions fail loudly: a log with a floating node, a collapsed step, an error or
an operating point that did not converge fails the run, and so does an empty log or a
result file with no points or a value that is not finite. Measurements raise on an
empty window or one outside the waveform."""
import numpy as np
import pytest

from ucharge.sim import measure, session

CLEAN = "Note: No compatibility mode selected!\nCircuit: * ucharge session tt_025c_3v30\n"
FAILING = [
    "Warning: singular matrix:  check node xchs1.m2_0_463#",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-21: trouble with node",
    "Error: no such vector v(ch_y9)",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Transient op failed",
    "ERROR: (internal)  This can't happen",
]


def test_clean_log_passes(tmp_path):
    (tmp_path / "ok.log").write_text(CLEAN)
    session.check_log(tmp_path / "ok.log")


@pytest.mark.parametrize("line", FAILING)
def test_failing_log_line_fails_the_run(tmp_path, line):
    (tmp_path / "bad.log").write_text(CLEAN + line + "\n")
    with pytest.raises(session.SimError, match="bad.log"):
        session.check_log(tmp_path / "bad.log")


def test_empty_or_missing_log_fails(tmp_path):
    (tmp_path / "empty.log").write_text("")
    for path in (tmp_path / "empty.log", tmp_path / "none.log"):
        with pytest.raises(session.SimError, match="printed nothing"):
            session.check_log(path)


@pytest.mark.parametrize("body,why", [("0 1\n", "no simulation points"),
                                      ("0 1\n1e-9 nan\n", "not finite"),
                                      ("0 1 2\n1e-9 1 2\n", "names for")])
def test_bad_result_file_fails(tmp_path, body, why):
    (tmp_path / "r.txt").write_text("time v(a)\n" + body)
    with pytest.raises(session.SimError, match=why):
        session.read_wrdata(tmp_path / "r.txt")


def test_empty_window_raises():
    t = np.linspace(0, 1e-9, 11)
    v = np.zeros_like(t)
    assert len(measure.window(t, v, 0.0, 0.25e-9)) == 4
    with pytest.raises(ValueError, match="empty"):
        measure.window(t, v, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.window(t, v, 0.6e-9, 0.5e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.window(t, v, 0.5e-9, 2e-9)
