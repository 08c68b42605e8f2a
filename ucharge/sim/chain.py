"""Use case 1 bench: a four-stage eel_buf chain, stage k on CK(k)/PULSE(k), PRBS7 data
from an ideal dual-rail source on the phase before CK0, 10 fF on every output rail.
The other chains (ECRL, eel_in, static) are in chains.py; all of them run from here:

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain               # Magic-extracted, R and C
    PYTHONPATH=. .venv/bin/python -m ucharge.sim.chain --schematic   # hand-written schematics

Both corners run in parallel (one ngspice process each, every chain inside); writes
reports/chain.md (chain_report.py); exit status 1 when a gate fails.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

from ucharge import kit
from ucharge.sim import session, stimulus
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
    steps_per_quarter: int = 400     # 25 ps at 25 MHz: about a minute a corner, every chain extracted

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
    return kit.shown(netlist)


def main(argv=None) -> int:
    """Every chain of chains.py at both corners; see chain_report.py."""
    from ucharge.sim import chain_report
    return chain_report.main(argv)


if __name__ == "__main__":
    sys.exit(main())
