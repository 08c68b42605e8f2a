"""Independent energy bench of use case 1 (CI check item 10): re-measures every column of
every row of reports/energy.csv, at every frequency and corner the specification asks for
(the acceptance frequencies for the EEL, ECRL and static chains; the sweep_hz frequencies
for the EEL and static chains); energy_check_compare compares, damages and reports.

It shares with the energy bench only the extracted netlists (energy_blocks.build: each
routed chain extracted whole; lvs.extract_cell: eel_in alone) and spec.yaml. Its own deck
(the corner's model section, temperature and supply), its own stimulus (clocks, PULSE,
its own PRBS7), its own ngspice runner (independent_run: one process per corner and
frequency, every reply scanned) and its own measurement: every energy and charge is
integrated inside ngspice (a B source of -V*I, or of max(-I, 0) for charge out, into 1 F,
from 0 V at time 0); the waveform file only gives each integral at the window's ends.

Frame (period T, quarter Q = T/4): CK(k) evaluates over [cT + kQ, cT + kQ + Q] (a full-
quarter linear ramp), holds, recovers, waits; PULSE(k) fills CK(k)'s wait quarter (guard,
rise and fall fractions of spec.yaml). The power-clocked chains take bit c on D at cT + 2.5Q
(CK3's wait, 100 ps edge): eel_in (CK3) evaluates it over [cT + 3Q, (c+1)T], stage s over
[(c+1)T + sQ, ...], so stage s shows bit c at mid-hold (c+1)T + sQ + 1.5Q. The static chain
takes bit c at cT (100 ps edge from cT); stage s (y<s>, after s + 2 inverters) shows bit
c at mid-cycle cT + T/2, inverted for odd s. Measured: cycles W..W+M-1 (W warm-up, M
measured, spec.yaml), each CK(k)/PULSE(k) source over its own whole cycles [WT + kQ,
(W+M)T + kQ], VPWR and the static chain's samples over [WT, (W+M)T]; a stage's wait
quarters and mid-holds count in its phase's measured cycles.
"""
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ucharge import committed, kit
from ucharge.sim.independent_run import Ngspice
from ucharge.spec import SPEC

BENCH = SPEC["energy_bench"]
PC = SPEC["power_clock"]
ACCEPTANCE = [float(f) for f in PC["frequencies_hz"]]     # every chain (SPEC.md "Use case 1")
SWEEP = [float(f) for f in BENCH["sweep_hz"]]              # the EEL and static chains (spec.yaml)
FREQS = sorted(set(ACCEPTANCE) | set(SWEEP))
STAGES = BENCH["stages"]                  # counted stages s0..s(STAGES-1); s(STAGES) is the dummy
CELLS = STAGES + 2                        # cells on a chain's sources: driver, counted, dummy
WARMUP, MEASURED = BENCH["warmup_cycles"], BENCH["measured_cycles"]
LOAD = BENCH["load_ff_per_output"] * 1e-15
GUARD, RISE, FALL = PC["pulse"]["guard_frac"], PC["pulse"]["rise_frac"], PC["pulse"]["fall_frac"]
D_EDGE = 100e-12                          # D's edges, every chain (as the energy bench's)
STEPS = 1024                              # maximum time step: a quarter / 1024 (9.77 ps at 25 MHz)
# Not a quarter / 1000: in one extraction (ss, 2.5 MHz) steps of Q / 1000 landed 6e-20 s
# short of a D edge, and ngspice crawled on from there in steps of a few ulps without end.
# Steps of Q / 1024 are incommensurate with the stimulus's breakpoints (Q / 10, 50 ps);
# every run is held to MIN_STEP (crawled()).
MIN_STEP = 1e-15                          # no time step below 1 fs in any run (s)
TAIL = 0.10                               # residual: the last 10 % of a wait quarter
CHAINS = ("eel", "ecrl", "static")
SWEEP_CHAINS = ("eel", "static")
DUAL = {"eel": True, "ecrl": True, "static": False}
DRIVER_PHASE = 3                          # eel_in sits on CK3/PULSE3 in the rows
TRACKS = [f"CK{k}" for k in range(4)] + [f"PULSE{k}" for k in range(4)]


def chains_at(f: float) -> tuple:
    """The chains whose rows the specification asks for at frequency f."""
    if f in ACCEPTANCE:
        return CHAINS
    if f in SWEEP:
        return SWEEP_CHAINS
    raise ValueError(f"{f:g} Hz is neither an acceptance nor a sweep frequency of spec.yaml")


