"""Instantiate a sub-circuit by port name, whatever port order its netlist file uses
(hand schematics and Magic-extracted netlists may order ports differently)."""
from pathlib import Path


def subckt_ports(path, name: str) -> list:
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{path}: no .subckt {name}")


def instance(path, name: str, inst: str, nodes: dict) -> str:
    """An X line for sub-circuit `name` of file `path`; every port must be given."""
    ports = subckt_ports(path, name)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise ValueError(f"{inst}: ports {missing} of {name} not connected")
    return f"X{inst} " + " ".join(nodes[p] for p in ports) + f" {name}"


def tracks(ck: dict, pulse: dict) -> dict:
    """Nodes for the eight clock-track ports of an extracted cell (see
    signoff.lvs.label_tracks): track CKj on ck[j], PULSEj on pulse[j], as a tiled row
    ties them to its straps; a phase the bench does not drive is held at 0 V."""
    out = {}
    for j in range(4):
        out[f"CK{j}"] = ck.get(j, "0")
        out[f"PULSE{j}"] = pulse.get(j, "0")
    return out
