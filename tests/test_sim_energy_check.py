"""Independent energy check (ucharge/sim/energy_check*.py, CI check item 10): a bench
apart from the energy bench re-measures every column of every row of reports/energy.csv
(each chain at each frequency the specification asks for, both corners) within
max(3 %, floor); one entry just past the tolerance at any corner and frequency fails
alone; damaged copies of the CSV (a figure doubled, clock and PULSE swapped, gross for
net, a stage count off by one, tt reported as ss) are each caught by a finding that names
the entry; case c-energy-check-250k with its README's verdict; reports/energy_check.md
held to this run's text (tests/held.py). The bench itself: independence of its imports,
its PRBS7, stimulus, deck and measurements (leakage integrated from time 0), a failing
ngspice run."""
import re

import numpy as np
import pytest

from tests.held import assert_held
from tests.imports import imports
from tests.solvers import solvers
from ucharge import committed, kit
from ucharge.sim import deckcheck
from ucharge.sim import energy_check as ec
from ucharge.sim import energy_check_compare as cmp
from ucharge.sim.independent_run import Ngspice, NgspiceError
from ucharge.spec import CORNERS, SPEC

FORBIDDEN = {"ucharge.sim.energy", "ucharge.sim.energy_bench", "ucharge.sim.session", "ucharge.sim.stimulus",
             "ucharge.sim.netlist", "ucharge.sim.chains", "ucharge.sim.chain", "ucharge.sim.measure"}
ALLOWED = {"ucharge.kit", "ucharge.spec", "ucharge.committed", "ucharge.sim.independent_run",
           "ucharge.flow.energy_blocks", "ucharge.signoff.lvs"}
TT, SS = list(CORNERS)
RUNS = [(c, f) for c in CORNERS for f in ec.FREQS]
SHARED_CASE = kit.ROOT.parent / "shared" / "cases" / "c-energy-check-250k"
COMMITTED_CASE = kit.ROOT / "tests" / "fixtures" / "c-energy-check-250k"


@pytest.fixture(scope="module")
def netlists():
    return ec.extracted(kit.run_dir("sim", "tests", "energy_check_extract"))


@pytest.fixture(scope="module")
def sims(netlists):
    return ec.simulate_all(netlists, kit.run_dir("sim", "tests", "energy_check"))


# ------------------------------------------------------------------ independence

def test_bench_shares_only_the_netlists_and_spec():
    files = sorted((kit.ROOT / "ucharge" / "sim").glob("energy_check*.py"))
    assert len(files) >= 2
    mods = {f"ucharge.sim.{f.stem}" for f in files}
    for f in files:
        ours = {m for m in imports(f) if m.startswith("ucharge")}
        assert not ours & FORBIDDEN, f"{f.name} imports {ours & FORBIDDEN}"
        assert ours <= ALLOWED | mods, f"{f.name} imports {ours - ALLOWED - mods}"


# ------------------------------------------------------------------ stimulus

def test_prbs7_reads_the_spec():
    data = SPEC["energy_bench"]["data"]
    assert (data["polynomial"], data["seed"], data["bit_order"]) == ("x^7+x^6+1", 0x5B, "msb_first")
    b = ec.prbs7(127 + 20)
    assert b[:7] == [1, 0, 1, 1, 0, 1, 1]                     # 0x5B, msb first
    assert b[7:14] == [1, 1, 0, 1, 1, 0, 0]                   # written out: b[i] = b[i-7] ^ b[i-6]
    assert all(b[i] == b[i - 7] ^ b[i - 6] for i in range(7, len(b)))
    assert b[127:] == b[:20]                                  # maximal length
    states = {tuple(b[i:i + 7]) for i in range(127)}
    assert len(states) == 127 and (0,) * 7 not in states


def _v(points, t):
    ts, vs = zip(*points)
    return float(np.interp(t, ts, vs))


