"""XOR of library cells against every cell of the kit's sky130_fd_sc_hd library.

Compared layers: diff, poly, li1, met1 (SPEC.md, Definitions: XOR). The verdict is the
CI check's (SPEC.md, CI check 7): diff, poly and met1. A cell's box is the bounding box of
the union of those three layers (flattened); each kit cell is aligned on it by the
lower-left corner in R0, MX, MY and R180, and counts as equal when the XOR of each of the
three is empty, whatever li1 holds. li1 is XORed at the same placement and its area
reported beside the verdict; it neither moves the box nor lets a copy through.
The gate fails when any library cell equals a kit cell, or when the report is missing,
incomplete or holds an error line. KLayout does the geometry (xor.rb beside this file).

    python -m ucharge.signoff.xor [CELL.gds ...]   # no argument: build the library first
"""
import subprocess
import sys
import time
from pathlib import Path

from ucharge import kit
from ucharge.signoff import tagged
from ucharge.geometry.layers import LAYERS

SCRIPT = Path(__file__).with_suffix(".rb")
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
VERDICT = ("diff", "poly", "met1")        # SPEC.md, CI check 7
REPORTED = ("li1",)                       # compared (Definitions: XOR), not in the verdict


class XorError(RuntimeError):
    pass


def parse(text: str, expected: int) -> list:
    """Report lines -> one dict per library cell; an error line, a missing 'done' or a
    missing cell raises XorError."""
    rows, done = [], False
    for tag, row in tagged.records(text):
        if tag == "error":
            raise XorError(f"xor report: {row}")
        if tag == "done":
            done = True
        elif tag == "cell":
            row["distance"] = float(row["distance"])
            row["reported_xor_um2"] = float(row["reported_xor_um2"])
            row["equal"] = [] if row["equal"] == "-" else row["equal"].split(",")
            rows.append(row)
    if not done or len(rows) != expected:
        raise XorError(f"xor report incomplete: {len(rows)} of {expected} cells, done={done}")
    return rows


def specs(names) -> str:
    return ",".join("%d/%d" % LAYERS[name] for name in names)


def run(gds_paths, outdir: Path) -> list:
    """Run the XOR on each GDS (one top cell each); returns the parsed report rows."""
    kit_gds = kit.tech_file(KIT_GDS)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    listing = outdir / "xor_cells.txt"
    report = outdir / "xor_report.txt"
    listing.write_text("".join(f"{Path(p).resolve()}\n" for p in gds_paths))
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"kit={kit_gds}", "-rd", f"list={listing}",
           "-rd", f"layers={specs(VERDICT)}", "-rd", f"reported={specs(REPORTED)}",
           "-rd", f"report={report}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    (outdir / "xor.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise XorError(f"xor: no report from klayout (exit {proc.returncode}), see {outdir / 'xor.log'}")
    return parse(report.read_text(), len(gds_paths))


def failures(rows) -> list:
    return [f"{r['name']} equals kit cell {', '.join(r['equal'])}" for r in rows if r["equal"]]


def summary(rows) -> str:
    lines = ["\t".join(["cell", "box_um", "same_box", "closest", "orient", "distance",
                        "+".join(REPORTED) + "_xor_um2", "equal"])]
    for r in rows:
        lines.append("\t".join([r["name"], r["box_um"], r["same_box"], r["closest"], r["orient"],
                                f"{r['distance']:.4f}", f"{r['reported_xor_um2']:.4f}",
                                ",".join(r["equal"]) or "-"]))
    return "\n".join(lines)


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    outdir = kit.BUILD / "checks" / "xor"
    from ucharge.cells.library import gds_args
    paths = gds_args(args, kit.BUILD / "checks" / "cells")
    start = time.time()
    rows = run(paths, outdir)
    print(summary(rows))
    print(f"xor: {len(rows)} cells in {time.time() - start:.1f} s, report {outdir / 'xor_report.txt'}")
    bad = failures(rows)
    for line in bad:
        print("FAIL", line)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
