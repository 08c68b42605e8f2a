"""The one list of what the library does not meet yet (UNMET.md at the root).

Two tables, each keyed by its first column: figures that miss their limit or target, and
deliverables of spec.yaml `deliverables` not built and proven yet (ucharge/deliverables.py
ties each one to what proves it).

A figure is judged item by item (a corner, a frequency, a cell, as its gate names them).
A figure's row names, in its `measured` column, each item that misses and the value it
measures: "`ss 25 MHz` 60.3 mV (stage 2 Y); `tt 25 MHz` 52.0 mV". A gate fails on a miss
at an item the row does not name, on a named item whose value has moved beyond the
regeneration tolerance (SPEC.md "Definitions: Tolerances") of what the row states, on a
named item that now passes or that the gate does not measure. So the list is always
exactly the items that miss, with their values."""
import re
from dataclasses import dataclass

from ucharge.kit import ROOT

PATH = ROOT / "UNMET.md"
REL_TOL = 0.01                   # SPEC.md "Definitions: Tolerances": any figure 1 %,
ABS_TOL = {"ns": 0.0005}         # a time max(1 %, 0.5 ps)
ENTRY = re.compile(r"`([^`]+)`\s+(-?\d+(?:\.\d+)?)(?:\s+([A-Za-z%]+))?(?:\s+\(([^()]*)\))?")


class UnmetError(AssertionError):
    pass


@dataclass(frozen=True)
class Item:
    """One item of a figure: its name as the row writes it, its value in `unit`, whether
    it meets the limit, and where its worst sits (printed, not compared)."""
    name: str
    value: float
    unit: str
    passed: bool
    note: str = ""

    def entry(self) -> str:
        text = f"`{self.name}` {self.value:.4g}" + (f" {self.unit}" if self.unit else "")
        return text + (f" ({self.note})" if self.note else "")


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


def entries(measured: str, key: str = "?") -> dict:
    """{item: (value, unit)} of a row's measured column: entries "`item` value [unit]
    [(note)]" separated by ';'. Anything else in the column is malformed."""
    out, rest = {}, measured
    for m in ENTRY.finditer(measured):
        name = m.group(1)
        if name in out:
            raise UnmetError(f"UNMET.md: {key} names the item '{name}' twice")
        out[name] = (float(m.group(2)), m.group(3) or "")
        rest = rest.replace(m.group(0), "", 1)
    if not out or rest.replace(";", "").strip():
        raise UnmetError(f"UNMET.md: {key}'s measured column is not a list of \"`item` value unit (note)\" "
                         f"entries separated by ';': {measured!r}")
    return out


def listed(key: str, text=None):
    """The items the figure row of `key` names ({item: (value, unit)}), or None when the
    figure is not listed."""
    row = tables(text).get("figure", {}).get(key)
    return None if row is None else entries(row["measured"], key)


def within(value: float, stated: float, unit: str) -> bool:
    return abs(value - stated) <= max(REL_TOL * abs(stated), ABS_TOL.get(unit, 0.0))


def problems(key: str, items, text=None) -> list:
    """What is wrong between a figure's items and its UNMET.md row (see the module)."""
    items = list(items)
    names = [i.name for i in items]
    if not items or len(set(names)) != len(names):
        raise ValueError(f"{key}: a gate must give items of distinct names, got {names}")
    row = listed(key, text)
    missed = [i for i in items if not i.passed]
    if row is None:
        return [f"{key} misses its limit at {i.name} ({i.entry()}) and is not on UNMET.md" for i in missed]
    if not missed:
        return [f"{key} now meets its limit at every item ({'; '.join(i.entry() for i in items)}): "
                "remove its row from UNMET.md"]
    bad = []
    for i in items:
        if i.name not in row:
            if not i.passed:
                bad.append(f"{key} misses its limit at {i.name} ({i.entry()}), an item its UNMET.md row "
                           "does not name")
            continue
        value, unit = row[i.name]
        if i.passed:
            bad.append(f"{key} now meets its limit at {i.name} ({i.entry()}): take the item off its UNMET.md row")
        elif unit != i.unit:
            bad.append(f"{key} at {i.name}: UNMET.md states {value:g} {unit}, the gate measures in {i.unit!r}")
        elif not within(i.value, value, unit):
            bad.append(f"{key} at {i.name} measures {i.entry()}, UNMET.md states {value:g} {unit}: "
                       "beyond the regeneration tolerance, rewrite the row")
    bad += [f"UNMET.md names {key} at {n}, an item its gate does not measure ({', '.join(names)})"
            for n in row if n not in names]
    return bad


def gate(key: str, items, text=None):
    """Raises UnmetError naming every item where the figure and its UNMET.md row disagree,
    with what the row's measured column would read."""
    items = list(items)
    bad = problems(key, items, text)
    if bad:
        want = "; ".join(i.entry() for i in items if not i.passed) or "(no row)"
        raise UnmetError("; ".join(bad) + f". Its measured column would read: {want}")


def describe(items) -> str:
    """Every item, met or not, for a report line."""
    return "; ".join(i.entry() + ("" if i.passed else " missed") for i in items)
