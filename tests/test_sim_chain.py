"""Use case 1 chains in ngspice on the Magic-extracted netlists (R and C) of each corner,
every chain of a corner in one process, both corners in parallel: the wait residual where
gated (EEL outputs, eel_in's included), the ECRL swing gate and its reported residual, the
Verilog match of every chain, full swing and data; reports/chain.md held to this run's
text (tests/held.py), and case c-stale-chain-report with its README's verdict against it."""
import re
from pathlib import Path

import numpy as np
import pytest

from tests.held import assert_held
from tests.solvers import solvers
from ucharge import committed, kit
from ucharge.sim import chain, chain_report, chains, measure, session, verilog_match
from ucharge.spec import CORNERS

SETUP = chain.ChainSetup()
CASES = Path(__file__).parent / "cases" / "sim"
SHARED_STALE = kit.ROOT.parent / "shared" / "cases" / "c-stale-chain-report"
COMMITTED_STALE = kit.ROOT / "tests" / "fixtures" / "c-stale-chain-report"
CHAINS = chains.CHAINS
GATED = [n for n, ch in CHAINS.items() if ch.residual_gate]
CLOCKED = [n for n, ch in CHAINS.items() if ch.clocked]


@pytest.fixture(scope="module")
def sim():
    """Every chain whose cells have an extracted netlist, in one run, as the command runs
    them (chain_report.simulate); the others carry the reason they have none."""
    return chain_report.simulate(list(CHAINS.values()), kit.run_dir("sim", "tests", "chain"), SETUP)


def wave(sim, name, corner):
    if name not in {ch.name for ch in sim.runnable}:
        pytest.fail(f"{name} chain not simulated: "
                    + "; ".join(e for c, e in sim.errors.items() if c in CHAINS[name].cells))
    return sim.waves[corner]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_one_transient_solved_by_klu(sim, corner):
    assert [s for _, s in solvers(kit.BUILD / "sim" / "tests" / "chain" / f"{corner}.log")] == [["KLU"]]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", GATED)
def test_wait_residual_within_limit(sim, name, corner):
    bad = measure.residual_failures(measure.residual(wave(sim, name, corner), SETUP, CHAINS[name].prefix))
    assert bad == [], f"{name} {corner}: residual above {measure.LIMIT_MV} mV at (stage, rail, mV) {bad}"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_ecrl_swing_within_limit_and_residual_reported(sim, corner):
    w, p = wave(sim, "ecrl", corner), CHAINS["ecrl"].prefix
    high, low = measure.high_level(w, SETUP, p), measure.low_level(w, SETUP, p)
    rails = {(k, r) for k in range(SETUP.stages) for r in measure.RAILS}
    assert set(high) == set(low) == rails
    bad = measure.swing_failures(high, low, SETUP.clk.vdd)
    assert bad == [], f"ecrl {corner}: outside the swing limits at (stage, rail, side, V) {bad}"
    res = measure.residual(w, SETUP, p)           # reported, not gated
    assert set(res) == rails and all(np.isfinite(v) for v in res.values())


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", list(CHAINS))
def test_matches_verilog_model(sim, name, corner):
    wave(sim, name, corner)
    bad = sim.matches[name][corner]
    if isinstance(bad, str):
        pytest.fail(f"{name}: no model samples: {bad}")
    assert bad == [], f"{name} {corner}: (cycle, stage, spice, model, Y-YB) {bad[:8]}"


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", CLOCKED)
def test_full_swing_and_data(sim, name, corner):
    w, p = wave(sim, name, corner), CHAINS[name].prefix
    high = measure.high_level(w, SETUP, p)
    assert set(high) == {(k, r) for k in range(SETUP.stages) for r in measure.RAILS}
    assert min(high.values()) >= 0.95 * SETUP.clk.vdd
    logic = verilog_match.spice_logic(w, SETUP, p)
    bits = SETUP.bits()
    assert all(logic[(c, k)][0] == bits[c] for c, k in logic)
    # adiabatic: well under the C V^2 a static gate spends on its switched load
    assert 0 < measure.energy(w, SETUP, p) < 0.5 * SETUP.load_f * SETUP.clk.vdd ** 2


