"""Committed reports that a run remakes from simulation or tool results (reports/).

A simulated figure's last digits differ from machine to machine, so a run does not write
its own digits over the committed ones. `write` puts the run's texts in build/fresh/ and
writes the committed files anew only when one of them differs: in a word, a line or the
count of figures, or in a figure by more than the specification's tolerance for a
committed figure against a regenerated one (SPEC.md, Definitions, Tolerances: 1 %,
spec.yaml `limits.liberty_regen_rel`). A figure printed with decimals may differ by one
unit of its last printed digit more (the rounding of each side); a whole number has no
such unit, so a count below 100 must be equal. The files one command writes together are
decided together, so the committed ones always come from one run. A report made from
another committed file names that file's digest, so a change to it is a change in words.

CI runs the tests, not the commands: `stale` holds a committed file to the text the
tests' own run of its command gives, by the same rule, so a committed figure that no run
gives fails CI where `write` would have written it anew."""
import hashlib
import re
from pathlib import Path

from ucharge import kit
from ucharge.spec import SPEC

REL = SPEC["limits"]["liberty_regen_rel"]
FRESH = kit.BUILD / "fresh"
# a figure: not part of a name (tt_025C_3v30, CK0, PULSE0..3, sha256_...), a full stop may follow
FIGURE = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?!\w|\.\w)")


def _unit(token: str) -> float:
    """One unit of the last printed digit of a decimal figure; 0 for a whole number."""
    mantissa, _, exp = token.lower().partition("e")
    if "." not in mantissa:
        return 0.0
    return 10.0 ** (int(exp or 0) - len(mantissa.split(".")[1]))


def within(old: str, new: str, rel: float = REL) -> bool:
    """Two printed figures within `rel` of the larger, plus one unit of the last digit."""
    a, b = float(old), float(new)
    return abs(a - b) <= rel * max(abs(a), abs(b)) + max(_unit(old), _unit(new))


def differences(old: str, new: str, rel: float = REL) -> list:
    """What tells `new` from `old` past the tolerance; [] means the committed text stands."""
    a, b = old.splitlines(), new.splitlines()
    if len(a) != len(b):
        return [f"{len(a)} lines committed, {len(b)} in this run"]
    found = []
    for n, (la, lb) in enumerate(zip(a, b), 1):
        if FIGURE.sub("#", la) != FIGURE.sub("#", lb):
            found.append(f"line {n}: words differ: {la.strip()[:100]!r} -> {lb.strip()[:100]!r}")
            continue
        found += [f"line {n}: committed {x}, this run {y} (beyond {rel:.0%})"
                  for x, y in zip(FIGURE.findall(la), FIGURE.findall(lb)) if not within(x, y, rel)]
    return found


def digest(text: str) -> str:
    """The digest of an input's text, as a report names it (one word, no figure in it)."""
    return "sha256_" + hashlib.sha256(text.encode()).hexdigest()[:16]


def fresh_path(path) -> Path:
    """Where a run keeps its own text of a committed file."""
    path = Path(path).resolve()
    return FRESH / (path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else Path("elsewhere", path.name))


def stale(path, text: str, rel: float = REL) -> list:
    """What tells this run's `text` from the committed file at `path` past the tolerance,
    each naming the file; [] when the committed file stands. The run's text is kept in
    build/fresh/ beside the one `write` keeps."""
    path = Path(path)
    own = fresh_path(path)
    own.parent.mkdir(parents=True, exist_ok=True)
    own.write_text(text)
    name = kit.shown(path)
    if not path.is_file():
        return [f"{name}: not there"]
    return [f"{name} {d}" for d in differences(path.read_text(), text, rel)]


def write(texts: dict, rel: float = REL) -> dict:
    """{path: text} of one command: every text goes to build/fresh/; all go to their
    committed paths when any differs past the tolerance (or is not there), else none.
    Returns {path: differences}; all empty means the committed files stand."""
    found = {}
    for path, text in texts.items():
        own = fresh_path(path)
        own.parent.mkdir(parents=True, exist_ok=True)
        own.write_text(text)
        path = Path(path)
        found[path] = differences(path.read_text(), text, rel) if path.is_file() else ["not there"]
    if any(found.values()):
        for path, text in texts.items():
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(text)
    for path, diffs in found.items():
        if diffs:
            print(f"{kit.shown(path)}: written, {len(diffs)} differences: " + "; ".join(diffs[:5]))
        elif any(found.values()):
            print(f"{kit.shown(path)}: written with the files of its run")
        else:
            print(f"{kit.shown(path)}: stands (this run within {rel:.0%}; its own text {kit.shown(fresh_path(path))})")
    return found
