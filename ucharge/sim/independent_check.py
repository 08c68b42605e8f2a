"""Independent bench, part 4: a Liberty file against the independent figures.

Every attribute and group of the file is either compared, or named here as no figure
(NOT_FIGURES: read for its form only); anything else is a finding, so a new entry cannot
pass unseen. Library level: units, delay_model, voltage_map (the bench's supply ties),
nom_process/temperature/voltage, operating_conditions and default_operating_conditions
(spec.yaml's corner), thresholds (the bench's 50 % delays, 20-80 % slews), the table
template (its axes and the simulated index); every cell: area (built GDS boundary and LEF
SIZE), pg_pins; eel_buf: every pin, timing group and table against the simulation.
Findings read "<entry>: <what>", the entry labelled as in the report: `library <attr>`,
`<cell> area`, `<cell> <pin> <timing_type> <table>[i][j]`.

Tolerances (spec.yaml limits): delays and transitions max(5 %, 2 ps); setup and hold
max(2 %, 2 ps) (tight enough to tell setup from hold); capacitances max(5 %, 0.01 fF);
energies max(5 %, 0.01 fJ); operating conditions, areas, thresholds and table indices to
the file's six digits.
"""
import re

from ucharge import kit
from ucharge.sim.independent_measure import DELAY_PCT, SLEW_PCT
from ucharge.spec import SPEC
from ucharge.views import liberty

LIB_DIR = kit.ROOT / "views" / "lib"
REL = SPEC["limits"]["arc_resim_rel"]
ABS_S = SPEC["limits"]["arc_resim_abs_ps"] * 1e-12
CONSTRAINT_REL = 0.02
CAP_ABS = ENERGY_ABS = 0.01e-15
EXACT_REL = 1e-5

ARC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
# What the bench drives and observes on eel_buf: pin -> direction, {timing_type: tables}.
PINS = {"CK": ("input", {}), "PULSE": ("input", {}),
        "A": ("input", {"setup_rising": ("rise_constraint",), "hold_rising": ("fall_constraint",)}),
        "AB": ("input", {"setup_rising": ("rise_constraint",), "hold_rising": ("fall_constraint",)}),
        "Y": ("output", {"rising_edge": ("cell_rise", "rise_transition"),
                         "falling_edge": ("cell_fall", "fall_transition")}),
        "YB": ("output", {"rising_edge": ("cell_rise", "rise_transition"),
                          "falling_edge": ("cell_fall", "fall_transition")})}
POWER_PINS = ("CK", "PULSE")
CONSTRAINT_KEY = {"setup_rising": "setup", "hold_rising": "hold"}
# The bench's supply ties and the pg_type that says so.
TIES = {"VPWR": ("vdd", "primary_power"), "VPB": ("vdd", "nwell"),
        "VGND": ("gnd", "primary_ground"), "VNB": ("gnd", "pwell")}
THRESHOLDS = {f"{what}_threshold_pct_{edge}": DELAY_PCT
              for what in ("input", "output") for edge in ("rise", "fall")}
THRESHOLDS.update({f"slew_{end}_threshold_pct_{edge}": pct for edge in ("rise", "fall")
                   for end, pct in (("lower", SLEW_PCT[0]), ("upper", SLEW_PCT[1]))})
THRESHOLDS["slew_derate_from_library"] = 1
TEMPLATE_VARS = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
# Attributes that state no figure the bench could re-measure (the file holds no current,
# leakage or resistance): only their form is read.
NOT_FIGURES = {"current_unit": r"[munp]?a", "leakage_power_unit": r"[munpf]?w",
               "pulling_resistance_unit": r"[km]?ohm"}
UNITS = {"time": {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6},
         "voltage": {"mv": 1e-3, "v": 1.0}}


def lib_path(corner: str):
    return LIB_DIR / f"ucharge__{corner}.lib"


def tolerance(kind: str, ref: float) -> float:
    """The gate's tolerance (SI units) for an entry of `kind` whose reference is `ref`."""
    if kind in ARC_TABLES:
        return max(REL * abs(ref), ABS_S)
    if kind in CONSTRAINT_TABLES:
        return max(CONSTRAINT_REL * abs(ref), ABS_S)
    if kind == "capacitance":
        return max(REL * abs(ref), CAP_ABS)
    if kind in POWER_TABLES:
        return max(REL * abs(ref), ENERGY_ABS)
    return EXACT_REL * abs(ref)


def file_unit(lib, kind: str) -> float:
    """SI value of one file unit for an entry of `kind` (1 for unitless and exact ones)."""
    if kind in ARC_TABLES + CONSTRAINT_TABLES:
        return time_unit(lib)
    if kind == "capacitance":
        return cap_unit(lib)
    if kind in POWER_TABLES:
        return energy_unit(lib)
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


def committed_index(corner: str) -> tuple:
    return table_index(liberty.read(lib_path(corner)))


