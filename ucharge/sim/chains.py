"""The use case 1 chains: four stages, 10 fF on every output rail, the spec's PRBS7, the
ChainSetup of chain.py. One ngspice process per corner runs every chain of that corner
(disjoint benches, one transient); both corners run in parallel.

- eel: four eel_buf, stage k on CK(k)/PULSE(k), fed by an ideal dual-rail source on the
  phase before CK0 (chain.chain_bench);
- ecrl: four ecrl_buf on CK(k), no PULSE, the same source;
- eel_in: eel_in on CK0/PULSE0 fed by a static level D that changes in the middle of
  CK0's wait quarter, then eel_buf on CK1..CK3;
- static: four inv_3v3 on the 3.3 V supply VPWR, D taking bit c at c*T.

Each stage's netlist is its cell's: Magic-extracted with R and C per corner by default,
any other netlist per cell on request. Extracted cells carry the eight clock tracks as
ports: the power-clocked chains tie track CKj (PULSEj) to phase j's source, the static
chain ties all eight to 0 V.
"""
from dataclasses import dataclass
from pathlib import Path

from ucharge import kit
from ucharge.sim import chain as eel_chain
from ucharge.sim import measure, session, stimulus, verilog_match
from ucharge.sim.netlist import instance, tracks
from ucharge.sim.session import Bench
from ucharge.spec import CORNERS

EDGE_S = 0.1e-9                      # edges of the static data levels (D)
SPICE = kit.ROOT / "views" / "spice"


@dataclass(frozen=True)
class Chain:
    name: str
    title: str
    prefix: str                      # every node of the bench starts with it
    first: str                       # stage 0's cell
    rest: str                        # the other stages' cell
    clocked: bool = True             # power-clocked dual-rail (else static single-rail)
    pulse: bool = True
    residual_gate: bool = True       # the 50 mV wait residual gates every output
    swing_gate: bool = False         # reduced swing: high and low levels gated in hold

    def cell(self, k: int) -> str:
        return self.first if k == 0 else self.rest

    @property
    def cells(self) -> tuple:
        return tuple(dict.fromkeys((self.first, self.rest)))

    def models(self, folder=verilog_match.MODELS) -> list:
        return [Path(folder) / f"{c}.v" for c in self.cells]


CHAINS = {c.name: c for c in (
    Chain("eel", "EEL chain: four eel_buf", "ch", "eel_buf", "eel_buf"),
    Chain("ecrl", "ECRL chain: four ecrl_buf", "ec", "ecrl_buf", "ecrl_buf",
          pulse=False, residual_gate=False, swing_gate=True),
    Chain("eel_in", "eel_in chain: eel_in, then three eel_buf", "ei", "eel_in", "eel_buf"),
    Chain("static", "Static chain: four inv_3v3", "st", "inv_3v3", "inv_3v3",
          clocked=False, pulse=False, residual_gate=False),
)}


def schematic(cell: str) -> Path:
    path = SPICE / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{cell}: no hand-written schematic {path}")
    return path


def extracted(rundir, cell: str) -> dict:
    """{corner: Magic-extracted netlist of `cell`}; a cell the library cannot build yet
    raises LookupError naming it."""
    from ucharge.cells.library import CELLS
    if cell not in CELLS:
        raise LookupError(f"{cell}: not in the cell library (ucharge.cells.library) yet, "
                          f"no layout to extract")
    return eel_chain.extracted(rundir, cell)


def clocked_bench(ch: Chain, netlists: dict, setup) -> Bench:
    """ecrl and eel_in chains (eel: chain.chain_bench); netlists = {cell: path}."""
    clk, p, bits = setup.clk, ch.prefix, setup.bits()
    lines = [f"V{p}pwr {p}_vpwr 0 {clk.vdd}"]
    if ch.first == "eel_in":
        lines.append(stimulus.pwl_line(f"V{p}d", f"{p}_d", "0",
                                       stimulus.level_points(clk, bits, -clk.quarter / 2, EDGE_S)))
    else:
        lines.append(stimulus.pwl_line(f"V{p}a", f"{p}_a", "0", stimulus.data_points(clk, bits, 1)))
        lines.append(stimulus.pwl_line(f"V{p}ab", f"{p}_ab", "0", stimulus.data_points(clk, bits, 0)))
    phases = {k % 4: k for k in range(min(setup.stages, 4))}
    row = tracks({j: f"{p}_ck{k}" for j, k in phases.items()},
                 {j: f"{p}_pl{k}" for j, k in phases.items()} if ch.pulse else {})
    probes = []
    for k in range(setup.stages):
        cell = ch.cell(k)
        y, yb, ck, pl = f"{p}_y{k}", f"{p}_yb{k}", f"{p}_ck{k}", f"{p}_pl{k}"
        nodes = {"CK": ck, "Y": y, "YB": yb, "VGND": "0", "VNB": "0",
                 "VPB": f"{p}_vpwr", "VPWR": f"{p}_vpwr", **row}
        if cell == "eel_in":
            nodes["D"] = f"{p}_d"
        else:
            nodes["A"], nodes["AB"] = (f"{p}_a", f"{p}_ab") if k == 0 else (f"{p}_y{k - 1}", f"{p}_yb{k - 1}")
        lines.append(stimulus.pwl_line(f"V{p}ck{k}", ck, "0", stimulus.ck_points(clk, k % 4, setup.cycles)))
        probes += [f"v({y})", f"v({yb})", f"v({ck})", f"i(v{p}ck{k})"]
        if ch.pulse:
            nodes["PULSE"] = pl
            lines.append(stimulus.pwl_line(f"V{p}pl{k}", pl, "0", stimulus.pulse_points(clk, k % 4, setup.cycles)))
            probes += [f"v({pl})", f"i(v{p}pl{k})"]
        lines.append(instance(netlists[cell], cell, f"{p}s{k}", nodes))
        lines.append(f"C{p}y{k} {y} 0 {setup.load_f:.6g}")
        lines.append(f"C{p}yb{k} {yb} 0 {setup.load_f:.6g}")
    if ch.first == "eel_in":
        probes.append(f"v({p}_d)")
    return Bench(name=f"chain {p}", lines=lines, probes=probes)


