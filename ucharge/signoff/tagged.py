"""The KLayout checks' tab-separated, tagged report files: one line per record,
`tag<TAB>key=value<TAB>...`; blank and # lines are skipped. `per_gds` runs a check over
GDS files in one KLayout process, each file writing a report of its own."""
import subprocess
from pathlib import Path


def records(text: str):
    for line in text.splitlines():
        if not line or line.startswith("#"):
            continue
        tag, *fields = line.split("\t")
        yield tag, dict(f.split("=", 1) for f in fields)


def per_gds(script, name, gds_paths, outdir, defines, error) -> dict:
    """Run KLayout `script` with `-rd key=value` for each of `defines` and list=a jobs file
    of "GDS<TAB>REPORT" lines (outdir/NAME_jobs.txt, reports outdir/NAME_<stem>.txt, log
    outdir/NAME.log). Returns {GDS path: report text}; a report not written raises `error`."""
    outdir = Path(outdir)
    reports = {Path(g): outdir / f"{name}_{Path(g).stem}.txt" for g in gds_paths}
    if len(set(reports.values())) != len(reports):
        raise error(f"{name}: two input GDS files share a name")
    for report in reports.values():
        if report.exists():
            report.unlink()
    jobs = outdir / f"{name}_jobs.txt"
    jobs.write_text("".join(f"{g.resolve()}\t{r}\n" for g, r in reports.items()))
    cmd = ["klayout", "-b", "-r", str(script), "-rd", f"list={jobs}"]
    for key, value in defines.items():
        cmd += ["-rd", f"{key}={value}"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (outdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    for gds, report in reports.items():
        if not report.exists():
            raise error(f"{name}: no report for {gds} (klayout exit {proc.returncode}), see {outdir / f'{name}.log'}")
    return {gds: report.read_text() for gds, report in reports.items()}
