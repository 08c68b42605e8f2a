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


# ---------------------------------------------------------------- alter, one circuit

def _alter_run(tmp_path, control_for):
    """A resistor on PWL source V1 (4 points) runs once, then with the 1501-point waveform
    `control_for(points)` gives it; returns (second run's wave, the points)."""
    pts = [(0.0, 0.0)] + [((i + 1) * 1e-9, 3.3 * ((i // 2) % 2)) for i in range(1500)]
    control = ["set wr_singlescale", "set wr_vecnames", "tran 10p 4n", "wrdata one.txt v(a)", "destroy all",
               *control_for(pts), f"tran 50p {pts[-1][0]:.6g} 0 50p", "wrdata two.txt v(a)", "quit"]
    deck = tmp_path / "alter.cir"
    deck.write_text("* alter\nV1 a 0 PWL(0 0 1n 1 2n 1 3n 0)\nR1 a 0 1k\n.control\nset num_threads=1\n"
                    + "\n".join(control) + "\n.endc\n.end\n")
    session._ngspice(deck, tmp_path / "alter.log")
    return session.read_wrdata(tmp_path / "two.txt"), pts


def test_alter_gives_a_long_pwl_source_its_new_waveform(tmp_path):
    wave, pts = _alter_run(tmp_path, lambda p: session.alter_pwl("V1", p))
    assert wave["time"][-1] == pytest.approx(pts[-1][0])
    assert session.source_errors(wave, {"V1": ("a", pts)}, 1e-3) == []


def test_an_ignored_alter_is_caught(tmp_path):
    """ngspice ignores an inline list this long and keeps the old waveform, saying nothing:
    the run's samples against the intended waveform find it."""
    inline = lambda p: ["alter @v1[pwl] = [ " + " ".join(f"{x:.12g}" for tv in p for x in tv) + " ]"]
    wave, pts = _alter_run(tmp_path, inline)
    (name, worst), = session.source_errors(wave, {"V1": ("a", pts)}, 0.05)
    assert name == "V1" and worst > 1.0
