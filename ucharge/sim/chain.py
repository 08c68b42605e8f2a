"""Use case 1 bench: a four-stage eel_buf chain, stage k on CK(k)/PULSE(k), PRBS7 data
from an ideal dual-rail source on the phase before CK0, 10 fF on every output rail.

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain --extracted    # Magic-extracted, R and C
    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain --netlist PATH # any eel_buf netlist

Both corners run in parallel (one ngspice process each); writes reports/chain.md (residual,
settled level, high level, Verilog match); exit status 1 when a gate fails.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ucharge import kit
from ucharge.sim import measure, session, stimulus, verilog_match
from ucharge.sim.netlist import instance, tracks
from ucharge.sim.session import Bench
from ucharge.spec import CORNERS, SPEC

EB = SPEC["energy_bench"]
SCHEMATIC = kit.ROOT / "views" / "spice" / "eel_buf.spice"
REPORT = kit.ROOT / "reports" / "chain.md"
FREQ = SPEC["power_clock"]["frequencies_hz"][0]


@dataclass(frozen=True)
class ChainSetup:
    freq_hz: float = FREQ
    stages: int = EB["stages"]
    warmup: int = EB["warmup_cycles"]
    measured: int = EB["measured_cycles"]
    load_f: float = EB["load_ff_per_output"] * 1e-15
    steps_per_quarter: int = 400     # 25 ps at 25 MHz: about 30 s a corner extracted

    @property
    def clk(self) -> stimulus.Clocking:
        return stimulus.Clocking(self.freq_hz)

    @property
    def cycles(self) -> int:
        return self.warmup + self.measured

    @property
    def tstop(self) -> float:
        """End of the last stage's last wait quarter."""
        return self.clk.start(self.stages - 1, self.cycles)

    @property
    def tstep(self) -> float:
        return self.clk.quarter / self.steps_per_quarter

    def bits(self) -> list:
        return stimulus.prbs7(self.cycles)


def extracted(rundir, cell: str = "eel_buf") -> dict:
    """{corner: Magic-extracted netlist with R and C at the corner's RC}."""
    from ucharge.signoff.extract import extract_cell
    return {c: extract_cell(cell, c, Path(rundir) / "extract") for c in CORNERS}


def chain_bench(netlist, setup: ChainSetup, prefix: str = "ch", cell: str = "eel_buf") -> Bench:
    """The chain as one bench; every node name starts with `prefix`."""
    clk, p, lines = setup.clk, prefix, []
    lines.append(f"V{p}pwr {p}_vpwr 0 {clk.vdd}")
    lines.append(stimulus.pwl_line(f"V{p}a", f"{p}_a", "0", stimulus.data_points(clk, setup.bits(), 1)))
    lines.append(stimulus.pwl_line(f"V{p}ab", f"{p}_ab", "0", stimulus.data_points(clk, setup.bits(), 0)))
    probes = []
    phases = {k % 4: k for k in range(setup.stages) if k < 4}
    row = tracks({j: f"{p}_ck{k}" for j, k in phases.items()}, {j: f"{p}_pl{k}" for j, k in phases.items()})
    for k in range(setup.stages):
        ph = k % 4
        a, ab = (f"{p}_a", f"{p}_ab") if k == 0 else (f"{p}_y{k - 1}", f"{p}_yb{k - 1}")
        y, yb, ck, pl = f"{p}_y{k}", f"{p}_yb{k}", f"{p}_ck{k}", f"{p}_pl{k}"
        lines.append(stimulus.pwl_line(f"V{p}ck{k}", ck, "0", stimulus.ck_points(clk, ph, setup.cycles)))
        lines.append(stimulus.pwl_line(f"V{p}pl{k}", pl, "0", stimulus.pulse_points(clk, ph, setup.cycles)))
        lines.append(instance(netlist, cell, f"{p}s{k}", {
            "A": a, "AB": ab, "CK": ck, "PULSE": pl, "Y": y, "YB": yb,
            "VGND": "0", "VNB": "0", "VPB": f"{p}_vpwr", "VPWR": f"{p}_vpwr", **row}))
        lines.append(f"C{p}y{k} {y} 0 {setup.load_f:.6g}")
        lines.append(f"C{p}yb{k} {yb} 0 {setup.load_f:.6g}")
        probes += [f"v({y})", f"v({yb})", f"v({ck})", f"v({pl})", f"i(v{p}ck{k})", f"i(v{p}pl{k})"]
    return Bench(name=f"chain {p}", lines=lines, probes=probes)


def run(netlist, rundir, setup: ChainSetup = ChainSetup(), corners=None):
    """Both corners in parallel, one ngspice process each. `netlist` is one eel_buf
    netlist or {corner: netlist} (extracted netlists differ by RC corner).
    Returns ({corner: wrdata file}, {corner: seconds})."""
    corners = list(corners or CORNERS)
    per = netlist if isinstance(netlist, dict) else {c: netlist for c in corners}
    jobs = {c: ([chain_bench(per[c], setup)], [Path(per[c]).resolve()]) for c in corners}
    return session.run_corners(jobs, setup.tstop, setup.tstep, rundir)


