"""Independent bench, part 5: damaged Liberty copies that the check must catch.

A calibrated copy of a Liberty file carries the independent figures, so the check passes
it; each damage is then applied to one entry at a time, every entry of its kind, on every
pin: a factor 2 either way (every number of the file), a table's min for its max, a
constraint at the other end of its passing range, rise and fall swapped, the sense swapped
(rising/falling edge, setup/hold type, a constraint moved to the falling edge), setup and
hold values swapped. Whatever a damage changes must draw a finding naming that entry;
where it changes nothing beyond the gate's tolerance it is listed as invisible.
"""
import copy
import re

from ucharge.sim import independent_check as chk
from ucharge.sim.independent_deck import Q
from ucharge.views import liberty

RISE_FALL = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
             ("rise_power", "fall_power"))
SENSE_SWAPS = (("rising_edge", "falling_edge"), ("setup_rising", "hold_rising"))
SENSE_MOVES = (("setup_rising", "setup_falling"), ("hold_rising", "hold_falling"))
FAMILIES = ("x2", "x0.5", "min for max", "constraint other end", "rise/fall swapped",
            "sense swapped", "setup/hold values swapped")


# ------------------------------------------------------------------ entries of a file

def walk(g, parent=""):
    """(label, group) of every group, depth first."""
    here = chk.label(parent, g)
    yield here, g
    for s in g.groups:
        yield from walk(s, here)


def _is_number(text) -> bool:
    try:
        float(text)
        return True
    except (TypeError, ValueError):
        return False


def numeric_entries(lib) -> list:
    """[(label, group, attribute position)] of every attribute that holds figures: simple
    numbers, table values and indices, voltage_map levels."""
    out = []
    for here, g in walk(lib):
        for k, (n, v) in enumerate(g.attrs):
            if n in ("values", "index_1", "index_2"):
                out.append((f"{here}" if n == "values" else f"{here} {n}", g, k))
            elif n == "voltage_map" and isinstance(v, tuple) and len(v) == 2 and _is_number(v[1]):
                out.append((f"{here} voltage_map {v[0]}", g, k))
            elif isinstance(v, str) and _is_number(v):
                out.append((f"{here} {n}", g, k))
    return out


def flatten(lib) -> dict:
    """{entry label: number}, table values point by point ([i][j] where indexed)."""
    out = {}
    for label, g, k in numeric_entries(lib):
        n, v = g.attrs[k]
        if n == "values":
            rows = [chk.numbers(r) for r in v]
            indexed = any(a in ("index_1", "index_2") for a, _ in g.attrs)
            for i, r in enumerate(rows):
                for j, x in enumerate(r):
                    out[f"{label}[{i}][{j}]" if indexed else label] = x
        elif n in ("index_1", "index_2"):
            out.update({f"{label}[{i}]": x for i, x in enumerate(chk.numbers(v))})
        else:
            out[label] = float(v[1] if n == "voltage_map" else v)
    return out


def _map(g, k, fn):
    """Apply fn to the numbers of attribute k of g, keeping its layout."""
    n, v = g.attrs[k]
    if n in ("values", "index_1", "index_2"):
        new = tuple(liberty.quoted(fn(chk.numbers(r))) for r in v)
    elif n == "voltage_map":
        new = (v[0], liberty.num(fn([float(v[1])])[0]))
    else:
        new = liberty.num(fn([float(v)])[0])
    g.attrs[k] = (n, new)


def _values(tab):
    return [k for k, (n, _) in enumerate(tab.attrs) if n == "values"][0]


def _set_all(tab, xs):
    """Store the flat list xs into a table's values, row by row."""
    k = _values(tab)
    it = iter(xs)
    _map(tab, k, lambda row: [next(it) for _ in row])


def _flat(tab):
    return chk.numbers(tab.attrs[_values(tab)][1])


def _locate(lib, label):
    for here, g in walk(lib):
        if here == label:
            return g
    raise KeyError(label)


# ------------------------------------------------------------------ damages

def damages(lib) -> list:
    """[(family, entry, function(lib))]: every damage of every family on every entry of
    its kind, each function applying one damage to a copy that matches `lib`."""
    out = []
    for label, g, k in numeric_entries(lib):
        for family, f in (("x2", 2.0), ("x0.5", 0.5)):
            out.append((family, label, _scaled(label, g, k, f)))
    for here, g in walk(lib):
        if any(n == "values" for n, _ in g.attrs):
            if len(_flat(g)) > 1:
                out.append(("min for max", here, _on_group(
                    here, lambda t: _set_all(t, [min(_flat(t))] * len(_flat(t))))))
            if g.kind in chk.CONSTRAINT_TABLES:
                out.append(("constraint other end", here, _on_group(
                    here, lambda t: _set_all(t, [Q / chk.time_unit(lib)] * len(_flat(t))))))
        if g.kind == "pin":
            cell = here.rsplit(" ", 1)[0]
            tables = {t.kind: (lab, t) for lab, t in walk(g, cell) if any(n == "values" for n, _ in t.attrs)}
            for a, b in RISE_FALL:
                if a in tables and b in tables:
                    out.append(("rise/fall swapped", f"{tables[a][0]} <-> {tables[b][0]}",
                                _swap_tables(tables[a][0], tables[b][0])))
            types = [liberty._unquote(t.attr("timing_type")) for t in g.find("timing")]
            for a, b in SENSE_SWAPS:
                if a in types and b in types:
                    out.append(("sense swapped", f"{here} {a} <-> {b}", _retype(here, {a: b, b: a})))
            for a, b in SENSE_MOVES:
                if a in types:
                    out.append(("sense swapped", f"{here} {a} -> {b}", _retype(here, {a: b})))
            if "setup_rising" in types and "hold_rising" in types:
                out.append(("setup/hold values swapped", f"{here} setup <-> hold",
                            _swap_tables(f"{here} setup_rising rise_constraint",
                                         f"{here} hold_rising fall_constraint")))
    return out


