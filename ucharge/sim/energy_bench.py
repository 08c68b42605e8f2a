"""Use case 1 energy bench (SPEC.md "Use case 1", "Definitions: Energy"): the EEL, ECRL and
static chains as routed blocks, each extracted whole by Magic at the corner's RC
(flow.energy_blocks), at every frequency and corner.

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.energy_bench   # reports/energy.csv, energy.md, pictures

A block's bench (node prefix p): VPWR 3.3 V DC; D a static level carrying PRBS7 bit c from
c*T + 2.5*T/4 (power-clocked rows: the middle of CK3's wait quarter before eel_in
evaluates) or from c*T (static row), 100 ps edges at every frequency; CK0..3 and
PULSE0..3 as spec.yaml shapes them, each phase's source on its track (static row: the
eight tracks tied to 0 V); 10 fF from every counted output rail (y0..y3, yb0..yb3) and
the dummy's (y4, yb4) to VGND. 4 warm-up and 16 measured cycles. Every cell of a row hangs
on the row's shared sources (a phase's track, VPWR), so every energy is the sources' total
over the measured cycles divided by the cycles and by the cells on them (6 in each row).
eel_in's own energy comes from a bench of the one-cell extraction of eel_in alone, on its
own CK3, PULSE3 and VPWR sources, 10 fF on each rail.

Sessions (Job): per corner one ngspice process runs the acceptance benches (the three
rows and eel_in alone at 25 MHz, then at 250 kHz) and one more the sweep (EEL and static
rows and eel_in alone at the other sweep_hz frequencies); with the step check, one process
per acceptance frequency at tt repeats them at half the step. Each process is single-
threaded and loads one circuit, so the models once; its transients, one per frequency,
run on that circuit, every PWL source altered to the next frequency's waveform between
them. One process runs per core this process may use (kit.cores()).
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ucharge import committed, kit
from ucharge.flow import block as blockdef
from ucharge.flow import energy_blocks as eb
from ucharge.sim import energy, measure, session, stimulus
from ucharge.sim.chain import EB, ChainSetup
from ucharge.sim.netlist import instance, tracks
from ucharge.sim.session import Bench
from ucharge.spec import CORNERS, SPEC, VDD

KINDS = eb.KINDS                                  # eel, ecrl, static
FREQS = [float(f) for f in SPEC["power_clock"]["frequencies_hz"]]   # acceptance: 25 MHz, 250 kHz
SWEEP = [float(f) for f in EB["sweep_hz"]]
SWEEP_KINDS = ("eel", "static")
EDGE_S = 0.1e-9                                   # D's edges at every frequency
STEPS_PER_QUARTER = 400                           # max step = quarter / 400 (the halfstep jobs check it)
D_PIECES = 16                                     # breakpoints along each of D's edges
D_TAIL = 3                                        # and for three edge lengths after it
DRIVER = "eel_in"
DRIVER_PHASE = blockdef.PHASES - 1                # eel_in on CK3/PULSE3, as in the rows
LIMIT_MV = SPEC["limits"]["wait_residual_eel_mv"]
RUNDIR = kit.BUILD / "energy"
COLUMNS = ["chain", "corner", "freq_hz", "e_clock_fj", "e_pulse_fj", "e_pulse_square_fj", "e_dc_fj",
           "e_driver_fj", "residual_mv", "func_errors"]


def setup(freq_hz: float, steps: int = STEPS_PER_QUARTER) -> ChainSetup:
    return ChainSetup(freq_hz=freq_hz, steps_per_quarter=steps)


def pwl_line(name: str, plus: str, minus: str, points) -> str:
    """stimulus.pwl_line with twelve digits of time: six would round a 100 ps edge late
    in a 250 kHz run (t ~ 80 us) to a 100 ps grid."""
    return f"{name} {plus} {minus} PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def d_points(kind: str, st: ChainSetup, pieces: int = None, tail: int = None):
    """D's PWL: stimulus.level_points (bit c from c*T + d_offset, 100 ps edges) with
    collinear breakpoints every EDGE_S / pieces along each edge and for `tail` edge
    lengths after it: the same waveform, but ngspice steps finely through every edge and
    the gates' answer to it at any frequency (its step control alone leaves eel_in's
    inner inverter, a few fF, at the maximum step)."""
    pieces = D_PIECES if pieces is None else pieces
    tail = D_TAIL if tail is None else tail
    pts = stimulus.level_points(st.clk, st.bits(), d_offset(kind, st.clk), EDGE_S)
    out = [pts[0]]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 != v1:
            out += [(t0 + (t1 - t0) * j / pieces, v0 + (v1 - v0) * j / pieces) for j in range(1, pieces)]
            out.append((t1, v1))
            out += [(t1 + EDGE_S * j / pieces, v1) for j in range(1, tail * pieces + 1)]
        elif t1 > out[-1][0]:
            out.append((t1, v1))
    return out


def d_offset(kind: str, clk) -> float:
    """When D takes bit c, after c*T."""
    return 0.0 if kind == "static" else 2.5 * clk.quarter


def tag(freq_hz: float) -> str:
    """A short name of a frequency for node names and files: 25m, 250k, 2p5m."""
    for unit, div in (("m", 1e6), ("k", 1e3)):
        if freq_hz >= div:
            return f"{freq_hz / div:g}{unit}".replace(".", "p")
    return f"{freq_hz:g}"


def prefix(kind: str) -> str:
    """A bench's node prefix, the same at every frequency (one circuit runs them all)."""
    return kind[:2]