@pytest.mark.parametrize("corner", list(CORNERS))
def test_static_chain_levels_and_data(sim, corner):
    w, p = wave(sim, "static", corner), CHAINS["static"].prefix
    logic = verilog_match.static_logic(w, SETUP, p)
    bits = SETUP.bits()
    assert all(logic[(c, k)][0] == bits[c] ^ (k % 2 == 0) for c, k in logic)
    for k, (hi, lo) in measure.static_levels(w, SETUP, p).items():
        assert hi >= 0.95 * SETUP.clk.vdd and lo <= 0.05 * SETUP.clk.vdd, (k, hi, lo)


def test_committed_chain_report_is_this_runs(sim):
    text, verdict = chain_report.run_report(sim, SETUP)
    assert verdict, "the chains' gates fail"
    assert_held(chain.REPORT, text)


def stale_case_rows(folder) -> list:
    """[(line, landed figure, the file's figure)] of the case README's table."""
    rows = []
    for line in (folder / "README.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cols) == 4 and cols[0].isdigit():
            rows.append((int(cols[0]), cols[2], cols[3].split()[0]))
    return rows


def test_the_stale_chain_case_is_there_and_committed():
    assert SHARED_STALE.exists(), f"missing {SHARED_STALE}"
    for folder in (SHARED_STALE, COMMITTED_STALE):
        assert [r[0] for r in stale_case_rows(folder)] == [30, 40]
    assert (SHARED_STALE / "chain.md").read_text() == (COMMITTED_STALE / "chain.md").read_text()


@pytest.mark.parametrize("folder", [COMMITTED_STALE, SHARED_STALE], ids=["committed", "shared"])
def test_stale_chain_case_fails_naming_each_changed_figure(sim, folder):
    """The case's chain.md against this run's text: its changed lines fail, each naming
    the file's figure and this run's, which is within the tolerance of the landed one;
    every other line stands."""
    assert folder.exists(), f"missing {folder}"
    run_text, _ = chain_report.run_report(sim, SETUP)
    found = committed.differences((folder / "chain.md").read_text(), run_text)
    rows = stale_case_rows(folder)
    assert len(found) == len(rows) == 2, found
    for f, (n, landed, theirs) in zip(found, rows):
        m = re.fullmatch(rf"line {n}: committed {re.escape(theirs)}, this run (\S+) \(beyond 1%\)", f)
        assert m and committed.within(landed, m[1]), (f, landed)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_deck_of_every_chain_states_its_corner(corner):
    from ucharge.sim import deckcheck
    per = {c: chains.schematic(c) for ch in CHAINS.values() for c in ch.cells}
    text = session.deck_text(corner, [chains.bench(ch, per, SETUP) for ch in CHAINS.values()],
                             list(per.values()), SETUP.tstop, SETUP.tstep, kit.BUILD / "unused.txt")
    assert deckcheck.check(text, corner) == []
    assert {f"V{ch.prefix}pwr" for ch in CHAINS.values()} <= {l.split()[0] for l in text.splitlines() if l}


def test_chain_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    nets = {"eel_buf": {k: chain.SCHEMATIC for k in CORNERS}}
    for step in (lambda: chain.run(chain.SCHEMATIC, tmp_path / "run", SETUP),
                 lambda: chains.run([CHAINS["eel"]], nets, tmp_path / "run2", SETUP),
                 lambda: chain.extracted(tmp_path / "x")):
        with pytest.raises(kit.NoKit, match="nokit"):
            step()


def test_cell_without_layout_says_so(tmp_path):
    with pytest.raises(LookupError, match="no_such_cell: not in the cell library"):
        chains.extracted(tmp_path, "no_such_cell")


def test_swing_limits_are_stated():
    assert (measure.SWING_HIGH_MIN, measure.SWING_LOW_MAX) == (0.95, 0.05)


@pytest.mark.parametrize("name, want", [("swing_high_3134.txt", [(2, "Y", "high", 3.134)]),
                                        ("swing_low_166.txt", [(2, "YB", "low", 0.166)])])
def test_swing_just_past_limit_fails(name, want):
    """One millivolt past each side (0.95 VDD = 3.135 V high, 0.05 VDD = 0.165 V low)."""
    bad = measure.check_swing_file(CASES / name, SETUP)
    assert [(k, r, side) for k, r, side, _ in bad] == [w[:3] for w in want]
    assert bad[0][3] == pytest.approx(want[0][3], abs=1e-9)


@pytest.mark.parametrize("name", ["swing_high_3136.txt", "swing_low_164.txt", "ideal.txt"])
def test_swing_just_inside_limit_passes(name):
    assert measure.check_swing_file(CASES / name, SETUP) == []


def test_swing_levels_of_the_cases():
    from ucharge.sim.session import read_wrdata
    wave = read_wrdata(CASES / "swing_low_164.txt")
    low = measure.low_level(wave, SETUP)
    assert low[(2, "YB")] == pytest.approx(0.164) and max(v for (k, _), v in low.items() if k != 2) < 1e-9
    assert measure.high_level(read_wrdata(CASES / "swing_high_3136.txt"), SETUP)[(2, "Y")] == pytest.approx(3.136)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_report_swing_is_the_lowest_high_and_the_highest_low(order):
    """ECRL results with high levels 3.20 and 3.25 V, low levels 100 and 50 mV on two
    stages, in either order: the report's swing row reads 3.200 V and 100.00 mV."""
    keys = [(0, "Y"), (1, "YB")]
    m = {"residual": {k: 0.01 for k in keys}, "settled": {k: 0.0 for k in keys}, "energy_ck": 1e-15,
         "high": dict(zip(keys, (3.20, 3.25)[::order])), "low": dict(zip(keys[::-1], (0.10, 0.05)[::order]))}
    lines, ok = chain_report.section(CHAINS["ecrl"], {"tt": m}, {"tt": []}, SETUP, "models")
    row, = [l for l in lines if l.startswith("| tt | 3.")]
    assert [row.split("|")[i].strip() for i in (2, 4)] == ["3.200", "100.00"] and ok


@pytest.mark.parametrize("name, offset", [("eel_in", -0.25 / 2), ("static", 0.0)])
def test_static_data_changes_where_stated(name, offset):
    """D's 50% points: eel_in's in the middle of CK0's wait quarter (before the cycle whose
    bit it carries), the static chain's at the start of each cycle; edges EDGE_S."""
    clk, bits = SETUP.clk, SETUP.bits()
    bench = chains.bench(CHAINS[name], {c: chains.schematic(c) for c in CHAINS[name].cells}, SETUP)
    line = next(l for l in bench.lines if l.startswith(f"V{CHAINS[name].prefix}d "))
    vals = [float(x) for x in line[line.index("PWL(") + 4:-1].split()]
    t, v = np.array(vals[0::2]), np.array(vals[1::2])
    assert v[0] == clk.vdd * bits[0]
    for c in range(1, SETUP.cycles):
        at = c * clk.period + offset * clk.period
        if name == "eel_in":
            w0, w1 = clk.wait(0, c - 1)
            assert w0 < at < w1 and at == pytest.approx((w0 + w1) / 2)
        for dt, want in ((-0.6 * chains.EDGE_S, bits[c - 1]), (0.6 * chains.EDGE_S, bits[c]),
                         (0.0, (bits[c - 1] + bits[c]) / 2)):
            assert np.interp(at + dt, t, v) == pytest.approx(clk.vdd * want, abs=1e-9), (c, dt)
