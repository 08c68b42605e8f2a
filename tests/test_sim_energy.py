"""Use case 1 energy bench on the routed, extracted EEL, ECRL and static rows at
tt and ss: the CSV's columns and rows; the committed CSVs and markdown held to this run's
text (tests/held.py); every row matches its Verilog models; the acceptance residual and the spec's targets through UNMET.md; the
physical cross-checks (PULSE square energy against the PULSE nets' capacitance, static
energy against C x VDD^2 of its nodes, EEL clock energy lower at 250 kHz), each catching
a figure off by a factor of 2; half the time step moves no figure by 1 %; the decks state
their corner; a rerun draws the same pictures. The bench runs once for the module."""
import copy
import csv
import io
import re

import numpy as np
import pytest

from tests import energy_fake as fake
from tests.held import assert_held
from tests.solvers import solvers
from ucharge import kit, unmet
from ucharge.sim import deckcheck, energy, energy_bench as E, energy_plots, energy_report as R
from ucharge.sim.session import SimError, check_log
from ucharge.spec import CORNERS, SPEC

LIMIT_BYTES = 150 * 1024


@pytest.fixture(scope="module")
def res():
    return E.run(kit.BUILD / "tests" / "test_sim_energy" / "run")


# ---------------------------------------------------------------- CSV

def test_csv_columns_and_rows(res):
    text = R.csv_text(res)
    assert text.splitlines()[0] == ",".join(E.COLUMNS) == \
        "chain,corner,freq_hz,e_clock_fj,e_pulse_fj,e_pulse_square_fj,e_dc_fj,e_driver_fj,residual_mv,func_errors"
    rows = R.read_csv(text)
    want = {(k, c, float(f)) for k in E.SWEEP_KINDS for c in CORNERS for f in SPEC["energy_bench"]["sweep_hz"]}
    want |= {("ecrl", c, float(f)) for c in CORNERS for f in SPEC["power_clock"]["frequencies_hz"]}
    got = [(r["chain"], r["corner"], float(r["freq_hz"])) for r in rows]
    assert sorted(got) == sorted(want) and len(got) == len(set(got))
    for r in rows:
        static = r["chain"] == "static"
        for col in ("e_clock_fj", "e_pulse_fj", "e_pulse_square_fj", "e_driver_fj", "residual_mv"):
            assert (r[col] == "") is static, (r, col)
        assert float(r["e_dc_fj"]) > 0 and int(r["func_errors"]) >= 0
        if not static:
            assert float(r["e_clock_fj"]) > 0 and float(r["e_pulse_square_fj"]) > float(r["e_pulse_fj"])


@pytest.mark.parametrize("which", ["energy.csv", "energy.md", "energy_sweep.csv"])
def test_committed_reports_are_this_runs(res, which):
    """Each file the bench's command writes, held to this run's text (tests/held.py)."""
    path, text = {"energy.csv": (R.CSV, R.csv_text(res)), "energy.md": (R.MD, R.markdown(res)),
                  "energy_sweep.csv": (R.SWEEP_CSV, R.sweep_csv_text(R.sweep_curves(res)))}[which]
    assert_held(path, text)


def test_per_stage_is_row_total_over_cycles_and_cells(res):
    """Every row has six cells on its sources; the figures are the source totals per cycle
    over six (the markdown says so)."""
    for kind, x in res.blocks.items():
        assert len(E.blockdef.logic_insts(x.block)) == 6
    r = res.row("eel", "tt_025C_3v30", 25e6)
    s = r.figs["sources"]
    assert r.figs["e_clock"] == pytest.approx(sum(s[f"CK{k}"] for k in range(4)) / 6)
    assert r.figs["e_pulse_square"] == pytest.approx(3.3 * sum(s[f"PULSE{k} charge"] for k in range(4)) / 6)
    assert "divided by the cycles and by the cells on those sources" in R.markdown(res)


# ---------------------------------------------------------------- gates

