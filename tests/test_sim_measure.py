"""Chain figures on synthetic waveform files (tests/cases/sim/, see make_cases.py)."""
import re
from pathlib import Path

import numpy as np
import pytest

from ucharge.kit import ROOT
from ucharge.sim import measure, stimulus
from ucharge.sim.chain import ChainSetup
from ucharge.sim.session import read_wrdata
from ucharge.spec import SPEC

CASES = Path(__file__).parent / "cases" / "sim"
SETUP = ChainSetup()


def test_limit_is_the_spec_value():
    assert measure.LIMIT_MV == SPEC["limits"]["wait_residual_eel_mv"] == 50


def test_ideal_chain_passes_with_zero_residual():
    assert measure.check_residual_file(CASES / "ideal.txt", SETUP) == []
    wave = read_wrdata(CASES / "ideal.txt")
    assert max(measure.residual(wave, SETUP).values()) < 1e-9
    assert max(measure.settled(wave, SETUP).values()) < 1e-9
    assert min(measure.high_level(wave, SETUP).values()) == pytest.approx(SETUP.clk.vdd)


@pytest.mark.parametrize("name", ["residual_p51.txt", "residual_m51.txt"])
def test_residual_just_past_limit_fails(name):
    bad = measure.check_residual_file(CASES / name, SETUP)
    assert [(k, r) for k, r, _ in bad] == [(2, "YB")]
    assert abs(bad[0][2] - 51.0) < 1e-6


@pytest.mark.parametrize("name", ["residual_p49.txt", "residual_m49.txt"])
def test_residual_just_inside_limit_passes(name):
    assert measure.check_residual_file(CASES / name, SETUP) == []
    wave = read_wrdata(CASES / name)
    assert abs(measure.residual(wave, SETUP)[(2, "YB")] - 0.049) < 1e-9
    assert abs(measure.settled(wave, SETUP)[(2, "YB")] - 0.049) < 1e-9


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.check_residual_file(tmp_path / "none.txt", SETUP)


def test_high_level_is_the_weak_rail():
    high = measure.high_level(read_wrdata(CASES / "weak_1600.txt"), SETUP)
    assert high[(1, "YB")] == pytest.approx(1.6) and high[(1, "Y")] == pytest.approx(SETUP.clk.vdd)
    assert min(v for (k, _), v in high.items() if k != 1) == pytest.approx(SETUP.clk.vdd)


def test_residual_window_is_the_last_tenth_of_wait():
    """A bump just before the last 10% of the wait quarter is not residual; inside it is."""
    clk, t = SETUP.clk, np.linspace(0, SETUP.tstop, 400001)
    wave = {"time": t}
    for k in range(SETUP.stages):
        wave[f"v(ch_y{k})"] = np.zeros_like(t)
        wave[f"v(ch_yb{k})"] = np.zeros_like(t)
    w0, w1 = clk.wait(1, 12)
    bump = (t > w1 - 0.12 * clk.quarter) & (t < w1 - 0.105 * clk.quarter)
    wave["v(ch_y1)"] = np.where(bump, 0.2, 0.0)
    assert max(measure.residual(wave, SETUP).values()) == 0
    inside = (t > w1 - 0.09 * clk.quarter) & (t < w1 - 0.08 * clk.quarter)
    wave["v(ch_y1)"] = np.where(inside, -0.2, 0.0)
    assert measure.residual(wave, SETUP)[(1, "Y")] == pytest.approx(0.2)
    assert measure.residual_failures(measure.residual(wave, SETUP)) == [(1, "Y", pytest.approx(200.0))]


@pytest.mark.parametrize("order", [1, -1])
def test_static_levels_are_the_lowest_high_and_the_highest_low(order):
    """Two high cycles at 3.20 and 3.25 V and two low ones at 0.10 and 0.05 V, in either
    order: the static chain's levels are 3.20 V and 0.10 V."""
    clk, cycles = SETUP.clk, list(measure.measured_cycles(SETUP))
    t = np.array([(c + 0.5) * clk.period for c in range(SETUP.cycles)])
    v = np.where(np.arange(SETUP.cycles) % 2, 0.0, clk.vdd)
    for c, x in zip(cycles[:2][::order], (3.20, 3.25)):
        v[c] = x
    for c, x in zip(cycles[2:4][::order], (0.10, 0.05)):
        v[c] = x
    wave = {"time": t, **{f"v(st_y{k})": v for k in range(SETUP.stages)}}
    assert set(measure.static_levels(wave, SETUP, "st").values()) == {(3.20, 0.10)}


