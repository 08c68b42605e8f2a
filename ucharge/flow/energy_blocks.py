"""The use case 1 chains as a designer builds them: each a routed block (block.
energy_chain through the block flow), extracted whole by Magic (flat, R and C, each
corner's extract style), and the extracted netlists checked before any bench uses them.

    PYTHONPATH=. .venv/bin/python -m ucharge.flow.energy_blocks [rundir]

Nets of every netlist (its .subckt ports; order as the netlist's .subckt line says, so
instantiate by name: sim.netlist.instance):
- D, the block input (eel_in's D, or the first inv_3v3's A);
- CK0..CK3, PULSE0..PULSE3, the eight tracks (the static chain's touch no device);
- VPWR, VGND: the rails; the bodies reach them through the two taps;
- yd (and ybd), the driver's output(s): the inputs of stage s0;
- y0..y3 (and yb0..yb3), the counted stages' outputs, s on CK(s mod 4)/PULSE(s mod 4);
- y4 (and yb4), the dummy's outputs (s4 on CK0/PULSE0), driving nothing.
The driver sits on CK3/PULSE3 beside s3, the dummy on CK0/PULSE0 beside s0: in the row the
tracks are shared, so the CK3 and CK0 (PULSE3, PULSE0) sources carry two cells each.
"""
import sys
import time
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from ucharge import kit
from ucharge.flow import block, defwrite, run as flow
from ucharge.signoff import lvs
from ucharge.spec import CORNERS

KINDS = tuple(block.ENERGY_KINDS)
RUNDIR = kit.BUILD / "flow" / "energy"
OUTPUTS = ("Y", "YB")
NMOS, PMOS = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


def make(kind):
    return partial(block.energy_chain, kind=kind)


def roles(b) -> dict:
    """The bench's nets of block `b` (see the module note)."""
    dual = "YB" in b.insts[1].conns
    rails = (lambda s: [f"y{s}", f"yb{s}"]) if dual else (lambda s: [f"y{s}"])
    n = block.ENERGY_STAGES
    return {"inputs": list(b.inputs), "clocks": b.clock_ports, "supplies": ["VPWR", "VGND"],
            "driver": rails("d"), "counted": [rails(s) for s in range(n)], "dummy": rails(n)}


def output_ports(b, cells) -> list:
    """(net, layer, rect nm) on each gate's output pin: labels that make every stage
    output a port of the flat extraction."""
    out = []
    for i in block.logic_insts(b):
        for p in OUTPUTS:
            if p in i.conns:
                pin = cells[i.master].pins[p]
                x0, y0, x1, y1 = pin.rects[0]
                out.append((i.conns[p], pin.layer, (i.x + x0, defwrite.MARGIN + y0, i.x + x1, defwrite.MARGIN + y1)))
    return out


def expected_ports(b) -> set:
    r = roles(b)
    return set(r["inputs"] + r["clocks"] + r["supplies"] + r["driver"] + r["dummy"]) | \
        {n for s in r["counted"] for n in s}


@dataclass
class Built:
    kind: str
    block: block.Block
    result: dict                     # the flow's result (run.run)
    gds: Path                        # merged GDS
    netlists: dict = field(default_factory=dict)   # corner -> flat R and C netlist
    times: dict = field(default_factory=dict)


def build(kind, rundir, corners=tuple(CORNERS)) -> Built:
    """Route, sign off (run.failures() must be empty) and extract block `kind`."""
    rundir = Path(rundir)
    t0 = time.time()
    res = flow.run(rundir / "flow", make(kind))
    bad = flow.failures(res)
    if bad:
        raise flow.tools.FlowError(f"{kind} chain: {bad}")
    from ucharge.cells.library import build as build_cells
    cells = build_cells(rundir / "cells")
    b = make(kind)(cells)
    out = Built(kind, b, res, Path(res["gds"]), times={"flow": time.time() - t0})
    for corner in corners:
        t0 = time.time()
        out.netlists[corner] = lvs.extract_block(out.gds, b.name, corner, rundir / "pex", output_ports(b, cells))
        out.times[f"pex_{corner}"] = time.time() - t0
    return out


# ---- the extracted netlist: parse, connectivity through its resistors, checks ----

@dataclass
class Pex:
    ports: list
    devices: list                    # (name, d, g, s, b, model)
    res: list                        # (name, a, b, ohm)
    caps: list                       # (name, a, b, farad)

    def groups(self) -> dict:
        """node -> the resistor-connected group it belongs to (its root node)."""
        up = {}

        def find(n):
            up.setdefault(n, n)
            while up[n] != n:
                up[n] = up[up[n]]
                n = up[n]
            return n
        for _, a, b_, _ in self.res:
            up[find(a)] = find(b_)
        for n in self.nodes():
            find(n)
        return {n: find(n) for n in up}

    def nodes(self) -> set:
        out = set(self.ports)
        for d in self.devices:
            out.update(d[1:5])
        for e in self.res + self.caps:
            out.update(e[1:3])
        return out


UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _value(text: str) -> float:
    t = text.lower()
    for suffix in ("meg",):
        if t.endswith(suffix):
            return float(t[:-3]) * 1e6
    num = t.rstrip("afpnumk")
    return float(num) * UNITS[t[len(num):][:1]]


def parse(path, top) -> Pex:
    """The .subckt `top` of a Magic netlist: ports, devices, resistors, capacitors."""
    text = Path(path).read_text().replace("\n+", " ")
    pex, inside = None, False
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1] == top:
            pex, inside = Pex([p for p in w[2:] if "=" not in p], [], [], []), True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Xx":
            pex.devices.append((w[0], w[1], w[2], w[3], w[4], w[5]))
        elif inside and w[0][0] in "Rr":
            pex.res.append((w[0], w[1], w[2], _value(w[3])))
        elif inside and w[0][0] in "Cc":
            pex.caps.append((w[0], w[1], w[2], _value(w[3])))
    if pex is None:
        raise ValueError(f"{path}: no .subckt {top}")
    return pex


def sizes(pex) -> dict:
    """Counts and the total capacitance (fF), and per port the capacitance of its
    resistor-connected group to everything else (fF; a coupling capacitor between two
    groups counts in both)."""
    g = pex.groups()
    members = {}
    for port in pex.ports:
        members.setdefault(g[port], port)
    per = {p: 0.0 for p in pex.ports}
    for _, a, b_, c in pex.caps:
        for n in {g[a], g[b_]}:
            if n in members:
                per[members[n]] += c * 1e15
    return {"devices": len(pex.devices), "R": len(pex.res), "C": len(pex.caps),
            "C_total_fF": sum(c for *_, c in pex.caps) * 1e15, "C_port_fF": per}


def schematic_devices(b) -> dict:
    """model -> device count of block `b` after its cells' hand schematics."""
    out = {}
    for i in b.insts:
        words = [ln.split() for ln in (block.SPICE_DIR / f"{i.master}.spice").read_text().splitlines()]
        for w in words:
            if w and w[0][0] in "XxMm" and w[-3:-2] and w[-3].startswith("sky130"):
                out[w[-3]] = out.get(w[-3], 0) + 1
    return out


def check(pex, b) -> list:
    """What is wrong with the flat netlist of block `b` (empty = sound): no R or no C;
    ports missing or extra; two ports shorted; a node with no device terminal and no port
    on its resistor group (no DC path); a body off its rail; a gate's clock pins off
    their tracks (its PMOS sources and, on an EEL cell, its MNR pair not on CK(k), the
    MNR gates not on PULSE(k)); a stage's pull-downs not gated by its inputs (a broken
    inter-stage wire); a static gate's PMOS source off VPWR, NMOS off VGND; device counts
    other than the schematics'."""
    bad = []
    if not pex.res or not pex.caps:
        bad.append(f"{len(pex.res)} resistors and {len(pex.caps)} capacitors: not a netlist with R and C")
    want, got = expected_ports(b), set(pex.ports)
    if want - got:
        bad.append(f"ports missing: {sorted(want - got)}")
    if got - want:
        bad.append(f"ports not of the block: {sorted(got - want)}")
    want_dev, got_dev = schematic_devices(b), {}
    for d in pex.devices:
        got_dev[d[5]] = got_dev.get(d[5], 0) + 1
    if got_dev != want_dev:
        bad.append(f"devices {got_dev}, the block's schematics have {want_dev}")
    g = pex.groups()
    names = {}
    for p in pex.ports:
        names.setdefault(g[p], []).append(p)
    bad += [f"ports shorted: {ps}" for ps in names.values() if len(ps) > 1]
    touched = {g[n] for d in pex.devices for n in (d[1], d[3], d[4])} | set(names)
    floating = sorted(n for n in pex.nodes() if g[n] not in touched)
    if floating:
        bad.append(f"nodes with no DC path (no device terminal, no port): {floating}")

    def on(node):
        return names.get(g[node], [f"node {g[node].split('.')[0]}"])[0]
    for name, d, gate, s, body, model in pex.devices:
        rail = {NMOS: "VGND", PMOS: "VPWR"}.get(model)
        if rail is None:
            bad.append(f"{name}: unknown device {model}")
        elif on(body) != rail:
            bad.append(f"{name} ({model}): body on {on(body)}, not {rail}")
    for i in block.logic_insts(b):
        bad += _gate_check(pex, i, on)
    return bad