def pwl_source(srcs: dict, name: str, node: str, points) -> str:
    """The PWL line of source `name` on `node` (to 0), recorded in `srcs` for alter."""
    srcs[name] = (node, points)
    return pwl_line(name, node, "0", points)


# ---------------------------------------------------------------- benches

def out_nets(b) -> list:
    """Every output net of block `b`: driver, counted stages, dummy."""
    r = eb.roles(b)
    return r["driver"] + [n for s in r["counted"] for n in s] + r["dummy"]


def loaded_nets(b) -> list:
    r = eb.roles(b)
    return [n for s in r["counted"] for n in s] + r["dummy"]


def block_bench(kind: str, netlist, b, st: ChainSetup, p: str) -> Bench:
    """Block `b` (flat extracted `netlist`) with its sources and loads; nodes p_<net>."""
    clk, clocked, srcs = st.clk, kind != "static", {}
    nodes = {"VGND": "0", "VPWR": f"{p}_vpwr", "D": f"{p}_d"}
    lines = [f"V{p}pwr {p}_vpwr 0 {clk.vdd}",
             pwl_source(srcs, f"V{p}d", f"{p}_d", d_points(kind, st))]
    probes = [f"v({p}_d)", f"v({p}_vpwr)", f"i(v{p}pwr)"]
    for k in range(blockdef.PHASES):
        if clocked:
            ck, pl = f"{p}_ck{k}", f"{p}_pl{k}"
            nodes[f"CK{k}"], nodes[f"PULSE{k}"] = ck, pl
            # one cycle more than measured: every neighbour keeps running until the last
            # measured cycle of CK3 ends (its wait sees the next stage evaluate, as before)
            lines.append(pwl_source(srcs, f"V{p}ck{k}", ck, stimulus.ck_points(clk, k, st.cycles + 1)))
            lines.append(pwl_source(srcs, f"V{p}pl{k}", pl, stimulus.pulse_points(clk, k, st.cycles + 1)))
            probes += [f"v({ck})", f"i(v{p}ck{k})", f"v({pl})", f"i(v{p}pl{k})"]
        else:
            nodes[f"CK{k}"] = nodes[f"PULSE{k}"] = "0"
    for n in out_nets(b):
        nodes[n] = f"{p}_{n}"
        probes.append(f"v({p}_{n})")
    lines.insert(0, instance(netlist, b.name, f"{p}blk", nodes))
    lines += [f"C{p}{n} {p}_{n} 0 {st.load_f:.6g}" for n in loaded_nets(b)]
    return Bench(kind, lines, probes, srcs)


