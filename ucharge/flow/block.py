"""A routed test block: a chain of eel_buf stages in one row, taps at both ends and between.

Stage s runs on CK(s mod 4) / PULSE(s mod 4). Placement is scripted and gap-free (cells
abut), so the met2 power-clock tracks every cell draws join into straps across the row.
The block is described once here and written as structural Verilog (STA, phase rule),
SPICE of hand schematics (LVS) and DEF (routing; ucharge/flow/defwrite.py).
"""
from dataclasses import dataclass, field

from ucharge.kit import ROOT
from ucharge.views.pins import x_line

SPICE_DIR = ROOT / "views" / "spice"
PHASES = 4


@dataclass
class Inst:
    name: str
    master: str
    x: int                                  # nm from the row start
    conns: dict = field(default_factory=dict)   # cell pin -> net (signal and clock pins)


@dataclass
class Block:
    name: str
    width: int
    insts: list
    inputs: dict          # data input port -> declared phase (the phase of its launch)
    outputs: dict         # data output port -> phase of the driving gate

    @property
    def clock_ports(self):
        return [f"CK{k}" for k in range(PHASES)] + [f"PULSE{k}" for k in range(PHASES)]

    @property
    def ports(self):
        return list(self.inputs) + list(self.outputs) + self.clock_ports


def chain(cells: dict, stages: int = 8, tap_every: int = 2, name: str = "eel_chain8") -> Block:
    """tap | (tap_every eel_buf | tap) ... ; inputs A/AB to stage 0, outputs Y/YB of the
    last stage. Block inputs are declared on the phase before stage 0's."""
    insts, x = [], 0
    ntap = 0

    def tap():
        nonlocal x, ntap
        insts.append(Inst(f"tap{ntap}", "tap", x))
        x += cells["tap"].width
        ntap += 1
    tap()
    for s in range(stages):
        k = s % PHASES
        a, ab = ("A", "AB") if s == 0 else (f"y{s - 1}", f"yb{s - 1}")
        y, yb = ("Y", "YB") if s == stages - 1 else (f"y{s}", f"yb{s}")
        insts.append(Inst(f"s{s}", "eel_buf", x, {"A": a, "AB": ab, "CK": f"CK{k}",
                                                  "PULSE": f"PULSE{k}", "Y": y, "YB": yb}))
        x += cells["eel_buf"].width
        if (s + 1) % tap_every == 0 or s == stages - 1:
            tap()
    last = (stages - 1) % PHASES
    return Block(name, x, insts, inputs={"A": PHASES - 1, "AB": PHASES - 1},
                 outputs={"Y": last, "YB": last})


# The block of CI check item 5 (SPEC.md): block input D through inv_3v3 into eel_in on CK0, then
# eel_buf and ecrl_buf stages over the four phases, two rounds; fill cells in gaps and taps
# at the row ends and at most TAP_SPAN_NM apart. A fill_1 never stands between two cells
# that draw the n-strip hvntm band (their bands would be one site apart: hvntm.2).
TAP_SPAN_NM = 15000
USECASE_ROW = ["tap", "u0", "fill_2", "s0", "s1", "tap", "fill_1", "s2", "s3", "s4", "fill_4", "tap",
               "s5", "s6", "s7", "tap"]
USECASE_STAGES = ["eel_in", "eel_buf", "ecrl_buf", "eel_buf", "ecrl_buf", "eel_buf", "ecrl_buf", "eel_buf"]


def usecase(cells: dict, name: str = "uc1_block") -> Block:
    """The row USECASE_ROW: u0 = inv_3v3 (A = block input D), s0 = eel_in on CK0 fed by
    u0, s1..s7 on CK1, CK2, ... alternating eel_buf and ecrl_buf; outputs Y/YB of s7."""
    last = len(USECASE_STAGES) - 1
    conns = {"u0": ("inv_3v3", {"A": "D", "Y": "dn"})}
    for s, master in enumerate(USECASE_STAGES):
        k = s % PHASES
        y, yb = ("Y", "YB") if s == last else (f"y{s}", f"yb{s}")
        c = {"CK": f"CK{k}", "Y": y, "YB": yb}
        c.update({"D": "dn"} if s == 0 else {"A": f"y{s - 1}", "AB": f"yb{s - 1}"})
        if master != "ecrl_buf":
            c["PULSE"] = f"PULSE{k}"
        conns[f"s{s}"] = (master, c)
    insts, x, ntap, nfill = [], 0, 0, 0
    for item in USECASE_ROW:
        if item in conns:
            master, c = conns[item]
            insts.append(Inst(item, master, x, c))
        else:
            iname = f"tap{ntap}" if item == "tap" else f"fill{nfill}"
            ntap, nfill = ntap + (item == "tap"), nfill + (item != "tap")
            master = item
            insts.append(Inst(iname, master, x))
        x += cells[master].width
    check_row(insts, cells)
    return Block(name, x, insts, inputs={"D": PHASES - 1}, outputs={"Y": last % PHASES, "YB": last % PHASES})