def _gate_check(pex, i, on) -> list:
    c = i.conns
    y, yb = c["Y"], c.get("YB")
    if yb is None:                                    # static inverter
        want = {PMOS: "VPWR", NMOS: "VGND"}
        found = {m: [(on(d), on(s)) for _, d, g, s, _, mm in pex.devices
                     if mm == m and on(g) == c["A"] and y in (on(d), on(s))] for m in want}
        return [f"{i.name}: {m.split('__')[1]} from {y} to {sorted(set(ds) - {y})}, not {r}"
                for m, r in want.items() for ds in found[m] if set(ds) != {y, r}] + \
               [f"{i.name}: no {m.split('__')[1]} from {c['A']} to {y}" for m in want if not found[m]]
    bad, ck = [], c["CK"]
    pair = [(on(d), on(s)) for _, d, g, s, _, m in pex.devices
            if m == PMOS and on(g) in (y, yb) and {on(d), on(s)} & ({y, yb} - {on(g)})]
    if len(pair) != 2:
        bad.append(f"{i.name}: {len(pair)} cross-coupled PMOS on {y}/{yb}, not 2")
    for ds in pair:
        src = set(ds) - {y, yb}
        if src != {ck}:
            bad.append(f"{i.name}: PMOS sources on {sorted(src)}, not on its track {ck} (CK pin off the track)")
    if "A" in c:                                      # the pull-downs: MN1 A -> YB, MN2 AB -> Y
        down = sorted((on(g), ({on(d), on(s)} - {"VGND"}).pop()) for _, d, g, s, _, m in pex.devices
                      if m == NMOS and "VGND" in (on(d), on(s)) and {on(d), on(s)} & {y, yb})
        if down != sorted([(c["A"], yb), (c["AB"], y)]):
            bad.append(f"{i.name}: pull-downs (gate, drain) {down}, want {c['A']} -> {yb}, {c['AB']} -> {y}")
    if "PULSE" in c:
        pl = c["PULSE"]
        mnr = [(on(g), {on(d), on(s)}) for _, d, g, s, _, m in pex.devices
               if m == NMOS and {on(d), on(s)} & {y, yb} and (on(g) == pl or ck in (on(d), on(s)))]
        if len(mnr) != 2 or any(gg != pl or len(ds) != 2 or ck not in ds for gg, ds in mnr):
            bad.append(f"{i.name}: MNR pair {[(gg, sorted(ds)) for gg, ds in mnr]}, want gates on {pl} "
                       f"from {y}/{yb} to {ck} (PULSE or CK pin off its track)")
    return bad


# ---- ngspice: an operating point of each netlist with its ports tied as a bench ties them ----

def op_bench(netlist, b, prefix):
    """Ports tied to sources (D 0 V, CKk at VDD, PULSEk 0 V, VPWR VDD, VGND ground), 10 fF
    from every stage output to ground (the bench's loads): an operating point that is
    singular names a floating node."""
    from ucharge.sim.netlist import instance
    from ucharge.sim.session import Bench
    from ucharge.spec import VDD
    r, p = roles(b), prefix
    nodes = {"VGND": "0", "VPWR": f"{p}_vpwr", "D": f"{p}_d"}
    lines = [f"V{p}pwr {p}_vpwr 0 {VDD}", f"V{p}d {p}_d 0 0"]
    for k in range(4):
        nodes[f"CK{k}"], nodes[f"PULSE{k}"] = f"{p}_ck{k}", f"{p}_pl{k}"
        lines += [f"V{p}ck{k} {p}_ck{k} 0 {VDD}", f"V{p}pl{k} {p}_pl{k} 0 0"]
    for n in r["driver"] + [m for s in r["counted"] for m in s] + r["dummy"]:
        nodes[n] = f"{p}_{n}"
        lines.append(f"C{p}{n} {p}_{n} 0 10f")
    lines.insert(0, instance(netlist, b.name, f"{p}blk", nodes))
    return Bench(f"op {b.name}", lines, [f"v({p}_{n})" for n in r["driver"]])


def op_check(built: list, corner, rundir) -> Path:
    """One ngspice process at `corner`: the operating point of every built chain's
    netlist, the log checked (session.check_log: singular matrix, errors ...); returns
    the file of node voltages."""
    from ucharge.sim import session
    benches = [op_bench(x.netlists[corner], x.block, f"o{x.kind}") for x in built]
    files = session.run_script(corner, benches, [x.netlists[corner] for x in built],
                               ["op", "print all > op.txt"], Path(rundir) / corner, ["op.txt"])
    text = files["op.txt"].read_text()
    if "=" not in text or "nan" in text.lower():
        raise session.SimError(f"{files['op.txt']}: no operating point")
    return files["op.txt"]


def main(argv) -> int:
    rundir = Path(argv[0]) if argv else RUNDIR
    built, bad = [], []
    for kind in KINDS:
        x = build(kind, rundir / kind)
        built.append(x)
        for corner, path in x.netlists.items():
            pex = parse(path, x.block.name)
            bad += [f"{kind} {corner}: {e}" for e in check(pex, x.block)]
            s = sizes(pex)
            print(f"{x.block.name} {corner}: {s['devices']} devices, {s['R']} R, {s['C']} C, "
                  f"{s['C_total_fF']:.1f} fF; ports {' '.join(pex.ports)}")
        print(f"{x.block.name}: " + ", ".join(f"{k} {v:.1f} s" for k, v in x.times.items()))
    for corner in CORNERS:
        op_check(built, corner, rundir / "op")
    print("\n".join(bad) or "energy blocks: pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
