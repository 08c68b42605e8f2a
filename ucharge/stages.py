"""Run the test suite stage by stage, in the specification's order (rules, cells, simulation,
views, block), timing each stage; every test file must belong to a stage.

Writes build/stage_times.md (never a committed report: times differ run to run), prints
each stage's eight slowest tests, and ends with one plain line 'N passed, N failed'."""
import re
import subprocess
import sys
import time
from pathlib import Path

from ucharge.kit import ROOT, BUILD

STAGES = [
    ("spec and rules", ("test_0",)),
    ("cells: DRC, LVS, relaxed rules, XOR", ("test_1", "test_xor", "test_relaxed")),
    ("simulation", ("test_sim",)),
    ("views: LEF, Liberty, Verilog", ("test_lef", "test_liberty", "test_verilog", "test_independent", "test_pictures")),
    ("block: SDC, phase rule, routed block", ("test_sdc", "test_phase", "test_sta", "test_block")),
]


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
    found = {k: 0 for k in ("passed", "failed", "error")}
    tail = text.strip().splitlines()[-1] if text.strip() else ""
    for n, kind in re.findall(r"(\d+) (passed|failed|errors?)", tail):
        found["error" if kind.startswith("error") else kind] += int(n)
    return found


def main():
    plan = stage_files()
    BUILD.mkdir(exist_ok=True)
    rows, total = [], {"passed": 0, "failed": 0, "error": 0}
    for name, files in plan:
        if name in without_tests(plan):
            rows.append((name, 0.0, "FAILED: no test file"))
            total["error"] += 1
            print(f"== stage '{name}': FAILED, no test file", flush=True)
            continue
        t0 = time.time()
        res = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--durations=8",
                              *[str(f) for f in files]], cwd=ROOT, capture_output=True, text=True)
        dt = time.time() - t0
        sys.stdout.write(res.stdout[-20000:] + res.stderr[-5000:])
        c = counts(res.stdout)
        if res.returncode != 0 and c["failed"] + c["error"] == 0:
            c["error"] = 1
        for k in total:
            total[k] += c[k]
        status = "ok" if res.returncode == 0 else "FAILED"
        rows.append((name, dt, f"{status}: {c['passed']} passed, {c['failed'] + c['error']} failed"))
        print(f"== stage '{name}': {dt:.0f} s, {rows[-1][2]}", flush=True)
    lines = ["| stage | wall time (s) | result |", "|---|---|---|"]
    lines += [f"| {n} | {t:.0f} | {r} |" for n, t, r in rows]
    (BUILD / "stage_times.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = total["failed"] + total["error"]
    print(f"{total['passed']} passed, {failed} failed")
    sys.exit(1 if failed or total["passed"] == 0 else 0)


if __name__ == "__main__":
    main()
