"""The README's table of cells states what the library builds: every cell, its sites, its
area and its pins."""
import re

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
