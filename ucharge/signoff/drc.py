"""Design-rule checks from each tool's report file: Magic full style, the kit's KLayout deck.
A missing report or a tool error is a failure, never a pass."""
import os
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ucharge import kit

HERE = Path(__file__).parent


class SignoffError(RuntimeError):
    pass


def said(res) -> str:
    """The tool's last error line (the Tcl scripts print '<script>: <message>'), or
    'nothing' when it printed nothing: part of every failure message."""
    for text in (res.stderr, res.stdout):
        lines = [l.strip() for l in text.splitlines() if l.strip()]
        errs = [l for l in lines if "error" in l.lower()] or lines
        if errs:
            return errs[-1]
    return "nothing"


def magic_drc(gds, top, rundir) -> int:
    """Error count of Magic drc(full) on `top` of `gds`; details in rundir/magic_drc.rpt."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / "magic_drc.rpt"
    if report.exists():
        report.unlink()
    env = dict(os.environ, UC_GDS=str(Path(gds).resolve()), UC_TOP=top, UC_REPORT=str(report.resolve()))
    res = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()),
                          str(HERE / "magic_drc.tcl")], cwd=rundir, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (rundir / "magic_drc.out").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not report.exists():
        raise SignoffError(f"Magic DRC failed on {top} (rc {res.returncode}, said {said(res)!r}); "
                           f"see {rundir}/magic_drc.out")
    return read_magic_report(report)


def read_magic_report(report) -> int:
    """Error count (items listed) of a Magic DRC report."""
    return len(magic_items(report))


def magic_items(report) -> list:
    """(rule, box) of each error item of a Magic DRC report; the rule is the kit's Magic
    rule id that ends the why text (e.g. met1.2), or the whole text when it names none."""
    report = Path(report)
    if not report.exists():
        raise SignoffError(f"no Magic DRC report {report}")
    text = report.read_text()
    if "style drc(full)" not in text:
        raise SignoffError(f"Magic DRC did not run the full style: {report}")
    m = re.search(r"^total (\d+)$", text, re.M)
    if not m:
        raise SignoffError(f"no total in {report}")
    items = []
    for line in re.findall(r"^error: .*$", text, re.M):
        e = re.fullmatch(r"error: (.+) at (-?[\d.]+ -?[\d.]+ -?[\d.]+ -?[\d.]+)", line)
        if not e:
            raise SignoffError(f"{report}: unreadable error item {line!r}")
        rule = re.search(r"\(([^()]+)\)\s*$", e.group(1))
        items.append((rule.group(1) if rule else e.group(1), e.group(2)))
    if (len(items) == 0) != (int(m.group(1)) == 0):
        raise SignoffError(f"{report}: total {m.group(1)} but {len(items)} error boxes listed")
    return items


def magic_rules(report) -> dict:
    """{rule: error items} of a Magic DRC report."""
    return dict(Counter(rule for rule, _ in magic_items(report)))


def klayout_drc(gds, top, rundir) -> int:
    """Error count of the kit's KLayout deck (feol, beol, offgrid) on `top` of `gds`."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / "klayout_drc.xml"
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(kit.klayout_deck()),
           "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true",
           "-rd", "offgrid=true", "-rd", "thr=1"]
    res = subprocess.run(cmd, cwd=rundir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (rundir / "klayout_drc.out").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not report.exists():
        raise SignoffError(f"KLayout DRC failed on {top} (rc {res.returncode}, said {said(res)!r}); "
                           f"see {rundir}/klayout_drc.out")
    return read_klayout_report(report)


def read_klayout_report(report) -> int:
    """Error count (items) of a KLayout DRC report."""
    return len(klayout_report_items(report))


def _category(path):
    """A KLayout report category path ('m1.2', quoted because of its dot) as a rule name."""
    q = re.fullmatch(r"'((?:[^'\\]|\\.)*)'", path)
    return re.sub(r"\\(.)", r"\1", q.group(1)) if q else path


def klayout_report_items(report) -> list:
    """(rule, value) of each <item> of a KLayout DRC report. The report declares every
    category of the deck, empty or not, so rules are read per item."""
    report = Path(report)
    if not report.exists():
        raise SignoffError(f"no KLayout DRC report {report}")
    root = ET.parse(report).getroot()
    items = root.find("items")
    if items is None:
        raise SignoffError(f"{report} has no items section")
    out = []
    for i in items.findall("item"):
        cat = (i.findtext("category") or "").strip()
        if not cat:
            raise SignoffError(f"{report}: an item without a category")
        out.append((_category(cat), (i.findtext("values/value") or "")[:80]))
    return out


def klayout_rules(report) -> dict:
    """{rule: error items} of a KLayout DRC report."""
    return dict(Counter(rule for rule, _ in klayout_report_items(report)))


def klayout_items(rundir) -> list:
    """(category, value) of each KLayout DRC item in rundir's report, for reports."""
    return klayout_report_items(Path(rundir) / "klayout_drc.xml")


def gate(counts: dict):
    """Sign-off gate: every count must be zero. counts: {check name: error count}."""
    bad = {k: v for k, v in counts.items() if v != 0}
    if bad:
        raise SignoffError(f"DRC errors: {bad}")
