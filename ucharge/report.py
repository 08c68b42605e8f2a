"""The committed short report (reports/REPORT.md): cell sign-off, chain residuals, Liberty
arcs, the routed block and the table of gates, gathered from the committed reports and
Liberty files. It carries no run times or absolute paths and is made from committed
files alone, so a rerun on the same files writes it byte-identical (stage and tool times
go to build/ and the CI log)."""
import re
import sys

from ucharge.kit import ROOT
from ucharge.spec import CORNERS
from ucharge.views import liberty
from ucharge.views.liberty import _numbers

REPORTS = ROOT / "reports"


def liberty_table() -> str:
    """Every cell's arcs in each committed Liberty file (ranges over the table) and its
    other figures (constraints, capacitances, energy per cycle, leakage)."""
    lines = ["| corner | cell | arc | delay (ns) | transition (ns) |", "|---|---|---|---|---|"]
    extra = ["| corner | cell | pin | figure | value |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        lib = liberty.read(ROOT / "views" / "lib" / f"ucharge__{corner}.lib")
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                for t in pin.find("timing"):
                    kind = t.attr("timing_type") if any(n == "timing_type" for n, _ in t.attrs) else "combinational"
                    src = t.attr("related_pin").strip('"')
                    for edge in ("rise", "fall"):
                        d, s = t.find(f"cell_{edge}"), t.find(f"{edge}_transition")
                        if d and s and kind in ("rising_edge", "falling_edge", "combinational"):
                            if kind != "combinational" and (edge == "rise") != (kind == "rising_edge"):
                                continue
                            dv, sv = _numbers(d[0].attr("values")), _numbers(s[0].attr("values"))
                            lines.append(f"| {corner} | {cell.name} | {src} -> {pin.name} {kind} {edge} | "
                                         f"{min(dv):.3f} - {max(dv):.3f} | {min(sv):.3f} - {max(sv):.3f} |")
                    for tab in t.groups:
                        if tab.kind in ("rise_constraint", "fall_constraint"):
                            extra.append(f"| {corner} | {cell.name} | {pin.name} | {kind} {tab.kind} | "
                                         f"{', '.join(f'{v:.3f}' for v in _numbers(tab.attr('values')))} ns |")
                if any(n == "capacitance" for n, _ in pin.attrs):
                    extra.append(f"| {corner} | {cell.name} | {pin.name} | capacitance | "
                                 f"{float(pin.attr('capacitance')) * 1000:.2f} fF |")
                for pw in pin.find("internal_power"):
                    for tab in pw.groups:
                        vals = _numbers(tab.attr("values"))
                        extra.append(f"| {corner} | {cell.name} | {pin.name} | {tab.kind} (energy) | "
                                     f"{min(vals) * 1000:.3g} - {max(vals) * 1000:.3g} fJ |")
            if any(n == "cell_leakage_power" for n, _ in cell.attrs):
                extra.append(f"| {corner} | {cell.name} | - | cell_leakage_power | {float(cell.attr('cell_leakage_power')):.3g} pW |")
    return "\n".join(lines) + "\n\n" + "\n".join(extra) + "\n"


def _verdicts(body: str) -> str:
    """The independent report's opening and its verdict per file (the entry tables stay in
    reports/independent.md)."""
    lines = body.splitlines()
    head = lines[:next(k for k, l in enumerate(lines) if l.startswith("## "))]
    verdicts = [l for l in lines if l.startswith("`views/lib/")]
    return "\n".join(head + verdicts + ["", "Every entry: reports/independent.md."]) + "\n"


def _head(body: str) -> str:
    """A report's opening paragraphs, up to its first table (the rest stays in its file)."""
    lines = body.splitlines()
    end = next((k for k, l in enumerate(lines) if l.startswith("|")), len(lines))
    return "\n".join(lines[:end]) + "\n"


def section(title, name, reports, keep=None) -> str:
    path = reports / name
    if not path.exists():
        return f"## {title}\n\nnot produced: reports/{name} is missing.\n"
    body = path.read_text()
    body = keep(body) if keep else body
    body = body.split("\n", 1)[1] if body.startswith("# ") else body
    body = re.sub(r"^(#+) ", r"#\1 ", body, flags=re.M)      # its sections under this one
    return f"## {title}\n\n{body.strip()}\n"


def liberty_md() -> str:
    return ("# Liberty arcs of every cell\n\nFrom views/lib (power-clocked cells: tables indexed by "
            "CK transition and load; inv_3v3: input transition and load; ranges over the table).\n\n"
            + liberty_table())


SECTIONS = [("Cell sign-off", "signoff.md", None), ("Four-stage chain after extraction", "chain.md", None),
            ("Liberty", "liberty.md", None), ("Independent re-simulation", "independent.md", _verdicts),
            ("Routed block", "block.md", None), ("Use case 1 energy", "energy.md", None),
            ("Independent energy check", "energy_check.md", _head), ("Gates", "gates.md", None)]


def report_md(reports=REPORTS) -> str:
    """REPORT.md from the reports in `reports` (liberty.md among them)."""
    return "\n".join(["# ucharge-macro report\n",
                      "Produced by `make all`; the figures not yet met are in UNMET.md.\n"]
                     + [section(title, name, reports, keep=keep) for title, name, keep in SECTIONS])


def main() -> int:
    (REPORTS / "liberty.md").write_text(liberty_md())
    text = report_md()
    (REPORTS / "REPORT.md").write_text(text)
    print(text)
    missing = [name for _, name, _ in SECTIONS if not (REPORTS / name).exists()]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
