"""Relaxed-rule report: drawn pairs (tests/cases/checks/draw.py) with one figure
5 nm under the relaxed column, listed under its rule with its value, and the same figure
at the relaxed column, not listed. One pair per kind, derived layers included; an
extension whose layer stops at the gate edge is listed as 0. The library's cells list
nothing."""
import importlib.util
from pathlib import Path

import pytest

from ucharge import kit
from ucharge.rules import table
from ucharge.signoff import relaxed

DRAW = Path(__file__).parent / "cases" / "checks" / "draw.py"

# case -> rule it must be listed under, and where (x0, y0, x1, y1 in um) the figure lies
EXPECT = {
    "width_poly": ("poly_width", (0, 0, 0.17, 1.0)),
    "width_m1": ("m1_width", (0, 0, 0.17, 1.0)),
    "space_li": ("li_space", (0.5, 0, 0.69, 0.5)),
    "space_poly": ("poly_space", (0.2, 0, 0.43, 1.0)),
    "space_ndiff_nwell": ("ndiff_nwell_space", (0.5, -0.2, 0.87, 0.7)),
    "encl_implant": ("implant_diff_encl", (-0.13, -0.13, 0.63, 0.63)),
    "encl_nwell_pdiff": ("nwell_pdiff_encl", (-0.36, -0.36, 0.86, 0.86)),
    "encl1d_li": ("li_licon_encl_1d", (0, 0, 0.17, 0.17)),
    "ext_endcap": ("poly_endcap", (0.375, 0.5, 0.875, 0.65)),
    "ext_sd": ("sd_extension", (1.0, 0, 1.25, 0.5)),
}

# extension cases drawn with the layer stopping at the gate edge: listed as 0
FLUSH = ("ext_endcap", "ext_sd")


def load_draw():
    spec = importlib.util.spec_from_file_location("checks_draw", DRAW)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def draw():
    return load_draw()


@pytest.fixture(scope="module")
def found(draw):
    out = kit.run_dir("checks", "test_relaxed")
    paths = list(draw.draw_all(out / "cases").values())
    paths += [draw.write(out / "cases", f"{case}_flush", draw.PAIRS[case][0], 0) for case in FLUSH]
    result = relaxed.run(paths, out)
    return {gds.stem: figures for gds, figures in result.items()}


@pytest.mark.parametrize("case", list(EXPECT))
def test_below_relaxed_is_listed(found, draw, case):
    rule_name, (x0, y0, x1, y1) = EXPECT[case]
    rule = table.RULES[rule_name]
    value = draw.PAIRS[case][2]
    figures = found[f"{case}_below"]
    assert figures, f"{case}: nothing listed"
    for fig in figures:
        assert fig["rule"] == rule_name, relaxed.describe(fig)
        assert fig["value_um"] == pytest.approx(value, abs=1e-4)
        assert fig["relaxed_um"] == pytest.approx(rule.relaxed / 1000)
        assert x0 <= fig["x_um"] <= x1 and y0 <= fig["y_um"] <= y1, relaxed.describe(fig)
        assert fig["below_kit"] == ("yes" if value * 1000 < rule.kit - 1e-6 else "no")


@pytest.mark.parametrize("case", list(EXPECT))
def test_at_relaxed_is_not_listed(found, draw, case):
    assert draw.PAIRS[case][1] * 1000 == pytest.approx(table.RULES[EXPECT[case][0]].relaxed)
    assert found[f"{case}_at"] == [], [relaxed.describe(f) for f in found[f"{case}_at"]]


@pytest.mark.parametrize("case", FLUSH)
def test_flush_gate_edge_is_listed_as_zero(found, case):
    # the edge where both layers stop lies on both boundaries: both extension rules list it
    figures = found[f"{case}_flush"]
    got = sorted((f["rule"], f["value_um"], f["below_kit"]) for f in figures)
    assert got == [("poly_endcap", 0.0, "yes"), ("sd_extension", 0.0, "yes")], \
        [relaxed.describe(f) for f in figures]
    assert len({(f["x_um"], f["y_um"]) for f in figures}) == 1


def test_cases_cover_each_kind_between_kit_and_relaxed(draw):
    kinds = {table.RULES[rule].kind for rule, _ in EXPECT.values()}
    assert kinds == set(relaxed.KINDS)
    for kind in relaxed.KINDS:
        # at least one case of each kind sits at or above the kit minimum, below relaxed
        assert any(table.RULES[rule].kind == kind
                   and table.RULES[rule].kit <= draw.PAIRS[case][2] * 1000 < table.RULES[rule].relaxed
                   for case, (rule, _) in EXPECT.items()), kind


def test_library_cells_list_nothing():
    from ucharge.cells.library import build
    out = kit.run_dir("checks", "test_relaxed_library")
    cells = build(out / "cells")
    result = relaxed.run(relaxed.library_subjects(cells, out / "cells"), out)
    listed = [relaxed.describe(f) for figures in result.values() for f in figures]
    assert len(result) == len(cells) and listed == []


def test_one_site_fill_alone_lists_its_wells():
    """Why fill_1 is read in its row: alone, its n-well and hvi are one site wide."""
    from ucharge.cells.library import build
    out = kit.run_dir("checks", "test_relaxed_fill_1")
    cells = build(out / "cells")
    figs = relaxed.run([cells["fill_1"].gds], out)[cells["fill_1"].gds]
    assert sorted({f["rule"] for f in figs}) == ["hvi_width", "nwell_width"]


def test_unknown_layer_is_an_error(draw):
    out = kit.run_dir("checks", "test_relaxed_unknown")
    gds = draw.write(out, "width_poly_at", draw.width_poly, 0.17)
    bogus = {"bogus": table.Rule("bogus", "width", "nolayer", None, 100, 100, "test")}
    with pytest.raises(relaxed.RelaxedError, match="unknown layer"):
        relaxed.run([gds], out, rules=bogus)


def test_unreadable_input_fails():
    out = kit.run_dir("checks", "test_relaxed_missing")
    with pytest.raises(relaxed.RelaxedError, match="cannot read .*absent.gds"):
        relaxed.run([out / "absent.gds"], out)


def test_report_must_run_every_rule():
    names = [r.name for r in relaxed.checked_rules()]
    full = "".join(f"rule\tname={n}\tfigures=0\n" for n in names)
    assert relaxed.parse(full + "done\trules=1\n", names) == []
    with pytest.raises(relaxed.RelaxedError):
        relaxed.parse(full, names)                                  # no "done"
    with pytest.raises(relaxed.RelaxedError):
        relaxed.parse(full.split("\n", 1)[1] + "done\n", names)     # one rule missing