def test_frequencies_and_chains_are_the_specs():
    pc, eb = SPEC["power_clock"], SPEC["energy_bench"]
    assert ec.FREQS == sorted({float(f) for f in pc["frequencies_hz"] + eb["sweep_hz"]})
    for f in pc["frequencies_hz"]:
        assert ec.chains_at(float(f)) == ("eel", "ecrl", "static")
    for f in set(eb["sweep_hz"]) - set(pc["frequencies_hz"]):
        assert ec.chains_at(float(f)) == ("eel", "static")
    with pytest.raises(ValueError, match="neither"):
        ec.chains_at(10e6)
    assert ec.step(25e6) == pytest.approx(10e-9 / 1024) and ec.step(250e3) == pytest.approx(1e-6 / 1024)


@pytest.mark.parametrize("f", ec.FREQS)
@pytest.mark.parametrize("k", range(4))
def test_clock_and_pulse_quarters(k, f):
    fr, vdd = ec.frame(f), 3.3
    T, Q = fr["T"], fr["Q"]
    ck, pl = ec.clock(k, vdd, fr), ec.pulse(k, vdd, fr)
    p = SPEC["power_clock"]["pulse"]
    g, r, f = p["guard_frac"], p["rise_frac"], p["fall_frac"]
    for c in range(fr["cycles"]):
        s = c * T + k * Q
        assert [_v(ck, s + x * Q) for x in (0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5)] == \
            pytest.approx([0, vdd / 2, vdd, vdd, vdd, vdd / 2, 0, 0])
        w = s + 3 * Q
        assert [_v(pl, w + x * Q) for x in (0, g, g + r / 2, g + r, 1 - g - f, 1 - g - f / 2, 1 - g, 1)] == \
            pytest.approx([0, 0, vdd / 2, vdd, vdd, vdd / 2, 0, 0])
        assert max(_v(pl, s + x * Q) for x in np.linspace(0, 3, 61)) == 0   # PULSE only in wait


@pytest.mark.parametrize("f", ec.FREQS)
@pytest.mark.parametrize("kind", ec.CHAINS)
def test_d_carries_the_bits(kind, f):
    fr, vdd = ec.frame(f), 3.3
    bits = ec.prbs7(fr["cycles"] + 1)
    d = ec.data(kind, bits, vdd, fr)
    T, Q = fr["T"], fr["Q"]
    for c in range(fr["cycles"]):
        t = c * T + (2.5 * Q if ec.DUAL[kind] else 0) + ec.D_EDGE
        assert _v(d, t) == bits[c] * vdd and _v(d, t + T - 2 * ec.D_EDGE) == bits[c] * vdd


# ------------------------------------------------------------------ deck

def test_a_missing_kit_is_nokit(monkeypatch, rundir):
    monkeypatch.setenv("PDK_ROOT", str(rundir))
    with pytest.raises(kit.NoKit, match="nokit"):
        ec.deck(TT, {k: (rundir / "x.spice", "x") for k in ec.CHAINS} | {"driver": rundir / "x.spice"}, 25e6)


@pytest.mark.parametrize("corner,f", RUNS)
def test_deck_states_the_corner_and_ties_every_port(netlists, corner, f):
    text, probes = ec.deck(corner, netlists[corner], f)
    assert deckcheck.check(text, corner) == []
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    c = SPEC["corners"][corner]
    assert [l.split()[2] for l in lines if l.startswith(".lib ")] == [c["models"]]
    assert [l for l in lines if l.startswith(".temp")] == [f".temp {c['temp_c']}"]
    assert ".options klu" in lines
    inst = {l.split()[0]: l.split() for l in lines if l.startswith("X")}
    assert sorted(inst) == sorted(["Xdrv"] + [f"X{k}" for k in ec.chains_at(f)])
    for kind in ec.chains_at(f):
        path, top = netlists[corner][kind]
        nodes = dict(zip(ec.ports(path, top), inst[f"X{kind}"][1:-1]))
        assert nodes["VGND"] == "0" and nodes["VPWR"] == f"{kind}_pwr" and nodes["D"] == f"{kind}_d"
        for k in range(4):
            want = ("0", "0") if kind == "static" else (f"{kind}_ck{k}", f"{kind}_pl{k}")
            assert (nodes[f"CK{k}"], nodes[f"PULSE{k}"]) == want
        loaded = {l.split()[1] for l in lines if l.startswith(f"C{kind}_") and l.split()[3] == "1e-14"}
        rails = {f"{kind}_{r}" for name, _, rs in ec.groups(kind) if name != "d" for r in rs}
        assert loaded == rails and len(rails) == (ec.STAGES + 1) * (2 if ec.DUAL[kind] else 1)
    drv = dict(zip(ec.ports(netlists[corner]["driver"], "eel_in"), inst["Xdrv"][1:-1]))
    assert drv["CK"] == drv["CK3"] == "drv_ck" and drv["PULSE"] == drv["PULSE3"] == "drv_pl"
    assert all(drv[t] == "0" for t in ec.TRACKS if t[-1] != "3")
    assert drv["VPWR"] == drv["VPB"] == "drv_pwr" and drv["VGND"] == drv["VNB"] == "0"


