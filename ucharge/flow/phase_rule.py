"""Phase rule of a block of power-clocked cells, on its structural Verilog netlist.

A gate on CK(k) must be fed only by gates on CK(k-1 mod 4), or by a block input declared
for phase k-1 (`(* phase = k-1 *) input A;`), or by a static driver timed for that phase:
a static cell (no clock pin) whose inputs, traced back through static cells, come only
from such gates and inputs. Its PULSE pin must be on PULSE(k). STA cannot see this: a
value from the wrong phase is the return-to-zero level.
Pin directions and the clock pin come from the cells' LEF views.
"""
import re
import sys
from pathlib import Path

from ucharge.kit import ROOT
from ucharge.views.lefcheck import parse as parse_lef

PHASES = 4
LEF_DIR = ROOT / "views" / "lef"
CLOCK = re.compile(r"^CK(\d+)$")
PULSE_PIN = "PULSE"          # the wait-quarter reset pin, on PULSE(k) with CK(k)


def cell_pins(lef_dir=LEF_DIR) -> dict:
    """master -> {pin: (direction, use)} from every cell LEF in lef_dir."""
    pins = {}
    for path in sorted(Path(lef_dir).glob("*.lef")):
        for name, macro in parse_lef(path.read_text()).items():
            pins[name] = {p: (v["direction"], v["use"]) for p, v in macro["pins"].items()}
    return pins


def parse_verilog(text: str) -> dict:
    """One structural module: ports with direction and declared phase, and instances."""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    mod = {"name": None, "ports": {}, "insts": []}
    for stmt in text.split(";"):
        attrs = dict(re.findall(r"(\w+)\s*=\s*(\w+)", " ".join(re.findall(r"\(\*(.*?)\*\)", stmt))))
        stmt = re.sub(r"\(\*.*?\*\)", "", stmt).strip()
        m = re.match(r"module\s+(\w+)", stmt)
        if m:
            mod["name"] = m.group(1)
            continue
        m = re.match(r"(input|output|inout)\s+(.*)$", stmt, re.S)
        if m:
            for port in re.findall(r"\w+", m.group(2)):
                phase = int(attrs["phase"]) if "phase" in attrs else None
                mod["ports"][port] = (m.group(1), phase)
            continue
        m = re.match(r"(\w+)\s+(\w+)\s*\((.*)\)$", stmt, re.S)
        if m and m.group(1) not in ("wire", "module", "assign"):
            conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", m.group(3)))
            mod["insts"].append((m.group(1), m.group(2), conns))
    return mod


def check(mod: dict, pins: dict) -> list:
    """Violations of the phase rule (empty = the netlist obeys it)."""
    bad, phase, drivers = [], {}, {}
    for master, name, conns in mod["insts"]:
        if master not in pins:
            bad.append(f"{name}: unknown cell {master}")
            continue
        for p, net in conns.items():
            if pins[master].get(p, ("",))[0] == "OUTPUT":
                drivers.setdefault(net, []).append(name)
        clocks = [p for p, (d, use) in pins[master].items() if use == "CLOCK"]
        if not clocks:
            continue                                     # a static cell: checked through its loads
        m = CLOCK.match(conns.get(clocks[0], ""))
        if not m or mod["ports"].get(m.group(0), ("",))[0] != "input":
            bad.append(f"{name}: {clocks[0]} is on {conns.get(clocks[0])!r}, not a CKk block input")
            continue
        k = int(m.group(1)) % PHASES
        phase[name] = k
        if PULSE_PIN in pins[master] and conns.get(PULSE_PIN) != f"PULSE{k}":
            bad.append(f"{name}: on CK{k} but {PULSE_PIN} on {conns.get(PULSE_PIN)!r}")
    insts = {name: (master, conns) for master, name, conns in mod["insts"]}

    def sources(net, seen=()):
        """(kind, what, phase, via) of the block inputs and clocked gates behind `net`,
        traced back through the static cells `via`; kind: input | gate | error."""
        if net in mod["ports"] and mod["ports"][net][0] == "input":
            return [("input", f"block input {net} declared for phase", mod["ports"][net][1], seen)]
        src = drivers.get(net, [])
        if len(src) != 1:
            return [("error", f"net {net!r} has {len(src)} drivers", None, seen)]
        if src[0] in phase:
            return [("gate", src[0], phase[src[0]], seen)]
        if src[0] in seen:
            return [("error", f"static loop at {src[0]}", None, seen)]
        master, conns = insts[src[0]]
        ins = [n for p, n in sorted(conns.items()) if pins[master].get(p, ("",))[0] == "INPUT"]
        return [s for n in ins for s in sources(n, seen + (src[0],))]

    for master, name, conns in mod["insts"]:
        if name not in phase:
            continue
        want = (phase[name] - 1) % PHASES
        for p, (direction, use) in sorted(pins[master].items()):
            if direction != "INPUT" or use == "CLOCK" or p == PULSE_PIN:
                continue
            for kind, what, got, via in sources(conns.get(p)):
                through = f" through static {', '.join(via)}" if via else ""
                if kind == "error":
                    bad.append(f"{name}.{p}: {what}{through}")
                elif kind == "input" and got != want:
                    bad.append(f"{name}.{p} on CK{phase[name]}: {what} {got}{through}, needs {want}")
                elif kind == "gate" and got != want:
                    bad.append(f"{name}.{p} on CK{phase[name]}: fed by {what} on CK{got}{through}, needs CK{want}")
    for port, (direction, k) in mod["ports"].items():
        if direction == "output" and k is not None:
            src = drivers.get(port, [])
            if len(src) != 1 or phase.get(src[0]) != k:
                bad.append(f"output {port} declared for phase {k}: driven by {src}")
    return bad


def check_file(path, lef_dir=LEF_DIR) -> list:
    return check(parse_verilog(Path(path).read_text()), cell_pins(lef_dir))


if __name__ == "__main__":
    errors = check_file(sys.argv[1])
    print("\n".join(errors) or "phase rule: clean")
    sys.exit(1 if errors else 0)
