"""Run one tool action: a Tcl script beside this file, inputs by environment variables,
stdout/stderr into a log; the action passes only if the tool exits 0 and writes its
report file."""
import os
import subprocess
import time
from pathlib import Path

from ucharge.signoff.drc import said

HERE = Path(__file__).parent


class FlowError(RuntimeError):
    pass


def run(cmd, rundir, log, env, report, timeout=600):
    """Run cmd in rundir; return seconds taken. Fails on a non-zero exit or a missing report."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = Path(report)
    if report.exists():
        report.unlink()
    full = dict(os.environ, **{k: str(v) for k, v in env.items()})
    t0 = time.time()
    res = subprocess.run([str(c) for c in cmd], cwd=rundir, env=full, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=timeout)
    (rundir / log).write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise FlowError(f"{cmd[0]} exited {res.returncode}, said {said(res)!r}; see {rundir / log}")
    if not report.exists():
        raise FlowError(f"{cmd[0]} wrote no report {report}, said {said(res)!r}; see {rundir / log}")
    return time.time() - t0


def openroad(script, rundir, log, env, report, timeout=600):
    return run(["openroad", "-threads", "2", "-no_init", "-no_splash", "-exit", HERE / script], rundir, log, env, report, timeout)


def sta(script, rundir, log, env, report, timeout=600):
    return run(["sta", "-no_init", "-no_splash", "-exit", HERE / script], rundir, log, env, report, timeout)


def magic(script, rundir, log, env, report, timeout=600):
    from ucharge import kit
    return run(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(), HERE / script],
               rundir, log, env, report, timeout)
