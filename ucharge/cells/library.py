"""The library's cells: one entry per cell (its generator and its kind), and the build
of every cell from source into one GDS per cell, named after it.

Kinds: tap (well and substrate ties), fill (rails, tracks, wells only), eel (power-
clocked dual-rail with PULSE), ecrl (power-clocked, no PULSE), driver (a static input to
an EEL dual-rail output), static (CMOS on the DC supply VPWR). Tests and views iterate
over these lists, so a new cell is one entry here (and its views)."""
import sys
from functools import partial
from pathlib import Path

from ucharge.geometry.draw import write
from ucharge.cells import tap, eel, fill, static

CELLS = {
    "tap": (tap.build, "tap"),
    **{f"fill_{k}": (partial(fill.build, k), "fill") for k in fill.SITES},
    "eel_buf": (eel.build, "eel"),
    "ecrl_buf": (eel.ecrl_buf, "ecrl"),
    "eel_in": (eel.eel_in, "driver"),
    "inv_3v3": (static.build, "static"),
}
KIND = {name: kind for name, (_, kind) in CELLS.items()}
LOGIC = [n for n, k in KIND.items() if k not in ("tap", "fill")]
CLOCKED = [n for n, k in KIND.items() if k in ("eel", "ecrl", "driver")]
FILLS = [n for n, k in KIND.items() if k == "fill"]


def build(outdir) -> dict:
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, (gen, _) in CELLS.items():
        cell, cv = gen()
        cell.gds = outdir / f"{name}.gds"
        write(cv.cell, cell.gds)
        cells[name] = cell
    return cells


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/cells")
    for name, c in build(out).items():
        print(f"{name}: {c.width} x {c.height} nm -> {c.gds}")


def gds_args(args, outdir) -> list:
    """GDS files named on a command line, or else the whole library built into outdir."""
    if args:
        return [Path(a) for a in args]
    return [c.gds for c in build(outdir).values()]