def check_row(insts, cells):
    """Taps at both row ends, every cell wholly within TAP_SPAN_NM of a tap, and no
    fill_1 between two logic cells (their n-strip hvntm bands would stand one site apart,
    under hvntm.2's 0.7 um)."""
    from ucharge.cells.library import LOGIC
    for a, f, b in zip(insts, insts[1:], insts[2:]):
        if f.master == "fill_1" and a.master in LOGIC and b.master in LOGIC:
            raise ValueError(f"{f.name}: fill_1 between logic cells {a.name} and {b.name}")
    taps = [(i.x, i.x + cells[i.master].width) for i in insts if i.master == "tap"]
    if insts[0].master != "tap" or insts[-1].master != "tap":
        raise ValueError("a row starts and ends with a tap")
    for i in insts:
        x0, x1 = i.x, i.x + cells[i.master].width
        # the whole cell within reach of one tap: from the tap to the cell's far edge
        near = min(t0 - x0 if t0 >= x1 else (x1 - t1 if t1 <= x0 else 0) for t0, t1 in taps)
        if near > TAP_SPAN_NM:
            raise ValueError(f"{i.name} is {near} nm from the nearest tap (> {TAP_SPAN_NM})")


# The use case 1 energy chains, one row each as a designer tiles them: a driver,
# four counted stages on CK0..CK3 and a dummy load on CK0, abutted between two taps (every
# cell stays within TAP_SPAN_NM of one; no fill is needed). Stage outputs are internal nets:
# the driver's yd/ybd, stage s's y<s>/yb<s> (s = 4 the dummy's, driving nothing).
ENERGY_KINDS = {"eel": ("eel_in", "eel_buf"), "ecrl": ("eel_in", "ecrl_buf"), "static": ("inv_3v3", "inv_3v3")}
ENERGY_STAGES = 4


def energy_chain(cells: dict, kind: str) -> Block:
    """tap | drv | s0 .. s3 | s4 (dummy) | tap. Power-clocked (eel, ecrl): drv = eel_in on
    CK3 (D a block input declared for phase 2), s on CK(s mod 4). static: six inv_3v3,
    drv's A = D. No block outputs: the dummy's outputs end the chain."""
    first, rest = ENERGY_KINDS[kind]
    dual = kind != "static"
    conns = {"drv": (first, {"D" if dual else "A": "D", "Y": "yd", **({"YB": "ybd"} if dual else {})})}
    for s in range(ENERGY_STAGES + 1):
        a = "yd" if s == 0 else f"y{s - 1}"
        c = {"A": a, "Y": f"y{s}"}
        if dual:
            k = s % PHASES
            c.update({"AB": "yb" + a[1:], "YB": f"yb{s}", "CK": f"CK{k}"})
            if rest != "ecrl_buf":
                c["PULSE"] = f"PULSE{k}"
        conns[f"s{s}"] = (rest, c)
    if dual:
        conns["drv"][1].update({"CK": f"CK{PHASES - 1}", "PULSE": f"PULSE{PHASES - 1}"})
    insts, x = [Inst("tap0", "tap", 0)], cells["tap"].width
    for name, (master, c) in conns.items():
        insts.append(Inst(name, master, x, c))
        x += cells[master].width
    insts.append(Inst("tap1", "tap", x))
    x += cells["tap"].width
    check_row(insts, cells)
    return Block(f"uc1_{kind}_chain", x, insts, inputs={"D": PHASES - 2}, outputs={})


def routable(block) -> Block:
    """The block as the router gets it: a net on one cell pin and no block port (the
    dummy stage's outputs) has nothing to route and is left out of the DEF's NETS; the
    netlists (Verilog, SPICE) keep it."""
    import dataclasses
    pins = {}
    for i in block.insts:
        for n in i.conns.values():
            pins[n] = pins.get(n, 0) + 1
    alone = {n for n, c in pins.items() if c == 1} - set(block.ports)
    insts = [dataclasses.replace(i, conns={p: n for p, n in i.conns.items() if n not in alone})
             for i in block.insts]
    return dataclasses.replace(block, insts=insts)


def logic_insts(block):
    return [i for i in block.insts if i.conns]


def verilog(block) -> str:
    """Structural Verilog of the logic cells (taps are physical only). Each data port
    carries its phase as an attribute: (* phase = k *)."""
    out = [f"// {block.name}: {len(logic_insts(block))} gates, written by ucharge.flow.block",
           f"module {block.name} ({', '.join(block.ports)});"]
    for p, k in block.inputs.items():
        out.append(f"  (* phase = {k} *) input {p};")
    for p, k in block.outputs.items():
        out.append(f"  (* phase = {k} *) output {p};")
    for p in block.clock_ports:
        out.append(f"  input {p};")
    ports = set(block.ports)
    wires = sorted({n for i in logic_insts(block) for n in i.conns.values()} - ports)
    for w in wires:
        out.append(f"  wire {w};")
    for i in logic_insts(block):
        conns = ", ".join(f".{p}({n})" for p, n in i.conns.items())
        out.append(f"  {i.master} {i.name} ({conns});")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def spice(block, views=SPICE_DIR) -> str:
    """The block as a SPICE subcircuit of the hand schematics (the folder `views`), which
    are included in full, for LVS against the merged GDS. Each instance lists its nodes in the
    order of the cell's Verilog and LEF (views/pins.py), not of its .subckt line."""
    out = [f"* {block.name}: block schematic over the hand-written cell schematics"]
    for master in sorted({i.master for i in block.insts}):
        out.append((views / f"{master}.spice").read_text().rstrip())
    out.append(f".subckt {block.name} {' '.join(block.ports)} VPWR VGND")
    for i in block.insts:
        out.append(x_line(i.name, i.master, i.conns))
    out.append(f".ends {block.name}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    import sys
    from ucharge.flow.run import main
    sys.exit(main(sys.argv[1:]))
