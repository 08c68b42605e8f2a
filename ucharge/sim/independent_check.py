"""Independent bench, part 4: a Liberty file against the independent figures.

Every attribute and group of the file is either compared, or named here as no figure
(NOT_FIGURES: read for its form only); anything else is a finding, so a new entry cannot
pass unseen. Library level: units, delay_model, voltage_map (the bench's supply ties),
nom_process/temperature/voltage, operating_conditions and default_operating_conditions
(spec.yaml's corner), thresholds (the bench's 50 % delays, 20-80 % slews),
default_fanout_load (one per input: spec.yaml's max_fanout counts receivers), and each
table template where a table uses it (its axes and the simulated index). Every cell: area
(built GDS boundary and LEF SIZE), pg_pins (the LEF's power pins, the bench's ties), its
signal pins (the LEF's, with their direction and clock use); every pin, timing group,
table, capacitance, internal power, leakage state, function and sense of the simulated
cells against the simulation (CELL_PINS says what the bench measures on each pin).
Findings read "<entry>: <what>", the entry labelled as in the report: `library <attr>`,
`<cell> area`, `<cell> <pin> <timing_type> <table>[i][j]`, `<cell> leakage_power <when> value`.

Tolerances (spec.yaml limits): delays and transitions max(5 %, 2 ps); setup and hold
max(2 %, 2 ps) (tight enough to tell setup from hold); capacitances max(5 %, 0.01 fF);
energies max(5 %, 0.01 fJ); leakage max(5 %, 0.01 pW); operating conditions, areas,
thresholds, fanout load and table indices to the file's six digits.

In record mode a Check reads the file without comparing: it lists where each simulated
figure sits in the file (calibrated copies, and the file's own figures, are built on it).
"""
import re

from ucharge import kit
from ucharge.sim.independent_deck import CLOCKED
from ucharge.sim.independent_measure import DELAY_PCT, SLEW_PCT
from ucharge.spec import SPEC
from ucharge.views import liberty

LIB_DIR = kit.ROOT / "views" / "lib"
REL = SPEC["limits"]["arc_resim_rel"]
ABS_S = SPEC["limits"]["arc_resim_abs_ps"] * 1e-12
CONSTRAINT_REL = 0.02
CAP_ABS = ENERGY_ABS = 0.01e-15
LEAK_ABS = 0.01e-12
EXACT_REL = 1e-5

ARC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
CAP_KINDS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
LEAK_KINDS = ("value", "cell_leakage_power")     # a leakage_power group's value, the cell's mean
# Every cell entry is re-simulated; an entry that is not would be named here with its reason.
NOT_RESIMULATED = {}
# The bench's supply ties and the pg_type that says so.
TIES = {"VPWR": ("vdd", "primary_power"), "VPB": ("vdd", "nwell"),
        "VGND": ("gnd", "primary_ground"), "VNB": ("gnd", "pwell")}
LEF_USE = {"vdd": "POWER", "gnd": "GROUND"}
THRESHOLDS = {f"{what}_threshold_pct_{edge}": DELAY_PCT
              for what in ("input", "output") for edge in ("rise", "fall")}
THRESHOLDS.update({f"slew_{end}_threshold_pct_{edge}": pct for edge in ("rise", "fall")
                   for end, pct in (("lower", SLEW_PCT[0]), ("upper", SLEW_PCT[1]))})
THRESHOLDS["slew_derate_from_library"] = 1
FANOUT_LOAD = 1                                   # each input counts as one receiver
# Table families: template kind, axes, and the simulated index they use.
FAMILIES = {"ck": ("lu_table_template", {"variable_1": "input_net_transition",
                                         "variable_2": "total_output_net_capacitance"}),
            "inv": ("lu_table_template", {"variable_1": "input_net_transition",
                                          "variable_2": "total_output_net_capacitance"}),
            "inv_power": ("power_lut_template", {"variable_1": "input_transition_time"})}
# Attributes that state no figure the bench could re-measure (the file holds no current
# or resistance): only their form is read.
NOT_FIGURES = {"current_unit": r"[munp]?a", "pulling_resistance_unit": r"[km]?ohm"}
UNITS = {"time": {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6},
         "voltage": {"mv": 1e-3, "v": 1.0},
         "leakage": {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}}
ZERO = ("zero",)                                  # a figure the file's convention fixes at 0


class BenchError(RuntimeError):
    """The bench lacks a figure the check asks for (a bench fault, not a finding)."""


