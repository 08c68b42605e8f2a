"""One ngspice process per corner: the models are loaded once and every bench of that
corner runs inside the same circuit (benches are disjoint sub-circuits sharing one
transient analysis). Results come back from ngspice's wrdata file, never from stdout.
"""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ucharge import kit
from ucharge.spec import CORNERS


# ngspice's KLU solver, not its default SPARSE 1.3: the same equations, the extracted rows'
# transients in about 60 % of SPARSE's time. An operating point of femtoampere leakage
# names SPARSE again (characterize.control): there the two solvers' rounding differs by 1 %.
SOLVER = ".options klu"


class SimError(RuntimeError):
    pass


# Lines of an ngspice log that fail the run: a floating node, a step that collapsed, an
# error, or an operating point that did not converge (ngspice then carries on regardless).
LOG_FAILURES = re.compile(r"singular matrix|timestep too small|\berror\b|stepping failed|"
                          r"op failed|no convergence|iteration limit", re.I)


def check_log(path) -> None:
    """Raise SimError on the first failing line of an ngspice log (see LOG_FAILURES);
    an empty log (ngspice printed nothing) fails too."""
    text = Path(path).read_text() if Path(path).exists() else ""
    if not text.strip():
        raise SimError(f"ngspice printed nothing: {path}")
    for line in text.splitlines():
        if LOG_FAILURES.search(line):
            raise SimError(f"{path}: {line.strip()}")


@dataclass
class Bench:
    """A netlist fragment whose node names are unique to it, and the vectors it needs."""
    name: str
    lines: list
    probes: list = field(default_factory=list)   # e.g. "v(b1_y)", "i(vck0)"
    sources: dict = field(default_factory=dict)  # PWL source name -> (node, [(t, v)]), for alter_pwl


ALTER_CHUNK = 200      # numbers per compose line: compose refuses a list of about a thousand


def alter_pwl(source: str, points) -> list:
    """Control lines that give PWL source `source` the waveform `points` [(t, v)] in the
    circuit already loaded (no re-parse, so the models stay loaded). alter takes the new
    list as a vector built in slices: an inline list of more than a few thousand
    characters is ignored without a word."""
    nums = [f"{x:.12g}" for t, v in points for x in (t, v)]
    lines = [f"let pwl_new = vector({len(nums)})"]
    for k in range(0, len(nums), ALTER_CHUNK):
        part = nums[k:k + ALTER_CHUNK]
        lines += [f"compose pwl_part values {' '.join(part)}", f"let pwl_new[{k}:{k + len(part) - 1}] = pwl_part"]
    return lines + [f"alter @{source.lower()}[pwl] = pwl_new"]


def source_errors(wave: dict, sources: dict, tol_v: float) -> list:
    """[(source, worst |V - waveform|)] of the PWL sources {name: (node, points)} whose
    node `wave` holds, where a run's samples leave the waveform by more than tol_v."""
    bad = []
    for name, (node, points) in sources.items():
        key = f"v({node})"
        if key in wave:
            t, v = np.array(points).T
            worst = float(np.max(np.abs(np.interp(wave["time"], t, v) - wave[key])))
            if worst > tol_v:
                bad.append((name, worst))
    return bad


def deck_text(corner: str, benches, includes, tstop_s: float, tstep_s: float, out: Path) -> str:
    c = CORNERS[corner]
    probes = [p for b in benches for p in b.probes]
    lines = [f"* ucharge session {corner}",
             f".lib {kit.spice_models()} {c['models']}",
             f".temp {c['temp_c']}",
             ".option scale=1e-6",
             SOLVER]
    lines += [f".include {Path(inc).resolve()}" for inc in includes]
    for b in benches:
        lines.append(f"* bench {b.name}")
        lines += b.lines
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"tran {tstep_s:.6g} {tstop_s:.6g} 0 {tstep_s:.6g}",
              f"wrdata {out} " + " ".join(probes),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(corner: str, benches, includes, tstop_s: float, tstep_s: float, rundir: Path) -> dict:
    """Run every bench of one corner in one ngspice process; return {probe: array, 'time': array}."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / f"{corner}.txt"
    deck = rundir / f"{corner}.cir"
    deck.write_text(deck_text(corner, benches, includes, tstop_s, tstep_s, out))
    if out.exists():
        out.unlink()
    _ngspice(deck, rundir / f"{corner}.log")
    if not out.exists():
        raise SimError(f"ngspice wrote no results for {corner}: see {rundir / (corner + '.log')}")
    return read_wrdata(out)


def _ngspice(deck: Path, log: Path) -> None:
    with open(log, "w") as fh:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdin=subprocess.DEVNULL,
                       stdout=fh, stderr=subprocess.STDOUT, check=False)
    check_log(log)


def read_wrdata(path: Path) -> dict:
    """{vector name: array} of a wrdata file; fewer than two points, a header that does
    not fit the columns, or a value that is not finite is an error."""
    with open(path) as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SimError(f"{path}: no simulation points")
    if data.shape[1] != len(header):
        raise SimError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: values that are not finite")
    return {name: data[:, i] for i, name in enumerate(header)}


def run_corners(jobs: dict, tstop_s: float, tstep_s: float, rundir: Path, workers: int = 2):
    """jobs = {corner: (benches, includes)}: one ngspice process per corner, at most
    `workers` at a time. Returns ({corner: wrdata file}, {corner: run seconds})."""
    import time
    from concurrent.futures import ThreadPoolExecutor

    def one(corner):
        t0 = time.time()
        benches, includes = jobs[corner]
        run(corner, benches, includes, tstop_s, tstep_s, rundir)
        return corner, Path(rundir) / f"{corner}.txt", time.time() - t0

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs))
    return {c: f for c, f, _ in done}, {c: s for c, _, s in done}


def script_text(corner: str, benches, includes, control) -> str:
    """A deck for `corner` whose .control block is the caller's lines."""
    head = deck_text(corner, benches, includes, 1.0, 1.0, Path("unused")).split("\n.control\n")[0]
    return head + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"


def run_script(corner: str, benches, includes, control, rundir: Path, outputs) -> dict:
    """One ngspice process for a corner running the caller's .control lines (for example
    a transient with wrdata, then a bisection loop of shorter transients writing its
    result with echo). Returns {name: Path} for `outputs`; a missing one is an error."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / f"{corner}.cir"
    deck.write_text(script_text(corner, benches, includes, control))
    files = {name: rundir / name for name in outputs}
    for f in files.values():
        if f.exists():
            f.unlink()
    _ngspice(deck, rundir / f"{corner}.log")
    missing = [str(f) for f in files.values() if not f.exists()]
    if missing:
        raise SimError(f"ngspice wrote no {missing} for {corner}: see {rundir / (corner + '.log')}")
    return files