def test_energy_of_resistive_and_capacitive_loads():
    """CK into R: 5/3 V^2 Q / R per cycle (two ramps and a hold); into C: zero net."""
    clk = SETUP.clk
    t = np.linspace(0, SETUP.tstop, 800001)
    r, c = 100e3, 20e-15
    wave = {"time": t}
    for k in range(SETUP.stages):
        v = np.interp(t, *zip(*stimulus.ck_points(clk, k % 4, SETUP.cycles)))
        p = np.interp(t, *zip(*stimulus.pulse_points(clk, k % 4, SETUP.cycles)))
        wave[f"v(ch_ck{k})"], wave[f"v(ch_pl{k})"] = v, p
        wave[f"i(vchck{k})"] = -v / r                    # current into + through the source
        wave[f"i(vchpl{k})"] = -c * np.gradient(p, t)
    want = clk.vdd ** 2 * clk.quarter / r * (1 / 3 + 1 + 1 / 3)
    assert measure.energy(wave, SETUP, "ch", "ck") == pytest.approx(want, rel=1e-4)
    assert abs(measure.energy(wave, SETUP, "ch", "pl")) < 1e-4 * c * clk.vdd ** 2


def test_cases_are_what_make_cases_writes(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.write_all(tmp_path)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in CASES.iterdir() if p.suffix == ".txt")
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ---------------------------------------------------------------- levels over part of a window
# make_cases.py PART_CASES: stage 2 holds a level over only the early or late 40 % of one
# window of cycle 10, so that the window's min and max differ; the figures are the extreme
# over the window's samples (SPEC.md "Definitions: Residual"; the README's ECRL swing).

@pytest.mark.parametrize("name, side, level, ok", [
    ("swing_high_dip_early_3134.txt", "high", 3.134, False), ("swing_high_dip_late_3134.txt", "high", 3.134, False),
    ("swing_high_dip_late_3136.txt", "high", 3.136, True), ("swing_low_bump_early_166.txt", "low", 0.166, False),
    ("swing_low_bump_late_166.txt", "low", 0.166, False), ("swing_low_bump_early_164.txt", "low", 0.164, True)])
def test_swing_level_over_part_of_the_hold_window(name, side, level, ok):
    """Cycle 10 holds Y high on every stage: its dip or YB's bump is stage 2's level; every
    other level is the ideal rail's."""
    wave = read_wrdata(CASES / name)
    rail = "Y" if side == "high" else "YB"
    want = [] if ok else [(2, rail, side, pytest.approx(level, abs=1e-9))]
    assert measure.check_swing_file(CASES / name, SETUP) == want
    levels = {"high": measure.high_level(wave, SETUP), "low": measure.low_level(wave, SETUP)}
    assert levels[side].pop((2, rail)) == pytest.approx(level, abs=1e-9)
    assert min(levels["high"].values()) == pytest.approx(SETUP.clk.vdd, abs=1e-9)
    assert max(levels["low"].values()) < 1e-9


@pytest.mark.parametrize("name", ["settled_bump_early_m80.txt", "settled_bump_late_80.txt"])
def test_settled_over_part_of_the_plateau(name):
    settled = measure.settled(read_wrdata(CASES / name), SETUP)
    assert settled[(2, "YB")] == pytest.approx(0.080, abs=1e-9)
    assert max(v for key, v in settled.items() if key != (2, "YB")) < 1e-9


@pytest.mark.parametrize("name, mv", [("residual_bump_early_51.txt", 51), ("residual_bump_late_m51.txt", 51),
                                      ("residual_bump_late_49.txt", 49)])
def test_residual_over_part_of_its_window(name, mv):
    """The chains' residual and the routed rows' (energy_bench.wait_residual) read the same."""
    from ucharge.sim import energy_bench
    wave = read_wrdata(CASES / name)
    assert measure.residual(wave, SETUP)[(2, "YB")] == pytest.approx(mv / 1000, abs=1e-9)
    assert energy_bench.wait_residual(wave["time"], wave["v(ch_yb2)"], SETUP, 2) == pytest.approx(mv / 1000, abs=1e-9)
    assert energy_bench.wait_residual(wave["time"], wave["v(ch_y2)"], SETUP, 2) < 1e-9
    bad = measure.check_residual_file(CASES / name, SETUP)
    assert bad == ([(2, "YB", pytest.approx(mv))] if mv > measure.LIMIT_MV else [])


