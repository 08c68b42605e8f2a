"""The use case 1 chains (chains.py) at both corners: simulation, gates, Verilog match and
reports/chain.md, one section per chain, per corner and stage.

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain                    # extracted, every chain
    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain --schematic        # hand-written schematics
    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain --netlist ecrl_buf=PATH --chains ecrl

Exit status 1 when a gate fails, a chain's netlist cannot be made or a model does not match.
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ucharge import committed, kit
from ucharge.sim import chains as C
from ucharge.sim import measure, session, verilog_match
from ucharge.sim.chain import EB, REPORT, ChainSetup, shown
from ucharge.spec import CORNERS, SPEC

LIMIT = SPEC["limits"]["wait_residual_eel_mv"]


def netlists(chosen, rundir, override: dict, schematic: bool) -> tuple:
    """({cell: {corner: path}}, {cell: error}) for every cell of the chosen chains."""
    found, errors = {}, {}
    for cell in dict.fromkeys(c for ch in chosen for c in ch.cells):
        try:
            if cell in override:
                found[cell] = {c: Path(override[cell].replace("{corner}", c)) for c in CORNERS}
            elif schematic:
                found[cell] = {c: C.schematic(cell) for c in CORNERS}
            else:
                found[cell] = C.extracted(rundir, cell)
        except (LookupError, OSError) as err:
            errors[cell] = str(err)
    return found, errors


def _mv(x):
    return "-" if x is None else f"{x * 1e3 + 0.0:.2f}".replace("-0.00", "0.00")


def _v(x):
    return "-" if x is None else f"{x:.3f}"


def section(ch, results, match, setup, model_text, error=None) -> tuple:
    """(markdown lines, verdict) of one chain."""
    vdd = setup.clk.vdd
    lines = [f"## {ch.title}", ""]
    if error:
        return lines + [f"Not simulated: {error}", ""], False
    verdict = True
    if ch.clocked:
        gate = (f"gate <= {LIMIT} mV" if ch.residual_gate else "reported, not gated")
        lines += [f"Residual: max |V| over the last 10% of every measured wait quarter ({gate}). "
                  + ("Settled: max |V| while PULSE is high (from the plateau's start, so it also shows "
                     "how fast MNR empties the rail). " if ch.pulse else "")
                  + "High level: min over the middle half of every hold quarter of the rail that is "
                  "high" + ("; low level: max of the rail that is low there." if ch.swing_gate else "."), ""]
        if ch.swing_gate:
            lines += [f"Swing gate (reduced swing): high level >= {measure.SWING_HIGH_MIN:g} VDD "
                      f"({measure.SWING_HIGH_MIN * vdd:.3f} V) and low level <= {measure.SWING_LOW_MAX:g} VDD "
                      f"({measure.SWING_LOW_MAX * vdd:.3f} V) on every stage and rail.", "",
                      "| corner | stage | rail | residual mV | high level V | low level mV | gate |",
                      "|---|---|---|---|---|---|---|"]
        else:
            lines += ["| corner | stage | rail | residual mV | settled mV | high level V | gate |",
                      "|---|---|---|---|---|---|---|"]
        for corner, m in results.items():
            bad = C.failures(ch, m, vdd)
            verdict &= not bad
            for (k, rail), r in sorted(m["residual"].items()):
                hi, lo = m["high"].get((k, rail)), m["low"].get((k, rail))
                if ch.swing_gate:
                    ok = not measure.swing_failures({(k, rail): hi} if hi is not None else {},
                                                    {(k, rail): lo} if lo is not None else {}, vdd)
                    lines.append(f"| {corner} | {k} | {rail} | {_mv(r)} | {_v(hi)} | {_mv(lo)} | "
                                 f"{'pass' if ok else 'FAIL'} |")
                else:
                    ok = r * 1e3 <= LIMIT
                    lines.append(f"| {corner} | {k} | {rail} | {_mv(r)} | {_mv(m['settled'][(k, rail)])} | "
                                 f"{_v(hi)} | {'pass' if ok else 'FAIL'} |")
        lines += ["", "Swing: the lowest high level" + (", and the highest low level" if ch.swing_gate else "")
                  + ". CK energy: net V*I of the CK sources over the measured cycles, per cycle and "
                  "stage" + (" (the PULSE energy needs a finer step than this bench's; see the "
                             "independent Liberty bench)." if ch.pulse else "."), ""]
        if ch.swing_gate:
            lines += ["| corner | swing V | of VDD | low level mV | CK energy fJ/cycle/stage |",
                      "|---|---|---|---|---|"]
        else:
            lines += ["| corner | swing V | of VDD | CK energy fJ/cycle/stage |", "|---|---|---|---|"]
        for corner, m in results.items():
            sw = min(m["high"].values())
            low = f" {_mv(max(m['low'].values()))} |" if ch.swing_gate else ""
            lines.append(f"| {corner} | {sw:.3f} | {sw / vdd:.1%} |{low} {m['energy_ck'] * 1e15:.2f} |")
        lines += ["", "Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle "
                  f"of every hold quarter of every measured cycle, vs Icarus on {model_text}):", ""]
    else:
        lines += ["Levels of every output at the middle of every measured cycle: the lowest high "
                  "and the highest low level.", "",
                  "| corner | stage | high level V | low level mV |", "|---|---|---|---|"]
        for corner, m in results.items():
            for k, (hi, lo) in sorted(m["levels"].items()):
                lines.append(f"| {corner} | {k} | {_v(hi)} | {_mv(lo)} |")
        lines += ["", "Verilog match (logic value of Y, valid if |Y - VDD/2| >= VDD/4, at the middle of "
                  f"every measured cycle, vs Icarus on {model_text}):", ""]
    for corner, bad in match.items():
        verdict &= not bad
        if isinstance(bad, str):
            lines.append(f"- {corner}: NOT RUN ({bad})")
        else:
            lines.append(f"- {corner}: " + ("match" if not bad else f"{len(bad)} MISMATCHES, first {bad[:3]}"))
    return lines + [""], verdict


def report(chosen, nets, errors, results, matches, setup, model_dir, how, extracted=()) -> tuple:
    lines = ["# Four-stage chains", "",
             f"{setup.freq_hz / 1e6:g} MHz trapezoidal power clocks at {setup.clk.vdd} V, PRBS7 "
             f"(x^7+x^6+1, seed 0x{int(EB['data']['seed']):02X}, msb first), {setup.load_f * 1e15:g} fF "
             f"on every output rail, {setup.warmup} warm-up and {setup.measured} measured cycles; "
             f"every chain of a corner in one ngspice process. The EEL and ECRL chains are fed by an "
             f"ideal dual-rail source on the phase before CK0, the eel_in chain by a static level "
             f"that changes in the middle of CK0's wait quarter ({C.EDGE_S * 1e9:g} ns edges), the "
             f"static chain by a static level that changes at the start of every cycle (the same "
             f"edges; its supply VPWR is the 3.3 V DC source). Written by "
             f"`python -m ucharge.sim.chain{how}`.", "", "Netlists:", ""]
    styles = ", ".join(f"{c}: {SPEC['rc'][CORNERS[c]['rc']]['magic_style']}" for c in CORNERS)
    for cell, per in nets.items():
        lines.append(f"- {cell}: " + (f"Magic-extracted from source with R and C ({styles})"
                                      if cell in extracted else shown(per)))
    for cell, err in errors.items():
        lines.append(f"- {cell}: none ({err})")
    lines.append("")
    verdict = True
    for ch in chosen:
        missing = [errors[c] for c in ch.cells if c in errors]
        text, ok = section(ch, results.get(ch.name, {}), matches.get(ch.name, {}), setup,
                           ", ".join(f"`{shown(m)}`" for m in ch.models(model_dir)),
                           "; ".join(missing) or None)
        lines += text
        verdict &= ok
    lines += [f"Verdict: {'PASS' if verdict else 'FAIL'}", ""]
    return "\n".join(lines), verdict


@dataclass
class ChainRun:
    """One run of the chosen chains: what `report` needs and what the tests read."""
    chosen: list
    nets: dict                  # {cell: {corner: netlist}}
    errors: dict                # {cell: why it has no netlist}
    runnable: list              # the chains whose cells all have a netlist
    waves: dict = field(default_factory=dict)      # {corner: waveforms}
    results: dict = field(default_factory=dict)    # {chain: {corner: figures}}
    matches: dict = field(default_factory=dict)    # {chain: {corner: mismatches or why not run}}
    seconds: dict = field(default_factory=dict)
    override: dict = field(default_factory=dict)
    schematic: bool = False
    models: Path = verilog_match.MODELS


def simulate(chosen, rundir, setup, override=None, schematic=False, models=verilog_match.MODELS) -> ChainRun:
    """Every chosen chain whose cells have a netlist, both corners in one run each; the
    figures and the Verilog match of each chain and corner."""
    rundir, override = Path(rundir), override or {}
    nets, errors = netlists(chosen, rundir, override, schematic)
    run = ChainRun(list(chosen), nets, errors, [ch for ch in chosen if not any(c in errors for c in ch.cells)],
                   override=override, schematic=schematic, models=Path(models))
    if not run.runnable:
        return run
    files, run.seconds = C.run(run.runnable, {c: nets[c] for ch in run.runnable for c in ch.cells}, rundir, setup)
    run.waves = {c: session.read_wrdata(f) for c, f in files.items()}
    for ch in run.runnable:
        run.results[ch.name] = {c: C.figures(ch, w, setup) for c, w in run.waves.items()}
        try:
            model = C.model(ch, setup, rundir / "icarus" / ch.name, models)
            run.matches[ch.name] = {c: C.match(ch, w, model, setup) for c, w in run.waves.items()}
        except (OSError, RuntimeError) as err:          # no model or no samples: a failure
            run.matches[ch.name] = {c: str(err).replace(f"{kit.ROOT}/", "") for c in run.waves}
    return run


def run_report(run: ChainRun, setup) -> tuple:
    """(reports/chain.md's text, verdict) of a run, naming the command that gives it."""
    names = [ch.name for ch in run.chosen]
    how = "".join(f" --netlist {c}={shown(p)}" for c, p in run.override.items())
    how += " --schematic" if run.schematic else ""
    how += f" --chains {','.join(names)}" if names != list(C.CHAINS) else ""
    extracted = [] if run.schematic else [c for c in run.nets if c not in run.override]
    return report(run.chosen, run.nets, run.errors, run.results, run.matches, setup, run.models, how, extracted)


def _override(values) -> dict:
    out = {}
    for v in values or []:
        cell, _, path = v.rpartition("=")
        out[cell or "eel_buf"] = path
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--chains", default=",".join(C.CHAINS), help="comma-separated, of " + ", ".join(C.CHAINS))
    ap.add_argument("--netlist", action="append", metavar="[CELL=]PATH",
                    help="this netlist for CELL (default eel_buf), {corner} in PATH standing for "
                    "the corner's name; repeatable")
    ap.add_argument("--schematic", action="store_true",
                    help="every other cell's hand-written schematic (views/spice) instead of extracted")
    ap.add_argument("--extracted", action="store_true", help="Magic-extracted netlists (the default)")
    ap.add_argument("--models", default=str(verilog_match.MODELS), help="folder of the Verilog models")
    ap.add_argument("--rundir", default=str(kit.BUILD / "sim" / "chain"))
    ap.add_argument("--report", default=str(REPORT))
    args = ap.parse_args(argv)
    setup = ChainSetup()
    rundir = kit.run_dir(*Path(args.rundir).resolve().relative_to(kit.BUILD).parts)
    run = simulate([C.CHAINS[n] for n in args.chains.split(",")], rundir, setup,
                   _override(args.netlist), args.schematic, args.models)
    if run.seconds:
        print(", ".join(f"{c}: {s:.0f} s" for c, s in run.seconds.items()))
    text, verdict = run_report(run, setup)
    committed.write({Path(args.report): text})
    print(text)
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
