"""Run the test suite stage by stage, in order (rules, cells, simulation, views, block),
timing each stage; every test file must belong to a stage.

The order is enforced (SPEC.md "The CI check"): a stage runs only once every earlier stage
has passed. After the first stage that fails, each later stage is reported as not run,
naming the stage that stopped it, and the run fails. A stage passes only when pytest exits
0 (it exits 5 when no test ran) with no test skipped, xfailed or xpassed; a stage with no
test file fails.

Writes build/stage_times.md (never a committed report: times differ run to run), prints
each stage's eight slowest tests, and ends with one plain line 'N passed, N failed' (and
the stages not run)."""
import re
import subprocess
import sys
import time

from ucharge.kit import ROOT, BUILD

STAGES = [
    ("spec and rules", ("test_0",)),
    ("cells: DRC, LVS, relaxed rules, XOR", ("test_1", "test_xor", "test_relaxed")),
    ("simulation", ("test_sim",)),
    ("views: LEF, Liberty, Verilog", ("test_lef", "test_liberty", "test_verilog", "test_independent", "test_pictures")),
    ("block: SDC, phase rule, routed block", ("test_sdc", "test_phase", "test_sta", "test_block")),
]
KINDS = ("passed", "failed", "error", "skipped", "xfailed", "xpassed")
NOT_PASSED = ("skipped", "xfailed", "xpassed")     # nothing in the suite may end so


def stage_files(files=None):
    """[(stage, [test files])] in order; a test file in no stage is an error."""
    files = sorted((ROOT / "tests").glob("test_*.py")) if files is None else sorted(files)
    plan, left = [], set(files)
    for name, prefixes in STAGES:
        mine = [f for f in files if f.name.startswith(prefixes)]
        left -= set(mine)
        plan.append((name, mine))
    if left:
        raise SystemExit(f"test files in no stage: {sorted(f.name for f in left)}")
    return plan


def without_tests(plan) -> list:
    """Stages that have no test file: each fails the run (it has proven nothing)."""
    return [name for name, files in plan if not files]


def counts(text):
    """Counts of pytest's closing line, by kind ('errors' counted as 'error')."""
    found = dict.fromkeys(KINDS, 0)
    tail = text.strip().splitlines()[-1] if text.strip() else ""
    for n, kind in re.findall(r"(\d+) (passed|failed|errors?|skipped|xfailed|xpassed)", tail):
        found["error" if kind.startswith("error") else kind] += int(n)
    return found


def run_stage(files):
    """pytest on one stage's files, in its own process: (exit code, stdout, stderr)."""
    res = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--durations=8",
                          *[str(f) for f in files]], cwd=ROOT, capture_output=True, text=True)
    return res.returncode, res.stdout, res.stderr


def stage_result(returncode, found):
    """(failures, result text) of one stage from pytest's exit code and closing counts: it
    passes only when pytest exits 0 and no test was skipped, xfailed or xpassed."""
    bad = found["failed"] + found["error"]
    why = [f"{found[k]} {k}" for k in NOT_PASSED if found[k]]
    if returncode != 0:
        why.append(f"pytest exit {returncode}")
    text = f"{found['passed']} passed, {bad} failed"
    if why:
        return max(bad, 1), f"FAILED: {text} ({'; '.join(why)})"
    return 0, f"ok: {text}"


def run(plan, report):
    """Run the stages of plan in order, stopping at the first that fails; write the table
    to report and return the exit status (0 only when every stage ran and passed)."""
    rows, passed, failed, stopper = [], 0, 0, None
    for name, files in plan:
        if stopper is not None:
            rows.append((name, None, f"NOT RUN: stopped by stage '{stopper}'"))
            print(f"== stage '{name}': NOT RUN, stopped by stage '{stopper}'", flush=True)
            continue
        if not files:
            rows.append((name, 0.0, "FAILED: no test file"))
            failed, stopper = failed + 1, name
            print(f"== stage '{name}': FAILED, no test file", flush=True)
            continue
        t0 = time.time()
        code, out, err = run_stage(files)
        dt = time.time() - t0
        sys.stdout.write(out[-20000:] + err[-5000:])
        found = counts(out)
        bad, result = stage_result(code, found)
        passed, failed = passed + found["passed"], failed + bad
        if bad:
            stopper = name
        rows.append((name, dt, result))
        print(f"== stage '{name}': {dt:.0f} s, {result}", flush=True)
    lines = ["| stage | wall time (s) | result |", "|---|---|---|"]
    lines += [f"| {n} | {'-' if t is None else f'{t:.0f}'} | {r} |" for n, t, r in rows]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    unrun = sum(t is None for _, t, _ in rows)
    tail = f"; {unrun} stage{'s' * (unrun > 1)} not run, stopped by stage '{stopper}'" if unrun else ""
    print(f"{passed} passed, {failed} failed{tail}")
    return 1 if stopper is not None or passed == 0 else 0


def main():
    sys.exit(run(stage_files(), BUILD / "stage_times.md"))


if __name__ == "__main__":
    main()