def test_every_row_matches_its_verilog_models(res):
    assert [(r.kind, r.corner, r.freq_hz, r.func[:2]) for r in res.rows.values() if r.func] == []
    assert all(len(res.row(k, c, f).func) == 0 for k in E.KINDS for c in CORNERS for f in E.FREQS)


@pytest.mark.parametrize("key", E.CHECKS)
def test_gates_through_the_unmet_list(res, key):
    unmet.gate(key, E.check(res, key))


def test_nothing_fails(res):
    assert E.failures(res) == []
    assert R.check_failures(res) == []


def _failed(res, key) -> dict:
    return {i.name: i.value for i in E.check(res, key) if not i.passed}


RESIDUAL_ITEMS = [(c, f) for c in CORNERS for f in E.FREQS]


@pytest.mark.parametrize("key, outputs", [("eel_chain_wait_residual", fake.STAGES),
                                          ("eel_in_row_wait_residual", ("d",))])
@pytest.mark.parametrize("corner, freq", RESIDUAL_ITEMS)
def test_residual_one_item_just_past_fails_alone(key, outputs, corner, freq):
    """Each output and rail of one corner and frequency in turn just past 50 mV, the rest
    at 40 mV: that item alone fails, with that value; at 50 mV it passes."""
    for s in outputs:
        for rail in fake.RAILS:
            res = fake.results()
            fake.set_stages(res, corner, freq, E.LIMIT_MV + 0.01, [s], [rail])
            assert _failed(res, key) == {E.item_name(corner, freq): pytest.approx(E.LIMIT_MV + 0.01)}
            with pytest.raises(unmet.UnmetError, match=f"at {E.item_name(corner, freq)} .*not on UNMET.md"):
                unmet.gate(key, E.check(res, key), "")
            fake.set_stages(res, corner, freq, E.LIMIT_MV, [s], [rail])
            assert _failed(res, key) == {}


@pytest.mark.parametrize("order", [1, -1])
def test_residual_item_is_the_largest_of_its_outputs(order):
    res = fake.results()
    for s, mv in zip((0, 3)[::order], (45.0, 50.01)):
        fake.set_stages(res, "ss_100C_3v30", 25e6, mv, [s], ["YB"])
    item, = [i for i in E.check(res, "eel_chain_wait_residual") if i.name == "ss 25 MHz"]
    assert item.value == pytest.approx(50.01) and not item.passed
    assert item.note == f"stage {(0, 3)[::order][1]} YB"


@pytest.mark.parametrize("order", [1, -1])
def test_row_residuals_are_the_largest_of_their_outputs(order):
    """Counted stages at 45 and 48 mV, the driver's rails at 30 and 35 mV, in either order;
    the dummy stage's 90 mV counts in neither."""
    res = fake.results()
    row = res.row("eel", "tt_025C_3v30", 25e6)
    for key, mv in zip([(0, "Y"), (3, "YB")][::order], (45.0, 48.0)):
        row.residual[key] = mv / 1e3
    for key, mv in zip([("d", "Y"), ("d", "YB")][::order], (30.0, 35.0)):
        row.residual[key] = mv / 1e3
    row.residual[(E.blockdef.ENERGY_STAGES, "Y")] = 0.090
    assert (row.stage_residual(), row.driver_residual()) == (pytest.approx(0.048), pytest.approx(0.035))


@pytest.mark.parametrize("order", [1, -1])
def test_driver_residual_is_the_larger_rail_over_part_of_its_window(order):
    """eel_in alone: one rail at 30 mV over part of one measured cycle's residual window,
    the other at 60 mV over part of another's, in either order: 60 mV."""
    st = E.setup(25e6)
    clk, t = st.clk, np.linspace(0, st.tstop, 400001)
    cycles = [st.warmup + 2, st.warmup + st.measured - 1]
    wave = {"time": t}
    for node in ("ck", "pl", "vpwr"):
        wave[f"v(dr_{node})"] = np.zeros_like(t)
        wave[f"i(vdr{'pwr' if node == 'vpwr' else node})"] = np.zeros_like(t)
    for rail, c, mv in zip(("y", "yb")[::order], cycles, (30, 60)):
        w1 = clk.wait(E.DRIVER_PHASE, c)[1]
        wave[f"v(dr_{rail})"] = np.where((t > w1 - 0.08 * clk.quarter) & (t < w1 - 0.05 * clk.quarter), mv / 1e3, 0.0)
    assert E.driver_figures(wave, st, "dr")["residual"] == pytest.approx(0.060)


