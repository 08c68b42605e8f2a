"""Pictures of the cells: KLayout draws each cell's GDS with the kit's layer colours
(libs.tech/klayout/tech/sky130A.lyp) into a PNG, the devices and wiring in view: the
implants, hvi, the cell boundary and the eight met2 clock tracks are not drawn (they
cover the whole cell). `python -m ucharge.views.picture OUT [cell ...]` writes
OUT/<cell>.png for the library's cells (default: all, and then the README's pictures,
docs/img/<cell>.png for DOC_CELLS; rendering is byte-identical run to run)."""
import subprocess
import sys
from pathlib import Path

from ucharge import kit

SCRIPT = Path(__file__).with_name("picture_klayout.py")
PX_PER_UM = 120                      # a 4.07 um row is about 490 px high
DOC_CELLS = ("eel_buf", "eel_in")
DOC_DIR = kit.ROOT / "docs" / "img"
HIDDEN = ("hvi", "nsdm", "psdm", "hvntm", "npc", "prbndry", "met2")


def render(gds, top, png, width_um) -> Path:
    """One PNG of `top` in `gds`; a missing PNG (KLayout failed or did nothing) raises."""
    png = Path(png).resolve()
    if png.exists():
        png.unlink()
    lyp = kit.tech_file("libs.tech/klayout/tech/sky130A.lyp")
    from ucharge.geometry.layers import LAYERS
    width = max(200, round(width_um * PX_PER_UM))
    hide = ",".join("%d/%d" % LAYERS[n] for n in HIDDEN)
    res = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={Path(gds).resolve()}",
                          "-rd", f"top={top}", "-rd", f"lyp={lyp}", "-rd", f"png={png}",
                          "-rd", f"width={width}", "-rd", f"hide={hide}"], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if not png.exists() or png.stat().st_size == 0:
        raise RuntimeError(f"KLayout drew no {png} (rc {res.returncode}): {res.stderr.strip()[-300:]}")
    return png


def main(argv) -> int:
    from ucharge.cells.library import build
    out = Path(argv[0]) if argv else kit.BUILD / "pictures"
    out.mkdir(parents=True, exist_ok=True)
    cells = build(out / "cells")
    for name in (argv[1:] or sorted(cells)):
        c = cells[name]
        print(render(c.gds, name, out / f"{name}.png", c.width / 1000))
    if not argv[1:]:
        DOC_DIR.mkdir(parents=True, exist_ok=True)
        for name in DOC_CELLS:
            (DOC_DIR / f"{name}.png").write_bytes((out / f"{name}.png").read_bytes())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