def test_an_untied_port_is_refused(netlists, rundir):
    path, top = netlists[TT]["eel"]
    bad = rundir / "eel.spice"
    bad.write_text(path.read_text().replace(" VPWR ", " VPWR extra ", 1))
    with pytest.raises(ValueError, match="extra"):
        ec.deck(TT, dict(netlists[TT], eel=(bad, top)), 25e6)


@pytest.mark.parametrize("extra,why", [("C2 b 0 1p\nC3 a b 1p\n", "singular matrix"),     # b floats
                                       ("V2 a 0 2\n", "singular matrix")])
def test_a_failing_ngspice_run_raises(rundir, extra, why):
    deck = rundir / "bad.cir"
    deck.write_text("* bad\nV1 a 0 1\nR1 a 0 1k\n" + extra + ".end\n")
    with pytest.raises(NgspiceError, match=why):
        with Ngspice(deck, rundir / "bad.log") as ng:
            ng.tran(1e-9, 1e-8, rundir / "bad.txt", ["v(a)"])


def test_integrators_count_what_flows_at_time_0(rundir):
    """A source that draws a steady 2 nA at 2 V from the operating point on (leakage):
    its energy, gross energy and charge out are integrated from time 0, not parked at the
    operating point's value."""
    lines, probes = ec.integrators("t", {"s": ("V1", "a")})
    deck = rundir / "steady.cir"
    deck.write_text("* steady\nV1 a 0 2\nR1 a 0 1e9\n" + "\n".join(lines) + "\n.end\n")
    with Ngspice(deck, rundir / "steady.log") as ng:
        w = ng.tran(1e-9, 1e-6, rundir / "steady.txt", probes)
    got = {v: ec.window(w, v, 0.2e-6, 0.8e-6) for v in probes}
    assert got == pytest.approx({"v(t_es)": 2.4e-15, "v(t_gs)": 2.4e-15, "v(t_qs)": 1.2e-15}, rel=1e-3)
    assert abs(w["v(t_es)"][0]) < 1e-21                       # 0 at the operating point


# ------------------------------------------------------------------ measurement

def _wave(fr, fn, vecs):
    t = np.linspace(0, fr["tstop"], 200001)
    return {"time": t, **{v: fn(v, t) for v in vecs}}


@pytest.mark.parametrize("f", ec.FREQS)
def test_window_and_function_and_residual_on_a_made_wave(f):
    fr, vdd = ec.frame(f), 3.3
    T, Q = fr["T"], fr["Q"]
    bits = ec.prbs7(fr["cycles"] + 1)
    w = _wave(fr, lambda v, t: 2.0 * t, ["v(x)"])
    assert ec.window(w, "v(x)", *ec.span(fr, 3)) == pytest.approx(2.0 * (fr["t1"] - fr["t0"]))
    assert ec.span(fr, 3) == pytest.approx((fr["t0"] + 3 * Q, fr["t1"] + 3 * Q))

    def ideal(v, t, bad=None):
        s = int(re.search(r"(\d)\)$", v).group(1))
        out = np.zeros_like(t)
        for c, tm in ec.mid_holds(s, fr):
            want = bits[c] if "yb" not in v else 1 - bits[c]
            if bad == (s, c):
                want = 1 - want
            out[np.abs(t - tm) < Q / 4] = want * vdd
        return out
    vecs = [f"v(eel_{r}{s})" for s in range(ec.STAGES) for r in ("y", "yb")]
    assert ec.func_errors(_wave(fr, ideal, vecs), "eel", bits, vdd, fr) == ([], ec.STAGES * ec.MEASURED)
    c0 = ec.mid_holds(2, fr)[3][0]
    errs, _ = ec.func_errors(_wave(fr, lambda v, t: ideal(v, t, (2, c0)), vecs), "eel", bits, vdd, fr)
    assert errs == [(2, c0)]
    weak = _wave(fr, lambda v, t: ideal(v, t) * (0.45 if v == "v(eel_y1)" else 1), vecs)
    errs, _ = ec.func_errors(weak, "eel", bits, vdd, fr)
    assert {s for s, _ in errs} == {1} and len(errs) == sum(bits[c] for c, _ in ec.mid_holds(1, fr))

    # residual: 30 mV in the last 10 % of one measured wait of stage 1, 2 V just before it
    a = ec.measured_waits(1, fr)[5]

    def res(v, t):
        out = np.zeros_like(t)
        if v == "v(eel_yb1)":
            out[(t > a + 0.5 * Q) & (t < a + 0.85 * Q)] = 2.0
            out[(t > a + 0.95 * Q) & (t < a + 0.97 * Q)] = -0.03
        return out
    rails = [f"v(eel_{r})" for _, _, rs in ec.groups("eel") for r in rs]
    r = ec.residuals(_wave(fr, res, rails), "eel", fr)
    assert r[1] == pytest.approx(0.03) and all(v == 0 for k, v in r.items() if k != 1)