@pytest.mark.parametrize("mv, ok", [(E.LIMIT_MV, True), (E.LIMIT_MV + 0.01, False)])
def test_residual_limit_just_past(mv, ok):
    res = fake.results(residual_mv=mv, driver_mv=mv)
    assert not _failed(res, "eel_chain_wait_residual") is ok
    assert not _failed(res, "eel_in_row_wait_residual") is ok
    assert E.residual_fmax(res, "tt_025C_3v30") == (max(E.SWEEP) if ok else None)


def test_residual_fmax_is_the_highest_frequency_up_to_which_all_pass():
    res = fake.results()
    fake.set_stages(res, "ss_100C_3v30", 50e6, 50.01, [2], ["Y"])
    fake.set_stages(res, "ss_100C_3v30", 100e6, 50.01, [2], ["Y"])
    assert E.residual_fmax(res, "ss_100C_3v30") == 25e6 and E.residual_fmax(res, "tt_025C_3v30") == 100e6
    assert _failed(res, "residual_fmax_hz") == {"ss": 25.0}
    fake.set_stages(res, "ss_100C_3v30", 50e6, 50.0, [2], ["Y"])
    assert E.residual_fmax(res, "ss_100C_3v30") == 50e6 and _failed(res, "residual_fmax_hz") == {}
    fake.set_stages(res, "tt_025C_3v30", 250e3, 50.01, [0], ["YB"])      # the lowest misses: none
    assert E.residual_fmax(res, "tt_025C_3v30") is None and _failed(res, "residual_fmax_hz") == {"tt": 0.0}


@pytest.mark.parametrize("key", list(E.RATIO_KEYS))
def test_ratio_one_item_just_past_fails_alone(key):
    """Each corner and frequency in turn just past its target, the rest at the lowest
    target: that item alone fails; at its target it passes."""
    low = min(float(v) for v in E.TARGETS[key].values())
    assert _failed(fake.results(ratio=low), key) == {}
    for c in CORNERS:
        for f, t in E.TARGETS[key].items():
            res = fake.results(ratio=low)
            res.row("eel", c, f).figs["e_clock"] = float(t) * 1.001
            assert _failed(res, key) == {E.item_name(c, f): pytest.approx(float(t) * 1.001)}
            res.row("eel", c, f).figs["e_clock"] = float(t)
            assert _failed(res, key) == {}


def test_a_listed_target_that_passes_fails():
    text = ("| key | figure | limit | measured | where |\n|---|---|---|---|---|\n"
            "| `residual_fmax_hz` | x | y | `ss` 25 MHz | w |\n")
    res = fake.results()
    with pytest.raises(unmet.UnmetError, match="remove its row"):
        unmet.gate("residual_fmax_hz", E.check(res, "residual_fmax_hz"), text)
    res.row("eel", "tt_025C_3v30", 50e6).residual[(1, "Y")] = 0.0501
    with pytest.raises(unmet.UnmetError, match="at tt .*does not name.*now meets its limit at ss"):
        unmet.gate("residual_fmax_hz", E.check(res, "residual_fmax_hz"), text)
    with pytest.raises(unmet.UnmetError, match="not on UNMET.md"):
        unmet.gate("energy_ratio_eel_to_static", E.check(fake.results(ratio=3.2), "energy_ratio_eel_to_static"),
                   text)


def test_crossovers():
    f = [1.0, 10.0, 100.0]
    assert E.crossovers(f, [1, 2, 3], [2, 2, 2]) == [10.0]
    x, = E.crossovers(f, [1, 1, 4], [2, 2, 2])
    assert x == pytest.approx(10 ** (1 + 1 / 3))
    assert E.crossovers(f, [3, 4, 5], [2, 2, 2]) == [] and E.crossovers(f, [1, 1, 1], [2, 2, 2]) == []