def step(f: float) -> float:
    """The maximum time step at frequency f."""
    return frame(f)["Q"] / STEPS


def conditions(corner: str) -> dict:
    c = SPEC["corners"][corner]
    return {"section": c["models"], "vdd": float(c["vdd_v"]), "temp": c["temp_c"]}


# ------------------------------------------------------------------ stimulus

def prbs7(n: int) -> list:
    """n bits of spec.yaml's PRBS: the seed's bits first, most significant first, then
    b[i] = XOR of b[i - e] over the polynomial's exponents e (x^7+x^6+1: b[i-7] ^ b[i-6])."""
    data = BENCH["data"]
    exps = sorted((int(e) for e in re.findall(r"x\^(\d+)", data["polynomial"])), reverse=True)
    width, seed = exps[0], int(data["seed"])
    if data["kind"] != "PRBS7" or width != 7 or data["bit_order"] != "msb_first" or not 0 < seed < 2 ** width:
        raise ValueError(f"not a PRBS7 this bench reads: {data}")
    bits = [(seed >> (width - 1 - i)) & 1 for i in range(width)]
    while len(bits) < n:
        i = len(bits)
        bits.append(int(sum(bits[i - e] for e in exps) % 2))
    return bits[:n]


def frame(f: float) -> dict:
    t = 1.0 / f
    return {"T": t, "Q": t / 4, "t0": WARMUP * t, "t1": (WARMUP + MEASURED) * t,
            "cycles": WARMUP + MEASURED, "tstop": (WARMUP + MEASURED + 1) * t}


def span(fr: dict, k=None) -> tuple:
    """The measured cycles W..W+M-1 of phase k's sources, each from its evaluate start
    (whole cycles of that source); k None: of D and VPWR, [W*T, (W+M)*T]."""
    d = 0.0 if k is None else k * fr["Q"]
    return fr["t0"] + d, fr["t1"] + d


def _strict(points):
    out = []
    for t, v in points:
        if out and t <= out[-1][0] + 1e-15:
            raise ValueError(f"PWL times do not rise at {t}")
        out.append((t, v))
    return out


def clock(k: int, vdd: float, fr: dict) -> list:
    T, Q = fr["T"], fr["Q"]
    pts = [(0.0, 0.0)] if k else []
    for c in range(fr["cycles"] + 1):
        s = c * T + k * Q
        pts += [(s, 0.0), (s + Q, vdd), (s + 2 * Q, vdd), (s + 3 * Q, 0.0)]
    return _strict(pts)


def waits(k: int, fr: dict) -> list:
    """Starts of CK(k)'s wait quarters from t = 0 on (the one before cycle 0 included)."""
    T, Q = fr["T"], fr["Q"]
    return [c * T + k * Q + 3 * Q for c in range(-1, fr["cycles"] + 1) if c * T + k * Q + 3 * Q >= 0]


def pulse(k: int, vdd: float, fr: dict) -> list:
    Q = fr["Q"]
    pts = [(0.0, 0.0)]
    for w in waits(k, fr):
        pts += [(w + GUARD * Q, 0.0), (w + (GUARD + RISE) * Q, vdd),
                (w + (1 - GUARD - FALL) * Q, vdd), (w + (1 - GUARD) * Q, 0.0)]
    return _strict(pts)


def data(kind: str, bits, vdd: float, fr: dict) -> list:
    """D: 0 V first; bit c from cT + 2.5Q (edge centred there) or, static, from cT."""
    T, Q = fr["T"], fr["Q"]
    pts, now = [(0.0, 0.0)], 0
    for c, b in enumerate(bits):
        if b != now:
            t = c * T + 2.5 * Q - D_EDGE / 2 if DUAL[kind] else c * T
            pts += [(t, now * vdd), (t + D_EDGE, b * vdd)]
            now = b
    if len(pts) > 1 and pts[1][0] == 0:             # bit 0 of the static row: from t = 0
        pts = [(0.0, 0.0)] + pts[2:]
    return _strict(pts)


def pwl(name, node, points) -> str:
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


# ------------------------------------------------------------------ deck

def ports(netlist, top) -> list:
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == top:
            return [p for p in w[2:] if "=" not in p]
    raise ValueError(f"{netlist}: no .subckt {top}")