def driver_bench(netlist, st: ChainSetup, p: str) -> Bench:
    """eel_in alone (one-cell extraction) on its own CK3, PULSE3 and VPWR, 10 fF per rail,
    D as in the power-clocked rows."""
    clk, k, srcs = st.clk, DRIVER_PHASE, {}
    ck, pl = f"{p}_ck", f"{p}_pl"
    lines = [f"V{p}pwr {p}_vpwr 0 {clk.vdd}",
             pwl_source(srcs, f"V{p}d", f"{p}_d", d_points(DRIVER, st)),
             pwl_source(srcs, f"V{p}ck", ck, stimulus.ck_points(clk, k, st.cycles)),
             pwl_source(srcs, f"V{p}pl", pl, stimulus.pulse_points(clk, k, st.cycles)),
             instance(netlist, DRIVER, f"{p}c", {
                 "D": f"{p}_d", "CK": ck, "PULSE": pl, "Y": f"{p}_y", "YB": f"{p}_yb", "VGND": "0",
                 "VNB": "0", "VPB": f"{p}_vpwr", "VPWR": f"{p}_vpwr", **tracks({k: ck}, {k: pl})}),
             f"C{p}y {p}_y 0 {st.load_f:.6g}", f"C{p}yb {p}_yb 0 {st.load_f:.6g}"]
    probes = [f"v({p}_vpwr)", f"i(v{p}pwr)", f"v({ck})", f"i(v{p}ck)", f"v({pl})", f"i(v{p}pl)",
              f"v({p}_y)", f"v({p}_yb)", f"v({p}_d)"]
    return Bench(DRIVER, lines, probes, srcs)


# ---------------------------------------------------------------- measurement windows

def source_window(st: ChainSetup, phase: int) -> tuple:
    """The measured cycles of a phase's sources: its evaluate starts of the first and
    the one after the last measured cycle."""
    return st.clk.start(phase, st.warmup), st.clk.start(phase, st.warmup + st.measured)


def dc_window(kind: str, st: ChainSetup) -> tuple:
    """VPWR's measured cycles: power-clocked rows over [w*T, (w+m)*T] (D's edges in the
    middle of CK3's wait); static row over [(w - 1/4)*T, (w + m - 1/4)*T], so that each
    of D's 16 measured edges (at c*T) and the chain's answer to it lie wholly inside."""
    T, w, m = st.clk.period, st.warmup, st.measured
    shift = 0.25 * T if kind == "static" else 0.0
    return w * T - shift, (w + m) * T - shift


def pulse_high_windows(st: ChainSetup, phase: int) -> list:
    """[(start of PULSE's rise, start of its fall)] of every measured cycle: while a CMOS
    square driver's pull-up would drive the PULSE net."""
    clk, out = st.clk, []
    for c in range(st.warmup, st.warmup + st.measured):
        w0, _ = clk.wait(phase, c)
        out.append((w0 + clk.guard * clk.quarter, clk.pulse_high(phase, c)[1]))
    return out


# ---------------------------------------------------------------- figures

def _col(wave, name):
    return measure.column(wave, name)


def corners(kind: str, st: ChainSetup, phases=range(blockdef.PHASES)) -> list:
    """Every breakpoint of a bench's sources (CK and PULSE of `phases`, D)."""
    clk, pts = st.clk, stimulus.level_points(st.clk, st.bits(), d_offset(kind, st.clk), EDGE_S)
    if kind != "static":
        for k in phases:
            pts += stimulus.ck_points(clk, k, st.cycles + 1) + stimulus.pulse_points(clk, k, st.cycles + 1)
    return sorted({t for t, _ in pts})


def row_figures(kind: str, wave: dict, st: ChainSetup, p: str, cells: int) -> dict:
    """One row's energies per counted stage and cycle (J): e_clock, e_pulse, e_pulse_square,
    e_dc (static: e_dc only), and 'sources': per source and cycle, the row's totals (J;
    'PULSEk charge' in C, the square driver's; 'PULSEk charge whole' over whole cycles)."""
    t, m, cs = wave["time"], st.measured, corners(kind, st)
    out, src = {}, {}
    if kind != "static":
        for k in range(blockdef.PHASES):
            w = source_window(st, k)
            i_pl = _col(wave, f"i(v{p}pl{k})")
            src[f"CK{k}"] = energy.delivered_corners(t, _col(wave, f"v({p}_ck{k})"), _col(wave, f"i(v{p}ck{k})"),
                                                     *w, cs) / m
            src[f"PULSE{k}"] = energy.delivered_corners(t, _col(wave, f"v({p}_pl{k})"), i_pl, *w, cs) / m
            src[f"PULSE{k} charge"] = energy.charge_out_windows(t, i_pl, pulse_high_windows(st, k)) / m
            src[f"PULSE{k} charge whole"] = energy.charge_out(t, i_pl, *w) / m
        out["e_clock"] = sum(src[f"CK{k}"] for k in range(blockdef.PHASES)) / cells
        out["e_pulse"] = sum(src[f"PULSE{k}"] for k in range(blockdef.PHASES)) / cells
        out["e_pulse_square"] = VDD * sum(src[f"PULSE{k} charge"] for k in range(blockdef.PHASES)) / cells
        out["e_pulse_square_whole"] = VDD * sum(src[f"PULSE{k} charge whole"] for k in range(blockdef.PHASES)) / cells
    src["VPWR"] = energy.delivered_corners(t, _col(wave, f"v({p}_vpwr)"), _col(wave, f"i(v{p}pwr)"),
                                           *dc_window(kind, st), cs) / m
    out["e_dc"] = src["VPWR"] / cells
    out["sources"] = src
    return out