def table_index(lib) -> tuple:
    """(CK transitions s, loads F) of eel_buf's Y rising_edge cell_rise table."""
    cell = [c for c in lib.find("cell", "eel_buf")]
    for g in (cell[0].find("pin", "Y")[0].find("timing") if cell else []):
        for tab in g.find("cell_rise"):
            return ([x * time_unit(lib) for x in numbers(tab.attr("index_1"))],
                    [x * cap_unit(lib) for x in numbers(tab.attr("index_2"))])
    raise ValueError("no eel_buf Y cell_rise table to take the index from")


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
    if g.kind == "timing":
        tt = [liberty._unquote(v) for n, v in g.attrs if n == "timing_type"]
        return f"{parent} {tt[0] if len(tt) == 1 else 'timing'}"
    return f"{parent} {g.kind}"


class Reader:
    """Reads attributes and groups, remembering each; unread() lists the rest."""

    def __init__(self):
        self.attrs, self.groups = set(), set()

    def group(self, g):
        self.groups.add(id(g))
        return g

    def all(self, g, name) -> list:
        self.group(g)
        out = []
        for k, (n, v) in enumerate(g.attrs):
            if n == name:
                self.attrs.add((id(g), k))
                out.append(v)
        return out

    def one(self, g, name):
        vs = self.all(g, name)
        if len(vs) != 1:
            raise KeyError(f"{len(vs)} {name} attributes (one expected)")
        return vs[0]

    def unread(self, g, parent="") -> list:
        here = label(parent, g)
        if id(g) not in self.groups:
            return [f"{here}: {g.kind} ({g.name}) is not checked by the independent bench"]
        out = [f"{here} {n}: not checked by the independent bench"
               for k, (n, _) in enumerate(g.attrs) if (id(g), k) not in self.attrs]
        for s in g.groups:
            out += self.unread(s, here)
        return out


# ------------------------------------------------------------------ the check

SCALE = {"ns": 1e9, "fF": 1e15, "fJ": 1e15}