def groups(kind: str) -> list:
    """[(name, phase, rails)] of a chain's outputs: 'd' the driver (CK3), 0.. the counted
    stages, STAGES the dummy (the static chain's phases are None)."""
    rails = (lambda s: [f"y{s}", f"yb{s}"]) if DUAL[kind] else (lambda s: [f"y{s}"])
    ph = (lambda k: k % 4) if DUAL[kind] else (lambda k: None)
    return [("d", ph(DRIVER_PHASE), rails("d"))] + [(s, ph(s), rails(s)) for s in range(STAGES + 1)]


def integrators(b: str, sources: dict) -> tuple:
    """Lines and probes integrating, per source {name: (source, node)}: its net energy
    (-v*i, <b>_e<name>), its gross energy (max(-v*i, 0), <b>_g<name>: returned energy not
    counted back) and the charge it pushes out (max(-i, 0), <b>_q<name>). Each integral is
    a B source into 1 F, its integrand 0 at the operating point (time 0), so the node starts
    at 0 V and the steady part of the integrand (leakage) is integrated with the rest; 1 Gohm
    gives the node a DC path (tau 1e9 s)."""
    lines, probes = [], []
    for name, (src, node) in sources.items():
        for what, expr in (("e", f"-v({node})*i({src})"), ("g", f"max(-v({node})*i({src}), 0)"),
                           ("q", f"max(-i({src}), 0)")):
            n = f"{b}_{what}{name}"
            lines += [f"B{n} 0 {n} I = (time > 0) ? {expr} : 0", f"C{n} {n} 0 1", f"R{n} {n} 0 1e9"]
            probes.append(f"v({n})")
    return lines, probes


def chain_bench(kind: str, netlist, top: str, vdd: float, fr: dict, bits) -> tuple:
    """One routed chain on sources of its own, 10 fF on every rail of the counted stages
    and the dummy: (lines, probes)."""
    b = kind
    nodes = {"VGND": "0", "VPWR": f"{b}_pwr", "D": f"{b}_d"}
    lines = [f"V{b}pwr {b}_pwr 0 {vdd:g}", pwl(f"V{b}d", f"{b}_d", data(kind, bits, vdd, fr))]
    srcs = {"pwr": (f"V{b}pwr", f"{b}_pwr")}
    if DUAL[kind]:
        for k in range(4):
            nodes[f"CK{k}"], nodes[f"PULSE{k}"] = f"{b}_ck{k}", f"{b}_pl{k}"
            lines += [pwl(f"V{b}ck{k}", f"{b}_ck{k}", clock(k, vdd, fr)),
                      pwl(f"V{b}pl{k}", f"{b}_pl{k}", pulse(k, vdd, fr))]
            srcs[f"ck{k}"] = (f"V{b}ck{k}", f"{b}_ck{k}")
            srcs[f"pl{k}"] = (f"V{b}pl{k}", f"{b}_pl{k}")
    else:
        nodes.update({t: "0" for t in TRACKS})          # the static row's tracks at 0 V
    gs = groups(kind)
    rails = [r for _, _, rs in gs for r in rs]
    nodes.update({r: f"{b}_{r}" for r in rails})
    pp = ports(netlist, top)
    if set(pp) != set(nodes):
        raise ValueError(f"{top}: ports {sorted(pp)}, the bench ties {sorted(nodes)}")
    lines.append(f"X{b} " + " ".join(nodes[p] for p in pp) + f" {top}")
    lines += [f"C{b}_{r} {b}_{r} 0 {LOAD:.6g}" for name, _, rs in gs if name != "d" for r in rs]
    ints, probes = integrators(b, srcs)
    return lines + ints, probes + [f"v({b}_{r})" for r in rails]


