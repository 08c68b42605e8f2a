"""Relaxed-rule report: every drawn width, spacing, enclosure and extension (poly endcap,
S/D extension) of a cell GDS that is below the relaxed column of the rule table
(ucharge/rules/rules.yaml), even where the kit allows it. KLayout measures (relaxed.rb
beside this file, which also derives the device layers); the rules and GDS layer numbers
are handed to it from the table and ucharge/geometry/layers.py. A rule whose name ends
in _1d is a one-direction enclosure.

The gate fails when any figure is listed, or when the report is missing, incomplete or
holds an error line (a rule on a layer the script cannot draw or derive).

    python -m ucharge.signoff.relaxed [CELL.gds ...]   # no argument: build the library first
"""
import sys
import time
from pathlib import Path

from ucharge import kit
from ucharge.signoff import tagged
from ucharge.geometry.layers import LAYERS
from ucharge.rules import table

SCRIPT = Path(__file__).with_suffix(".rb")
KINDS = ("width", "spacing", "enclosure", "extension")


class RelaxedError(RuntimeError):
    pass


def checked_rules(rules=None) -> list:
    rules = table.RULES if rules is None else rules
    return [r for r in rules.values() if r.kind in KINDS]


def rules_text(rules) -> str:
    lines = ["# name kind layer other kit_um relaxed_um onedir"]
    for r in rules:
        lines.append("\t".join([r.name, r.kind, r.layer, r.other or "-", f"{r.kit / 1000:.3f}",
                                f"{r.relaxed / 1000:.3f}", "1" if r.name.endswith("_1d") else "0"]))
    return "\n".join(lines) + "\n"


def parse(text: str, names) -> list:
    """Report text -> list of figures (dicts); raises RelaxedError on an error line, a
    missing 'done' or a rule that was not run."""
    figures, seen, done = [], set(), False
    for tag, row in tagged.records(text):
        if tag == "error":
            raise RelaxedError(f"relaxed report: {row}")
        if tag == "done":
            done = True
        elif tag == "rule":
            seen.add(row["name"])
        elif tag == "below":
            for key in ("x_um", "y_um", "value_um", "relaxed_um"):
                row[key] = float(row[key])
            figures.append(row)
    missing = [n for n in names if n not in seen]
    if not done or missing:
        raise RelaxedError(f"relaxed report incomplete: done={done}, rules not run: {missing}")
    return figures


def run(gds_paths, outdir: Path, rules=None) -> dict:
    """Figures below the relaxed column, per GDS (one top cell each): {path: [figure]}.
    All files go through one KLayout process; each gets its own report file."""
    rules = checked_rules(rules)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    rules_file = outdir / "relaxed_rules.txt"
    rules_file.write_text(rules_text(rules))
    layers = ",".join(f"{name}=%d/%d" % ld for name, ld in LAYERS.items())
    texts = tagged.per_gds(SCRIPT, "relaxed", gds_paths, outdir, {"rules": rules_file, "layers": layers},
                           RelaxedError)
    names = [r.name for r in rules]
    return {gds: parse(text, names) for gds, text in texts.items()}


def describe(fig) -> str:
    kit_note = " (below the kit minimum too)" if fig["below_kit"] == "yes" else ""
    return (f"{fig['rule']} at ({fig['x_um']:.3f}, {fig['y_um']:.3f}) um: "
            f"{fig['value_um']:.3f} < {fig['relaxed_um']:.3f}{kit_note}")


def library_subjects(cells, outdir) -> list:
    """The GDS the report reads for each library cell: the cell alone, but a fill cell in
    its row (tap|fill|tap). A one-site fill is narrower than nwell.1 and hvi.1 on its own
    and meets them only merged with its neighbours' wells (any one-site fill does)."""
    from ucharge.cells.arrays import strip
    from ucharge.cells.library import KIND
    return [strip(cells, n, Path(outdir) / f"strip_{n}.gds") if KIND[n] == "fill" else c.gds
            for n, c in cells.items()]


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    outdir = kit.BUILD / "checks" / "relaxed"
    from ucharge.cells.library import build
    if args:
        paths = [Path(a) for a in args]
    else:
        cells_dir = kit.BUILD / "checks" / "cells"
        paths = library_subjects(build(cells_dir), cells_dir)
    start = time.time()
    result = run(paths, outdir)
    bad = 0
    for gds, figures in result.items():
        print(f"{gds.stem}: {len(figures)} figures below the relaxed column")
        for fig in figures:
            print("  " + describe(fig))
        bad += len(figures)
    print(f"relaxed: {len(result)} cells in {time.time() - start:.1f} s, reports in {outdir}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