def lib_path(corner: str):
    return LIB_DIR / f"ucharge__{corner}.lib"


def tolerance(kind: str, ref: float) -> float:
    """The gate's tolerance (SI units) for an entry of `kind` whose reference is `ref`."""
    if kind in ARC_TABLES:
        return max(REL * abs(ref), ABS_S)
    if kind in CONSTRAINT_TABLES:
        return max(CONSTRAINT_REL * abs(ref), ABS_S)
    if kind in CAP_KINDS:
        return max(REL * abs(ref), CAP_ABS)
    if kind in POWER_TABLES:
        return max(REL * abs(ref), ENERGY_ABS)
    if kind in LEAK_KINDS:
        return max(REL * abs(ref), LEAK_ABS)
    return EXACT_REL * abs(ref)


def file_unit(lib, kind: str) -> float:
    """SI value of one file unit for an entry of `kind` (1 for unitless and exact ones)."""
    if kind in ARC_TABLES + CONSTRAINT_TABLES:
        return time_unit(lib)
    if kind in CAP_KINDS:
        return cap_unit(lib)
    if kind in POWER_TABLES:
        return energy_unit(lib)
    if kind in LEAK_KINDS:
        return leakage_unit(lib)
    return 1.0


def file_tolerance(lib, kind: str, ref: float) -> float:
    """tolerance() in the file's units, for a reference given in the file's units."""
    u = file_unit(lib, kind)
    return tolerance(kind, ref * u) / u


# ------------------------------------------------------------------ units and values

def _unit(text: str, table: dict, what: str) -> float:
    m = re.fullmatch(r"([\d.]+)\s*([a-zA-Z]+)", liberty._unquote(str(text)).strip())
    if not m or m.group(2).lower() not in table:
        raise ValueError(f"{what} {text} is not a unit this bench reads")
    return float(m.group(1)) * table[m.group(2).lower()]


def time_unit(lib) -> float:
    return _unit(lib.attr("time_unit"), UNITS["time"], "time_unit")


def voltage_unit(lib) -> float:
    return _unit(lib.attr("voltage_unit"), UNITS["voltage"], "voltage_unit")


def leakage_unit(lib) -> float:
    return _unit(lib.attr("leakage_power_unit"), UNITS["leakage"], "leakage_power_unit")


def cap_unit(lib) -> float:
    n, unit = lib.attr("capacitive_load_unit")
    table = {"ff": 1e-15, "pf": 1e-12}
    if unit.strip('"').lower() not in table:
        raise ValueError(f"capacitive_load_unit {unit} is not a unit this bench reads")
    return float(n) * table[unit.strip('"').lower()]


def energy_unit(lib) -> float:
    """internal_power: capacitive_load_unit x voltage_unit^2."""
    return cap_unit(lib) * voltage_unit(lib) ** 2


def numbers(v) -> list:
    parts = v if isinstance(v, tuple) else (v,)
    return [float(x) for p in parts for x in liberty._unquote(p).replace(",", " ").split()]


def committed_index(corner: str) -> dict:
    return table_index(liberty.read(lib_path(corner)))


def table_index(lib) -> dict:
    """The simulated axes, SI units, as the file's tables give them: {'ck': (CK
    transitions, loads) of eel_buf's Y cell_rise, 'inv': (A transitions, loads) of
    inv_3v3's Y cell_rise, 'inv_power': (A transitions,) of inv_3v3's A rise_power}."""
    ts, cs = time_unit(lib), cap_unit(lib)

    def tab(cell, pin, kind):
        for c in lib.find("cell", cell):
            for p in c.find("pin", pin):
                for g in p.groups:
                    for t in g.find(kind):
                        return t
        raise ValueError(f"no {cell} {pin} {kind} table to take the index from")
    out = {}
    for fam, cell, pin, kind in (("ck", "eel_buf", "Y", "cell_rise"), ("inv", "inv_3v3", "Y", "cell_rise")):
        t = tab(cell, pin, kind)
        out[fam] = ([x * ts for x in numbers(t.attr("index_1"))], [x * cs for x in numbers(t.attr("index_2"))])
    out["inv_power"] = ([x * ts for x in numbers(tab("inv_3v3", "A", "rise_power").attr("index_1"))],)
    return out


# ------------------------------------------------------------------ boolean functions

_BOOL = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!'&*|+^()])")


