"""Routing figures from a routed DEF (wire length per layer, vias per type) and the short
markdown summary of a block run for reports/block.md (committed: no run times, no paths;
the step times stay in result.json)."""
import re


def _nets_section(text: str) -> str:
    m = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.S | re.M)
    return m.group(1) if m else ""


def wiring(def_text: str):
    """(layer -> wire length in nm, via name -> count, patch count) of the signal nets."""
    tokens = re.findall(r"\(|\)|;|[^\s()]+", _nets_section(def_text))
    length, vias, patches = {}, {}, 0
    i, layer, last = 0, None, None
    while i < len(tokens):
        t = tokens[i]
        if t in ("ROUTED", "NEW", "FIXED", "COVER"):
            layer, last = tokens[i + 1], None
            i += 2
            continue
        if t == "(" and layer is not None:
            j = tokens.index(")", i)
            xs = tokens[i + 1:j]
            x = last[0] if xs[0] == "*" else int(xs[0])
            y = last[1] if xs[1] == "*" else int(xs[1])
            if last is not None:
                length[layer] = length.get(layer, 0) + abs(x - last[0]) + abs(y - last[1])
            last = (x, y)
            i = j + 1
            continue
        if t == "RECT" and layer is not None:
            patches += 1
            i = tokens.index(")", i) + 1          # RECT ( dx0 dy0 dx1 dy1 ): a patch
            continue
        if t in (";", "+", "-"):
            layer, last = None, None
        elif layer is not None and last is not None and t != ")":
            vias[t] = vias.get(t, 0) + 1
        i += 1
    return length, vias, patches


def _loads(s: dict) -> str:
    """The largest driver-pin load and fanout of one STA corner (power clocks aside)."""
    loads = {p: v for p, v in s.get("loads", {}).items() if not v["clock"]}
    if not loads:
        return "no driver loads"
    cap = max(loads, key=lambda p: loads[p]["cap"])
    fan = max(loads, key=lambda p: loads[p]["fanout"])
    return (f"largest load {loads[cap]['cap'] * 1000:.2f} fF ({cap}), "
            f"largest fanout {loads[fan]['fanout']} ({fan})")


def worst_slacks(endpoints: dict) -> tuple:
    """(worst setup, worst hold) slack (ns) over {endpoint: (setup, hold)}."""
    return min(v[0] for v in endpoints.values()), min(v[1] for v in endpoints.values())


def markdown(res: dict) -> str:
    r = res
    length, vias, patches = r["wiring"]
    out = [f"# Routed block {r['top']}", "",
           "Cells: " + ", ".join(f"{n} {m}" for m, n in r["cells"].items() if n) + "; block input D "
           "through inv_3v3 into eel_in on CK0, then eel_buf and ecrl_buf stages on CK1, CK2, ... (two "
           f"rounds of the four phases); one row, {r['width_um']:.2f} x {r['height_um']:.2f} um die; scripted gap-free placement; "
           "power clocks and rails pre-routed as special nets; data nets routed by OpenROAD "
           f"(layers {r['layers']}).", "",
           "| figure | value |", "| --- | --- |",
           f"| signal nets | {r['route']['nets']} (unrouted: {len(r['route']['unrouted'])}) |",
           f"| wire length | {sum(length.values()) / 1000:.1f} um (" +
           ", ".join(f"{k} {v / 1000:.1f}" for k, v in sorted(length.items())) + ") |",
           f"| vias | {sum(vias.values())} (" + ", ".join(f"{k} {v}" for k, v in sorted(vias.items())) + ") |",
           f"| detailed-router violations | {r['route']['drvs']} |",
           f"| phase rule | {'clean' if not r['phase'] else '; '.join(r['phase'])} |",
           f"| Magic DRC (full) on merged GDS | {r['magic_drc']} |",
           f"| KLayout DRC (kit deck) on merged GDS | {r['klayout_drc']} |",
           f"| LVS (netgen, flat) | {r['lvs']} |"]
    for corner, s in r["sta"].items():
        setup, hold = worst_slacks(s["endpoints"])
        out.append(f"| STA {corner} ({s['rc']} RC) | worst setup {setup:.3f} ns, worst hold {hold:.3f} ns, "
                   f"{len(s['endpoints'])} endpoints; " + _loads(s) + "; " +
                   ("no violation" if not s["problems"] else "; ".join(s["problems"])) +
                   f"; worst fall (return-to-zero) transition {s['fall_slew']:.2f} ns" +
                   ("" if s["fall_slew_ok"] else " > max_transition (UNMET.md block_fall_transition)") + " |")
    return "\n".join(out) + "\n"