def driver_bench(netlist, vdd: float, fr: dict, bits) -> tuple:
    """eel_in alone (its one-cell extraction) on sources of its own, on CK3/PULSE3 as in
    the rows (its CK and PULSE pins and those tracks; the other six tracks at 0 V), D as
    in the power-clocked chains, 10 fF on each rail (stage s0's place)."""
    b, k = "drv", DRIVER_PHASE
    nodes = {"VGND": "0", "VNB": "0", "VPWR": f"{b}_pwr", "VPB": f"{b}_pwr", "D": f"{b}_d",
             "Y": f"{b}_y", "YB": f"{b}_yb", "CK": f"{b}_ck", "PULSE": f"{b}_pl"}
    nodes.update({t: "0" for t in TRACKS})
    nodes.update({f"CK{k}": f"{b}_ck", f"PULSE{k}": f"{b}_pl"})
    lines = [f"V{b}pwr {b}_pwr 0 {vdd:g}", pwl(f"V{b}d", f"{b}_d", data("eel", bits, vdd, fr)),
             pwl(f"V{b}ck", f"{b}_ck", clock(k, vdd, fr)), pwl(f"V{b}pl", f"{b}_pl", pulse(k, vdd, fr))]
    pp = ports(netlist, "eel_in")
    if set(pp) != set(nodes):
        raise ValueError(f"eel_in: ports {sorted(pp)}, the bench ties {sorted(nodes)}")
    lines.append(f"X{b} " + " ".join(nodes[p] for p in pp) + " eel_in")
    lines += [f"C{b}_y {b}_y 0 {LOAD:.6g}", f"C{b}_yb {b}_yb 0 {LOAD:.6g}"]
    ints, probes = integrators(b, {f"ck{k}": (f"V{b}ck", f"{b}_ck"), f"pl{k}": (f"V{b}pl", f"{b}_pl"),
                                   "pwr": (f"V{b}pwr", f"{b}_pwr")})
    return lines + ints, probes + [f"v({b}_y)", f"v({b}_yb)"]


def deck(corner: str, netlists: dict, f: float) -> tuple:
    """(deck text, probes) of one corner and frequency: the chains asked for there
    (chains_at) and eel_in alone, each on its own sources.
    `netlists` = {'eel'|'ecrl'|'static': (path, top), 'driver': path}."""
    cond = conditions(corner)
    fr, vdd = frame(f), cond["vdd"]
    bits = prbs7(fr["cycles"] + 1)
    lines = [f"* ucharge energy check, corner {corner}, {f:g} Hz",
             f".lib {kit.tech_file(SPEC['process']['models'])} {cond['section']}",
             f".temp {cond['temp']}",
             ".option scale=1e-6",                           # Magic writes lengths in um
             ".options klu"]                                 # KLU: SPARSE's equations, faster
    lines += [f".include {Path(p).resolve()}" for p in
              [netlists[k][0] for k in chains_at(f)] + [netlists["driver"]]]
    probes = []
    for kind in chains_at(f):
        path, top = netlists[kind]
        ls, ps = chain_bench(kind, path, top, vdd, fr, bits)
        lines += [f"* chain {kind}"] + ls
        probes += ps
    ls, ps = driver_bench(netlists["driver"], vdd, fr, bits)
    lines += ["* eel_in alone"] + ls
    probes += ps
    return "\n".join(lines + [".end"]) + "\n", probes


# ------------------------------------------------------------------ measurement

def _at(w, vec, t):
    return float(np.interp(t, w["time"], w[vec]))


def window(w, vec, t0, t1) -> float:
    """An integral's growth over [t0, t1]."""
    return _at(w, vec, t1) - _at(w, vec, t0)


def mid_holds(s: int, fr: dict) -> list:
    """(bit c, time) of power-clocked stage s's mid-hold samples in its phase's measured
    cycles (s STAGES, the dummy, is on CK0 a cycle later)."""
    T, Q = fr["T"], fr["Q"]
    lo, hi = span(fr, s % 4)
    out = [(c, (c + 1) * T + s * Q + 1.5 * Q) for c in range(-2, fr["cycles"] + 1)]
    return [(c, t) for c, t in out if lo <= t < hi]


def func_errors(w, kind: str, bits, vdd: float, fr: dict) -> tuple:
    """([(stage, cycle)] wrong, samples) over the counted stages: the logic value at each
    measured mid-hold is sign(Y - YB) with |Y - YB| >= VDD/2 (static: Y against VDD/2 at
    mid-cycle) and must equal the bit the stage carries."""
    errs, n = [], 0
    for s in range(STAGES):
        if DUAL[kind]:
            for c, t in mid_holds(s, fr):
                d = _at(w, f"v({kind}_y{s})", t) - _at(w, f"v({kind}_yb{s})", t)
                n += 1
                if abs(d) < vdd / 2 or int(d > 0) != bits[c]:
                    errs.append((s, c))
        else:
            for c in range(WARMUP, fr["cycles"]):
                v = _at(w, f"v({kind}_y{s})", c * fr["T"] + fr["T"] / 2)
                n += 1
                if int(v > vdd / 2) != bits[c] ^ (s % 2):
                    errs.append((s, c))
    return errs, n