# ------------------------------------------------------------------ the bench and the comparison

def test_bench_figures_are_sound(sims):
    for (corner, f), s in sims.items():
        assert sorted(k for k in s if not k.startswith("_")) == sorted(ec.chains_at(f)), (corner, f)
        for kind in ec.chains_at(f):
            r = s[kind]
            assert r["func_errors"] == 0 and r["_samples"] == ec.STAGES * ec.MEASURED, (corner, kind, r["_errors"])
            for col, g in r["_gross"].items():
                assert g >= r[col] - 1e-9, (corner, kind, col)
            if ec.DUAL[kind]:
                assert r["e_clock_fj"] > 0 and r["_pulse_square_whole"] > r["e_pulse_square_fj"] > 0
                assert r["residual_mv"] == max(r["_residual"][s] for s in range(ec.STAGES))
            else:
                assert all(r[c] is None for c in ("e_clock_fj", "e_pulse_fj", "e_pulse_square_fj", "e_driver_fj",
                                                  "residual_mv"))


def test_no_run_crawls(sims):
    """No run takes a time step below MIN_STEP: ngspice crawling in steps of a few ulps
    near a breakpoint would show here first."""
    for run, s in sims.items():
        assert s["_min_step"] >= ec.MIN_STEP, (run, s["_min_step"])


@pytest.mark.parametrize("corner,f", RUNS)
def test_a_crawling_run_is_a_finding(sims, corner, f):
    """One run's smallest step just below MIN_STEP fails the check naming that run alone;
    just at it stands."""
    planted = {r: dict(s) for r, s in sims.items()}
    planted[(corner, f)]["_min_step"] = ec.MIN_STEP * 0.99
    assert ec.crawled(planted) == [f"{corner} {cmp.hz(f)}: a time step of {ec.MIN_STEP * 0.99:.3g} s, "
                                   f"below {ec.MIN_STEP:g} s"]
    text, bad = ec.report_of(planted)
    assert bad and "1 FINDINGS" in text
    planted[(corner, f)]["_min_step"] = ec.MIN_STEP
    assert ec.crawled(planted) == []


def test_each_run_is_one_circuit_solved_by_klu(sims):
    assert sorted(sims) == sorted(RUNS)
    for corner, f in sims:
        log = kit.BUILD / "sim" / "tests" / "energy_check" / corner / f"{corner}_{f:.0f}.log"
        assert [s for _, s in solvers(log)] == [["KLU"]], (corner, f)


