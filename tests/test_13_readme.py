"""The README's table of cells states what the library builds: every cell, its sites, its
area and its pins; its table of energy ratios is reports/energy.md's (which the energy
bench's test holds to its run)."""
from ucharge.cells.library import CELLS
from ucharge.geometry import template as T
from ucharge.kit import ROOT

BODIES = {"VGND", "VPWR", "VPB", "VNB"}


def readme_rows():
    text = (ROOT / "README.md").read_text()
    table = text[text.index("## Cells"):].split("\n\n")[1]
    rows = {}
    for line in table.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        rows[cells[0]] = {"sites": int(cells[2]), "area": float(cells[3]), "pins": set(cells[5].split())}
    return rows


def test_readme_table_is_the_library(cells):
    rows = readme_rows()
    assert set(rows) == set(CELLS)
    for name, c in cells.items():
        r = rows[name]
        assert r["sites"] == T.sites(c.width), name
        assert abs(r["area"] - c.width * c.height / 1e6) < 1e-4, name
        signal = {p for p in c.pins if p not in BODIES}
        assert r["pins"] - {"VGND", "VPWR"} == signal, name


def table_after(text, marker) -> list:
    """The cells of each body row of the first table after `marker`."""
    table = next(b for b in text[text.index(marker):].split("\n\n") if b.startswith("|"))
    return [[c.strip() for c in line.strip().strip("|").split("|")] for line in table.splitlines()[2:]]


def ratio_differences(readme_text, report_text) -> list:
    """[(corner, frequency)] whose README ratios are not the report's; a row in one only counts."""
    readme = {tuple(r[0].split(", ")): r[1:] for r in table_after(readme_text, "**The result, honestly.**")}
    report = {(r[0], r[1]): r[2:5] for r in table_after(report_text, "## Ratios to the static chain")}
    return sorted(k for k in readme.keys() | report.keys() if readme.get(k) != report.get(k))


def test_readme_ratio_table_is_the_energy_reports():
    readme, report = (ROOT / "README.md").read_text(), (ROOT / "reports" / "energy.md").read_text()
    rows = table_after(readme, "**The result, honestly.**")
    assert len(rows) == 4 and ratio_differences(readme, report) == []
    last = rows[-1]                     # one ratio of the last row moved by one unit of its last digit
    old, new = f"| {last[0]} | {last[1]} |", f"| {last[0]} | {float(last[1]) + 0.01:.2f} |"
    damaged = readme.replace(old, new)
    assert damaged != readme and ratio_differences(damaged, report) == [tuple(last[0].split(", "))]