def measured_waits(k: int, fr: dict) -> list:
    """Starts of CK(k)'s wait quarters in its measured cycles."""
    lo, hi = span(fr, k)
    return [a for a in waits(k, fr) if a >= lo - 1e-15 and a + fr["Q"] <= hi + 1e-15]


def tail_max(w, vec, lo, hi) -> float:
    t = w["time"]
    inside = (t >= lo) & (t <= hi)
    v = np.concatenate((w[vec][inside], [_at(w, vec, lo), _at(w, vec, hi)]))
    return float(np.max(np.abs(v)))


def residuals(w, kind: str, fr: dict) -> dict:
    """{output group: max |V| (V) of its rails over the last TAIL of each of its phase's
    wait quarters inside the measured window (PULSE has fallen by then)}."""
    Q, out = fr["Q"], {}
    for name, k, rails in groups(kind):
        out[name] = max(tail_max(w, f"v({kind}_{r})", a + (1 - TAIL) * Q, a + Q)
                        for a in measured_waits(k, fr) for r in rails)
    return out


def high_charge(w, kind: str, fr: dict) -> float:
    """Charge (C) the PULSE sources push out while a square driver's pull-up would drive
    them, from the start of each measured PULSE's rise to the start of its fall (returned
    charge not counted). Outside that, a CMOS driver's pull-down holds the net and gives the
    charge the tracks' coupling pulls out of it from ground, not from VDD."""
    Q, tot = fr["Q"], 0.0
    for k in range(4):
        for a in measured_waits(k, fr):
            tot += window(w, f"v({kind}_qpl{k})", a + GUARD * Q, a + (1 - GUARD - FALL) * Q)
    return tot


def totals(w, b: str, names, fr: dict) -> dict:
    """{'e'|'g'|'q': sum over sources `names` of bench b of each one's integral over its
    measured cycles (ck<k>/pl<k> over phase k's, pwr over span(fr))}."""
    out = {}
    for what in "egq":
        out[what] = sum(window(w, f"v({b}_{what}{n})", *span(fr, None if n == "pwr" else int(n[-1])))
                        for n in names)
    return out


def figures(w, corner: str, f: float) -> dict:
    """{chain: {column: value}} of the chains at frequency f in the CSV's units (fJ per
    counted stage and cycle; the driver's fJ per cycle; mV), with details under keys starting with '_' (gross figures:
    max(-v*i, 0) integrated, returned energy not counted)."""
    vdd, fr = conditions(corner)["vdd"], frame(f)
    bits = prbs7(fr["cycles"] + 1)
    per, fj = 1e15 / (MEASURED * CELLS), 1e15 / MEASURED
    k = DRIVER_PHASE
    drv = {n: totals(w, "drv", [src], fr) for n, src in (("ck", f"ck{k}"), ("pl", f"pl{k}"), ("pwr", "pwr"))}
    dsum = {what: sum(d[what] for d in drv.values()) * fj for what in "eg"}
    out = {}
    for kind in chains_at(f):
        pw = totals(w, kind, ["pwr"], fr)
        errs, n = func_errors(w, kind, bits, vdd, fr)
        row = {c: None for c in ("e_clock_fj", "e_pulse_fj", "e_pulse_square_fj", "e_driver_fj", "residual_mv")}
        row.update(e_dc_fj=pw["e"] * per, func_errors=len(errs),
                   _gross={"e_dc_fj": pw["g"] * per}, _samples=n, _errors=errs)
        if DUAL[kind]:
            ck = totals(w, kind, [f"ck{j}" for j in range(4)], fr)
            pl = totals(w, kind, [f"pl{j}" for j in range(4)], fr)
            res = residuals(w, kind, fr)
            row.update(e_clock_fj=ck["e"] * per, e_pulse_fj=pl["e"] * per,
                       e_pulse_square_fj=high_charge(w, kind, fr) * vdd * per, e_driver_fj=dsum["e"],
                       residual_mv=max(res[s] for s in range(STAGES)) * 1e3,
                       _residual={s: v * 1e3 for s, v in res.items()}, _pulse_square_whole=pl["q"] * vdd * per,
                       _driver={n: d["e"] * fj for n, d in drv.items()})
            row["_gross"].update(e_clock_fj=ck["g"] * per, e_pulse_fj=pl["g"] * per, e_driver_fj=dsum["g"])
        out[kind] = row
    return out


# ------------------------------------------------------------------ runs