class Check:
    """One comparison of a Liberty file with the independent figures `sim`."""

    def __init__(self, lib, sim: dict):
        self.lib, self.sim, self.corner = lib, sim, sim["corner"]
        self.cond = SPEC["corners"][self.corner]
        self.vdd = float(self.cond["vdd_v"])
        self.rows, self.bad, self.rd = [], [], Reader()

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

    def index(self, entry, value, want, unit, u):
        got = [x * u for x in numbers(value)]
        if len(got) != len(want):
            raise ValueError(f"{len(got)} index points, the bench simulated {len(want)}")
        for k, (g, w) in enumerate(zip(got, want)):
            self.row(f"{entry}[{k}]", g, w, "index", unit, "bench")

    # -- the file
    def run(self) -> tuple:
        lib, rd = self.lib, self.rd
        rd.group(lib)
        if lib.name != f"ucharge__{self.corner}":
            self.fail("library", f"named {lib.name}, corner {self.corner} needs ucharge__{self.corner}")
        try:
            self.ts, self.cs, self.vu = time_unit(lib), cap_unit(lib), voltage_unit(lib)
            for name in ("time_unit", "capacitive_load_unit", "voltage_unit"):
                rd.one(lib, name)
        except (KeyError, ValueError) as err:
            self.fail("library units", str(err).strip("'\""))
            return self.rows, self.bad + rd.unread(lib)
        self.es = self.cs * self.vu ** 2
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
        trans, loads = self.sim["index"]
        self.templates = {}
        for tpl in lib.find("lu_table_template"):
            here = "library lu_table_template"
            self.templates[tpl.name] = rd.group(tpl)
            for var, want in TEMPLATE_VARS.items():
                self.equal(f"{here} {var}", tpl, var, want)
            for n, want, unit, u in (("index_1", trans, "ns", self.ts), ("index_2", loads, "fF", self.cs)):
                self.guarded(f"{here} {n}", lambda n=n, w=want, un=unit, u=u:
                             self.index(f"{here} {n}", rd.one(tpl, n), w, un, u))

    def cells(self):
        """Every cell of the file: area against the built GDS and the LEF, supply pins
        against the bench's ties; eel_buf's figures against the simulation."""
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
            self.number(f"{cell.name} area", cell, "area", a["gds"], "area", "um2", source="GDS boundary")
            self.number(f"{cell.name} area", cell, "area", a["lef"], "area", "um2", source="LEF SIZE")
            if a["drawn_x"] != a["boundary_x"]:
                self.fail(f"{cell.name} area", f"GDS drawing spans x {a['drawn_x']} nm, "
                                                f"its boundary {a['boundary_x']} nm")
            pg = {g.name: g for g in cell.find("pg_pin")}
            if cell.name == "eel_buf" and set(pg) != set(TIES):
                self.fail("eel_buf pg_pin", f"{sorted(pg)}, the bench ties {sorted(TIES)}")
            for name, g in pg.items():
                if name not in TIES:
                    continue                              # unread: reported as not checked
                rd.group(g)
                here = f"{cell.name} pg_pin {name}"
                self.equal(f"{here} pg_type", g, "pg_type", TIES[name][1])
                self.equal(f"{here} voltage_name", g, "voltage_name", name)
            if cell.name == "eel_buf":
                self.eel_buf(cell)

    def eel_buf(self, cell):
        rd = self.rd
        pins = {}
        for p in cell.find("pin"):
            pins.setdefault(p.name, []).append(p)
        for name, (direction, timings) in PINS.items():
            here = f"eel_buf {name}"
            if len(pins.get(name, [])) != 1:
                self.fail(here, f"{len(pins.get(name, []))} pins of this name (one expected)")
                continue
            p = rd.group(pins[name][0])
            self.equal(f"{here} direction", p, "direction", direction)
            self.equal(f"{here} related_power_pin", p, "related_power_pin", "VPWR")
            self.equal(f"{here} related_ground_pin", p, "related_ground_pin", "VGND")
            clock = [liberty._unquote(v) for v in rd.all(p, "clock")]
            if clock not in ([["true"]] if name == "CK" else [[], ["false"]]):
                self.fail(f"{here} clock", f"{clock}: the bench clocks eel_buf by CK alone")
            if direction == "input":
                self.number(f"{here} capacitance", p, "capacitance", self.sim[("cap", name)],
                            "capacitance", "fF", self.cs, "independent")
            if name in POWER_PINS:
                self.power(here, p)
            self.timing(here, name, p, timings)

    def power(self, here, p):
        ips = p.find("internal_power")
        if len(ips) != 1:
            self.fail(f"{here} internal_power", f"{len(ips)} groups (one expected)")
            return
        ip = self.rd.group(ips[0])
        for kind, want in (("rise_power", self.sim[("energy", here.split()[-1])]), ("fall_power", 0.0)):
            self.guarded(f"{here} internal_power {kind}", self.scalar,
                         f"{here} internal_power {kind}", ip, kind, want, self.es, "fJ")

    def timing(self, here, name, p, timings):
        groups = {}
        for g in p.find("timing"):
            tt = [liberty._unquote(v) for n, v in g.attrs if n == "timing_type"]
            groups.setdefault(tt[0] if len(tt) == 1 else None, []).append(g)
        for tt, gs in groups.items():
            if tt in timings and len(gs) != 1:
                self.fail(f"{here} {tt}", f"{len(gs)} timing groups of this type (one expected)")
        for tt, tables in timings.items():
            entry = f"{here} {tt}"
            if tt not in groups:
                self.fail(entry, "missing")
            if len(groups.get(tt, [])) != 1:
                continue                   # any other timing group stays unread: a finding
            g = self.rd.group(groups[tt][0])
            self.rd.one(g, "timing_type")
            self.equal(f"{entry} related_pin", g, "related_pin", "CK")
            for kind in tables:
                if not g.find(kind):
                    self.fail(f"{entry} {kind}", "missing")
            for tab in g.groups:
                if tab.kind not in tables:
                    continue               # unread: reported as not checked
                if tab.kind in CONSTRAINT_TABLES:
                    self.guarded(f"{entry} {tab.kind}", self.scalar, f"{entry} {tab.kind}", g, tab.kind,
                                 self.sim[(name, CONSTRAINT_KEY[tt])], self.ts, "ns")
                else:
                    self.guarded(f"{entry} {tab.kind}", self.lut, f"{entry} {tab.kind}", g, tab.kind, name)

    def _table(self, g, kind):
        tabs = g.find(kind)
        if len(tabs) != 1:
            raise KeyError(f"{len(tabs)} {kind} tables (one expected)")
        return self.rd.group(tabs[0])

    def scalar(self, entry, g, kind, want, unit_si, unit):
        tab = self._table(g, kind)
        if tab.name != "scalar":
            raise ValueError(f"template {tab.name}, the bench measures one value (scalar)")
        vals = numbers(self.rd.one(tab, "values"))
        if len(vals) != 1:
            raise ValueError(f"{len(vals)} values (one expected)")
        self.row(entry, vals[0] * unit_si, want, kind, unit)

    def lut(self, entry, g, kind, pin):
        """A CK transition x load table, point by point."""
        trans, loads = self.sim["index"]
        tab = self._table(g, kind)
        if tab.name not in self.templates:
            raise ValueError(f"template {tab.name} is not defined in the library")
        self.index(f"{entry} index_1", self.rd.one(tab, "index_1"), trans, "ns", self.ts)
        self.index(f"{entry} index_2", self.rd.one(tab, "index_2"), loads, "fF", self.cs)
        vals = numbers(self.rd.one(tab, "values"))
        if len(vals) != len(trans) * len(loads):
            raise ValueError(f"{len(vals)} values, the index asks for {len(trans) * len(loads)}")
        for i in range(len(trans)):
            for j in range(len(loads)):
                self.row(f"{entry}[{i}][{j}]", vals[i * len(loads) + j] * self.ts,
                         self.sim[(pin, kind, i, j)], kind, "ns")


def compare(lib, sim: dict) -> tuple:
    """(rows, findings): rows (entry, Liberty value, reference, unit, ok, reference source)
    in SI units except area (um2) and temperature (C); findings '<entry>: <what>'."""
    return Check(lib, sim).run()


def check(lib, sim: dict) -> list:
    """The findings of compare(); [] means every entry agrees."""
    return compare(lib, sim)[1]