def test_own_csv_passes_and_every_damage_is_caught(sims):
    ref = cmp.reference(sims)
    assert sorted(ref) == sorted((k, c, f) for c, f in RUNS for k in ec.chains_at(f))
    text = cmp.write(ref)
    table, bad = cmp.parse(text)
    assert bad == []
    rows, findings = cmp.compare(table, ref)
    assert findings == [] and len(rows) == len(ref) * len(cmp.FIGURES)
    recs = cmp.sweep(table, ref, sims)
    assert cmp.missed(recs) == []
    for fam in cmp.FAMILIES:
        for corner, f in RUNS:
            if fam == "tt reported as ss" and corner != SS:
                continue
            mine = [r for r in recs if r[0] == fam and f" {corner} {cmp.hz(f)}" in r[1]]
            assert mine and any(cmp.status(r[3], r[4]) == "caught" for r in mine), (fam, corner, f)
    # what no damage can show: a zero error count doubled, static CMOS's gross supply energy
    # (it returns almost nothing to VPWR), and a tt figure within the tolerance of the ss one
    close = {cmp.entry(k, c) for k in ref if k[1] == SS for c in cmp.FIGURES
             if ref[k][c] is not None and abs(ref[(k[0], TT, k[2])][c] - ref[k][c]) <= cmp.tolerance(c, ref[k][c])}
    for fam, target, e in cmp.invisible(recs):
        assert e.endswith("func_errors") or (fam == "gross for net" and e.startswith("static ")) or \
            (fam == "tt reported as ss" and e in close), (fam, e)
    # every net figure of the power-clocked rows differs from its gross one
    assert {r[1] for r in recs if r[0] == "gross for net" and cmp.status(r[3], r[4]) == "caught"} >= \
        {cmp.entry(key, col) for key in ref if key[0] != "static"
         for col in ("e_clock_fj", "e_pulse_fj", "e_driver_fj")}


def _moved(ref, key, col, by) -> str:
    """A CSV of the bench's own figures with one entry moved by `by` times its tolerance."""
    t = {k: dict(v) for k, v in ref.items()}
    t[key][col] += by * cmp.tolerance(col, ref[key][col])
    return cmp.write(t)


@pytest.mark.parametrize("corner,f", RUNS)
def test_one_entry_just_past_the_tolerance_fails_alone(sims, corner, f):
    """At each corner and frequency, on each side: one entry 1.01 tolerances off fails and
    is the only finding; 0.99 tolerances off stands. Entries where the 3 % governs and where
    the floor does (the power-clocked rows' e_dc, 0.1 fJ)."""
    ref = cmp.reference(sims)
    chain = "eel"
    cases = [((chain, corner, f), "e_clock_fj"), (("static", corner, f), "e_dc_fj"), ((chain, corner, f), "e_dc_fj")]
    assert cmp.tolerance("e_clock_fj", ref[cases[0][0]]["e_clock_fj"]) > cmp.FLOOR_FJ
    assert cmp.tolerance("e_dc_fj", ref[cases[2][0]]["e_dc_fj"]) == cmp.FLOOR_FJ
    for key, col in cases:
        for sign in (1, -1):
            table, bad = cmp.parse(_moved(ref, key, col, sign * 1.01))
            findings = bad + cmp.compare(table, ref)[1]
            assert cmp.named(findings) == {cmp.entry(key, col)}, findings
            table, _ = cmp.parse(_moved(ref, key, col, sign * 0.99))
            assert cmp.compare(table, ref)[1] == [], (key, col, sign)


@pytest.mark.parametrize("damage,why", [
    (lambda t: t.replace("chain,corner", "chain,corners"), "columns"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("eel,ss")) + "\n", "row missing"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("static,tt_025C_3v30,100000000,")) + "\n",
     "static tt_025C_3v30 100 MHz: row missing"),
    (lambda t: t + [l for l in t.splitlines() if l.startswith("ecrl,tt")][0] + "\n", "row repeated"),
    (lambda t: t + [l for l in t.splitlines() if l.startswith("ecrl,tt_025C_3v30,250000,")][0]
     .replace(",250000,", ",2500000,") + "\n", "ecrl tt_025C_3v30 2.5 MHz: a row the independent bench does not know"),
    (lambda t: re.sub(r"^(static,tt[^,]*,[^,]*),,", r"\1,1.0,", t, flags=re.M), "independent empty"),
    (lambda t: re.sub(r"^(eel,tt[^,]*,[^,]*),[^,]*,", r"\1,,", t, flags=re.M), "energy.csv empty"),
    (lambda t: re.sub(r"^(eel,tt.*),0$", r"\1,1", t, flags=re.M), "func_errors"),
])
def test_a_malformed_csv_is_caught(sims, damage, why):
    ref = cmp.reference(sims)
    table, bad = cmp.parse(damage(cmp.write(ref)))
    findings = bad + cmp.compare(table, ref)[1]
    assert any(why in f for f in findings), findings


