"""Liberty text: a small writer, a parser that reads back everything the writer emits,
and the regeneration check (committed file against a regenerated one).

A Liberty file is a tree of groups `kind (name) { ... }` holding simple attributes
`name : value ;` and complex attributes `name (a, b) ;`.
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ucharge.spec import SPEC

# Tables whose values are times (the regeneration check allows max(1%, 0.5 ps) there).
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}


@dataclass
class Group:
    kind: str
    name: str = ""
    attrs: list = field(default_factory=list)    # (name, text) or (name, tuple of texts)
    groups: list = field(default_factory=list)

    def add(self, name, value):
        self.attrs.append((name, value))
        return self

    def sub(self, kind, name=""):
        g = Group(kind, name)
        self.groups.append(g)
        return g

    def attr(self, name):
        for n, v in self.attrs:
            if n == name:
                return v
        raise KeyError(f"{self.kind}({self.name}): no attribute {name}")

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


def num(x: float) -> str:
    """Six significant digits: 0.1 ps resolution on ns-scale delays."""
    return f"{x:.6g}"


def quoted(values) -> str:
    return '"' + ", ".join(num(v) for v in values) + '"'


def library_head(name: str, corner: str, c: dict) -> Group:
    """A library group with the project's units, thresholds, voltage map and operating
    conditions of corner `corner` (`c`: its spec.yaml entry)."""
    L = Group("library", name)
    for attr, value in [("delay_model", "table_lookup"), ("time_unit", '"1ns"'),
                        ("voltage_unit", '"1V"'), ("current_unit", '"1mA"'),
                        ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1kohm"')]:
        L.add(attr, value)
    L.add("capacitive_load_unit", ("1", "pf"))
    for pin in ("VPWR", "VPB"):
        L.add("voltage_map", (pin, num(c["vdd_v"])))
    for pin in ("VGND", "VNB"):
        L.add("voltage_map", (pin, "0"))
    for attr, value in [("nom_process", 1), ("nom_temperature", c["temp_c"]), ("nom_voltage", c["vdd_v"])]:
        L.add(attr, num(value))
    for edge in ("rise", "fall"):
        L.add(f"input_threshold_pct_{edge}", "50")
        L.add(f"output_threshold_pct_{edge}", "50")
        L.add(f"slew_lower_threshold_pct_{edge}", "20")
        L.add(f"slew_upper_threshold_pct_{edge}", "80")
    L.add("slew_derate_from_library", "1")
    L.add("default_fanout_load", "1")      # OpenSTA's fanout check sums fanout_load
    L.add("default_operating_conditions", corner)
    oc = L.sub("operating_conditions", corner)
    oc.add("process", "1").add("temperature", num(c["temp_c"]))
    oc.add("voltage", num(c["vdd_v"]))
    return L


def table(parent: Group, kind: str, template: str, rows, index_1=None, index_2=None):
    """A lookup table: rows is a list of lists (index_1 by index_2), or one number."""
    g = parent.sub(kind, template)
    if index_1 is not None:
        g.add("index_1", (quoted(index_1),))
    if index_2 is not None:
        g.add("index_2", (quoted(index_2),))
    if not isinstance(rows, list):
        rows = [[rows]]
    g.add("values", tuple(quoted(row) for row in rows))
    return g


# ---------------------------------------------------------------- writer

def write(g: Group, comment: str = "") -> str:
    out = []
    if comment:
        out.append("/*")
        out += [f" * {line}".rstrip() for line in comment.strip().splitlines()]
        out.append(" */")
    _write(g, 0, out)
    return "\n".join(out) + "\n"


def _write(g: Group, depth: int, out: list):
    pad = "  " * depth
    out.append(f"{pad}{g.kind} ({g.name}) {{")
    for name, v in g.attrs:
        if isinstance(v, tuple):
            sep = ", " if len(v) == 1 or not v[0].startswith('"') else ", \\\n" + pad + "    "
            args = sep.join(v)
            out.append(f"{pad}  {name} ({args});")
        else:
            out.append(f"{pad}  {name} : {v};")
    for sub in g.groups:
        _write(sub, depth + 1, out)
    out.append(f"{pad}}}")


# ---------------------------------------------------------------- parser

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
                    re.S)


def _tokens(text: str):
    pos = 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise ValueError(f"liberty: cannot read at offset {pos}")
        pos = m.end()
        t = m.group()
        if t[0].isspace() or t.startswith(("/*", "//", "\\")):
            continue
        yield t
    if pos != len(text):
        raise ValueError(f"liberty: cannot read at offset {pos}")


def _unquote(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    root = Group("root")
    stack = [root]
    i = 0
    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            if not stack:
                raise ValueError("liberty: unbalanced '}'")
            i += 1
            continue
        name, nxt = t, toks[i + 1]
        if nxt == ":":                       # simple attribute
            j = toks.index(";", i + 2)
            stack[-1].add(name, " ".join(toks[i + 2:j]))
            i = j + 1
        elif nxt == "(":                     # complex attribute or group
            j = toks.index(")", i + 2)
            args = tuple(a for a in toks[i + 2:j] if a != ",")
            if toks[j + 1] == "{":
                g = stack[-1].sub(name, ", ".join(_unquote(a) for a in args))
                stack.append(g)
                i = j + 2
            else:
                stack[-1].add(name, args)
                i = j + 2 if toks[j + 1] == ";" else j + 1
        else:
            raise ValueError(f"liberty: unexpected {nxt!r} after {name!r}")
    if len(stack) != 1 or len(root.groups) != 1:
        raise ValueError("liberty: expected exactly one library group")
    return root.groups[0]


def read(path) -> Group:
    return parse(Path(path).read_text())


# ---------------------------------------------------------------- regeneration check

def _numbers(v):
    """A value as a list of floats, or None if it is not numeric."""
    words = [w for part in (v if isinstance(v, tuple) else (v,))
             for w in _unquote(part).replace(",", " ").split()]
    try:
        return [float(w) for w in words] if words else None
    except ValueError:
        return None


def _time_unit_s(lib: Group) -> float:
    text = _unquote(lib.attr("time_unit"))
    m = re.fullmatch(r"([\d.]+)\s*(ps|ns|us)", text)
    return float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]


def compare(committed: Group, regenerated: Group, rel=None, abs_ps=None) -> list:
    """Differences between two libraries; [] means the committed one is current.
    Structure (groups, names, attributes, table indices) must match exactly; a time
    table value within max(rel, abs_ps), any other number within rel."""
    limits = SPEC["limits"]
    rel = limits["liberty_regen_rel"] if rel is None else rel
    abs_ps = limits["liberty_regen_abs_ps"] if abs_ps is None else abs_ps
    abs_time = abs_ps * 1e-12 / _time_unit_s(committed)
    diffs = []
    _cmp(committed, regenerated, committed.kind, rel, abs_time, diffs)
    return diffs


def _cmp(a: Group, b: Group, where: str, rel, abs_time, diffs):
    if (a.kind, a.name) != (b.kind, b.name):
        diffs.append(f"{where}: group {a.kind}({a.name}) vs {b.kind}({b.name})")
        return
    if [n for n, _ in a.attrs] != [n for n, _ in b.attrs]:
        diffs.append(f"{where}: attributes {[n for n, _ in a.attrs]} vs {[n for n, _ in b.attrs]}")
        return
    for (name, va), (_, vb) in zip(a.attrs, b.attrs):
        na, nb = _numbers(va), _numbers(vb)
        if name.startswith("index_") or na is None or nb is None:
            if va != vb:
                diffs.append(f"{where}.{name}: {va} vs {vb}")
            continue
        if len(na) != len(nb):
            diffs.append(f"{where}.{name}: {len(na)} vs {len(nb)} numbers")
            continue
        is_time = name == "values" and a.kind in TIME_TABLES
        for k, (x, y) in enumerate(zip(na, nb)):
            tol = max(rel * abs(x), abs_time) if is_time else rel * abs(x)
            if abs(x - y) > tol:
                diffs.append(f"{where}.{name}[{k}]: committed {x:g}, regenerated {y:g}"
                             f" (limit {tol:g})")
    if [(g.kind, g.name) for g in a.groups] != [(g.kind, g.name) for g in b.groups]:
        diffs.append(f"{where}: subgroups {[(g.kind, g.name) for g in a.groups]} vs "
                     f"{[(g.kind, g.name) for g in b.groups]}")
        return
    for k, (ga, gb) in enumerate(zip(a.groups, b.groups)):
        _cmp(ga, gb, f"{where}/{ga.kind}({ga.name or k})", rel, abs_time, diffs)


def compare_files(committed, regenerated) -> list:
    """Missing files are differences too."""
    for p in (committed, regenerated):
        if not Path(p).is_file():
            return [f"{p}: missing"]
    return compare(read(committed), read(regenerated))


if __name__ == "__main__":
    found = compare_files(sys.argv[1], sys.argv[2])
    print("\n".join(found) or "liberty: figures match")
    sys.exit(1 if found else 0)