def _scaled(label, g, k, f):
    def apply(lib):
        target = [x for x in numeric_entries(lib) if x[0] == label]
        if len(target) != 1:
            raise KeyError(f"{label}: {len(target)} entries")
        _, tg, tk = target[0]
        _map(tg, tk, lambda xs: [x * f for x in xs])
    return apply


def _on_group(label, fn):
    def apply(lib):
        fn(_locate(lib, label))
    return apply


def _swap_tables(la, lb):
    def apply(lib):
        a, b = _locate(lib, la), _locate(lib, lb)
        va, vb = _flat(a), _flat(b)
        _set_all(a, vb)
        _set_all(b, va)
    return apply


def _retype(pin_label, mapping):
    def apply(lib):
        for t in _locate(lib, pin_label).find("timing"):
            for k, (n, v) in enumerate(t.attrs):
                if n == "timing_type" and liberty._unquote(v) in mapping:
                    t.attrs[k] = (n, mapping[liberty._unquote(v)])
    return apply


# ------------------------------------------------------------------ calibrated copies

def calibrated(lib, sim: dict):
    """A copy of `lib` whose every eel_buf figure is the independent one (file units)."""
    lib = copy.deepcopy(lib)
    ts, cs, es = chk.time_unit(lib), chk.cap_unit(lib), chk.energy_unit(lib)
    cell = lib.find("cell", "eel_buf")[0]
    for p in cell.find("pin"):
        for k, (n, _) in enumerate(p.attrs):
            if n == "capacitance":
                p.attrs[k] = (n, liberty.num(sim[("cap", p.name)] / cs))
        for ip in p.find("internal_power"):
            for t in ip.groups:
                _set_all(t, [sim[("energy", p.name)] / es if t.kind == "rise_power" else 0.0])
        for g in p.find("timing"):
            tt = liberty._unquote(g.attr("timing_type"))
            for t in g.groups:
                if t.kind in chk.CONSTRAINT_TABLES:
                    _set_all(t, [sim[(p.name, chk.CONSTRAINT_KEY[tt])] / ts])
                else:
                    n = len(sim["index"][1])
                    _set_all(t, [sim[(p.name, t.kind, i // n, i % n)] / ts for i in range(len(_flat(t)))])
    return lib


def figures(lib, corner: str, areas: dict) -> dict:
    """The figures a Liberty file states, in the form of simulate()'s result: a check of
    the file against them compares the file with itself."""
    ts, cs, es = chk.time_unit(lib), chk.cap_unit(lib), chk.energy_unit(lib)
    trans, loads = chk.table_index(lib)
    out = {"corner": corner, "index": (trans, loads), "areas": areas}
    for p in lib.find("cell", "eel_buf")[0].find("pin"):
        for n, v in p.attrs:
            if n == "capacitance":
                out[("cap", p.name)] = float(v) * cs
        for ip in p.find("internal_power"):
            out[("energy", p.name)] = _flat(ip.find("rise_power")[0])[0] * es
        for g in p.find("timing"):
            tt = liberty._unquote(g.attr("timing_type"))
            for t in g.groups:
                if t.kind in chk.CONSTRAINT_TABLES:
                    out[(p.name, chk.CONSTRAINT_KEY[tt])] = _flat(t)[0] * ts
                else:
                    for i, x in enumerate(_flat(t)):
                        out[(p.name, t.kind, i // len(loads), i % len(loads))] = x * ts
    return out


# ------------------------------------------------------------------ the sweep

def names(finding: str, entry: str) -> bool:
    """Does the finding name the entry (the entry itself, its table, or its timing group)?"""
    head = finding.split(": ", 1)[0]
    words = entry.split()
    heads = {entry, re.sub(r"(\[\d+\])+$", "", entry)}
    heads |= {" ".join(words[:n]) for n in range(3, len(words))}
    return head in heads


def roundtrip(lib):
    return liberty.parse(liberty.write(lib))


def sweep(lib, sim: dict) -> list:
    """Every damage on a calibrated copy of `lib`: [(family, target, touched entries,
    findings, entries touched but named by no finding)]."""
    base = roundtrip(calibrated(lib, sim))
    if chk.check(base, sim):
        raise RuntimeError(f"calibrated copy fails: {chk.check(base, sim)[:3]}")
    before = flatten(base)
    out = []
    for family, target, fn in damages(base):
        bad = copy.deepcopy(base)
        fn(bad)
        bad = roundtrip(bad)
        after = flatten(bad)
        touched = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
        found = chk.check(bad, sim)
        unseen = [e for e in touched if not any(names(f, e) for f in found)]
        out.append((family, target, touched, found, unseen))
    return out


def invisible(records) -> list:
    """[(family, target, entry)]: entries a damage touched that no finding names, and
    damages that change no number at all (entry None)."""
    out = []
    for fam, target, touched, _, unseen in records:
        out += [(fam, target, e) for e in unseen] if touched else [(fam, target, None)]
    return out