# ---------------------------------------------------------------- physical cross-checks

@pytest.mark.parametrize("corner", list(CORNERS))
def test_static_energy_is_c_vdd2_of_its_nodes(res, corner):
    for f in E.FREQS:
        s = R.static_check(res, corner, f)
        assert abs(s["rel"]) <= R.CROSS_TOL, s
        assert s["cv2"] < s["whole"] < s["measured"]     # C x VDD^2 alone misses the inverters' own charge


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("kind", ["eel", "ecrl"])
def test_pulse_square_is_vdd2_c_of_the_pulse_nets(res, corner, kind):
    for f in E.FREQS:
        p = R.pulse_check(res, kind, corner, f)
        assert abs(p["rel"]) <= R.CROSS_TOL, p
        s = p["split"]
        assert s["total"] == pytest.approx(s["pins"] + s["tracks"]) == pytest.approx(s["wiring"] + s["gates"])
        assert 0 < s["gates"] < s["pins"] and 0 < s["tracks"] < s["wiring"]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_eel_clock_energy_lower_at_250khz(res, corner):
    assert res.row("eel", corner, 250e3).figs["e_clock"] < res.row("eel", corner, 25e6).figs["e_clock"]


def _damaged(res, kind, corner, freq, **scale):
    bad = copy.copy(res)
    bad.rows = dict(res.rows)
    r = copy.deepcopy(res.rows[(kind, corner, float(freq))])
    for k, x in scale.items():
        r.figs[k] *= x
    bad.rows[(kind, corner, float(freq))] = r
    return bad


@pytest.mark.parametrize("kind, key, x", [("eel", "e_pulse_square", 2.0), ("eel", "e_pulse_square", 0.5),
                                          ("ecrl", "e_pulse_square", 2.0), ("static", "e_dc", 2.0),
                                          ("static", "e_dc", 0.5)])
def test_a_factor_of_two_is_caught(res, kind, key, x):
    assert R.check_failures(_damaged(res, kind, "ss_100C_3v30", 25e6, **{key: x})) != []


def test_swapped_frequencies_are_caught(res):
    bad = copy.copy(res)
    bad.rows = dict(res.rows)
    for c in CORNERS:
        a, b = res.rows[("eel", c, 25e6)], res.rows[("eel", c, 250e3)]
        bad.rows[("eel", c, 25e6)], bad.rows[("eel", c, 250e3)] = b, a
    assert any("not below" in m for m in R.check_failures(bad))


# ---------------------------------------------------------------- measurement, step, decks

def test_half_the_step_moves_no_figure_by_one_percent(res):
    changes = R.step_changes(res)
    assert {(k, f) for k, f, *_ in changes} == {(k, f) for k in E.KINDS for f in E.FREQS}
    assert len(changes) >= 2 * (6 + 6 + 1)
    assert [c for c in changes if c[-1] >= R.STEP_TOL] == []


def test_corner_rule_integrates_a_jump_at_a_breakpoint():
    """A source ramping a capacitor from t = 1 ns: ngspice's sample at the corner is the
    current before the jump. Plain trapezoids lose half a step of it; the rule does not."""
    c, s, h = 10e-15, 1e9, 1e-11
    t = np.arange(0, 3e-9 + h / 2, h)
    v = np.clip((t - 1e-9) * s, 0, None)
    i = -np.where(t > 1e-9 + h / 2, c * s, 0.0)                # sample at 1 ns: before the jump
    exact = c * s * s * (2e-9) ** 2 / 2
    assert energy.delivered_corners(t, v, i, 0, 3e-9, [1e-9]) == pytest.approx(exact, rel=1e-3)
    assert energy.delivered(t, v, i, 0, 3e-9) == pytest.approx(exact, rel=1e-3)  # v = 0 there: no error
    assert energy.integral_corners(t, -i, 0, 3e-9, [1e-9]) == pytest.approx(c * s * 2e-9, rel=1e-6)
    assert energy.integral(t, -i, 0, 3e-9) == pytest.approx(c * s * (2e-9 - h / 2), rel=1e-6)


