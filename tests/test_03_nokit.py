"""A missing or unknown kit is reported as nokit by every kit-dependent entry point. The
unknown kit in these tests is the made-up name `nokit`."""
import pytest

from ucharge import kit

CORNER = "tt_025C_3v30"
SCHEMATIC = kit.ROOT / "views" / "spice" / "eel_buf.spice"
STEPS = ["magic drc", "klayout drc", "extraction", "lvs", "netgen", "chain", "characterisation",
         "independent", "xor", "block"]


def test_missing_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        kit.kit_dir()


def test_unknown_kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.NoKit, match="nokit"):
        kit.magicrc()


def entry_points(cells, d):
    """Every kit-dependent entry point: DRC, extraction, LVS, simulation,
    characterisation, the independent bench, the XOR and the block."""
    from ucharge.flow import run
    from ucharge.signoff import drc, lvs, xor
    from ucharge.signoff.extract import extract_cell
    from ucharge.sim import chain, independent
    from ucharge.views import characterize
    gds = cells["eel_buf"].gds
    return {
        "magic drc": lambda: drc.magic_drc(gds, "eel_buf", d / "m"),
        "klayout drc": lambda: drc.klayout_drc(gds, "eel_buf", d / "k"),
        "extraction": lambda: extract_cell("eel_buf", CORNER, d / "x"),
        "lvs": lambda: lvs.lvs(gds, "eel_buf", SCHEMATIC, "eel_buf", d / "l"),
        "netgen": lambda: lvs.netgen(SCHEMATIC, "eel_buf", SCHEMATIC, "eel_buf", d / "n"),
        "chain": lambda: chain.run(SCHEMATIC, d / "c", chain.ChainSetup()),
        "characterisation": lambda: characterize.characterize(CORNER, SCHEMATIC, d / "ch"),
        "independent": lambda: independent.simulate(CORNER, SCHEMATIC, d / "i"),
        "xor": lambda: xor.run([gds], d / "xor"),
        "block": lambda: run.run(d / "block"),
    }


@pytest.mark.parametrize("how", ["unknown", "missing"])
@pytest.mark.parametrize("step", STEPS)
def test_kit_dependent_step_says_nokit(monkeypatch, rundir, cells, how, step):
    call = entry_points(cells, rundir)[step]
    if how == "unknown":
        monkeypatch.setenv("PDK", "nokit")
    else:
        monkeypatch.setenv("PDK_ROOT", str(rundir / "empty"))
    with pytest.raises(kit.NoKit, match="nokit"):
        call()


def test_every_entry_point_is_tested(cells, rundir):
    assert sorted(STEPS) == sorted(entry_points(cells, rundir))


def test_real_kit_present():
    assert (kit.kit_dir() / "libs.tech" / "magic" / "sky130A.tech").exists()