def driver_figures(wave: dict, st: ChainSetup, p: str) -> dict:
    """eel_in alone, per cycle (J): CK, PULSE (net), PULSE square, VPWR; e_driver = CK +
    PULSE + VPWR (all net); its wait residual (V, both rails)."""
    t, m, cs = wave["time"], st.measured, corners(DRIVER, st, [DRIVER_PHASE])
    w = source_window(st, DRIVER_PHASE)
    out = {"ck": energy.delivered_corners(t, _col(wave, f"v({p}_ck)"), _col(wave, f"i(v{p}ck)"), *w, cs) / m,
           "pulse": energy.delivered_corners(t, _col(wave, f"v({p}_pl)"), _col(wave, f"i(v{p}pl)"), *w, cs) / m,
           "pulse_square": VDD * energy.charge_out_windows(t, _col(wave, f"i(v{p}pl)"),
                                                           pulse_high_windows(st, DRIVER_PHASE)) / m,
           "dc": energy.delivered_corners(t, _col(wave, f"v({p}_vpwr)"), _col(wave, f"i(v{p}pwr)"),
                                          *dc_window(DRIVER, st), cs) / m}
    out["e_driver"] = out["ck"] + out["pulse"] + out["dc"]
    out["residual"] = max(wait_residual(t, _col(wave, f"v({p}_{r})"), st, DRIVER_PHASE) for r in ("y", "yb"))
    return out


def wait_residual(t, v, st: ChainSetup, phase: int) -> float:
    """Max |v| over the last 10 % of every measured wait quarter of `phase`, after PULSE
    has fallen (SPEC.md "Residual")."""
    clk, worst = st.clk, 0.0
    for c in range(st.warmup, st.warmup + st.measured):
        w0, w1 = clk.wait(phase, c)
        t0 = max(w1 - 0.1 * clk.quarter, clk.pulse_fallen(phase, c))
        worst = max(worst, float(np.max(np.abs(measure.window(t, v, t0, w1)))))
    return worst


def residuals(wave: dict, st: ChainSetup, p: str, b) -> dict:
    """{(output, rail): V} the wait residual of every output of row `b`: 'd' the driver
    (CK3), 0..3 the counted stages (CK0..CK3), 4 the dummy (CK0)."""
    r, n = eb.roles(b), blockdef.ENERGY_STAGES
    groups = [("d", DRIVER_PHASE, r["driver"])] + \
        [(s, s % blockdef.PHASES, nets) for s, nets in enumerate(r["counted"])] + \
        [(n, n % blockdef.PHASES, r["dummy"])]
    return {(name, rail): wait_residual(wave["time"], _col(wave, f"v({p}_{net})"), st, phase)
            for name, phase, nets in groups for net, rail in zip(nets, measure.RAILS)}


# ---------------------------------------------------------------- sessions

WRDATA_CHUNK = 40
SOURCE_TOL_V = 0.05                               # a run's source samples against their waveform


