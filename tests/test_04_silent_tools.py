"""A tool that did nothing is a failure: each tool wrapper of the suite, run with that tool
replaced by a stand-in that prints nothing, writes nothing and exits 0 (first on PATH),
must raise, saying why. Magic and netgen exit 0 whatever happens, so every wrapper decides
from the report file the tool should have written. Each ngspice wrapper is also started
many times on stand-ins that end early in other ways, since whether one has ended before
the wrapper writes to it is a matter of timing."""
import os
import re
import stat
from collections import Counter
from pathlib import Path

import pytest

from ucharge import kit
from ucharge.flow import corners, merge, route, sdc, sta
from ucharge.flow.tools import FlowError
from ucharge.signoff import contacts, drc, lvs, relaxed, xor
from ucharge.sim import chain, independent_run, session, verilog_match
from ucharge.views import characterize, lefcheck, picture

CORNER = "tt_025C_3v30"
SCHEMATIC = kit.ROOT / "views" / "spice" / "eel_buf.spice"


def _inputs(d, cells):
    """Files the wrappers are handed (the silent tool never reads them)."""
    d.mkdir(parents=True, exist_ok=True)
    for name in ("tech.lef", "cell.lef", "in.def", "block.v", "block.sdc", "block.spef", "deck.cir"):
        (d / name).write_text("")
    return d


def _cases(cells, d):
    gds = cells["eel_buf"].gds
    f = _inputs(d / "in", cells)
    setup = chain.ChainSetup()
    return {
        "magic": [
            ("magic_drc", lambda: drc.magic_drc(gds, "eel_buf", d / "m1"), drc.SignoffError, "Magic DRC"),
            ("extract", lambda: lvs.extract(gds, "eel_buf", d / "m2"), drc.SignoffError, "extraction"),
            ("merge", lambda: merge.merge([gds], f / "tech.lef", f / "in.def", "blk", d / "m3"),
             FlowError, "wrote no report"),
        ],
        "klayout": [
            ("klayout_drc", lambda: drc.klayout_drc(gds, "eel_buf", d / "k1"), drc.SignoffError, "KLayout DRC"),
            ("relaxed", lambda: relaxed.run([gds], d / "k2"), relaxed.RelaxedError, "no report"),
            ("xor", lambda: xor.run([gds], d / "k3"), xor.XorError, "no report"),
            ("contacts", lambda: contacts.run([gds], d / "k5"), contacts.ContactsError, "no report"),
            ("picture", lambda: picture.render(gds, "eel_buf", d / "k4.png", 4.32), RuntimeError, "drew no"),
        ],
        "netgen": [      # two files: with the real netgen these inputs match
            ("netgen", lambda: lvs.netgen(lvs.schematic(["eel_buf"], "", f / "copy.spice"), "eel_buf",
                                          SCHEMATIC, "eel_buf", d / "n1"),
             drc.SignoffError, "netgen wrote no report"),
        ],
        "ngspice": [
            ("session.run", lambda: session.run(CORNER, [chain.chain_bench(SCHEMATIC, setup)], [SCHEMATIC],
                                                setup.tstop, setup.tstep, d / "s1"),
             session.SimError, "printed nothing"),
            ("characterize", lambda: characterize.characterize(CORNER, SCHEMATIC, d / "s2"),
             session.SimError, "printed nothing"),
            ("independent", lambda: independent_run.Ngspice(f / "deck.cir", d / "s3.log"),
             independent_run.NgspiceError, "ngspice ended"),
        ],
        "openroad": [
            ("lef readback", lambda: lefcheck.readback(f / "tech.lef", [f / "cell.lef"], d / "o1"),
             FlowError, "wrote no report"),
            ("route", lambda: route.route(f / "tech.lef", [f / "cell.lef"], f / "in.def", d / "o2"),
             FlowError, "wrote no report"),
            ("rcx", lambda: sta.extract(f / "tech.lef", [f / "cell.lef"], f / "in.def", CORNER, d / "o3"),
             FlowError, "wrote no report"),
        ],
        "sta": [
            ("sta", lambda: sta.run(f / "block.v", "blk", f / "block.sdc", CORNER, d / "t1", f / "block.spef"),
             FlowError, "wrote no report"),
            ("sdc readback", lambda: sdc.readback(corners.liberty(CORNER), f / "block.v", "blk",
                                                  f / "block.sdc", d / "t2"),
             FlowError, "wrote no report"),
        ],
        "iverilog": [
            ("verilog model", lambda: verilog_match.run_model(verilog_match.MODEL, setup, d / "i1"),
             RuntimeError, "Icarus wrote no samples"),
        ],
    }


STAND_INS = {"iverilog": ("iverilog", "vvp")}
CASES = [(tool, name) for tool, names in {
    "magic": ["magic_drc", "extract", "merge"], "klayout": ["klayout_drc", "relaxed", "xor", "contacts", "picture"],
    "netgen": ["netgen"], "ngspice": ["session.run", "characterize", "independent"],
    "openroad": ["lef readback", "route", "rcx"], "sta": ["sta", "sdc readback"],
    "iverilog": ["verilog model"]}.items() for name in names]


@pytest.fixture
def silent(rundir, monkeypatch):
    """Put stand-ins for `tool` first on PATH: do-nothing ones, or the script `src`."""
    def install(tool, src=None):
        d = rundir / "silent_bin"
        d.mkdir(exist_ok=True)
        for name in STAND_INS.get(tool, (tool,)):
            exe = d / name
            exe.write_text(Path(src).read_text() if src else "#!/bin/sh\nexit 0\n")
            exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    return install


