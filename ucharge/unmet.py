"""The one list of what the library does not meet yet (UNMET.md at the root).

Two tables, each keyed by its first column: figures that miss their limit or target, and
deliverables of spec.yaml `deliverables` not built and proven yet (ucharge/deliverables.py
ties each one to what proves it).

A gate whose figure misses its limit fails unless UNMET.md holds a row with the figure's
key; a gate whose figure passes fails while its row is still there (the row must go). So
the list is always exactly the set of figures that miss."""
import re

from ucharge.kit import ROOT

PATH = ROOT / "UNMET.md"


class UnmetError(AssertionError):
    pass


def _cells(line: str) -> list:
    """A markdown table row's cells (a pipe escaped as \\| stays inside its cell)."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def tables(text=None) -> dict:
    """{first header word after 'key': {key: {column: text}}} of every table in UNMET.md
    whose first column is `key`."""
    text = PATH.read_text() if text is None else text
    out, head = {}, None
    for line in text.splitlines():
        if not line.strip().startswith("|"):
            head = None
            continue
        cells = _cells(line)
        if cells[0] == "key":
            head = cells[1:]
            out.setdefault(head[0], {})
            continue
        if head is None or set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(head) + 1 or not re.fullmatch(r"`[A-Za-z0-9_]+`", cells[0]):
            raise UnmetError(f"UNMET.md: a malformed row under '{head[0]}': {line.strip()}")
        key = cells[0].strip("`")
        if any(key in t for t in out.values()):
            raise UnmetError(f"UNMET.md: {key} is listed twice")
        out[head[0]][key] = dict(zip(head, cells[1:]))
    return out


def rows(text=None) -> dict:
    """key -> its row (column -> text), over every table."""
    return {k: r for t in tables(text).values() for k, r in t.items()}


def gate(key: str, passed: bool, measured: str, text=None):
    """Pass/fail of one figure against the unmet list; raises UnmetError on a miss that is
    not listed, or on a listed figure that now passes."""
    listed = key in rows(text)
    if passed and listed:
        raise UnmetError(f"{key} now meets its limit ({measured}): remove its row from UNMET.md")
    if not passed and not listed:
        raise UnmetError(f"{key} misses its limit ({measured}) and is not on UNMET.md")
