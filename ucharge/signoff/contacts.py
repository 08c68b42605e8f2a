"""Contacts per terminal: every terminal that has room for two contacts or vias holds at
least two (SPEC.md, Design rules; spec.yaml template.contacts_per_terminal_min).

KLayout (contacts.rb beside this file) finds each terminal of a cell GDS (a diffusion
piece between gates, a tap shape, a poly piece outside diffusion, an li1/met1 or met1/met2
overlap, each holding a cut), counts its cuts and the cuts that fit in it by the relaxed
rules of the table (ucharge/rules/rules.yaml), and names its net from the labels. A
terminal fails when it holds fewer cuts than min(contacts_per_terminal_min, room).

The gate fails on any such terminal, or when a report is missing, incomplete or holds an
error line.

    python -m ucharge.signoff.contacts [CELL.gds ...]   # no argument: build the library first
"""
import sys
import time
from pathlib import Path

from ucharge import kit
from ucharge.spec import SPEC
from ucharge.signoff import tagged
from ucharge.geometry.layers import LAYERS, LABEL
from ucharge.rules import table

SCRIPT = Path(__file__).with_suffix(".rb")
MIN_CUTS = SPEC["template"]["contacts_per_terminal_min"]
RULES = ("licon_size", "licon_space", "diff_licon_encl", "diff_licon_encl_1d", "tap_licon_encl_1d",
         "licon_gate_space", "polycon_diff_space", "polycon_pdiff_space", "poly_licon_encl",
         "poly_licon_encl_1d", "li_space", "mcon_size", "mcon_space", "m1_mcon_encl", "m1_mcon_encl_1d",
         "via_size", "via_space", "m1_via_encl", "m1_via_encl_1d", "m2_via_encl", "m2_via_encl_1d")
KINDS = ("diff", "tap", "poly", "mcon", "via")


class ContactsError(RuntimeError):
    pass


def rules_text() -> str:
    return "# name value_nm (relaxed column)\n" + "".join(f"{n}\t{table.R(n)}\n" for n in RULES)


def layers_text() -> str:
    drawn = [f"{n}=%d/%d" % LAYERS[n] for n in LAYERS]
    labels = [f"{n}.label=%d/%d" % LABEL[n] for n in ("li1", "met1", "met2")]
    return ",".join(drawn + labels)


def parse(text: str) -> list:
    """Report text -> one dict per terminal; an error line or a missing 'done' raises."""
    terms, done = [], False
    for tag, row in tagged.records(text):
        if tag == "error":
            raise ContactsError(f"contacts report: {row}")
        if tag == "done":
            done = True
        elif tag == "terminal":
            row["cuts"], row["room"] = int(row["cuts"]), int(row["room"])
            row["box_um"] = tuple(float(v) for v in row["box_um"].split(","))
            if row["kind"] not in KINDS:
                raise ContactsError(f"contacts report: unknown terminal kind {row['kind']!r}")
            terms.append(row)
    if not done:
        raise ContactsError("contacts report incomplete: no 'done' line")
    return terms


def run(gds_paths, outdir: Path) -> dict:
    """The terminals of each GDS (one top cell each): {path: [terminal]}. All files go
    through one KLayout process; each gets its own report file."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    rules_file = outdir / "contacts_rules.txt"
    rules_file.write_text(rules_text())
    texts = tagged.per_gds(SCRIPT, "contacts", gds_paths, outdir,
                           {"rules": rules_file, "layers": layers_text()}, ContactsError)
    return {gds: parse(text) for gds, text in texts.items()}


def required(term) -> int:
    """Cuts a terminal must hold: the specification's minimum where it has room for it,
    else as many as fit."""
    return min(MIN_CUTS, term["room"])


def short(terms) -> list:
    return [t for t in terms if t["cuts"] < required(t)]


def describe(cell, t) -> str:
    x0, y0, x1, y1 = t["box_um"]
    return (f"{cell}: {t['kind']} terminal of net {t['net']} at ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) um: "
            f"{t['cuts']} {t['cut']} where {t['room']} fit")


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    outdir = kit.BUILD / "checks" / "contacts"
    from ucharge.cells.library import gds_args
    paths = gds_args(args, kit.BUILD / "checks" / "cells")
    start = time.time()
    result = run(paths, outdir)
    bad = 0
    for gds, terms in result.items():
        fails = short(terms)
        single = sum(1 for t in terms if t["cuts"] == 1)
        print(f"{gds.stem}: {len(terms)} terminals, {single} with one cut, {len(fails)} short of the rule")
        for t in fails:
            print("  FAIL " + describe(gds.stem, t))
        bad += len(fails)
    print(f"contacts: {len(result)} cells in {time.time() - start:.1f} s, reports in {outdir}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