def boolean(expr: str, values: dict) -> int:
    """A Liberty boolean expression (! and postfix ', & * or juxtaposition, ^, | +,
    parentheses, 0 and 1) evaluated at `values` {pin: 0 or 1}."""
    toks, pos = [], 0
    while pos < len(expr.rstrip()):
        m = _BOOL.match(expr, pos)
        if not m:
            raise ValueError(f"cannot read the expression {expr!r}")
        toks.append(m.group(1))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        if i >= len(toks):
            raise ValueError(f"the expression {expr!r} ends too early")
        i += 1
        return toks[i - 1]

    def primary():
        t = take()
        if t == "(":
            v = disj()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in values:
                raise ValueError(f"{expr!r} names {t}, not an input the bench drives")
            v = values[t]
        else:
            raise ValueError(f"cannot read the expression {expr!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        return primary()

    def conj():
        v = unary()
        while peek() is not None and (peek() in "&*" or peek() in "!(" or re.fullmatch(r"[A-Za-z_]\w*|[01]", peek())):
            if peek() in "&*":
                take()
            v &= unary()
        return v

    def xor():
        v = conj()
        while peek() == "^":
            take()
            v ^= conj()
        return v

    def disj():
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v
    v = disj()
    if i != len(toks):
        raise ValueError(f"cannot read the expression {expr!r}")
    return v


def truth_table(expr: str, pins) -> dict:
    """{state: value} over every state ((pin, 0 or 1), ...) of `pins`."""
    states = [()]
    for p in pins:
        states = [s + ((p, v),) for s in states for v in (0, 1)]
    return {s: boolean(expr, dict(s)) for s in states}


def show_truth(table: dict) -> str:
    return ", ".join(f"{' '.join(f'{p}={v}' for p, v in s)} -> {o}" for s, o in sorted(table.items()))


# ------------------------------------------------------------------ what the bench measures

def _table(key_fn, family=None):
    return {"key": key_fn, "family": family}


def cell_pins(cell: str) -> dict:
    """{pin: what the bench measures}: direction, clock, capacitance-like attributes
    {attr: sim key}, internal_power {'pg': related_pg_pin or None, table: spec}, timing
    {timing_type: {'related_pin', 'sense' (sim key), tables: spec}}, function and
    max_capacitance sim keys. A table spec: {'key': sim key, or f(i) / f(i, j), 'family':
    None (scalar) or its axes}."""
    if cell == "inv_3v3":
        arc = {k: _table(lambda i, j, k=k: (cell, "Y", k, i, j), "inv") for k in ARC_TABLES}
        return {"A": {"direction": "input", "caps": {a: (cell, "cap" if a == "capacitance" else a, "A")
                                                    for a in CAP_KINDS[:3]},
                      "power": {"pg": "VPWR", **{k: _table(lambda i, d=k[:-6]: (cell, "power", "A", d, i), "inv_power")
                                                 for k in POWER_TABLES}}},
                "Y": {"direction": "output", "function": (cell, "function", "Y"),
                      "max_capacitance": (cell, "max_cap", "Y"),
                      "timing": {"combinational": {"related_pin": "A", "sense": (cell, "sense", "Y", "A"),
                                                   "tables": arc}}}}
    if cell not in CLOCKED:
        return {}
    cfg = CLOCKED[cell]
    power = {"pg": None, "fall_power": _table(ZERO)}
    pins = {"CK": {"direction": "input", "clock": True, "caps": {"capacitance": (cell, "cap", "CK")},
                   "power": dict(power, rise_power=_table((cell, "energy", "CK")))}}
    if cfg["pulse"]:
        pins["PULSE"] = {"direction": "input", "caps": {"capacitance": (cell, "cap", "PULSE")},
                         "power": dict(power, rise_power=_table((cell, "energy", "PULSE")))}
    if cfg["input"] == "dual":
        for pin in ("A", "AB"):
            pins[pin] = {"direction": "input", "caps": {"capacitance": (cell, "cap", pin)},
                         "timing": {"setup_rising": {"related_pin": "CK", "tables": {
                             "rise_constraint": _table((cell, pin, "setup", None))}},
                             "hold_rising": {"related_pin": "CK", "tables": {
                                 "fall_constraint": _table((cell, pin, "hold", None))}}}}
    else:
        pins["D"] = {"direction": "input", "caps": {"capacitance": (cell, "cap", "D")},
                     "power": {"pg": "VPWR", **{k: _table((cell, "power", "D", k[:-6])) for k in POWER_TABLES}},
                     "timing": {tt: {"related_pin": "CK", "tables": {
                         f"{e}_constraint": _table((cell, "D", kind, e)) for e in ("rise", "fall")}}
                         for tt, kind in (("setup_rising", "setup"), ("hold_rising", "hold"))}}
    for pin in ("Y", "YB"):
        pins[pin] = {"direction": "output", "timing": {
            "rising_edge": {"related_pin": "CK", "tables": {
                k: _table(lambda i, j, k=k, pin=pin: (cell, pin, k, i, j), "ck") for k in ARC_TABLES[:2]}},
            "falling_edge": {"related_pin": "CK", "tables": {
                k: _table(lambda i, j, k=k, pin=pin: (cell, pin, k, i, j), "ck") for k in ARC_TABLES[2:]}}}}
    return pins


LEAKAGE = {"inv_3v3": "A", "eel_in": "D"}        # cells with leakage states, over this input


# ------------------------------------------------------------------ what was read

def label(parent: str, g) -> str:
    if g.kind == "library":
        return "library"
    if g.kind == "cell":
        return g.name
    if g.kind == "pin":
        return f"{parent} {g.name}"
    if g.kind == "pg_pin":
        return f"{parent} pg_pin {g.name}"
    if g.kind in ("lu_table_template", "power_lut_template"):
        return f"{parent} {g.kind} {g.name}"
    if g.kind in ("timing", "leakage_power"):
        attr = "timing_type" if g.kind == "timing" else "when"
        vs = [liberty._unquote(v) for n, v in g.attrs if n == attr]
        if g.kind == "timing":
            return f"{parent} {vs[0] if len(vs) == 1 else 'timing'}"
        return f"{parent} leakage_power" + (f" {vs[0]}" if len(vs) == 1 else "")
    return f"{parent} {g.kind}"


class Reader:
    """Reads attributes and groups, remembering each; unread() lists the rest."""

    def __init__(self):
        self.attrs, self.groups = set(), set()

    def group(self, g):
        self.groups.add(id(g))
        return g

    def all(self, g, name) -> list:
        return [v for _, v in self.where(g, name)]

    def where(self, g, name) -> list:
        """[(position, value)] of every attribute `name` of g, each marked read."""
        self.group(g)
        out = []
        for k, (n, v) in enumerate(g.attrs):
            if n == name:
                self.attrs.add((id(g), k))
                out.append((k, v))
        return out

    def locate(self, g, name):
        """(position, value) of the one attribute `name` of g."""
        vs = self.where(g, name)
        if len(vs) != 1:
            raise KeyError(f"{len(vs)} {name} attributes (one expected)")
        return vs[0]

    def one(self, g, name):
        return self.locate(g, name)[1]

    def unread(self, g, parent="") -> list:
        here = label(parent, g)
        if id(g) not in self.groups:
            return [f"{here}: {g.kind} ({g.name}) is not checked by the independent bench"]
        out = [f"{here} {n}: not checked by the independent bench"
               for k, (n, _) in enumerate(g.attrs) if (id(g), k) not in self.attrs]
        for s in g.groups:
            out += self.unread(s, here)
        return out


def read_number(where) -> float:
    """The number at `where` = (group, attribute position, position in its values or None)."""
    g, k, pos = where
    v = g.attrs[k][1]
    return float(v) if pos is None else numbers(v)[pos]


def write_number(where, x: float):
    g, k, pos = where
    n, v = g.attrs[k]
    if pos is None:
        g.attrs[k] = (n, liberty.num(x))
        return
    rows = [numbers(r) for r in v]
    width = len(rows[0])
    rows[pos // width][pos % width] = x
    g.attrs[k] = (n, tuple(liberty.quoted(r) for r in rows))


# ------------------------------------------------------------------ the check

SCALE = {"ns": 1e9, "fF": 1e15, "fJ": 1e15, "pW": 1e12}


class Check:
    """One comparison of a Liberty file with the independent figures `sim`; with
    record=True it only lists where each simulated figure sits (self.refs) and the file's
    symbolic figures (self.symbols)."""

    def __init__(self, lib, sim: dict, record: bool = False):
        self.lib, self.sim, self.corner, self.record = lib, sim, sim["corner"], record
        self.cond = SPEC["corners"][self.corner]
        self.vdd = float(self.cond["vdd_v"])
        self.rows, self.bad, self.rd = [], [], Reader()
        self.refs, self.symbols, self.templates_seen = [], {}, {}

    # -- helpers
    def fail(self, entry, what):
        self.bad.append(f"{entry}: {what}")

    def row(self, entry, lib_v, ref, kind, unit, source="independent"):
        tol = tolerance(kind, ref)
        ok = abs(lib_v - ref) <= tol
        self.rows.append((entry, lib_v, ref, unit, ok, source))
        if not ok:
            s = SCALE.get(unit, 1.0)
            self.fail(entry, f"Liberty {lib_v * s:.6g} {unit}, {source} {ref * s:.6g} {unit} "
                             f"(tolerance {tol * s:.3g})")

    def ref(self, key):
        if key == ZERO:
            return 0.0
        if key not in self.sim:
            raise BenchError(f"the bench has no figure {key}")
        return self.sim[key]

    def num(self, entry, where, key, kind, unit_si, unit):
        """The simulated figure `key` against the file's number at `where`."""
        got = read_number(where) * unit_si
        if self.record:
            self.refs.append((where, key, unit_si))
            return
        self.row(entry, got, self.ref(key), kind, unit)

    def same(self, entry, got, key, show=str):
        """A symbolic figure (a sense, a truth table) against the simulated one."""
        if self.record:
            self.symbols[key] = got
        elif got != self.ref(key):
            self.fail(entry, f"{show(got)}, the bench measures {show(self.ref(key))}")

    def guarded(self, entry, fn, *args):
        try:
            fn(*args)
        except (KeyError, ValueError, IndexError, TypeError) as err:
            self.fail(entry, str(err).strip("'\""))

    def equal(self, entry, g, attr, want):
        def one():
            got = liberty._unquote(str(self.rd.one(g, attr)))
            if got != str(want):
                self.fail(entry, f"{got}, the bench needs {want}")
        self.guarded(entry, one)

    def number(self, entry, g, attr, want, kind, unit, scale=1.0, source="spec.yaml"):
        self.guarded(entry, lambda: self.row(entry, float(self.rd.one(g, attr)) * scale, want, kind,
                                             unit, source))

    def simulated(self, entry, g, attr, key, kind, unit_si, unit):
        """The one attribute `attr` of g against the simulated figure `key`."""
        def one():
            k, _ = self.rd.locate(g, attr)
            self.num(entry, (g, k, None), key, kind, unit_si, unit)
        self.guarded(entry, one)

    def index(self, entry, value, want, unit, u):
        got = [x * u for x in numbers(value)]
        if len(got) != len(want):
            raise ValueError(f"{len(got)} index points, the bench simulated {len(want)}")
        if self.record:
            return
        for k, (g, w) in enumerate(zip(got, want)):
            self.row(f"{entry}[{k}]", g, w, "index", unit, "bench")

    # -- the file
    def run(self) -> tuple:
        lib, rd = self.lib, self.rd
        rd.group(lib)
        if lib.name != f"ucharge__{self.corner}":
            self.fail("library", f"named {lib.name}, corner {self.corner} needs ucharge__{self.corner}")
        try:
            self.ts, self.cs, self.vu, self.ls = time_unit(lib), cap_unit(lib), voltage_unit(lib), leakage_unit(lib)
            for name in ("time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit"):
                rd.one(lib, name)
        except (KeyError, ValueError) as err:
            self.fail("library units", str(err).strip("'\""))
            return self.rows, self.bad + rd.unread(lib)
        self.es = self.cs * self.vu ** 2
        self.templates = {g.name: g for kind in ("lu_table_template", "power_lut_template")
                          for g in lib.find(kind)}
        self.library()
        self.cells()
        return self.rows, self.bad + rd.unread(lib)

    def library(self):
        lib, rd, corner, cond = self.lib, self.rd, self.corner, self.cond
        for name, kind in NOT_FIGURES.items():
            def unit(name=name, kind=kind):
                if not re.fullmatch(rf"\d+(\.\d+)?{kind}", liberty._unquote(rd.one(lib, name)).lower()):
                    self.fail(f"library {name}", "not a unit of its kind")
            self.guarded(f"library {name}", unit)
        self.equal("library delay_model", lib, "delay_model", "table_lookup")
        # supplies: the bench ties VPWR and VPB to VDD, VGND and VNB to 0 V
        level, vmap = {"vdd": self.vdd, "gnd": 0.0}, {}
        for v in rd.all(lib, "voltage_map"):
            if not isinstance(v, tuple) or len(v) != 2 or v[0] in vmap:
                self.fail("library voltage_map", f"{v} is not one new (name, volts) pair")
                continue
            vmap[v[0]] = float(v[1]) * self.vu
        for name in sorted(set(vmap) | set(TIES)):
            entry = f"library voltage_map {name}"
            if name not in TIES:
                self.fail(entry, "not a supply of the bench")
            elif name not in vmap:
                self.fail(entry, "missing")
            else:
                self.row(entry, vmap[name], level[TIES[name][0]], "voltage", "V", "spec.yaml")
        temp = float(cond["temp_c"])
        self.number("library nom_process", lib, "nom_process", 1.0, "process", "")
        self.number("library nom_temperature", lib, "nom_temperature", temp, "temperature", "C")
        self.number("library nom_voltage", lib, "nom_voltage", self.vdd, "voltage", "V", self.vu)
        for name, pct in THRESHOLDS.items():
            self.number(f"library {name}", lib, name, float(pct), "threshold", "", source="bench")
        self.number("library default_fanout_load", lib, "default_fanout_load", float(FANOUT_LOAD),
                    "fanout", "", source="spec.yaml max_fanout")
        self.equal("library default_operating_conditions", lib, "default_operating_conditions", corner)
        ocs = lib.find("operating_conditions")
        if len(ocs) != 1 or ocs[0].name != corner:
            self.fail("library operating_conditions", f"{[g.name for g in ocs]}, corner needs one named {corner}")
        for oc in ocs[:1]:
            rd.group(oc)
            here = "library operating_conditions"
            self.number(f"{here} process", oc, "process", 1.0, "process", "")
            self.number(f"{here} temperature", oc, "temperature", temp, "temperature", "C")
            self.number(f"{here} voltage", oc, "voltage", self.vdd, "voltage", "V", self.vu)

    def template(self, name, family):
        """The template a table of `family` uses: its kind, axes and index, checked once."""
        tpl = self.templates.get(name)
        kind, axes = FAMILIES[family]
        if tpl is None or tpl.kind != kind:
            raise ValueError(f"template {name} is not a {kind} of the library")
        seen = self.templates_seen.get(name)
        if seen is not None and seen != family:
            raise ValueError(f"template {name} serves both {seen} and {family} tables")
        if seen is None:
            self.templates_seen[name] = family
            here = label("library", tpl)
            self.rd.group(tpl)
            for var, want in axes.items():
                self.equal(f"{here} {var}", tpl, var, want)
            for n, want, unit, u in self.axes(family):
                self.guarded(f"{here} {n}", lambda n=n, w=want, un=unit, u=u:
                             self.index(f"{here} {n}", self.rd.one(tpl, n), w, un, u))

    def axes(self, family):
        idx = self.sim["index"][family]
        out = [("index_1", idx[0], "ns", self.ts)]
        if len(idx) > 1:
            out.append(("index_2", idx[1], "fF", self.cs))
        return out

    def cells(self):
        """Every cell of the file: area against the built GDS and the LEF, supply and signal
        pins against the LEF and the bench's ties; the simulated figures of each pin."""
        rd, areas = self.rd, self.sim["areas"]
        names = [c.name for c in self.lib.find("cell")]
        for n in areas:
            if n not in names:
                self.fail(n, "built cell missing from the file")
        for cell in self.lib.find("cell"):
            if cell.name not in areas:
                continue                                  # unread: reported as not checked
            rd.group(cell)
            a = areas[cell.name]
            if not self.record:
                self.number(f"{cell.name} area", cell, "area", a["gds"], "area", "um2", source="GDS boundary")
                self.number(f"{cell.name} area", cell, "area", a["lef"], "area", "um2", source="LEF SIZE")
            if a["drawn_x"] != a["boundary_x"]:
                self.fail(f"{cell.name} area", f"GDS drawing spans x {a['drawn_x']} nm, "
                                                f"its boundary {a['boundary_x']} nm")
            self.pg_pins(cell, a["pins"])
            self.pins(cell, a["pins"])
            if cell.name in LEAKAGE:
                self.leakage(cell, LEAKAGE[cell.name])

    def pg_pins(self, cell, lef):
        pg = {g.name: g for g in cell.find("pg_pin")}
        want = {n for n, (_, use) in lef.items() if use in LEF_USE.values()}
        if set(pg) != want:
            self.fail(f"{cell.name} pg_pin", f"{sorted(pg)}, the LEF's power pins are {sorted(want)}")
        for name, g in pg.items():
            if name not in TIES or name not in want:
                continue                                  # unread: reported as not checked
            self.rd.group(g)
            here = f"{cell.name} pg_pin {name}"
            if lef[name][1] != LEF_USE[TIES[name][0]]:
                self.fail(here, f"LEF USE {lef[name][1]}, the bench ties it to {TIES[name][0]}")
            self.equal(f"{here} pg_type", g, "pg_type", TIES[name][1])
            self.equal(f"{here} voltage_name", g, "voltage_name", name)

    def pins(self, cell, lef):
        spec = cell_pins(cell.name)
        signal = {n: d for n, (d, use) in lef.items() if use not in LEF_USE.values()}
        if set(signal) != set(spec):
            self.fail(f"{cell.name} pins", f"the LEF has {sorted(signal)}, the bench drives {sorted(spec)}")
        pins = {}
        for p in cell.find("pin"):
            pins.setdefault(p.name, []).append(p)
        for name, ps in spec.items():
            here = f"{cell.name} {name}"
            if len(pins.get(name, [])) != 1:
                self.fail(here, f"{len(pins.get(name, []))} pins of this name (one expected)")
                continue
            p = self.rd.group(pins[name][0])
            self.equal(f"{here} direction", p, "direction", ps["direction"])
            if name in signal and signal[name].lower() != ps["direction"]:
                self.fail(f"{here} direction", f"the LEF says {signal[name]}")
            self.equal(f"{here} related_power_pin", p, "related_power_pin", "VPWR")
            self.equal(f"{here} related_ground_pin", p, "related_ground_pin", "VGND")
            clock = [liberty._unquote(v) for v in self.rd.all(p, "clock")]
            is_clock = ps.get("clock", False)
            if clock not in ([["true"]] if is_clock else [[], ["false"]]):
                self.fail(f"{here} clock", f"{clock}: the bench clocks {cell.name} by "
                                           f"{'this pin' if is_clock else 'CK alone'}")
            if is_clock != (lef.get(name, ("", ""))[1] == "CLOCK"):
                self.fail(f"{here} clock", f"LEF USE {lef.get(name, ('', 'none'))[1]}")
            for attr, key in ps.get("caps", {}).items():
                self.simulated(f"{here} {attr}", p, attr, key, attr, self.cs, "fF")
            if "max_capacitance" in ps:
                self.simulated(f"{here} max_capacitance", p, "max_capacitance", ps["max_capacitance"],
                               "max_capacitance", self.cs, "fF")
            if "function" in ps:
                inputs = [n for n, s in spec.items() if s["direction"] == "input"]
                self.guarded(f"{here} function", lambda: self.same(
                    f"{here} function", truth_table(liberty._unquote(self.rd.one(p, "function")), inputs),
                    ps["function"], show_truth))
            if "power" in ps:
                self.power(here, p, ps["power"])
            self.timing(here, p, ps.get("timing", {}))

    def power(self, here, p, spec):
        ips = p.find("internal_power")
        if len(ips) != 1:
            self.fail(f"{here} internal_power", f"{len(ips)} groups (one expected)")
            return
        ip = self.rd.group(ips[0])
        entry = f"{here} internal_power"
        if spec["pg"] is not None and self.rd.all(ip, "related_pg_pin"):
            self.equal(f"{entry} related_pg_pin", ip, "related_pg_pin", spec["pg"])
        for kind in POWER_TABLES:
            self.guarded(f"{entry} {kind}", self.table, f"{entry} {kind}", ip, kind, spec[kind])

    def timing(self, here, p, timings):
        groups = {}
        for g in p.find("timing"):
            tt = [liberty._unquote(v) for n, v in g.attrs if n == "timing_type"]
            groups.setdefault(tt[0] if len(tt) == 1 else None, []).append(g)
        for tt, gs in groups.items():
            if tt in timings and len(gs) != 1:
                self.fail(f"{here} {tt}", f"{len(gs)} timing groups of this type (one expected)")
        for tt, spec in timings.items():
            entry = f"{here} {tt}"
            if tt not in groups:
                self.fail(entry, "missing")
            if len(groups.get(tt, [])) != 1:
                continue                   # any other timing group stays unread: a finding
            g = self.rd.group(groups[tt][0])
            self.rd.one(g, "timing_type")
            self.equal(f"{entry} related_pin", g, "related_pin", spec["related_pin"])
            if "sense" in spec:
                self.guarded(f"{entry} timing_sense", lambda: self.same(
                    f"{entry} timing_sense", liberty._unquote(self.rd.one(g, "timing_sense")), spec["sense"]))
            for kind, tspec in spec["tables"].items():
                self.guarded(f"{entry} {kind}", self.table, f"{entry} {kind}", g, kind, tspec)

    def table(self, entry, g, kind, spec):
        """One table: scalar, 1-D or 2-D on its family's simulated axes, point by point."""
        tabs = g.find(kind)
        if len(tabs) != 1:
            raise KeyError(f"{len(tabs)} {kind} tables (one expected)")
        tab = self.rd.group(tabs[0])
        unit_si, unit = {**{k: (self.ts, "ns") for k in ARC_TABLES + CONSTRAINT_TABLES},
                         **{k: (self.es, "fJ") for k in POWER_TABLES}}[kind]
        kv, vals = self.rd.locate(tab, "values")
        vals = numbers(vals)
        fam = spec["family"]
        if fam is None:
            if tab.name != "scalar":
                raise ValueError(f"template {tab.name}, the bench measures one value (scalar)")
            if len(vals) != 1:
                raise ValueError(f"{len(vals)} values (one expected)")
            self.num(entry, (tab, kv, 0), spec["key"], kind, unit_si, unit)
            return
        self.template(tab.name, fam)
        axes = self.axes(fam)
        for n, want, un, u in axes:
            self.index(f"{entry} {n}", self.rd.one(tab, n), want, un, u)
        shape = [len(a[1]) for a in axes]
        if len(vals) != (shape[0] * shape[1] if len(shape) == 2 else shape[0]):
            raise ValueError(f"{len(vals)} values, the index asks for {' x '.join(map(str, shape))}")
        if len(shape) == 1:
            for i in range(shape[0]):
                self.num(f"{entry}[{i}]", (tab, kv, i), spec["key"](i), kind, unit_si, unit)
            return
        for i in range(shape[0]):
            for j in range(shape[1]):
                self.num(f"{entry}[{i}][{j}]", (tab, kv, i * shape[1] + j), spec["key"](i, j), kind,
                         unit_si, unit)

    def leakage(self, cell, pin):
        """One leakage_power group per state of `pin`, its `when` selecting that state alone,
        and cell_leakage_power (their mean)."""
        states, seen = [((pin, 0),), ((pin, 1),)], set()
        for lg in cell.find("leakage_power"):
            self.rd.group(lg)
            here = label(cell.name, lg)

            def one(lg=lg, here=here):
                when = liberty._unquote(self.rd.one(lg, "when"))
                sel = [s for s in states if boolean(when, dict(s))]
                if len(sel) != 1 or sel[0] in seen:
                    raise ValueError(f"when {when!r} selects {len(sel)} of the bench's states {states}"
                                     + (", one already given" if sel and sel[0] in seen else ""))
                seen.add(sel[0])
                self.equal(f"{here} related_pg_pin", lg, "related_pg_pin", "VPWR")
                self.simulated(f"{here} value", lg, "value", (cell.name, "leak", sel[0]), "value", self.ls, "pW")
            self.guarded(f"{here} when", one)
        for s in states:
            if s not in seen:
                self.fail(f"{cell.name} leakage_power", f"no group for the state {s}")
        self.simulated(f"{cell.name} cell_leakage_power", cell, "cell_leakage_power", (cell.name, "cell_leak"),
                       "cell_leakage_power", self.ls, "pW")


def compare(lib, sim: dict) -> tuple:
    """(rows, findings): rows (entry, Liberty value, reference, unit, ok, reference source)
    in SI units except area (um2) and temperature (C); findings '<entry>: <what>'."""
    return Check(lib, sim).run()


def check(lib, sim: dict) -> list:
    """The findings of compare(); [] means every entry agrees."""
    return compare(lib, sim)[1]


def placed(lib, sim: dict) -> tuple:
    """(refs, symbols) of a record-mode Check: where each simulated figure sits in `lib`
    [(where, sim key, SI unit)], and the file's symbolic figures {sim key: value}."""
    c = Check(lib, sim, record=True)
    c.run()
    return c.refs, c.symbols