def shown(netlist) -> str:
    if isinstance(netlist, dict):
        return ", ".join(f"{c}: {shown(p)}" for c, p in netlist.items())
    p = Path(netlist).resolve()
    return str(p.relative_to(kit.ROOT)) if p.is_relative_to(kit.ROOT) else str(p)


def report(netlist, results: dict, setup: ChainSetup, match: dict, model) -> tuple:
    """Markdown: residual and settled level per stage/rail/corner, high level, energy."""
    limit = SPEC["limits"]["wait_residual_eel_mv"]
    lines = ["# Four-stage eel_buf chain", "",
             f"Netlist: `{shown(netlist)}`. "
             f"{setup.freq_hz / 1e6:g} MHz trapezoidal power clocks at {setup.clk.vdd} V, "
             f"PRBS7 (x^7+x^6+1, seed 0x{int(EB['data']['seed']):02X}, msb first) from an ideal "
             f"dual-rail source on the phase before CK0, {setup.load_f * 1e15:g} fF on every output "
             f"rail, {setup.warmup} warm-up and {setup.measured} measured cycles. "
             f"Written by `python -m ucharge.sim.chain"
             f"{' --extracted' if isinstance(netlist, dict) else ' --netlist ' + shown(netlist)}`.", "",
             f"Residual: max |V| over the last 10% of every measured wait quarter (gate "
             f"<= {limit} mV). Settled: max |V| while PULSE is high (from the plateau's start, so it "
             f"also shows how fast MNR empties the rail). High level: min over the "
             f"middle half of every hold quarter of the rail that is high.", "",
             "| corner | stage | rail | residual mV | settled mV | high level V | gate |",
             "|---|---|---|---|---|---|---|"]
    verdict = True
    for corner, m in results.items():
        for (k, rail), r in sorted(m["residual"].items()):
            ok = r * 1e3 <= limit
            verdict &= ok
            hi = m["high"].get((k, rail))
            lines.append(f"| {corner} | {k} | {rail} | {r * 1e3:.2f} | {m['settled'][(k, rail)] * 1e3:.2f} | "
                         f"{'-' if hi is None else f'{hi:.3f}'} | {'pass' if ok else 'FAIL'} |")
    lines += ["", "Swing: the lowest high level. CK energy: net V*I of the CK sources over the "
              "measured cycles, per cycle and stage (the PULSE energy needs a finer step than this "
              "bench's; see the independent Liberty bench).", "",
              "| corner | swing V | of VDD | CK energy fJ/cycle/stage |", "|---|---|---|---|"]
    for corner, m in results.items():
        sw = min(m["high"].values())
        lines.append(f"| {corner} | {sw:.3f} | {sw / setup.clk.vdd:.1%} | {m['energy_ck'] * 1e15:.2f} |")
    lines += ["", "Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle "
              f"of every hold quarter of every measured cycle, vs Icarus on `{shown(model)}`):", ""]
    for corner, bad in match.items():
        verdict &= not bad
        lines.append(f"- {corner}: " + ("match" if not bad else f"{len(bad)} MISMATCHES, first {bad[:3]}"))
    lines += ["", f"Verdict: {'PASS' if verdict else 'FAIL'}", ""]
    return "\n".join(lines), verdict


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", default=str(SCHEMATIC), help="eel_buf netlist (default: the schematic)")
    ap.add_argument("--extracted", action="store_true",
                    help="use the Magic-extracted netlist with R and C of each corner instead")
    ap.add_argument("--rundir", default=str(kit.BUILD / "sim" / "chain"))
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--model", default=str(verilog_match.MODEL), help="Verilog model of eel_buf")
    args = ap.parse_args(argv)
    setup = ChainSetup()
    rundir = kit.run_dir(*Path(args.rundir).resolve().relative_to(kit.BUILD).parts)
    netlist = args.netlist
    if args.extracted:
        netlist = extracted(rundir)
    files, seconds = run(netlist, rundir, setup)
    print(", ".join(f"{c}: {s:.0f} s" for c, s in seconds.items()))
    results = {c: measure.chain_figures(session.read_wrdata(f), setup) for c, f in files.items()}
    try:
        model = verilog_match.read_model(verilog_match.run_model(args.model, setup, rundir / "icarus"))
        match = {c: verilog_match.compare(session.read_wrdata(f), model, setup) for c, f in files.items()}
    except (OSError, RuntimeError) as err:          # no model or no samples: a failure
        match = {c: [str(err)] for c in files}
    text, verdict = report(netlist, results, setup, match, args.model)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
