"""XOR against the kit: a kit cell copied under a new name at run time (in every
orientation, moved, with uncompared layers changed, with li1 changed) is flagged; the same
copy with diff, poly or met1 changed by a 10 nm square is not; a drawn test cell and the
library's cells are not; the inputs of case c-xor-kit-copy, built from the kit as its
README says, get its README's verdicts. Kit-dependent: a missing kit fails with nokit."""
import importlib.util
import math
import re
from pathlib import Path

import gdstk
import pytest

from ucharge import kit
from ucharge.geometry.layers import LAYERS
from ucharge.signoff import xor

SOURCE = "sky130_fd_sc_hd__a21oi_1"
DRAW = Path(__file__).parent / "cases" / "checks" / "draw.py"
COMMITTED_CASE = Path(__file__).parent / "fixtures" / "c-xor-kit-copy"
SHARED_CASE = kit.ROOT.parent / "shared" / "cases" / "c-xor-kit-copy"
ORIENTS = {"r0": ("R0", False, 0.0), "mx": ("MX", True, 0.0),
           "my": ("MY", True, math.pi), "r180": ("R180", False, math.pi)}


def load_draw():
    spec = importlib.util.spec_from_file_location("checks_draw", DRAW)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def copy_of(src, name, x_reflection=False, rotation=0.0, origin=(0, 0)):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(src, origin, rotation=rotation, x_reflection=x_reflection))
    return cell.flatten()


def on(cell, layer):
    lay, dt = LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def verdict_box(cell):
    pts = [pt for name in xor.VERDICT for p in on(cell, name) for pt in p.points]
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return min(xs), min(ys), max(xs), max(ys)


def xored(cell, layer, square):
    lay, dt = LAYERS[layer]
    old = on(cell, layer)
    new = gdstk.boolean(old, [square], "xor", layer=lay, datatype=dt)
    cell.remove(*old)
    cell.add(*new)
    return cell


def nicked(src, layer):
    """The copy with `layer` XORed with a 10 nm square at the centre of the verdict box."""
    cell = copy_of(src, f"nick_{layer}")
    x0, y0, x1, y1 = verdict_box(cell)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    return xored(cell, layer, gdstk.rectangle((cx - 0.005, cy - 0.005), (cx + 0.005, cy + 0.005)))


def li1_changed(src):
    """Copies that differ from the kit cell on li1 alone: nicked at the centre, a square
    below and left of the verdict box (it would move a box that li1 entered), li1 removed."""
    outside = copy_of(src, "li1_outside")
    x0, y0, _, _ = verdict_box(outside)
    outside = xored(outside, "li1", gdstk.rectangle((x0 - 1.0, y0 - 1.0), (x0 - 0.83, y0 - 0.83)))
    removed = copy_of(src, "li1_removed")
    removed.remove(*on(removed, "li1"))
    return [nicked(src, "li1"), outside, removed]