@dataclass
class Job:
    """One single-threaded ngspice process of one corner: one circuit, the corner's models
    loaded once, and one transient per frequency. The circuit is the benches of the first
    frequency; before each later transient every PWL source takes that frequency's
    waveform by alter (session.alter_pwl), and the transient has its own step and stop.
    Every group holds the same benches, line for line but for their PWL sources. Each
    run's source samples are checked against that frequency's waveforms (wave), so an
    alter that ngspice ignored fails."""
    corner: str
    name: str
    groups: list                                   # [(ChainSetup, [(key, Bench)])]
    includes: list
    method: str = "gear"
    files: dict = field(default_factory=dict)      # freq -> [wrdata files]
    seconds: float = 0.0

    def __post_init__(self):
        def fixed(benches):
            return [(k, b.name, [ln for ln in b.lines if " PWL(" not in ln], b.probes, sorted(b.sources))
                    for k, b in benches]
        first = fixed(self.groups[0][1])
        for st, benches in self.groups[1:]:
            if fixed(benches) != first:
                raise ValueError(f"{self.name}: the benches at {hz(st.freq_hz)} are not the circuit's")

    def control(self) -> tuple:
        lines, outs = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"option method={self.method}"], {}
        for n, (st, benches) in enumerate(self.groups):
            if n:
                lines.append("destroy all")
                lines += [ln for _, b in benches for name, (_, pts) in b.sources.items()
                          for ln in session.alter_pwl(name, pts)]
            lines.append(f"tran {st.tstep:.6g} {st.tstop:.9g} 0 {st.tstep:.6g}")
            probes = [pr for _, bch in benches for pr in bch.probes]
            names = [f"{self.name}_{tag(st.freq_hz)}_{k // WRDATA_CHUNK}.txt"
                     for k in range(0, len(probes), WRDATA_CHUNK)]
            lines += [f"wrdata {fname} " + " ".join(probes[k * WRDATA_CHUNK:(k + 1) * WRDATA_CHUNK])
                      for k, fname in enumerate(names)]
            outs[st.freq_hz] = names
        return lines, outs

    def run(self, rundir: Path):
        import shutil
        t0 = time.time()
        rundir = (Path(rundir) / self.name).resolve()
        if rundir.exists():
            shutil.rmtree(rundir)
        lines, outs = self.control()
        files = session.run_script(self.corner, [b for _, b in self.groups[0][1]], self.includes, lines, rundir,
                                   [f for fs in outs.values() for f in fs])
        self.files = {f: [files[n] for n in names] for f, names in outs.items()}
        self.seconds = time.time() - t0
        return self

    def deck(self) -> Path:
        """The deck the job wrote (after run): the circuit and every transient."""
        return Path(self.files[self.groups[0][0].freq_hz][0]).parent / f"{self.corner}.cir"

    def wave(self, freq_hz: float) -> dict:
        """The run at `freq_hz`; SimError if a source left that frequency's waveform."""
        out = {}
        for f in self.files[freq_hz]:
            out.update(session.read_wrdata(f))
        benches = next(bs for st, bs in self.groups if st.freq_hz == freq_hz)
        bad = session.source_errors(out, {n: s for _, b in benches for n, s in b.sources.items()}, SOURCE_TOL_V)
        if bad:
            raise session.SimError(f"{self.name} at {hz(freq_hz)}: sources off their waveform (V): {bad}")
        return out


# ---------------------------------------------------------------- the whole run

@dataclass
class Row:
    """One chain at one corner and frequency."""
    kind: str
    corner: str
    freq_hz: float
    figs: dict                                     # row_figures
    driver: dict = None                            # driver_figures (power-clocked rows)
    residual: dict = None                          # residuals (power-clocked rows)
    func: list = field(default_factory=list)       # Verilog mismatches of the counted stages

    def stage_residual(self) -> float:
        """Max wait residual over the counted stages and both rails (V)."""
        return max(v for (s, _), v in self.residual.items() if s in range(blockdef.ENERGY_STAGES))

    def driver_residual(self) -> float:
        return max(v for (s, _), v in self.residual.items() if s == "d")

    def adiabatic(self) -> float:
        """Clock + PULSE energy, both net (J per stage and cycle)."""
        return self.figs["e_clock"] + self.figs["e_pulse"]

    def driven(self) -> float:
        """Clock + PULSE square energy (J per stage and cycle)."""
        return self.figs["e_clock"] + self.figs["e_pulse_square"]

    def total(self) -> float:
        """The energy compared with static: static e_dc, else adiabatic()."""
        return self.figs["e_dc"] if self.kind == "static" else self.adiabatic()

    def values(self) -> dict:
        """The CSV's figures as numbers (fJ, mV; None where a column does not apply)."""
        f, clocked = self.figs, self.kind != "static"
        return {"e_clock_fj": f["e_clock"] * 1e15 if clocked else None,
                "e_pulse_fj": f["e_pulse"] * 1e15 if clocked else None,
                "e_pulse_square_fj": f["e_pulse_square"] * 1e15 if clocked else None,
                "e_dc_fj": f["e_dc"] * 1e15,
                "e_driver_fj": self.driver["e_driver"] * 1e15 if clocked else None,
                "residual_mv": self.stage_residual() * 1e3 if clocked else None,
                "func_errors": len(self.func)}

    def csv(self) -> list:
        v = self.values()
        num = {c: ("" if v[c] is None else f"{v[c]:.{2 if c == 'residual_mv' else 3}f}") for c in COLUMNS[3:9]}
        return [self.kind, self.corner, f"{self.freq_hz:.0f}"] + [num[c] for c in COLUMNS[3:9]] + \
            [str(v["func_errors"])]