def extracted(rundir) -> dict:
    """{corner: {'eel'|'ecrl'|'static': (netlist, top), 'driver': eel_in netlist}}."""
    from ucharge.flow import energy_blocks
    from ucharge.signoff.lvs import extract_cell
    rundir = Path(rundir)
    out = {c: {} for c in SPEC["corners"]}
    for kind in CHAINS:
        built = energy_blocks.build(kind, rundir / "blocks" / kind)
        for c, p in built.netlists.items():
            out[c][kind] = (p, built.block.name)
    for c in out:
        out[c]["driver"] = extract_cell("eel_in", c, rundir / "eel_in")
    return out


def simulate(corner: str, f: float, netlists: dict, rundir, steps: int = STEPS) -> dict:
    """One ngspice process: the deck of one corner and frequency, one transient (maximum
    step a quarter / steps); its figures."""
    t0 = time.monotonic()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    text, probes = deck(corner, netlists, f)
    name = f"{corner}_{f:.0f}"
    path = rundir / f"energy_check_{name}.cir"
    path.write_text(text)
    with Ngspice(path, rundir / f"{name}.log") as ng:
        w = ng.tran(frame(f)["Q"] / steps, frame(f)["tstop"], rundir / f"{name}.txt", probes)
    (rundir / f"{name}.txt").unlink()              # read: up to 0.2 GB of waveforms a run
    out = figures(w, corner, f)
    out["_min_step"] = float(np.min(np.diff(w["time"])))
    out["_seconds"] = time.monotonic() - t0
    return out


def simulate_all(netlists: dict, rundir) -> dict:
    """{(corner, frequency): figures} of every corner at every frequency, one single-
    threaded ngspice process each, as many at once as this process has cores; the runs
    with all three chains first."""
    runs = sorted(((c, f) for c in SPEC["corners"] for f in FREQS), key=lambda r: -len(chains_at(r[1])))
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        futs = {(c, f): pool.submit(simulate, c, f, netlists[c], Path(rundir) / c) for c, f in runs}
        return {r: futs[r].result() for r in runs}


# ------------------------------------------------------------------ main

REPORT = kit.ROOT / "reports" / "energy_check.md"
CSV = kit.ROOT / "reports" / "energy.csv"


def check(sims: dict, csv_text: str = None, label: str = "reports/energy.csv") -> tuple:
    """(source, rows, findings, damage records) of an energy.csv's text, named `label`
    (None: a CSV written from the bench's own figures)."""
    from ucharge.sim import energy_check_compare as cmp
    ref = cmp.reference(sims)
    if csv_text is None:
        source, table, bad = "a CSV written from the bench's own figures", ref, []
    else:
        source = f"`{label}` ({committed.digest(csv_text)})"
        table, bad = cmp.parse(csv_text)
    rows, findings = cmp.compare(table, ref)
    return source, rows, bad + findings, cmp.sweep(table, ref, sims)


def crawled(sims: dict) -> list:
    """Findings of the runs that took a time step below MIN_STEP."""
    from ucharge.sim.energy_check_compare import hz
    return [f"{c} {hz(f)}: a time step of {s['_min_step']:.3g} s, below {MIN_STEP:g} s"
            for (c, f), s in sorted(sims.items()) if s["_min_step"] < MIN_STEP]


def report_of(sims: dict, csv: Path = CSV) -> tuple:
    """(the report's text, whether it fails) of the bench's figures against the CSV at
    `csv` (reports/energy.csv for the command); no CSV is a failure, checked against a CSV
    written from the bench's own figures."""
    from ucharge.sim import energy_check_compare as cmp
    csv = Path(csv).resolve()
    own = csv.exists()
    label = str(csv.relative_to(kit.ROOT)) if csv.is_relative_to(kit.ROOT) else str(csv)
    source, rows, findings, records = check(sims, csv.read_text() if own else None, label)
    findings += crawled(sims)
    if not own:
        source += f" ({label} does not exist: NOT CHECKED)"
    bad = bool(findings or cmp.missed(records) or not own)
    return cmp.report(source, rows, findings, records, sims), bad


def main() -> int:
    rundir = kit.run_dir("sim", "energy_check")
    sims = simulate_all(extracted(rundir), rundir)
    text, bad = report_of(sims)
    committed.write({REPORT: text})
    print(text)
    for (c, f), s in sims.items():
        print(f"{c} {f:g} Hz: {s['_seconds']:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