@pytest.mark.parametrize("tool,name", CASES, ids=[f"{t}-{n}" for t, n in CASES])
def test_silent_tool_makes_the_wrapper_raise(cells, rundir, silent, tool, name):
    label, call, error, why = next(c for c in _cases(cells, rundir)[tool] if c[0] == name)
    silent(tool)
    with pytest.raises(error, match=why):
        call()


def test_netgen_case_matches_with_the_real_tool(rundir):
    copy = lvs.schematic(["eel_buf"], "", rundir / "copy.spice")
    assert lvs.netgen(copy, "eel_buf", SCHEMATIC, "eel_buf", rundir / "n").why == "match"


def test_every_case_is_listed(cells, rundir):
    assert sorted(CASES) == sorted((t, c[0]) for t, cs in _cases(cells, rundir).items() for c in cs)


# ---------------------------------------------------------------- ngspice that ends early
# Whether a stand-in has already ended when a wrapper first writes to it is a matter of
# timing, so each is started many times; every start must raise the wrapper's own error.
# The case c-silent-ngspice (committed, and ../shared/cases in CI) ends at once, silent;
# the planted stand-ins of tests/cases/stand_ins/ngspice end in the other ways listed.

SHARED_SILENT = kit.ROOT.parent / "shared" / "cases" / "c-silent-ngspice"
COMMITTED_SILENT = kit.ROOT / "tests" / "fixtures" / "c-silent-ngspice"
STAND_INS_DIR = kit.ROOT / "tests" / "cases" / "stand_ins" / "ngspice"
STARTS = 100
NGSPICE = ["session.run", "characterize", "independent"]
PIPE = {"independent"}               # the others run ngspice -b with no input
# stand-in: {wrapper kind: what its error must say}; a pipe reader that never answers is
# not started (the runner waits for an answer, with no time limit: its docstring says so)
ENDINGS = {
    "prints_an_error": {"batch": r": Error: planted stand-in failure",
                        "pipe": r"ngspice ended \(exit 1\) during 'source deck.cir': Error: planted"},
    "prints_a_note": {"batch": "ngspice wrote no",
                      "pipe": r"ngspice ended \(exit 0\) during 'source deck.cir': its last line 'Note: planted"},
    "ends_after_reading": {"batch": "printed nothing",
                           "pipe": r"ngspice ended \(exit 0\) during 'source deck.cir': it printed nothing"},
    "reads_its_input": {"batch": "printed nothing"},
}


def _starts(call, error, why, n) -> Counter:
    """What n starts of `call` gave: 'own error' when it raised `error` saying `why`."""
    got = Counter()
    for _ in range(n):
        try:
            call()
            got["no error"] += 1
        except error as e:
            got["own error" if re.search(why, str(e)) else f"{type(e).__name__}: {e}"] += 1
        except Exception as e:          # noqa: BLE001 (any other exception is the fault)
            got[f"{type(e).__name__}: {e}"] += 1
    return got


def test_the_silent_ngspice_case_is_there_and_committed():
    assert (SHARED_SILENT / "ngspice").exists(), f"missing {SHARED_SILENT}"
    assert (COMMITTED_SILENT / "ngspice").read_text() == (SHARED_SILENT / "ngspice").read_text()


@pytest.mark.parametrize("folder", [COMMITTED_SILENT, SHARED_SILENT], ids=["committed", "shared"])
@pytest.mark.parametrize("name", NGSPICE)
def test_silent_ngspice_case_gives_the_wrappers_error_every_start(cells, rundir, silent, name, folder):
    assert (folder / "ngspice").exists(), f"missing {folder}"
    _, call, error, why = next(c for c in _cases(cells, rundir)["ngspice"] if c[0] == name)
    silent("ngspice", folder / "ngspice")
    assert _starts(call, error, why, STARTS) == {"own error": STARTS}


@pytest.mark.parametrize("stand_in,name", [(s, n) for s, kinds in ENDINGS.items() for n in NGSPICE
                                           if ("pipe" if n in PIPE else "batch") in kinds])
def test_ngspice_that_ends_early_gives_the_wrappers_error_every_start(cells, rundir, silent, stand_in, name):
    _, call, error, _ = next(c for c in _cases(cells, rundir)["ngspice"] if c[0] == name)
    silent("ngspice", STAND_INS_DIR / stand_in)
    why = ENDINGS[stand_in]["pipe" if name in PIPE else "batch"]
    assert _starts(call, error, why, STARTS // 5) == {"own error": STARTS // 5}


def test_pipe_runner_writing_to_an_ngspice_that_has_ended(rundir, silent):
    """The order the race hides, made certain: the stand-in answers the first batch and
    ends; the next batch is written only once it has ended."""
    silent("ngspice", STAND_INS_DIR / "answers_once_then_ends")
    (rundir / "deck.cir").write_text("")
    with independent_run.Ngspice(rundir / "deck.cir", rundir / "run.log") as ng:
        assert ng.proc.wait() == 0
        with pytest.raises(independent_run.NgspiceError,
                           match=r"ngspice ended \(exit 0\) during 'tran 1n': it printed nothing"):
            ng.send(["tran 1n"])
    assert ng.proc.stdin.closed and ng.log.closed