def test_square_charge_is_counted_while_the_pull_up_drives():
    st = E.setup(25e6)
    w = E.pulse_high_windows(st, 1)
    assert len(w) == st.measured
    q = st.clk.quarter
    a, b = w[0]
    g, f = st.clk.guard, st.clk.fall          # from PULSE's rise to the start of its fall
    assert a == pytest.approx(st.clk.wait(1, st.warmup)[0] + g * q) and b - a == pytest.approx((1 - 2 * g - f) * q)
    assert b - a == pytest.approx(0.4 * q)      # spec.yaml's 10 % guards and 40 % fall
    t = np.linspace(0, st.tstop, 200001)
    i = -np.sin(2 * np.pi * t / st.clk.period * 37)            # out and back, all cycle long
    assert energy.charge_out_windows(t, i, w) < energy.charge_out(t, i, *E.source_window(st, 1))


def test_d_keeps_its_waveform_with_its_breakpoints():
    for kind in ("eel", "static"):
        st = E.setup(250e3)
        fine = E.d_points(kind, st)
        plain = E.stimulus.level_points(st.clk, st.bits(), E.d_offset(kind, st.clk), E.EDGE_S)
        tf, vf = np.array(fine).T
        tp, vp = np.array(plain).T
        assert np.all(np.diff(tf) > 0) and len(tf) > len(tp)
        assert np.allclose(np.interp(tf, tp, vp), vf)
        assert set(np.round(tp * 1e15)) <= set(np.round(tf * 1e15))
    line = E.pwl_line("Vx", "a", "0", [(0.0, 0.0), (8.05e-5 - 5e-11, 0.0), (8.05e-5 + 5e-11, 3.3)])
    assert "8.049995e-05" in line and "8.050005e-05" in line                # 100 ps kept at 80 us


def test_each_process_loads_the_models_once_and_runs_every_frequency_on_one_circuit(res):
    """One deck per job: one .lib (its corner's), no second circuit (source, remcirc,
    reset), one transient per frequency, every PWL source altered before each later one;
    clean logs; every transient solved by KLU (session.SOLVER)."""
    for job in res.jobs:
        text = job.deck().read_text()
        assert deckcheck.check(text, job.corner) == [], job.name
        head, control = text.split("\n.control\n")
        assert len(re.findall(r"^\.lib ", head, re.M)) == 1
        assert re.findall(r"^\s*(source|remcirc|reset|mc_source|load)\b", control, re.M) == []
        assert len(re.findall(r"^tran ", control, re.M)) == len(job.groups)
        sources = sorted(n.lower() for _, bs in job.groups[1:] for _, b in bs for n in b.sources)
        assert sorted(re.findall(r"^alter @(\S+)\[pwl\] = pwl_new$", control, re.M)) == sources
        check_log(job.deck().with_suffix(".log"))
        assert [s for _, s in solvers(job.deck().with_suffix(".log"))] == [["KLU"] * len(job.groups)], job.name
    assert {j.corner for j in res.jobs} == set(CORNERS)
    acc = [j for j in res.jobs if j.name.startswith("acceptance")]
    assert sorted(j.corner for j in acc) == sorted(CORNERS)
    assert all([st.freq_hz for st, _ in j.groups] == E.FREQS and
               {k for _, bs in j.groups for k, _ in bs} == set(E.KINDS) | {"driver"} for j in acc)


@pytest.mark.parametrize("cores", [1, 2, 3])
def test_jobs_run_one_per_core(monkeypatch, rundir, cores):
    """As many jobs at once as kit.cores() gives: each waits for `cores` running together
    (a barrier), and no more ever run at once."""
    import threading
    monkeypatch.setattr(kit, "cores", lambda: cores)
    barrier, lock, now, most = threading.Barrier(cores, timeout=60), threading.Lock(), [0], [0]

    class Job:
        def run(self, where):
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            barrier.wait()
            with lock:
                now[0] -= 1
            return self
    assert len(E.run_jobs([Job() for _ in range(2 * cores)], rundir)) == 2 * cores
    assert most[0] == cores


