"""Every ngspice deck the project writes states its corner as spec.yaml does: the kit's
model file with the corner's section (.lib), the corner's temperature (.temp), and DC
supplies and PWL sources at the corner's voltage. `python -m ucharge.sim.deckcheck
CORNER DECK...` checks written decks."""
import re
import sys
from pathlib import Path

from ucharge.spec import CORNERS, SPEC

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _lines(text):
    """Deck lines with '+' continuations joined, comments and the control block dropped."""
    out, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            control = True
        if control:
            control = not low.startswith(".endc")
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            out.append(line)
    return out


def conditions(text) -> dict:
    """{'lib': [(file, section)], 'temp': [C], 'dc': [V of every DC voltage source],
    'pwl_max': [max V of every PWL voltage source]}."""
    got = {"lib": [], "temp": [], "dc": [], "pwl_max": []}
    for line in _lines(text):
        words = line.split()
        low = words[0].lower()
        if low == ".lib" and len(words) == 3:
            got["lib"].append((words[1], words[2]))
        elif low == ".temp":
            got["temp"] += [float(w) for w in words[1:]]
        elif low.startswith("v") and len(words) >= 4:
            rest = " ".join(words[3:])
            m = re.match(rf"^(?:dc\s+)?({NUM})$", rest, re.I)
            if m:
                got["dc"].append(float(m.group(1)))
            m = re.match(r"^pwl\s*\((.*)\)$", rest, re.I)
            if m:
                vals = [float(x) for x in re.findall(NUM, m.group(1))]
                got["pwl_max"].append(max(vals[1::2]))
    return got


def check(text, corner, models_file=SPEC["process"]["models"]) -> list:
    """Differences between a deck and spec.yaml's corner; [] means it states the corner."""
    c, got, bad = CORNERS[corner], conditions(text), []
    if len(got["lib"]) != 1:
        bad.append(f"{len(got['lib'])} .lib lines (one expected)")
    for path, section in got["lib"]:
        if not path.endswith(models_file):
            bad.append(f".lib file {path} is not the kit's {models_file}")
        if section != c["models"]:
            bad.append(f".lib section {section}, corner {corner} needs {c['models']}")
    if got["temp"] != [c["temp_c"]]:
        bad.append(f".temp {got['temp']}, corner {corner} needs {c['temp_c']}")
    supplies = [v for v in got["dc"] if v != 0]
    if not supplies:
        bad.append("no DC supply")
    bad += [f"DC supply {v} V, corner {corner} needs {c['vdd_v']} V" for v in supplies if v != c["vdd_v"]]
    bad += [f"PWL source up to {v} V, corner {corner} swings {c['vdd_v']} V"
            for v in got["pwl_max"] if v > c["vdd_v"] + 1e-9]
    if got["pwl_max"] and max(got["pwl_max"]) < c["vdd_v"] - 1e-9:
        bad.append(f"no PWL source reaches {c['vdd_v']} V")
    return bad


if __name__ == "__main__":
    corner, *decks = sys.argv[1:]
    problems = [f"{d}: {p}" for d in decks for p in check(Path(d).read_text(), corner)]
    print("\n".join(problems) or "decks: pass")
    sys.exit(1 if problems else 0)
