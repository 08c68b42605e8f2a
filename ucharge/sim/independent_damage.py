"""Independent bench, part 5: damaged Liberty copies that the check must catch.

A calibrated copy of a Liberty file carries the independent figures, so the check passes
it; each damage is then applied to one entry at a time, every entry of its kind, on every
cell and pin: a factor 2 either way (every number of the file); a table's min for its max,
and a figure that is a mean or a maximum taken from its smaller part (cell_leakage_power
the smaller state, capacitance the smaller of rise and fall, max_capacitance the load the
faster edge allows, read from the file's own tables); a constraint at the other end of its
passing range; rise and fall swapped (delay, transition and power tables, the two
constraints of one timing group, rise and fall capacitance); the sense swapped
(rising/falling edge, setup/hold type, a constraint moved to the falling edge,
timing_sense, the function negated, the two leakage states exchanged); setup and hold
values swapped. Whatever a damage changes must draw a finding naming that entry; where it
changes nothing beyond the gate's tolerance it is listed as invisible.
"""
import copy
import re

import numpy as np

from ucharge.sim import independent_check as chk
from ucharge.sim.independent_deck import MAX_TRANSITION, Q
from ucharge.views import liberty

RISE_FALL = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
             ("rise_power", "fall_power"))
SENSE_SWAPS = (("rising_edge", "falling_edge"), ("setup_rising", "hold_rising"))
SENSE_MOVES = (("setup_rising", "setup_falling"), ("hold_rising", "hold_falling"))
UNATE = {"negative_unate": "positive_unate", "positive_unate": "negative_unate", "non_unate": "positive_unate"}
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


def _has_values(g) -> bool:
    return any(n == "values" for n, _ in g.attrs)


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
    """{entry label: value}: every number, table values point by point ([i][j] on two
    axes, [j] on one), and every other simple attribute as its text."""
    out = {}
    for label, g, k in numeric_entries(lib):
        n, v = g.attrs[k]
        if n == "values":
            rows = [chk.numbers(r) for r in v]
            axes = sum(1 for a, _ in g.attrs if a in ("index_1", "index_2"))
            for i, r in enumerate(rows):
                for j, x in enumerate(r):
                    out[label + ("", f"[{j}]", f"[{i}][{j}]")[axes]] = x
        elif n in ("index_1", "index_2"):
            out.update({f"{label}[{i}]": x for i, x in enumerate(chk.numbers(v))})
        else:
            out[label] = float(v[1] if n == "voltage_map" else v)
    for here, g in walk(lib):
        for n, v in g.attrs:
            if isinstance(v, str) and not _is_number(v):
                out[f"{here} {n}"] = liberty._unquote(v)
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
    found = [g for here, g in walk(lib) if here == label]
    if len(found) != 1:
        raise KeyError(f"{label}: {len(found)} groups")
    return found[0]


def _set_attr(g, name, value):
    g.attrs = [(n, value if n == name else v) for n, v in g.attrs]


def _tables(g, parent):
    """{kind: [(label, table)]} of every table under group g."""
    out = {}
    for lab, t in walk(g, parent):
        if _has_values(t):
            out.setdefault(t.kind, []).append((lab, t))
    return out


# ------------------------------------------------------------------ damages

def damages(lib) -> list:
    """[(family, entry, function(lib))]: every damage of every family on every entry of
    its kind, each function applying one damage to a copy that matches `lib`."""
    out = []
    for label, g, k in numeric_entries(lib):
        for family, f in (("x2", 2.0), ("x0.5", 0.5)):
            out.append((family, label, _scaled(label, f)))
    for here, g in walk(lib):
        if _has_values(g):
            if len(_flat(g)) > 1:
                out.append(("min for max", here, _on_group(
                    here, lambda t: _set_all(t, [min(_flat(t))] * len(_flat(t))))))
            if g.kind in chk.CONSTRAINT_TABLES:
                out.append(("constraint other end", here, _on_group(
                    here, lambda t: _set_all(t, [Q / chk.time_unit(lib)] * len(_flat(t))))))
        if g.kind == "cell":
            out += _cell_damages(here, g)
        if g.kind == "pin":
            out += _pin_damages(lib, here, g)
    return out


def _cell_damages(here, g) -> list:
    out = []
    leaks = g.find("leakage_power")
    if any(n == "cell_leakage_power" for n, _ in g.attrs) and leaks:
        out.append(("min for max", f"{here} cell_leakage_power", _on_group(here, lambda c: _set_attr(
            c, "cell_leakage_power", liberty.num(min(float(lg.attr("value")) for lg in c.find("leakage_power")))))))
    if len(leaks) == 2:
        a, b = (chk.label(here, lg) for lg in leaks)

        def exchange(c):
            x, y = c.find("leakage_power")
            wx, wy = x.attr("when"), y.attr("when")
            _set_attr(x, "when", wy)
            _set_attr(y, "when", wx)
        out.append(("sense swapped", f"{a} <-> {b}", _on_group(here, exchange)))
    return out