def test_a_run_whose_sources_kept_the_last_waveform_fails(res):
    """As if ngspice had ignored the alter: the 250 kHz run read against the 25 MHz
    waveforms."""
    job = next(j for j in res.jobs if j.name.startswith("acceptance"))
    bad = copy.copy(job)
    (st0, b0), (st1, _) = job.groups
    bad.groups = [(st0, b0), (st1, b0)]
    with pytest.raises(SimError, match="sources off their waveform"):
        bad.wave(st1.freq_hz)
    job.wave(st1.freq_hz)


def test_a_bad_log_fails(rundir):
    log = rundir / "x.log"
    log.write_text("Warning: singular matrix:  check node x\n")
    with pytest.raises(SimError, match="singular matrix"):
        check_log(log)


# ---------------------------------------------------------------- pictures, nokit

def _bent(text, corner, column, factor):
    """The sweep CSV with `column` of `corner`'s first row times `factor`."""
    rows = R.read_csv(text)
    r = next(r for r in rows if r["corner"] == corner)
    r[column] = f"{float(r[column]) * factor:.3f}"
    out = io.StringIO()
    w = csv.DictWriter(out, R.SWEEP_COLUMNS, lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    return out.getvalue()


def test_a_sweep_csv_without_a_frequency_is_refused(res):
    """The pictures are drawn from the committed curves: a file that misses a sweep
    frequency is refused, not drawn."""
    lines = R.sweep_csv_text(R.sweep_curves(res)).splitlines()
    with pytest.raises(ValueError, match="not over the sweep"):
        R.read_sweep("\n".join(lines[:2] + lines[3:]) + "\n")


def test_pictures_redraw_the_same_and_the_committed_one_is_current(res, rundir):
    """A run's pictures redraw to the same bytes; the committed one is the drawing of the
    committed curves, and a change to those curves changes it."""
    a = energy_plots.draw(res, rundir / "a", rundir / "a_doc.png")
    b = energy_plots.draw(res, rundir / "b", rundir / "b_doc.png")
    assert [p.read_bytes() for p in a] == [p.read_bytes() for p in b]
    assert energy_plots.DOC.read_bytes() == a[-1].read_bytes()
    assert 0 < energy_plots.DOC.stat().st_size < LIMIT_BYTES
    bent = R.read_sweep(_bent(R.SWEEP_CSV.read_text(), "tt_025C_3v30", "e_clock_fj", 1.2))
    c = energy_plots.energy_vs_frequency(bent, rundir / "bent.png")
    assert c.read_bytes() != energy_plots.DOC.read_bytes()


@pytest.mark.parametrize("how", ["unknown", "missing"])
def test_no_kit_is_nokit(monkeypatch, rundir, how):
    if how == "unknown":
        monkeypatch.setenv("PDK", "nokit")
    else:
        monkeypatch.setenv("PDK_ROOT", str(rundir / "empty"))
    with pytest.raises(kit.NoKit, match="nokit"):
        E.run(rundir / "run")


def test_markdown_states_sizings_data_loads_and_every_ratio(res):
    text = R.markdown(res)
    for words in ("Sizing", "PRBS7", "Loads", "Netlists", "EEL adiabatic (clock + PULSE, both net)",
                  "EEL with PULSE as driven (clock + PULSE square)", "ECRL (clock + PULSE, both net)",
                  "Residual fmax at tt", "Residual fmax at ss", "Crossover", "pins (Liberty)", "tracks' wiring"):
        assert words in text, words
    assert str(kit.ROOT) not in text and str(kit.BUILD) not in text
    assert list(csv.reader(io.StringIO(R.csv_text(res))))[0] == E.COLUMNS
