"""Verilog match: Icarus chains of the Verilog models against chain waveforms (synthetic
ones from tests/cases/sim/make_cases.py and here)."""
from pathlib import Path

import numpy as np
import pytest

from ucharge import kit
from ucharge.sim import stimulus
from ucharge.sim import verilog_match as vm
from ucharge.sim.chain import ChainSetup
from ucharge.sim.chains import CHAINS
from ucharge.sim.session import read_wrdata

CASES = Path(__file__).parent / "cases" / "sim"
SETUP = ChainSetup()
IDEAL = read_wrdata(CASES / "ideal.txt")


@pytest.fixture
def simdir(request):
    return kit.run_dir("sim", "tests", request.node.name)


def test_committed_model_matches_ideal_chain(simdir):
    model = vm.read_model(vm.run_model(vm.MODEL, SETUP, simdir))
    assert len(model) == SETUP.cycles * SETUP.stages
    assert vm.compare(IDEAL, model, SETUP) == []
    # every stage carries bit c in cycle c
    bits = SETUP.bits()
    assert all(model[(c, k)] == bits[c] for c in range(SETUP.cycles) for k in range(SETUP.stages))


def test_model_fed_a_wrong_bit_fails(simdir):
    bits = list(SETUP.bits())
    bits[11] ^= 1
    model = vm.read_model(vm.run_model(vm.MODEL, SETUP, simdir, bits=bits))
    bad = vm.compare(IDEAL, model, SETUP)
    assert [(c, k) for c, k, *_ in bad] == [(11, k) for k in range(SETUP.stages)]


def test_wrong_expected_bit_in_samples_fails():
    assert vm.compare(IDEAL, vm.read_model(CASES / "model_right.txt"), SETUP) == []
    bad = vm.compare(IDEAL, vm.read_model(CASES / "model_wrong.txt"), SETUP)
    assert [(c, k) for c, k, *_ in bad] == [(9, k) for k in range(SETUP.stages)]


def test_validity_needs_half_vdd():
    right = vm.read_model(CASES / "model_right.txt")
    assert vm.compare(read_wrdata(CASES / "weak_1700.txt"), right, SETUP) == []
    bad = vm.compare(read_wrdata(CASES / "weak_1600.txt"), right, SETUP)
    assert [(c, k, logic) for c, k, logic, *_ in bad] == [(9, 1, None)]


def test_model_state_other_than_dual_rail_matches_nothing(tmp_path):
    lines = (CASES / "model_right.txt").read_text().splitlines()
    i = lines.index(next(x for x in lines if x.startswith("6 2 ")))
    lines[i] = "6 2 1 1"
    (tmp_path / "m.txt").write_text("\n".join(lines) + "\n")
    bad = vm.compare(IDEAL, vm.read_model(tmp_path / "m.txt"), SETUP)
    assert [(c, k) for c, k, *_ in bad] == [(6, 2)]


def test_no_samples_is_a_failure(tmp_path):
    with pytest.raises(FileNotFoundError):
        vm.run_model(tmp_path / "none.v", SETUP, tmp_path)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RuntimeError):
        vm.read_model(tmp_path / "empty.txt")


# ---- the other chains' benches, on models generated from tests/cases/views/shape.lib (the
# Liberty file's shape, made-up delays under 3 ns), so they run before the real file holds
# every cell.

SHAPE = Path(__file__).parent / "cases" / "views" / "shape.lib"


@pytest.fixture(scope="module")
def shape_models():
    from ucharge.views import verilog
    return verilog.write(kit.run_dir("sim", "tests", "shape_models"), SHAPE)[0].parent


@pytest.mark.parametrize("name", ["ecrl", "eel_in"])
def test_clocked_chain_benches_match_ideal_chain(simdir, shape_models, name):
    ch = CHAINS[name]
    model = vm.read_model(vm.run_model(ch.models(shape_models), SETUP, simdir, chain=name))
    assert len(model) == SETUP.cycles * SETUP.stages
    bits = SETUP.bits()
    assert all(model[(c, k)] == bits[c] for c in range(SETUP.cycles) for k in range(SETUP.stages))
    assert vm.compare(IDEAL, model, SETUP) == []
    flipped = list(bits)
    flipped[11] ^= 1
    model = vm.read_model(vm.run_model(ch.models(shape_models), SETUP, simdir / "flip", bits=flipped, chain=name))
    assert [(c, k) for c, k, *_ in vm.compare(IDEAL, model, SETUP)] == [(11, k) for k in range(SETUP.stages)]


def static_wave(levels=None):
    """An ideal static chain (prefix st): stage k is D inverted k + 1 times, edges 0.1 ns;
    levels = {(cycle, stage): V} replaces the level of that stage in that cycle."""
    clk, bits = SETUP.clk, SETUP.bits()
    t = np.linspace(0, SETUP.tstop, 20001)
    wave = {"time": t}
    for k in range(SETUP.stages):
        out = [b ^ (k % 2 == 0) for b in bits]
        v = np.interp(t, *zip(*stimulus.level_points(clk, out, 0.0, 0.1e-9)))
        for (c, s), level in (levels or {}).items():
            if s == k:
                v = np.where((t > c * clk.period + 1e-9) & (t < (c + 1) * clk.period - 1e-9), level, v)
        wave[f"v(st_y{k})"] = v
    return wave


def test_static_bench_matches_ideal_chain(simdir, shape_models):
    ch = CHAINS["static"]
    model = vm.read_model(vm.run_model(ch.models(shape_models), SETUP, simdir, chain="static"))
    bits = SETUP.bits()
    assert model == {(c, k): bits[c] ^ (k % 2 == 0) for c in range(SETUP.cycles) for k in range(SETUP.stages)}
    assert vm.compare(static_wave(), model, SETUP, "st", static=True) == []
    flipped = list(bits)
    flipped[9] ^= 1
    wrong = vm.read_model(vm.run_model(ch.models(shape_models), SETUP, simdir / "flip", bits=flipped,
                                       chain="static"))
    bad = vm.compare(static_wave(), wrong, SETUP, "st", static=True)
    assert [(c, k) for c, k, *_ in bad] == [(9, k) for k in range(SETUP.stages)]


def test_static_validity_needs_a_quarter_vdd_from_mid():
    """Valid if |Y - VDD/2| >= VDD/4: 2.475 V (high) and 0.825 V (low) are the limits."""
    bits = SETUP.bits()
    model = {(c, k): bits[c] ^ (k % 2 == 0) for c in range(SETUP.cycles) for k in range(SETUP.stages)}
    c_hi = next(c for c in range(SETUP.warmup, SETUP.cycles) if bits[c] == 1)     # stage 1 high
    c_lo = next(c for c in range(SETUP.warmup, SETUP.cycles) if bits[c] == 0)     # stage 1 low
    inside = static_wave({(c_hi, 1): 2.48, (c_lo, 1): 0.82})
    assert vm.compare(inside, model, SETUP, "st", static=True) == []
    past = static_wave({(c_hi, 1): 2.47, (c_lo, 1): 0.83})
    bad = vm.compare(past, model, SETUP, "st", static=True)
    assert sorted((c, k, logic) for c, k, logic, *_ in bad) == sorted([(c_hi, 1, None), (c_lo, 1, None)])