# ---------------------------------------------------------------- case c-window-extremes
# Every file of the shared case (and of its committed copy) through the swing gate and the
# settled figure, with the verdict its README's table states. A settled row counts only
# where its plant lies in spec.yaml's PULSE plateau (10 % guard, 10 % rise, 40 % fall: at
# 25 MHz, 452-455 ns of cycle 10's wait on stage 2): a plant in PULSE's fall is no settled
# level, and the figure reads the ideal chain's 0 V there (README "How the gates decide").

SHARED_WINDOWS = ROOT.parent / "shared" / "cases" / "c-window-extremes"
COMMITTED_WINDOWS = ROOT / "tests" / "fixtures" / "c-window-extremes"
PLANTED = re.compile(r"(YB|Y) = ([\d.]+) V over ([\d.]+)-([\d.]+) ns")
SETTLED_ROW = re.compile(r"settled figure of \(stage (\d+), (YB|Y)\) = ([\d.]+) mV")


def case_rows(folder: Path) -> list:
    """[(file, stage, rail, V, (t0, t1) s, verdict)] of the case README's table; verdict
    ('fail', side), ('pass',) or ('settled', V)."""
    text = (folder / "README.md").read_text()
    stage = int(re.search(r"planted change on stage (\d+)", text).group(1))
    rows, side = [], None
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 3 or not cells[0].endswith(".txt"):
            continue
        name, planted, expected = cells
        rail, v, t0, t1 = PLANTED.fullmatch(planted).groups()
        if m := re.match(r"swing gate fails: (high|low) level", expected):
            side = m.group(1)
            verdict = ("fail", side)
        elif expected.startswith("fails, same reason") and side:
            verdict = ("fail", side)
        elif expected.startswith("passes"):
            verdict = ("pass",)
        elif m := SETTLED_ROW.fullmatch(expected):
            assert (int(m.group(1)), m.group(2)) == (stage, rail), line
            verdict = ("settled", float(m.group(3)) / 1000)
        else:
            raise AssertionError(f"{folder.name}/README.md: no verdict in {line!r}")
        rows.append((name, stage, rail, float(v), (float(t0) * 1e-9, float(t1) * 1e-9), verdict))
    return rows


def in_plateau(stage: int, span) -> bool:
    clk = SETUP.clk
    cycle = int((span[0] - clk.start(stage % 4, 0)) // clk.period)
    a, b = clk.pulse_high(stage % 4, cycle)
    return span[0] < b and span[1] > a


WINDOW_ROWS = [(src, *row) for src, folder in (("committed", COMMITTED_WINDOWS), ("shared", SHARED_WINDOWS))
               if folder.exists() for row in case_rows(folder)]


def test_the_window_case_is_there_and_committed():
    assert SHARED_WINDOWS.exists(), f"missing {SHARED_WINDOWS}"
    for folder in (SHARED_WINDOWS, COMMITTED_WINDOWS):
        assert sorted(r[0] for r in case_rows(folder)) == sorted(p.name for p in folder.glob("*.txt"))


@pytest.mark.parametrize("src, name, stage, rail, v, span, verdict", WINDOW_ROWS,
                         ids=[f"{r[0]}-{r[1]}" for r in WINDOW_ROWS])
def test_window_extremes_case(src, name, stage, rail, v, span, verdict):
    path = (SHARED_WINDOWS if src == "shared" else COMMITTED_WINDOWS) / name
    wave = read_wrdata(path)
    swing = measure.check_swing_file(path, SETUP)
    settled = measure.settled(wave, SETUP)
    if verdict[0] == "settled":
        want = verdict[1] if in_plateau(stage, span) else 0.0
        assert settled.pop((stage, rail)) == pytest.approx(want, abs=1e-9)
        assert swing == []
    else:
        high, low = measure.high_level(wave, SETUP), measure.low_level(wave, SETUP)
        levels = [lv[(stage, rail)] for lv in (high, low) if (stage, rail) in lv]
        assert any(x == pytest.approx(v, abs=1e-9) for x in levels), (levels, v)
        want = [(stage, rail, verdict[1], pytest.approx(v, abs=1e-9))] if verdict[0] == "fail" else []
        assert swing == want
    assert max(settled.values()) < 1e-9
