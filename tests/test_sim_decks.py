"""Every deck the project writes (chain, characterisation, independent bench) states its
corner as spec.yaml does: .lib section, .temp and supply. A deck for ss that loads tt,
25 C at ss, or a supply off the corner's voltage must fail the check."""
import pytest

from ucharge import kit
from ucharge.signoff.extract import extract_cell
from ucharge.sim import chain, deckcheck, session
from ucharge.sim import independent
from ucharge.spec import CORNERS, SPEC
from ucharge.views import characterize


@pytest.fixture(scope="module")
def netlists():
    rundir = kit.run_dir("sim", "tests", "decks")
    return {c: extract_cell("eel_buf", c, rundir) for c in CORNERS}


def chain_deck(corner, netlist):
    setup = chain.ChainSetup()
    return session.deck_text(corner, [chain.chain_bench(netlist, setup)], [netlist],
                             setup.tstop, setup.tstep, kit.BUILD / "unused.txt")


WRITERS = {"chain": chain_deck, "characterisation": characterize.deck,
           "independent": independent.deck_text}


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("writer", sorted(WRITERS))
def test_deck_states_its_corner(netlists, writer, corner):
    text = WRITERS[writer](corner, netlists[corner])
    assert deckcheck.check(text, corner) == []


def _ss_deck(netlists):
    return chain_deck("ss_100C_3v30", netlists["ss_100C_3v30"])


def test_ss_deck_loading_tt_fails(netlists):
    text = _ss_deck(netlists)
    line = next(l for l in text.splitlines() if l.startswith(".lib "))
    bad = text.replace(line, line.rsplit(" ", 1)[0] + " tt")
    assert deckcheck.check(bad, "ss_100C_3v30") == [".lib section tt, corner ss_100C_3v30 needs ss"]


def test_ss_deck_at_25C_fails(netlists):
    bad = _ss_deck(netlists).replace(".temp 100", ".temp 25")
    assert deckcheck.check(bad, "ss_100C_3v30") == [".temp [25.0], corner ss_100C_3v30 needs 100"]


@pytest.mark.parametrize("volts", ["3.2", "3.4"])
def test_supply_off_the_corner_fails(netlists, volts):
    text = _ss_deck(netlists)
    line = next(l for l in text.splitlines() if l.startswith("Vchpwr "))
    bad = text.replace(line, line.rsplit(" ", 1)[0] + " " + volts)
    assert deckcheck.check(bad, "ss_100C_3v30") == [f"DC supply {float(volts)} V, corner ss_100C_3v30 needs 3.3 V"]


def test_clock_above_the_supply_fails(netlists):
    text = _ss_deck(netlists)
    line = next(l for l in text.splitlines() if l.startswith("Vchck0 "))
    bad = text.replace(line, line.replace(" 3.3 ", " 3.31 "))
    assert deckcheck.check(bad, "ss_100C_3v30") == ["PWL source up to 3.31 V, corner ss_100C_3v30 swings 3.3 V"]


def test_deck_without_models_fails(netlists):
    text = "\n".join(l for l in _ss_deck(netlists).splitlines() if not l.startswith(".lib "))
    assert deckcheck.check(text, "ss_100C_3v30") == ["0 .lib lines (one expected)"]


def _deck(*pwl_tops):
    """A deck at ss with one PWL source per top voltage (0 V -> top -> 0 V)."""
    corner = CORNERS["ss_100C_3v30"]
    lines = [f".lib /kit/{SPEC['process']['models']} {corner['models']}", f".temp {corner['temp_c']}",
             f"Vpwr vpwr 0 {corner['vdd_v']}"]
    lines += [f"V{k} n{k} 0 PWL(0 0 1n {v} 2n 0)" for k, v in enumerate(pwl_tops)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_pwl_sources_reach_the_supply_judged_on_the_highest(order):
    """A clock up to 3.3 V beside a source up to 1.0 V, in either order, states the corner;
    every source just under 3.3 V does not."""
    assert deckcheck.check(_deck(*(3.3, 1.0)[::order]), "ss_100C_3v30") == []
    assert deckcheck.check(_deck(*(3.299, 1.0)[::order]), "ss_100C_3v30") == ["no PWL source reaches 3.3 V"]
    assert deckcheck.check(_deck(*(3.3, 3.301)[::order]), "ss_100C_3v30") == \
        ["PWL source up to 3.301 V, corner ss_100C_3v30 swings 3.3 V"]