def _pin_damages(lib, here, g) -> list:
    out, cell = [], here.rsplit(" ", 1)[0]
    names = {n for n, _ in g.attrs}
    tables = _tables(g, cell)
    for a, b in RISE_FALL:
        if len(tables.get(a, [])) == 1 and len(tables.get(b, [])) == 1:
            out.append(("rise/fall swapped", f"{tables[a][0][0]} <-> {tables[b][0][0]}",
                        _swap_tables(tables[a][0][0], tables[b][0][0])))
    for t in g.find("timing"):
        tl = chk.label(here, t)
        if t.find("rise_constraint") and t.find("fall_constraint"):
            out.append(("rise/fall swapped", f"{tl} rise_constraint <-> fall_constraint",
                        _swap_tables(f"{tl} rise_constraint", f"{tl} fall_constraint")))
        if any(n == "timing_sense" for n, _ in t.attrs):
            old = liberty._unquote(t.attr("timing_sense"))
            out.append(("sense swapped", f"{tl} timing_sense {old} -> {UNATE.get(old, 'negative_unate')}",
                        _on_group(tl, lambda x: _set_attr(x, "timing_sense",
                                                          UNATE.get(liberty._unquote(x.attr("timing_sense")),
                                                                    "negative_unate")))))
    if {"rise_capacitance", "fall_capacitance"} <= names:
        out.append(("rise/fall swapped", f"{here} rise_capacitance <-> fall_capacitance", _on_group(
            here, lambda p: _swap_attrs(p, "rise_capacitance", "fall_capacitance"))))
        if "capacitance" in names:
            out.append(("min for max", f"{here} capacitance", _on_group(here, lambda p: _set_attr(
                p, "capacitance", liberty.num(min(float(p.attr("rise_capacitance")),
                                                  float(p.attr("fall_capacitance"))))))))
    if "max_capacitance" in names:
        out.append(("min for max", f"{here} max_capacitance", _on_group(here, lambda p: _set_attr(
            p, "max_capacitance", liberty.num(faster_load(lib, p))))))
    if "function" in names:
        f = liberty._unquote(g.attr("function"))
        out.append(("sense swapped", f"{here} function {f} -> !({f})",
                    _on_group(here, lambda p: _set_attr(
                        p, "function", f'"!({liberty._unquote(p.attr("function"))})"'))))
    types = [liberty._unquote(t.attr("timing_type")) for t in g.find("timing")]
    for a, b in SENSE_SWAPS:
        if a in types and b in types:
            out.append(("sense swapped", f"{here} {a} <-> {b}", _retype(here, {a: b, b: a})))
    for a, b in SENSE_MOVES:
        if a in types:
            out.append(("sense swapped", f"{here} {a} -> {b}", _retype(here, {a: b})))
    if "setup_rising" in types and "hold_rising" in types:
        su = {t.kind for t in [x for x in g.find("timing") if x.attr("timing_type") == "setup_rising"][0].groups}
        ho = {t.kind for t in [x for x in g.find("timing") if x.attr("timing_type") == "hold_rising"][0].groups}
        pairs = [(k, k) for k in sorted(su & ho)] if su == ho else (
            [(next(iter(su)), next(iter(ho)))] if len(su) == len(ho) == 1 else [])
        if pairs:
            out.append(("setup/hold values swapped", f"{here} setup <-> hold", _swap_many(
                [(f"{here} setup_rising {a}", f"{here} hold_rising {b}") for a, b in pairs])))
    return out


def faster_load(lib, pin) -> float:
    """The load (file units) at which the faster of the pin's rise and fall transitions
    reaches MAX_TRANSITION with its input at MAX_TRANSITION, from the file's own tables
    (interpolated, extrapolated past the last load)."""
    ts, cs = chk.time_unit(lib), chk.cap_unit(lib)
    per = []
    for kind in ("rise_transition", "fall_transition"):
        t = [x for tm in pin.find("timing") for x in tm.find(kind)][0]
        i1, i2 = np.array(chk.numbers(t.attr("index_1"))) * ts, np.array(chk.numbers(t.attr("index_2"))) * cs
        vals = np.array(_flat(t)).reshape(len(i1), len(i2)) * ts
        per.append([np.interp(MAX_TRANSITION, i1, vals[:, j]) for j in range(len(i2))])
    fast = np.minimum(*per)
    for j in range(1, len(i2)):
        if fast[j - 1] < MAX_TRANSITION <= fast[j] or j == len(i2) - 1:
            c = i2[j - 1] + (i2[j] - i2[j - 1]) * (MAX_TRANSITION - fast[j - 1]) / (fast[j] - fast[j - 1])
            return float(c / cs)
    raise ValueError("one load: no slope")


def _scaled(label, f):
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
    return _swap_many([(la, lb)])


def _swap_many(pairs):
    def apply(lib):
        for la, lb in pairs:
            a, b = _locate(lib, la), _locate(lib, lb)
            va, vb = _flat(a), _flat(b)
            _set_all(a, vb)
            _set_all(b, va)
    return apply


def _swap_attrs(g, a, b):
    va, vb = g.attr(a), g.attr(b)
    g.attrs = [(n, vb if n == a else va if n == b else v) for n, v in g.attrs]


def _retype(pin_label, mapping):
    def apply(lib):
        for t in _locate(lib, pin_label).find("timing"):
            for k, (n, v) in enumerate(t.attrs):
                if n == "timing_type" and liberty._unquote(v) in mapping:
                    t.attrs[k] = (n, mapping[liberty._unquote(v)])
    return apply


# ------------------------------------------------------------------ calibrated copies

def calibrated(lib, sim: dict):
    """A copy of `lib` whose every simulated figure is the independent one (file units)."""
    lib = copy.deepcopy(lib)
    refs, _ = chk.placed(lib, sim)
    for where, key, u in refs:
        chk.write_number(where, (0.0 if key == chk.ZERO else sim[key]) / u)
    return lib


def figures(lib, corner: str, areas: dict) -> dict:
    """The figures a Liberty file states, in the form of simulate()'s result: a check of
    the file against them compares the file with itself."""
    out = {"corner": corner, "index": chk.table_index(lib), "areas": areas}
    refs, symbols = chk.placed(lib, out)
    out.update({key: chk.read_number(where) * u for where, key, u in refs if key != chk.ZERO})
    out.update(symbols)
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
