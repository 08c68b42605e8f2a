"""spec.yaml `deliverables` against UNMET.md (SPEC.md "Definitions: Deliverables"): every key
not built and proven is listed, every listed key is unbuilt, and each proof names tests
that exist."""
import shutil

import pytest

from ucharge import deliverables as D
from ucharge import unmet
from ucharge.kit import ROOT
from ucharge.spec import SPEC

HEAD = "| key | deliverable | SPEC.md | missing |\n|---|---|---|---|\n"


def _listing(keys) -> str:
    return HEAD + "".join(f"| `{k}` | {k} | here | all |\n" for k in keys)


def _unbuilt():
    return [k for k in D.KEYS if D.missing(k)]


def test_every_key_is_built_or_listed_and_no_built_key_is_listed():
    assert D.verdicts() == []


def test_keys_are_the_specs():
    groups = SPEC["deliverables"]
    assert D.KEYS == [k for g in groups.values() for k in g] and len(set(D.KEYS)) == len(D.KEYS)
    assert set(groups["cells"]) >= {"eel_buf", "latch_3v3"}


def test_unbuilt_key_not_listed_fails():
    # each unbuilt key dropped in turn from a listing of all of them is named
    unbuilt = _unbuilt()
    assert unbuilt, "every deliverable built: this test needs a new unbuilt case"
    for k in (unbuilt[0], unbuilt[-1]):
        bad = D.verdicts(_listing([u for u in unbuilt if u != k]))
        assert bad == [next(b for b in bad if b.startswith(f"{k} is not built"))], bad


def test_built_key_still_listed_fails():
    built = [k for k in D.KEYS if not D.missing(k)]
    for k in (built[0], built[-1]):
        bad = D.verdicts(_listing(_unbuilt() + [k]))
        assert bad == [f"{k} is built and proven: remove its row from UNMET.md"]


def test_unknown_listed_key_fails():
    bad = D.verdicts(_listing(_unbuilt() + ["uc9_nothing"]))
    assert bad == ["uc9_nothing on UNMET.md is no deliverable of spec.yaml"]


def test_proof_naming_a_missing_test_makes_the_key_unbuilt():
    key = "dmg_lef_pin_moved"
    assert D.missing(key) == []
    broken = {**D.PROOF, key: ("tests/test_lef.py::test_pin_moved_somewhere_else",)}
    assert D.missing(key, proof=broken) == ["tests/test_lef.py::test_pin_moved_somewhere_else: no such test"]
    assert any(b.startswith(f"{key} is not built") for b in D.verdicts(proof=broken))
    assert not D.has_test("tests/test_lef.py::helper_not_a_test")
    assert not D.has_test("tests/test_nothing.py::test_x")


def test_cell_without_a_view_is_unbuilt(tmp_path):
    # a copy of the views with inv_3v3's LEF removed, then its Liberty entry renamed
    shutil.copytree(ROOT / "views", tmp_path / "views")
    assert D.missing("inv_3v3", root=tmp_path) == []
    (tmp_path / "views" / "lef" / "inv_3v3.lef").unlink()
    assert D.missing("inv_3v3", root=tmp_path) == ["views/lef/inv_3v3.lef"]
    lib = tmp_path / "views" / "lib" / "ucharge__ss_100C_3v30.lib"
    lib.write_text(lib.read_text().replace("cell (inv_3v3)", "cell (inv_3v3_x)"))
    assert D.missing("inv_3v3", root=tmp_path) == ["views/lef/inv_3v3.lef",
                                                   "views/lib/ucharge__ss_100C_3v30.lib: cell (inv_3v3)"]
    assert D.missing("latch_3v3") == ["the library does not build it (ucharge/cells/library.py)"]


@pytest.mark.parametrize("key", sorted(D.PROOF))
def test_every_proof_names_existing_tests(key):
    assert key in D.KEYS
    assert D.PROOF[key] and all(D.has_test(ref) for ref in D.PROOF[key]), D.PROOF[key]


def test_deliverable_rows_say_what_is_missing():
    rows = unmet.tables()["deliverable"]
    for key, row in rows.items():
        assert row["deliverable"] and row["SPEC.md"] and row["missing"], key