@dataclass
class Results:
    rows: dict                                     # (kind, corner, freq) -> Row
    steps: dict                                    # (kind, freq) -> (Row, Row at half the step), tt
    blocks: dict                                   # kind -> energy_blocks.Built
    cells: dict                                    # corner -> {cell: one-cell netlist}
    jobs: list
    waves: dict                                    # (kind, corner, freq) -> (Job, prefix)
    rundir: Path = None                            # the run folder the netlists are named in

    def row(self, kind, corner, freq) -> Row:
        return self.rows[(kind, corner, float(freq))]

    def wave(self, kind, corner, freq) -> tuple:
        job, p = self.waves[(kind, corner, float(freq))]
        return job.wave(float(freq)), p


CELL_NETLISTS = ("eel_in", "eel_buf", "inv_3v3")   # one-cell extractions: eel_in alone, Liberty pin wiring
STEP_CORNER = "tt_025C_3v30"


def prepare(rundir) -> tuple:
    """The three rows routed, signed off and extracted (energy_blocks.build; a netlist with
    a problem, a floating node included, raises) and the one-cell extractions
    ({corner: {cell: netlist}})."""
    from ucharge.signoff.lvs import extract_cell
    rundir = Path(rundir)
    blocks = {}
    for kind in KINDS:
        x = eb.build(kind, rundir / "blocks" / kind)
        for corner, path in x.netlists.items():
            bad = eb.check(eb.parse(path, x.block.name), x.block)
            if bad:
                raise session.SimError(f"{kind} row, {corner} netlist: {bad}")
        blocks[kind] = x
    cells = {c: {cell: extract_cell(cell, c, rundir / "cells") for cell in CELL_NETLISTS} for c in CORNERS}
    return blocks, cells


def make_jobs(blocks, cells, corners=tuple(CORNERS), step_check: bool = True) -> list:
    """Per corner one process for the acceptance benches and one for the sweep; with
    step_check, one process per acceptance frequency at STEP_CORNER with half the step."""
    def group(corner, f, kinds, steps=STEPS_PER_QUARTER):
        st = setup(f, steps)
        bs = [(k, block_bench(k, blocks[k].netlists[corner], blocks[k].block, st, prefix(k))) for k in kinds]
        bs.append(("driver", driver_bench(cells[corner][DRIVER], st, prefix("driver"))))
        return st, bs

    def includes(corner, kinds):
        return [blocks[k].netlists[corner] for k in kinds] + [cells[corner][DRIVER]]
    jobs = []
    for corner in corners:
        short = corner.split("_")[0]
        jobs.append(Job(corner, f"acceptance_{short}", [group(corner, f, KINDS) for f in FREQS],
                        includes(corner, KINDS)))
        rest = [f for f in SWEEP if f not in FREQS]
        if rest:
            jobs.append(Job(corner, f"sweep_{short}", [group(corner, f, SWEEP_KINDS) for f in rest],
                            includes(corner, SWEEP_KINDS)))
    if step_check and STEP_CORNER in corners:              # the step check first
        jobs[:0] = [Job(STEP_CORNER, f"halfstep_{tag(f)}", [group(STEP_CORNER, f, KINDS, 2 * STEPS_PER_QUARTER)],
                        includes(STEP_CORNER, KINDS)) for f in FREQS]
    return jobs


def run_jobs(jobs, rundir, workers: int = None) -> list:
    """Every job in its own single-threaded ngspice process, `workers` at a time (by
    default one per core this process may use)."""
    with ThreadPoolExecutor(max_workers=workers or kit.cores()) as pool:
        return list(pool.map(lambda j: j.run(Path(rundir) / "sim"), jobs))