def write(cell, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def rows():
    kit_gds = kit.tech_file(xor.KIT_GDS)          # no kit: NoKit, "nokit"
    out = kit.run_dir("checks", "test_xor")
    src = {c.name: c for c in gdstk.read_gds(str(kit_gds)).cells}[SOURCE]
    cells = [copy_of(src, f"ctl_{tag}", refl, rot) for tag, (_, refl, rot) in ORIENTS.items()]
    cells.append(copy_of(src, "ctl_moved", origin=(1.23, -0.71)))
    other = copy_of(src, "ctl_other_layers")
    other.remove(*on(other, "nwell"))
    lay, dt = LAYERS["met2"]
    other.add(gdstk.rectangle((0, 0), (1, 1), layer=lay, datatype=dt))
    cells.append(other)
    cells += [nicked(src, layer) for layer in xor.VERDICT] + li1_changed(src)
    paths = [write(c, out / f"{c.name}.gds") for c in cells]
    paths.append(load_draw().write(out, "xor_dummy", load_draw().xor_dummy))
    return {r["name"]: r for r in xor.run(paths, out / "run")}


@pytest.mark.parametrize("tag", list(ORIENTS))
def test_copy_flagged_in_each_orientation(rows, tag):
    row = rows[f"ctl_{tag}"]
    # The first orientation tried that matches is reported: MX, MY, R180 did not match in R0.
    assert f"{SOURCE}@{ORIENTS[tag][0]}" in row["equal"], row
    assert xor.failures([row])
    assert row["reported_xor_um2"] == 0, row


def test_moved_copy_flagged(rows):
    assert f"{SOURCE}@R0" in rows["ctl_moved"]["equal"]


def test_uncompared_layers_ignored(rows):
    assert f"{SOURCE}@R0" in rows["ctl_other_layers"]["equal"]


@pytest.mark.parametrize("layer", xor.VERDICT)
def test_one_verdict_layer_nicked_passes(rows, layer):
    row = rows[f"nick_{layer}"]
    assert row["equal"] == [] and not xor.failures([row]), row
    assert row["closest"] == SOURCE and 0 < row["distance"] < 0.001, row
    assert int(row["same_box"]) >= 1


@pytest.mark.parametrize("name", ["nick_li1", "li1_outside", "li1_removed"])
def test_li1_changed_is_still_flagged(rows, name):
    """SPEC.md, CI check 7: equal on diff, poly and met1 is a copy, whatever li1 holds;
    the li1 difference is reported beside the verdict."""
    row = rows[name]
    assert f"{SOURCE}@R0" in row["equal"] and xor.failures([row]), row
    assert row["reported_xor_um2"] > 0, row


def test_dummy_passes(rows):
    row = rows["xor_dummy"]
    assert row["equal"] == [] and not xor.failures([row]), row
    assert int(row["same_box"]) >= 1, "the dummy should meet kit cells of its own box"


def test_library_cells_differ():
    from ucharge.cells.library import build
    out = kit.run_dir("checks", "test_xor_library")
    cells = build(out / "cells")
    found = xor.run([c.gds for c in cells.values()], out)
    assert {r["name"] for r in found} == set(cells)
    assert xor.failures(found) == []


def case_inputs(folder) -> list:
    """The case README's table: (file, top cell, kit cell, squares added as
    (layer, datatype, x0, y0, x1, y1) in um, expected `equal` list)."""
    out, source = [], None
    for line in (folder / "README.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) != 3 or not cols[0].endswith(".gds"):
            continue
        top = re.search(r"top cell `(\w+)`", cols[1])[1]
        kit_cell = re.search(r"`(sky130_fd_sc_hd__\w+)`", cols[1])
        source = kit_cell[1] if kit_cell else source          # "the same, plus ..."
        squares = [(int(m[1]), int(m[2]), *map(float, m.groups()[2:])) for m in re.finditer(
            r"\((\d+)/(\d+)\) square [^()]*at \(([\d.]+), ([\d.]+)\)-\(([\d.]+), ([\d.]+)\)", cols[1])]
        verdict = re.search(r"equal to `(\w+)` \((\w+)\): the gate fails", cols[2])
        out.append((cols[0], top, source, squares, [f"{verdict[1]}@{verdict[2]}"] if verdict else []))
    return out


def test_the_shared_case_is_there_and_committed():
    assert SHARED_CASE.exists(), f"missing {SHARED_CASE}"
    assert (SHARED_CASE / "README.md").read_text() == (COMMITTED_CASE / "README.md").read_text()
    inv = "sky130_fd_sc_hd__inv_2"
    assert case_inputs(COMMITTED_CASE) == [
        ("fake_inv_plain.gds", "fake_inv_plain", inv, [], [f"{inv}@R0"]),
        ("fake_inv_li.gds", "fake_inv_li", inv, [(67, 20, 1.0, 1.0, 1.17, 1.17)], [f"{inv}@R0"])]


@pytest.mark.parametrize("folder", [COMMITTED_CASE, SHARED_CASE], ids=["committed", "shared"])
def test_case_xor_kit_copy(folder):
    """Case c-xor-kit-copy: its inputs (kit cells are not committed; each is built from the
    kit as the README says) get the README's verdicts."""
    assert folder.exists(), f"missing {folder}"
    kit_gds = kit.tech_file(xor.KIT_GDS)
    out = kit.run_dir("checks", f"test_xor_case_{folder.parent.name}")
    lib = {c.name: c for c in gdstk.read_gds(str(kit_gds)).cells}
    inputs = case_inputs(folder)
    paths = []
    for gds, top, source, squares, _ in inputs:
        cell = copy_of(lib[source], top)
        cell.add(*[gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d) for l, d, x0, y0, x1, y1 in squares])
        paths.append(write(cell, out / gds))
    found = {r["name"]: r for r in xor.run(paths, out / "run")}
    for _, top, _, squares, expected in inputs:
        assert found[top]["equal"] == expected, found[top]
        assert (found[top]["reported_xor_um2"] > 0) == bool(squares), found[top]


def test_unreadable_input_fails():
    out = kit.run_dir("checks", "test_xor_missing")
    with pytest.raises(xor.XorError, match="absent.gds.*cannot read"):
        xor.run([out / "absent.gds"], out)


def test_report_without_done_fails():
    line = ("cell\tname=a\tgds=a.gds\tbox_um=1x1\tsame_box=0\tclosest=k\torient=R0\tdistance=0.5"
            "\txor_um2=1\treported_xor_um2=0\tequal=-")
    assert xor.parse(line + "\ndone\tcells=1\n", 1)[0]["equal"] == []
    with pytest.raises(xor.XorError):
        xor.parse(line + "\n", 1)
    with pytest.raises(xor.XorError):
        xor.parse("done\tcells=0\n", 1)
    with pytest.raises(xor.XorError):
        xor.parse("error\tgds=a.gds\treason=2 top cells\ndone\tcells=0\n", 1)


def test_nokit(monkeypatch):
    empty = kit.run_dir("checks", "test_xor_nokit")
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(kit.NoKit, match="nokit"):
        xor.run([empty / "a.gds"], empty)