def static_bench(ch: Chain, netlists: dict, setup) -> Bench:
    """inv_3v3 chain on the DC supply; D carries bit c from c*T (edges EDGE_S)."""
    clk, p = setup.clk, ch.prefix
    lines = [f"V{p}pwr {p}_vpwr 0 {clk.vdd}",
             stimulus.pwl_line(f"V{p}d", f"{p}_d", "0", stimulus.level_points(clk, setup.bits(), 0.0, EDGE_S))]
    probes = [f"v({p}_d)", f"i(v{p}pwr)"]
    for k in range(setup.stages):
        a, y = (f"{p}_d" if k == 0 else f"{p}_y{k - 1}"), f"{p}_y{k}"
        lines.append(instance(netlists[ch.cell(k)], ch.cell(k), f"{p}s{k}", {
            "A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": f"{p}_vpwr", "VPWR": f"{p}_vpwr",
            **tracks({}, {})}))
        lines.append(f"C{p}y{k} {y} 0 {setup.load_f:.6g}")
        probes.append(f"v({y})")
    return Bench(name=f"chain {p}", lines=lines, probes=probes)


def bench(ch: Chain, netlists: dict, setup) -> Bench:
    if ch.name == "eel":
        return eel_chain.chain_bench(netlists["eel_buf"], setup, prefix=ch.prefix)
    return clocked_bench(ch, netlists, setup) if ch.clocked else static_bench(ch, netlists, setup)


def run(chains, netlists: dict, rundir, setup, corners=None):
    """Every chain of `chains` at each corner, one ngspice process a corner, both in
    parallel. netlists = {cell: {corner: path}}. Returns ({corner: wrdata file},
    {corner: seconds})."""
    corners = list(corners or CORNERS)
    jobs = {}
    for c in corners:
        per = {cell: netlists[cell][c] for cell in netlists}
        benches = [bench(ch, per, setup) for ch in chains]
        includes = list(dict.fromkeys(Path(per[cell]).resolve() for ch in chains for cell in ch.cells))
        jobs[c] = (benches, includes)
    return session.run_corners(jobs, setup.tstop, setup.tstep, rundir)


def figures(ch: Chain, wave: dict, setup) -> dict:
    """The chain's figures at one corner (see measure.py)."""
    p = ch.prefix
    if not ch.clocked:
        return {"levels": measure.static_levels(wave, setup, p)}
    out = {"residual": measure.residual(wave, setup, p),
           "high": measure.high_level(wave, setup, p),
           "low": measure.low_level(wave, setup, p),
           "energy_ck": measure.energy(wave, setup, p, "ck")}
    if ch.pulse:
        out["settled"] = measure.settled(wave, setup, p)
    return out


def failures(ch: Chain, figs: dict, vdd: float) -> list:
    """Gate failures of one chain at one corner (not the Verilog match): residual where
    gated, swing where gated."""
    bad = []
    if ch.residual_gate:
        bad += [f"residual {k} {r} {mv:.2f} mV" for k, r, mv in measure.residual_failures(figs["residual"])]
    if ch.swing_gate:
        bad += [f"swing {k} {r} {side} {v:.3f} V" for k, r, side, v
                in measure.swing_failures(figs["high"], figs["low"], vdd)]
    return bad


def match(ch: Chain, wave: dict, model: dict, setup) -> list:
    return verilog_match.compare(wave, model, setup, ch.prefix, static=not ch.clocked)


def model(ch: Chain, setup, rundir, folder=verilog_match.MODELS) -> dict:
    """The Icarus samples of the chain's Verilog models."""
    return verilog_match.read_model(verilog_match.run_model(ch.models(folder), setup, rundir, chain=ch.name))