def evaluate(jobs, blocks, cells, rundir) -> Results:
    """Figures, residuals and the Verilog match of every bench of every job."""
    from ucharge.sim import energy_match
    models, rows, steps, waves = {}, {}, {}, {}
    for job in jobs:
        for st, benches in job.groups:
            wave = job.wave(st.freq_hz)
            drv = driver_figures(wave, st, prefix("driver"))
            for key, _ in benches:
                if key == "driver":
                    continue
                x, p = blocks[key], prefix(key)
                n_cells = len(blockdef.logic_insts(x.block))
                row = Row(key, job.corner, st.freq_hz, row_figures(key, wave, st, p, n_cells))
                if key != "static":
                    row.driver, row.residual = drv, residuals(wave, st, p, x.block)
                mk = (key, st.freq_hz)
                if mk not in models:
                    models[mk] = energy_match.run(x.block, st, d_offset(key, st.clk),
                                                  Path(rundir) / "verilog" / f"{key}_{tag(st.freq_hz)}")
                row.func = energy_match.errors(x.block, wave, models[mk], st, p)
                if job.name.startswith("halfstep"):
                    steps[(key, st.freq_hz)] = row
                else:
                    rows[(key, job.corner, st.freq_hz)] = row
                    waves[(key, job.corner, st.freq_hz)] = (job, p)
    steps = {k: (rows[(k[0], STEP_CORNER, k[1])], r) for k, r in steps.items()}
    return Results(rows, steps, blocks, cells, jobs, waves, Path(rundir).resolve())


def run(rundir=RUNDIR, corners=tuple(CORNERS), step_check: bool = True, workers: int = None) -> Results:
    rundir = Path(rundir)
    blocks, cells = prepare(rundir)
    jobs = run_jobs(make_jobs(blocks, cells, corners, step_check), rundir, workers)
    return evaluate(jobs, blocks, cells, rundir)


# ---------------------------------------------------------------- ratios, crossovers, gates

TARGETS = SPEC["targets"]
RATIOS = {                                        # name -> (numerator, what it is)
    "eel_adiabatic": (lambda r, c, f: r.row("eel", c, f).adiabatic(), "EEL adiabatic (clock + PULSE, both net)"),
    "eel_driven": (lambda r, c, f: r.row("eel", c, f).driven(), "EEL with PULSE as driven (clock + PULSE square)"),
    "ecrl": (lambda r, c, f: r.row("ecrl", c, f).adiabatic(), "ECRL (clock + PULSE, both net)"),
}


def ratio(res: Results, name: str, corner: str, freq: float) -> float:
    """A chain's energy per stage and cycle over the static chain's (RATIOS)."""
    return RATIOS[name][0](res, corner, float(freq)) / res.row("static", corner, freq).figs["e_dc"]


def residual_fmax(res: Results, corner: str, limit_mv: float = LIMIT_MV):
    """The highest sweep frequency up to which (every lower one too) every counted EEL
    output keeps the wait residual; None if the lowest already misses."""
    best = None
    for f in sorted(SWEEP):
        if res.row("eel", corner, f).stage_residual() * 1e3 > limit_mv:
            break
        best = f
    return best


def crossovers(freqs, a, b) -> list:
    """Frequencies where curve a crosses curve b (both over `freqs`, ascending): each
    sign change of a - b, interpolated linearly in log f; [] if they do not cross."""
    out = []
    for f0, f1, a0, a1, b0, b1 in zip(freqs, freqs[1:], a, a[1:], b, b[1:]):
        d0, d1 = a0 - b0, a1 - b1
        if d0 == 0:
            out.append(f0)
        elif d0 * d1 < 0:
            x = np.log10(f0) + (np.log10(f1) - np.log10(f0)) * d0 / (d0 - d1)
            out.append(float(10 ** x))
    if len(a) and a[-1] - b[-1] == 0:
        out.append(freqs[-1])
    return out


CURVES = {                                        # the EEL curves set against static
    "clock": ("EEL clock only", lambda row: row.figs["e_clock"]),
    "adiabatic": ("EEL adiabatic (clock + PULSE net)", Row.adiabatic),
    "driven": ("EEL clock + PULSE square", Row.driven),
}


def curve(res: Results, kind_curve: str, corner: str) -> list:
    """J per stage and cycle over SWEEP: an EEL curve of CURVES, or 'static'."""
    if kind_curve == "static":
        return [res.row("static", corner, f).figs["e_dc"] for f in sorted(SWEEP)]
    return [CURVES[kind_curve][1](res.row("eel", corner, f)) for f in sorted(SWEEP)]


def crossover(res: Results, kind_curve: str, corner: str) -> list:
    return crossovers(sorted(SWEEP), curve(res, kind_curve, corner), curve(res, "static", corner))