# ------------------------------------------------------------------ the energy bench's CSV

def test_energy_csv_within_tolerance_and_its_damages_caught(sims):
    assert ec.CSV.exists(), "reports/energy.csv is missing: nothing to check (not a pass)"
    source, rows, findings, recs = ec.check(sims, ec.CSV.read_text())
    assert findings == [], "\n".join(findings)
    table, _ = cmp.parse(ec.CSV.read_text())
    assert len(rows) == len(table) * len(cmp.FIGURES)            # every row of the file compared
    assert cmp.missed(recs) == []
    for fam in cmp.FAMILIES:
        assert any(r[0] == fam and cmp.status(r[3], r[4]) == "caught" for r in recs), fam


def case_entries(folder) -> set:
    """The entries the case README's table changes, as findings name them."""
    out = set()
    for line in (folder / "README.md").read_text().splitlines():
        m = re.match(r"\| (\w+), (\S+), (\d+) \| (\w+) \|", line)
        if m:
            out.add(cmp.entry((m[1], m[2], float(m[3])), m[4]))
    return out


def test_the_shared_case_is_there_and_committed():
    assert SHARED_CASE.exists(), f"missing {SHARED_CASE}"
    for name in ("README.md", "energy.csv"):
        assert (SHARED_CASE / name).read_text() == (COMMITTED_CASE / name).read_text(), name
    assert case_entries(COMMITTED_CASE) == {"eel tt_025C_3v30 250 kHz e_clock_fj",
                                            "eel tt_025C_3v30 250 kHz residual_mv"}


@pytest.mark.parametrize("folder", [COMMITTED_CASE, SHARED_CASE], ids=["committed", "shared"])
def test_case_250k_fails_naming_both_entries(sims, folder):
    """Case c-energy-check-250k: the check fails, its findings name exactly the entries
    the case changed, and every other entry stands as it does for the landed file."""
    assert folder.exists(), f"missing {folder}"
    text, bad = ec.report_of(sims, folder / "energy.csv")
    _, rows, findings, _ = ec.check(sims, (folder / "energy.csv").read_text())
    assert bad and "2 FINDINGS" in text
    assert cmp.named(findings) == case_entries(folder), findings
    assert all(f"- {f}" in text for f in findings)
    _, landed_rows, _, _ = ec.check(sims, ec.CSV.read_text())
    oks = {(k, c): ok for k, c, _, _, _, ok in rows}
    assert {cmp.entry(k, c) for k, c, _, _, _, ok in landed_rows if ok != oks[(k, c)]} == case_entries(folder)


def test_committed_report_is_this_runs(sims):
    text, bad = ec.report_of(sims)
    assert not bad, "the energy check fails"
    assert_held(ec.REPORT, text)


def test_committed_report_lists_every_comparison():
    assert ec.CSV.exists(), "reports/energy.csv is missing"
    text = ec.REPORT.read_text()
    table, bad = cmp.parse(ec.CSV.read_text())
    assert bad == []
    source = f"`reports/energy.csv` ({committed.digest(ec.CSV.read_text())})"
    assert f"Checked: {source}. Every entry within tolerance." in text
    assert str(kit.ROOT) not in text
    damages = [l.split(" | ") for l in text.split("## Damaged copies")[1].splitlines() if l.startswith("| ")][1:]
    assert len(damages) == len(cmp.FAMILIES) * len(ec.FREQS)
    for d in damages:                 # no copy MISSED
        assert d[-1] == "- |" and int(d[2]) >= int(d[3]) > 0, d
    assert {f for _, _, f in table} == set(ec.FREQS)
    for (chain, corner, f), vals in table.items():
        for col, v in vals.items():
            row = [l for l in text.splitlines() if l.startswith(f"| {chain} | {corner} | {cmp.hz(f)} | {col} | ")]
            assert len(row) == 1 and row[0].split(" | ")[4] == cmp._f(v), (chain, corner, f, col)
