"""LEF views: the committed files equal the regenerated ones; OpenROAD reads them as the
row template says; every LEF pin shape is a pin shape of the cell's GDS; damaged copies
(a pin moved off its shape, one coordinate 5 nm off) fail."""
import shutil

import pytest

from ucharge.geometry import template as T
from ucharge.kit import BUILD
from ucharge.rules.table import R
from ucharge.spec import SPEC
from ucharge.cells import library
from ucharge.views import lef, lefcheck

CELLS = list(library.CELLS)


def _views(d):
    return d / lef.TECH_NAME, [d / f"{c}.lef" for c in CELLS]


@pytest.fixture(scope="module")
def rb():
    """OpenROAD's reading of the committed LEF views."""
    d = BUILD / "tests" / "test_lef" / "readback"
    shutil.rmtree(d, ignore_errors=True)
    return lefcheck.readback(*_views(lef.LEF_DIR), d)


def test_committed_lef_equals_regenerated(cells):
    assert lef.diff(cells) == []


def test_openroad_reads_the_template(rb):
    tpl = SPEC["template"]
    site = rb["sites"][tpl["site"]["name"]]
    assert site == {"class": "CORE", "size": (round(tpl["site"]["width_um"] * 1000), round(tpl["site"]["height_um"] * 1000)),
                    "symmetry_x": False, "symmetry_y": True}
    assert rb["dbu"] == 1000
    order = ["nwell", "pwell", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    assert list(rb["layers"]) == order
    assert rb["layers"]["met1"][1:4] == ("HORIZONTAL", round(tpl["met1_pitch_um"] * 1000), T.M1_OFFSET)
    assert rb["layers"]["met2"][1:3] == ("VERTICAL", round(tpl["met2_pitch_um"] * 1000))
    assert rb["layers"]["li1"][:2] == ("ROUTING", "VERTICAL") and rb["layers"]["li1"][2] > 0
    for layer, width, space in (("li1", "li_width", "li_space"), ("met1", "m1_width", "m1_space"),
                                ("met2", "m2_width", "m2_space")):
        assert rb["layers"][layer][4:] == (R(width), R(space)), layer


def _encloses(pad, cut, enc, enc_1d):
    sides = (cut[0] - pad[0], cut[1] - pad[1], pad[2] - cut[2], pad[3] - cut[3])
    if min(sides) < enc:
        return False
    return min(sides[0], sides[2]) >= enc_1d or min(sides[1], sides[3]) >= enc_1d


def test_every_via_meets_its_enclosure_rules(rb):
    rules = lef.cut_rules()
    for name, shapes in rb["vias"].items():
        cuts = [(l, r) for l, r in shapes if l in rules]
        assert cuts, name
        cut = cuts[0][0]
        size, _, below, above = rules[cut]
        lo, _, hi = next(s for s in lef.STACK if s[1] == cut)
        pads = {l: r for l, r in shapes if l not in rules}
        for _, r in cuts:
            assert (r[2] - r[0], r[3] - r[1]) == (size, size), name
            assert _encloses(pads[lo], r, *below), (name, lo)
            assert _encloses(pads[hi], r, *above), (name, hi)


def test_via_pair_pad_clears_the_next_track(rb):
    pad = dict((l, r) for l, r in rb["vias"][lef.PAIR_VIA] if l == "met2")["met2"]
    assert pad[3] - pad[1] == T.VIA_PAD_H
    assert T.M1_PITCH - T.VIA_PAD_H // 2 - T.TRACK_W // 2 >= R("m2_space")


@pytest.mark.parametrize("name", CELLS)
def test_lef_pins_are_the_gds_pin_shapes(rb, cells, name):
    macro = rb["macros"][name]
    assert macro["size"] == (cells[name].width, cells[name].height)
    assert macro["site"] == T.SITE_NAME
    assert lefcheck.compare(macro, lefcheck.gds_pins(cells[name].gds, name)) == []
    assert {p: (v["direction"], v["use"]) for p, v in macro["pins"].items()} == \
        {p.name: (p.direction, p.use) for p in cells[name].pins.values()}
    obs = lefcheck.parse((lef.LEF_DIR / f"{name}.lef").read_text())[name]["obs"]
    assert set(lef.track_obs(cells[name].width)) <= obs


def _damaged_copy(rundir, old, new):
    """Copies of the committed views with one rectangle of eel_buf.lef rewritten."""
    d = rundir / "lef"
    shutil.copytree(lef.LEF_DIR, d)
    text = (d / "eel_buf.lef").read_text()
    assert text.count(old) == 1, old
    (d / "eel_buf.lef").write_text(text.replace(old, new))
    return d


def _rect_text(r):
    return "RECT " + " ".join(lef.um(v) for v in r)


@pytest.mark.parametrize("dx", [5, T.SITE_W])
def test_pin_moved_off_its_shape_fails(cells, rundir, dx):
    a = cells["eel_buf"].pins["A"].rects[0]
    moved = (a[0] + dx, a[1], a[2] + dx, a[3])
    d = _damaged_copy(rundir, _rect_text(a), _rect_text(moved))
    assert lef.diff(cells, d) == ["eel_buf.lef: differs from the regenerated view"]
    got = lefcheck.readback(*_views(d), rundir / "readback")
    bad = lefcheck.compare(got["macros"]["eel_buf"], lefcheck.gds_pins(cells["eel_buf"].gds, "eel_buf"))
    assert any(b.startswith("pin A: LEF") for b in bad) and any(b.startswith("pin A: GDS") for b in bad)


def test_one_coordinate_5nm_off_fails(cells, rundir):
    y = cells["eel_buf"].pins["Y"].rects[0]
    off = (y[0], y[1], y[2], y[3] - 5)
    d = _damaged_copy(rundir, _rect_text(y), _rect_text(off))
    assert lef.diff(cells, d) == ["eel_buf.lef: differs from the regenerated view"]
    got = lefcheck.readback(*_views(d), rundir / "readback")
    bad = lefcheck.compare(got["macros"]["eel_buf"], lefcheck.gds_pins(cells["eel_buf"].gds, "eel_buf"))
    assert len(bad) == 2 and all(b.startswith("pin Y:") for b in bad)


def test_unchanged_copy_passes(cells, rundir):
    a = cells["eel_buf"].pins["A"].rects[0]
    d = _damaged_copy(rundir, _rect_text(a), _rect_text(a))
    assert lef.diff(cells, d) == []
