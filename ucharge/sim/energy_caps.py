"""Capacitances behind the use case 1 energies, for the physical cross-checks:
what the PULSE sources of a row charge, split into the cells' PULSE pins (Liberty) and the
tracks' wiring, and what the static row's VPWR charges per data edge.

Wiring capacitance comes from the extracted netlists (flow.energy_blocks.parse/sizes: a
net's resistor group to everything else); a device's gate capacitance is not in them, so
a pin's gate part is its Liberty capacitance less the wiring of the pin in the cell's own
extraction (the pin and, for PULSE, the cell's own PULSE0 track, as characterisation ties
them)."""
from ucharge.flow import block as blockdef
from ucharge.flow import corners as flow_corners
from ucharge.flow import energy_blocks as eb
from ucharge.views import liberty


def tied(pex, ports) -> float:
    """Capacitance (fF) of the resistor groups of `ports`, tied together, to everything
    else (capacitors inside the tied set do not count)."""
    g = pex.groups()
    inside = {g[p] for p in ports}
    return sum(c for _, a, b, c in pex.caps if (g[a] in inside) != (g[b] in inside)) * 1e15


def pin_caps(corner) -> dict:
    """{(cell, pin): fF} of the corner's Liberty file."""
    lib = liberty.read(flow_corners.liberty(corner))
    unit = 1e3 if "pf" in str(lib.attr("capacitive_load_unit")).lower() else 1.0
    return {(c.name, p.name): float(p.attr("capacitance")) * unit for c in lib.find("cell")
            for p in c.find("pin") if any(n == "capacitance" for n, _ in p.attrs)}


# The wiring of a pin in the cell's own extraction, as characterisation drives it.
PIN_WIRING = {"PULSE": ("PULSE", "PULSE0"), "A": ("A",)}


def gate_part(master, pin, corner, cell_netlists) -> dict:
    """{'liberty', 'wiring', 'gate'} fF of one cell pin."""
    lib = pin_caps(corner)[(master, pin)]
    wiring = tied(eb.parse(cell_netlists[master], master), PIN_WIRING[pin])
    return {"liberty": lib, "wiring": wiring, "gate": lib - wiring}


def pulse_split(b, block_netlist, corner, cell_netlists) -> dict:
    """The capacitance (fF) the four PULSE sources of row `b` charge: 'wiring' (the
    block's extracted PULSE nets, each to everything else), 'pins' (the Liberty PULSE
    capacitance of every cell on a PULSE track), 'cell_wiring' (those pins' wiring in the
    cells' own extractions), 'gates' = pins - cell_wiring, 'tracks' = wiring - cell_wiring
    (the tracks over the cells of other phases and the taps, the via drops), 'total' =
    wiring + gates = pins + tracks; 'cells' the cells on PULSE."""
    pex = eb.parse(block_netlist, b.name)
    wiring = sum(tied(pex, [f"PULSE{k}"]) for k in range(blockdef.PHASES))
    on = [i.master for i in blockdef.logic_insts(b) if "PULSE" in i.conns]
    parts = [gate_part(m, "PULSE", corner, cell_netlists) for m in on]
    pins = sum(p["liberty"] for p in parts)
    cell_wiring = sum(p["wiring"] for p in parts)
    return {"wiring": wiring, "pins": pins, "cell_wiring": cell_wiring, "gates": pins - cell_wiring,
            "tracks": wiring - cell_wiring, "total": wiring + pins - cell_wiring, "cells": len(on)}


def internal_energy(corner, transition_ns: float = 0.1) -> dict:
    """inv_3v3's Liberty internal energy per A edge (J), 'rise' (A rising) and 'fall' (A
    falling; beyond C_load x VDD^2), at `transition_ns`: the cell's own output charge,
    its crowbar and its channel charge."""
    import numpy as np
    lib = liberty.read(flow_corners.liberty(corner))
    pin = lib.find("cell", "inv_3v3")[0].find("pin", "A")[0]
    power = pin.find("internal_power")[0]
    out = {}
    for key, group in (("rise", "rise_power"), ("fall", "fall_power")):
        g = power.find(group)[0]
        index = [float(x) for x in g.attr("index_1")[0].strip('"').split(",")]
        values = [float(x) for x in g.attr("values")[0].strip('"').split(",")]
        out[key] = float(np.interp(transition_ns, index, values)) * 1e-12
    return out


def static_nodes(b, block_netlist, corner, cell_netlists, load_ff) -> dict:
    """{net: {...}} of every node VPWR charges in the static row (the driver's output and
    each stage's): 'wiring' its extracted net (energy_blocks.sizes), 'own' the driving
    inverter's Y wiring in its one-cell extraction (in the Liberty internal energy, so
    taken out here), 'load' the bench's, 'gate' the gate part of the inverter it drives,
    'c' = wiring - own + load + gate (fF), 'polarity' 1 where it follows D, 0 where it is
    D's inverse."""
    sizes = eb.sizes(eb.parse(block_netlist, b.name))["C_port_fF"]
    gate = gate_part("inv_3v3", "A", corner, cell_netlists)["gate"]
    own = tied(eb.parse(cell_netlists["inv_3v3"], "inv_3v3"), ["Y"])
    r = eb.roles(b)
    loaded = {n for s in r["counted"] for n in s} | set(r["dummy"])
    receivers = {i.conns.get("A") for i in blockdef.logic_insts(b)}
    out = {}
    for k, net in enumerate(r["driver"] + [s[0] for s in r["counted"]] + r["dummy"]):
        n = {"wiring": sizes[net], "own": own, "load": load_ff if net in loaded else 0.0,
             "gate": gate if net in receivers else 0.0, "polarity": k % 2}
        n["c"] = n["wiring"] - n["own"] + n["load"] + n["gate"]
        out[net] = n
    return out


def rising_edges(bits, cycles, polarity: int) -> int:
    """Rising edges, over the data edges of `cycles` (bit c replaces bit c-1), of a node
    that is D (polarity 1) or D's inverse (0)."""
    return sum(1 for c in cycles if bits[c] != bits[c - 1] and bits[c] == polarity)


def static_expected(b, block_netlist, corner, cell_netlists, load_ff, bits, cycles, vdd) -> dict:
    """The static row's VPWR energy over the data edges of `cycles` (J, whole row):
    'cv2' = sum over its nodes of C x VDD^2 x rising edges, 'internal' = every inverter's
    Liberty internal energy per A edge (the input of the first is D), 'nodes' (static_nodes
    with their 'rises')."""
    nodes = static_nodes(b, block_netlist, corner, cell_netlists, load_ff)
    for n in nodes.values():
        n["rises"] = rising_edges(bits, cycles, n["polarity"])
    e = internal_energy(corner)
    inputs = [1] + [n["polarity"] for n in list(nodes.values())[:-1]]     # D, then each node
    internal = sum(rising_edges(bits, cycles, pol) * e["rise"] + rising_edges(bits, cycles, 1 - pol) * e["fall"]
                   for pol in inputs)
    cv2 = sum(n["c"] * 1e-15 * vdd ** 2 * n["rises"] for n in nodes.values())
    return {"cv2": cv2, "internal": internal, "total": cv2 + internal, "nodes": nodes, "internal_per_edge": e}
