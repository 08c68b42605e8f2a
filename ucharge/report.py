"""The committed short report (reports/REPORT.md): cell sign-off, chain residuals, Liberty
arcs, the routed block and the table of gates, gathered from the main job's outputs. It
carries no run times or absolute paths, so a rerun leaves it byte-identical (stage and tool
times go to build/ and the CI log)."""
import re
import shutil
import sys

from ucharge.kit import ROOT, BUILD
from ucharge.spec import CORNERS
from ucharge.views import liberty
from ucharge.views.liberty import _numbers

REPORTS = ROOT / "reports"


def liberty_table() -> str:
    """The eel_buf arcs of each committed Liberty file at the nominal point (6 ns, 0.010 pF)."""
    lines = ["| corner | arc | delay (ns) | transition (ns) |", "|---|---|---|---|"]
    extra = ["| corner | pin | figure | value |", "|---|---|---|---|"]
    for corner in CORNERS:
        lib = liberty.read(ROOT / "views" / "lib" / f"ucharge__{corner}.lib")
        cell = lib.find("cell", "eel_buf")[0]
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                kind = t.attr("timing_type")
                if kind in ("rising_edge", "falling_edge"):
                    d = "cell_rise" if kind == "rising_edge" else "cell_fall"
                    s = "rise_transition" if kind == "rising_edge" else "fall_transition"
                    dv = _numbers(t.find(d)[0].attr("values"))
                    sv = _numbers(t.find(s)[0].attr("values"))
                    lines.append(f"| {corner} | CK -> {pin.name} {kind} | {min(dv):.3f} - {max(dv):.3f} | "
                                 f"{min(sv):.2f} - {max(sv):.2f} |")
                else:
                    for tab in t.groups:
                        extra.append(f"| {corner} | {pin.name} | {kind} {tab.kind} | "
                                     f"{', '.join(f'{v:.3f}' for v in _numbers(tab.attr('values')))} ns |")
            if any(n == "capacitance" for n, _ in pin.attrs):
                extra.append(f"| {corner} | {pin.name} | capacitance | {float(pin.attr('capacitance')) * 1000:.2f} fF |")
            for pw in pin.find("internal_power"):
                for tab in pw.find("rise_power"):
                    extra.append(f"| {corner} | {pin.name} | energy per cycle | "
                                 f"{max(_numbers(tab.attr('values'))) * 1000:.3g} fJ |")
    return "\n".join(lines) + "\n\n" + "\n".join(extra) + "\n"


def section(title, path, note="") -> str:
    if not path.exists():
        return f"## {title}\n\nnot produced: {path.relative_to(ROOT)} is missing.\n"
    body = path.read_text()
    body = body.split("\n", 1)[1] if body.startswith("# ") else body
    body = re.sub(r"^(#+) ", r"#\1 ", body, flags=re.M)      # its sections under this one
    return f"## {title}\n\n{note}{body.strip()}\n"


def main() -> int:
    block = BUILD / "flow" / "block" / "summary.md"
    if block.exists():
        shutil.copy(block, REPORTS / "block.md")
    (REPORTS / "liberty.md").write_text("# Liberty arcs of eel_buf\n\nFrom views/lib (tables indexed by "
                                        "CK transition and load; ranges over the table).\n\n" + liberty_table())
    parts = ["# ucharge-macro report\n",
             "Produced by `make all`; the figures not yet met are in UNMET.md.\n",
             section("Cell sign-off", REPORTS / "signoff.md"),
             section("Four-stage chain after extraction", REPORTS / "chain.md"),
             section("Liberty", REPORTS / "liberty.md"),
             section("Independent re-simulation", REPORTS / "independent.md"),
             section("Routed block", REPORTS / "block.md"),
             section("Gates", REPORTS / "gates.md")]
    (REPORTS / "REPORT.md").write_text("\n".join(parts))
    print((REPORTS / "REPORT.md").read_text())
    missing = [p for p in parts if "not produced" in p]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