def hz(f) -> str:
    if f is None:
        return "none"
    for unit, div in (("MHz", 1e6), ("kHz", 1e3)):
        if f >= div:
            return f"{f / div:.3g} {unit}"
    return f"{f:.3g} Hz"


# UNMET keys of the energy bench: ratio -> RATIOS name, residual -> the outputs it covers
RATIO_KEYS = {"energy_ratio_eel_adiabatic_to_static": "eel_adiabatic", "energy_ratio_eel_to_static": "eel_driven"}
RESIDUAL_KEYS = {"eel_chain_wait_residual": range(blockdef.ENERGY_STAGES), "eel_in_row_wait_residual": ("d",)}
CHECKS = list(RATIO_KEYS) + ["residual_fmax_hz"] + list(RESIDUAL_KEYS)


def item_name(corner: str, freq_hz: float = None) -> str:
    """An item as UNMET.md names it: 'ss 25 MHz', or 'ss' for a figure per corner."""
    return corner.split("_")[0] + ("" if freq_hz is None else f" {hz(freq_hz)}")


def worst_residual(residual: dict, outputs) -> tuple:
    """(V, where) of the largest wait residual over `outputs`' rails."""
    v, (s, rail) = max((v, k) for k, v in residual.items() if k[0] in outputs)
    return v, (f"driver {rail}" if s == "d" else f"stage {s} {rail}")


def check(res: Results, key: str) -> list:
    """The items (ucharge.unmet.Item) of one figure: a ratio or a residual per corner and
    acceptance frequency, the residual fmax per corner."""
    from ucharge.unmet import Item
    corners = sorted({c for _, c, _ in res.rows}, key=list(CORNERS).index)
    if key in RATIO_KEYS:
        return [Item(item_name(c, f), r, "", r <= float(t))
                for c in corners for f, t in TARGETS[key].items()
                for r in [ratio(res, RATIO_KEYS[key], c, f)]]
    if key == "residual_fmax_hz":
        return [Item(item_name(c), (f or 0.0) / 1e6, "MHz", f is not None and f >= TARGETS[key])
                for c in corners for f in [residual_fmax(res, c)]]
    outputs = RESIDUAL_KEYS[key]
    return [Item(item_name(c, f), v * 1e3, "mV", v * 1e3 <= LIMIT_MV, where)
            for c in corners for f in FREQS for v, where in [worst_residual(res.row("eel", c, f).residual, outputs)]]


def checks(res: Results) -> list:
    """[(UNMET key, items)] of the targets and the acceptance residuals."""
    return [(key, check(res, key)) for key in CHECKS]


def failures(res: Results, text=None) -> list:
    """What fails: a Verilog mismatch, or a figure's items against its UNMET.md row
    (ucharge.unmet.gate)."""
    from ucharge import unmet
    bad = [f"{r.kind} {r.corner} {hz(r.freq_hz)}: {len(r.func)} Verilog mismatches {r.func[:3]}"
           for r in res.rows.values() if r.func]
    for key, items in checks(res):
        try:
            unmet.gate(key, items, text)
        except unmet.UnmetError as e:
            bad.append(str(e))
    return bad


def main(argv=None) -> int:
    """Run everything; write reports/energy.csv, energy.md and energy_sweep.csv through
    ucharge.committed (the committed ones stand while this run is within its tolerance),
    then the pictures (docs/img's from the committed curves); exit 1 when a gate fails (a
    Verilog mismatch, a miss not on UNMET.md or a listed figure met, a cross-check or the
    time-step check)."""
    from ucharge.sim import energy_plots, energy_report as R
    t0 = time.time()
    res = run(RUNDIR)
    committed.write({R.CSV: R.csv_text(res), R.MD: R.markdown(res),
                     R.SWEEP_CSV: R.sweep_csv_text(R.sweep_curves(res))})
    pics = energy_plots.draw(res)
    bad = failures(res) + R.check_failures(res)
    print(R.csv_text(res))
    from ucharge.unmet import describe
    for key, items in checks(res):
        print(f"{key}: {describe(items)}")
    print("pictures: " + ", ".join(str(p) for p in pics))
    print(", ".join(f"{j.name} {j.seconds:.0f} s" for j in res.jobs), f"total {time.time() - t0:.0f} s")
    print("\n".join(bad) or "energy bench: pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
