"""Independent energy check, part 2: an energy.csv against the independent figures
(energy_check), the damaged copies the comparison must catch, and the report.

Every row is compared: every chain the specification asks for at each of its frequencies
(energy_check.chains_at), at both corners. A missing, repeated or unknown row, a wrong
header, an empty cell where the bench has a figure and a figure where it has none are
findings too. Each finding names its entry: '<chain> <corner> <frequency> <column>', e.g.
'eel tt_025C_3v30 250 kHz e_clock_fj'.
"""
import csv
import io

from ucharge.sim.energy_check import CELLS, CHAINS
from ucharge.spec import SPEC

COLUMNS = ["chain", "corner", "freq_hz", "e_clock_fj", "e_pulse_fj", "e_pulse_square_fj", "e_dc_fj",
           "e_driver_fj", "residual_mv", "func_errors"]
FIGURES = COLUMNS[3:]
PER_STAGE = ("e_clock_fj", "e_pulse_fj", "e_pulse_square_fj", "e_dc_fj")   # divided by the cells
REL = 0.03
# Floors for near-zero figures (e_dc of the power-clocked rows, a few fJ of e_pulse): halving
# the time step moves none by 0.004 fJ and no residual by 0.01 mV; 0.1 fJ is under 0.6 % of
# a stage's clock energy at any frequency, 0.5 mV 1 % of the 50 mV residual limit.
FLOOR_FJ = 0.1
FLOOR_MV = 0.5
CORNERS = list(SPEC["corners"])


def tolerance(col: str, ref: float) -> float:
    if col == "func_errors":
        return 0.0
    return max(REL * abs(ref), FLOOR_MV if col == "residual_mv" else FLOOR_FJ)


def hz(f: float) -> str:
    for unit, div in (("MHz", 1e6), ("kHz", 1e3)):
        if f >= div:
            return f"{f / div:g} {unit}"
    return f"{f:g} Hz"


def entry(key, col=None) -> str:
    chain, corner, f = key
    return f"{chain} {corner} {hz(f)}" + (f" {col}" if col else "")


# ------------------------------------------------------------------ tables

def reference(sims: dict) -> dict:
    """{(chain, corner, frequency): {column: figure or None}} from energy_check.simulate_all."""
    return {(k, c, f): {col: s[k][col] for col in FIGURES} for (c, f), s in sims.items() for k in CHAINS if k in s}


def parse(text: str) -> tuple:
    """(table {(chain, corner, freq): {column: float or None}}, findings) of a CSV text."""
    rows = list(csv.reader(io.StringIO(text)))
    bad = []
    if not rows or rows[0] != COLUMNS:
        return {}, [f"columns {rows[0] if rows else []}, not {COLUMNS}"]
    table = {}
    for n, r in enumerate(rows[1:], 2):
        if not r:
            continue
        if len(r) != len(COLUMNS):
            bad.append(f"line {n}: {len(r)} fields, not {len(COLUMNS)}")
            continue
        try:
            key = (r[0], r[1], float(r[2]))
            vals = {c: (float(v) if v.strip() else None) for c, v in zip(FIGURES, r[3:])}
        except ValueError as e:
            bad.append(f"line {n}: {e}")
            continue
        if key in table:
            bad.append(f"{entry(key)}: row repeated (line {n})")
        table[key] = vals
    return table, bad


def write(table: dict) -> str:
    """CSV text of a table (6 significant digits, empty where None)."""
    out = io.StringIO()
    w = csv.writer(out, lineterminator="\n")
    w.writerow(COLUMNS)
    for (chain, corner, f), vals in sorted(table.items(), key=lambda kv: (kv[0][2], kv[0][1], kv[0][0])):
        w.writerow([chain, corner, f"{f:.0f}"] + ["" if vals[c] is None else
                                                (f"{vals[c]:.0f}" if c == "func_errors" else f"{vals[c]:.6g}")
                                                for c in FIGURES])
    return out.getvalue()


def compare(table: dict, ref: dict) -> tuple:
    """(rows [(key, column, csv, independent, tolerance, ok)], findings) of every row."""
    rows, bad = [], []
    for key in sorted(k for k in table if k not in ref):
        bad.append(f"{entry(key)}: a row the independent bench does not know")
    for key in sorted(ref):
        got = table.get(key)
        if got is None:
            bad.append(f"{entry(key)}: row missing")
            continue
        for col in FIGURES:
            a, b = got[col], ref[key][col]
            if b is None:
                ok, tol = a is None, None
            elif a is None:
                ok, tol = False, tolerance(col, b)
            else:
                tol = tolerance(col, b)
                ok = abs(a - b) <= tol + 1e-12
            rows.append((key, col, a, b, tol, ok))
            if not ok:
                bad.append(f"{entry(key, col)}: energy.csv {_f(a)}, independent {_f(b)} "
                           f"(tolerance {_f(tol)})")
    return rows, bad


def _f(v) -> str:
    return "empty" if v is None else f"{v:.4g}"


def named(findings) -> set:
    """Entries (see entry()) the findings name."""
    out = set()
    for f in findings:
        head = f.split(":", 1)[0]
        out.add(head)
    return out


# ------------------------------------------------------------------ damaged copies

FAMILIES = ("figure doubled", "clock and PULSE swapped", "gross for net", "stages 5 for 6 cells",
            "stages 7 for 6 cells", "tt reported as ss")


def _copy(table):
    return {k: dict(v) for k, v in table.items()}


def damages(table: dict, sims: dict) -> list:
    """[(family, target, damaged table)], each family on every entry it applies to, on a
    copy of `table` (the CSV under check): every figure doubled; e_clock and e_pulse
    swapped; a net figure replaced by the bench's own gross one (returned energy not
    counted back); the per-stage figures of a row taken over 5 or 7 cells (x 6/5, x 6/7);
    a chain's ss row given its tt figures."""
    out = []
    for key in sorted(table):
        for col in FIGURES:
            if table[key][col] is not None:
                t = _copy(table)
                t[key][col] *= 2
                out.append(("figure doubled", entry(key, col), t))
        if table[key]["e_clock_fj"] is not None and table[key]["e_pulse_fj"] is not None:
            t = _copy(table)
            t[key]["e_clock_fj"], t[key]["e_pulse_fj"] = t[key]["e_pulse_fj"], t[key]["e_clock_fj"]
            out.append(("clock and PULSE swapped", entry(key), t))
        chain, corner, f = key
        for col, g in sims.get((corner, f), {}).get(chain, {}).get("_gross", {}).items():
            if table[key][col] is not None:
                t = _copy(table)
                t[key][col] = g
                out.append(("gross for net", entry(key, col), t))
        for fam, n in (("stages 5 for 6 cells", CELLS - 1), ("stages 7 for 6 cells", CELLS + 1)):
            t = _copy(table)
            for col in PER_STAGE:
                if t[key][col] is not None:
                    t[key][col] *= CELLS / n
            out.append((fam, entry(key), t))
    tt, ss = CORNERS
    for chain, _, f in sorted(k for k in table if k[1] == ss):
        a, b = (chain, tt, f), (chain, ss, f)
        if a in table:
            t = _copy(table)
            t[b] = dict(table[a])
            out.append(("tt reported as ss", entry(b), t))
    return out


def sweep(table: dict, ref: dict, sims: dict) -> list:
    """[(family, target, moved, should, caught, prior)] per damaged copy: the entries it
    changed, those it moved beyond the tolerance, those of them a finding on the copy
    names, and those the undamaged table's findings already named."""
    base = named(compare(table, ref)[1])
    out = []
    for fam, target, t in damages(table, sims):
        moved = {entry(k, c) for k in t for c in FIGURES if t[k][c] != table[k][c]}
        should = {entry(k, c) for k in t if k in ref for c in FIGURES
                  if t[k][c] != table[k][c] and ref[k][c] is not None
                  and abs(t[k][c] - ref[k][c]) > tolerance(c, ref[k][c]) + 1e-12}
        out.append((fam, target, moved, should, named(compare(t, ref)[1]) & moved, base & moved))
    return out


def invisible(records) -> list:
    """(family, target, entry) of every change a damage made within the tolerance."""
    return [(fam, target, e) for fam, target, moved, should, caught, _ in records for e in sorted(moved - should)]


def status(should, caught) -> str:
    """'caught': a finding names every entry the damage moved beyond the tolerance;
    'invisible': it moved none beyond it; 'MISSED' otherwise."""
    if not should:
        return "invisible"
    return "caught" if should <= caught else "MISSED"


def missed(records) -> list:
    """(family, target, entry) moved beyond the tolerance and named by no finding."""
    return [(fam, target, e) for fam, target, moved, should, caught, _ in records for e in sorted(should - caught)]


# ------------------------------------------------------------------ report

UNITS = {"residual_mv": "mV", "func_errors": ""}


def report(source: str, rows, findings, records, sims: dict, own_rows=None) -> str:
    """The markdown report. `source` says which CSV was checked."""
    from ucharge.sim import energy_check as ec
    lines = [
        "# Independent energy check (use case 1)", "",
        "Written by `python -m ucharge.sim.energy_check` (ucharge/sim/energy_check*.py). A bench "
        "written apart from the energy bench: it shares with it only the extracted netlists (the "
        "three routed chains extracted whole by `flow.energy_blocks`, eel_in's one-cell extraction "
        "by `signoff.lvs.extract_cell`) and spec.yaml. Its own deck (the corner's model section, "
        "temperature and supply), its own stimulus (clocks, PULSE, D and its own PRBS7 reading: the "
        "seed's seven bits msb first, then b[i] = b[i-7] XOR b[i-6]), its own ngspice runner "
        "(one single-threaded process per corner and frequency, every reply scanned for a singular matrix, a "
        "too-small time step, an error or a failed operating point) and its own measurement: every "
        "energy and charge is integrated inside ngspice (a B source of -V*I, max(-V*I, 0) or "
        "max(-I, 0) per source into 1 F, its integrand 0 at the operating point so that leakage is "
        "integrated too) and read at the window's ends.", "",
        f"Bench: one run per corner and frequency, every row of energy.csv: the EEL, ECRL and static "
        f"chains at {' and '.join(hz(f) for f in ec.ACCEPTANCE)} (spec.yaml `frequencies_hz`), the EEL and "
        f"static chains also at {', '.join(hz(f) for f in ec.SWEEP if f not in ec.ACCEPTANCE)} (`sweep_hz`). "
        "Period T, quarter Q = T/4; CK(k) evaluates from c T + k Q; "
        f"{ec.WARMUP} warm-up and {ec.MEASURED} measured cycles: each CK(k) and PULSE(k) source over "
        f"its own whole cycles [{ec.WARMUP} T + k Q, {ec.WARMUP + ec.MEASURED} T + k Q], VPWR over "
        f"[{ec.WARMUP} T, {ec.WARMUP + ec.MEASURED} T] (D's edges {ec.WARMUP}..{ec.WARMUP + ec.MEASURED - 1}); "
        f"{ec.LOAD * 1e15:g} fF on every rail of the counted stages and the dummy; D with 100 ps edges, bit c "
        "centred at c T + 2.5 Q (power-clocked rows) or rising from c T (static row, its eight tracks "
        f"at 0 V); maximum time step Q / {ec.STEPS} ({ec.step(25e6) * 1e12:.3g} ps at 25 MHz; a run with a step below "
        f"{ec.MIN_STEP * 1e15:g} fs is a finding), trapezoidal "
        "integration. Figures per counted "
        f"stage and cycle are the row's totals divided by {ec.MEASURED} cycles and {CELLS} cells "
        "(driver, four counted stages, dummy). e_pulse_square: VDD times the charge the PULSE "
        "sources push out (returned charge not counted) while a square driver's pull-up would "
        "drive them, from the start of each measured PULSE's rise to the start of its fall; "
        "outside that a CMOS driver's pull-down holds the net and gives from ground, not from "
        "VDD, the charge the tracks' coupling pulls out (the whole-cycle charge is shown beside, "
        "in the details). e_driver: "
        "eel_in's one-cell extraction alone on its own CK3, PULSE3 and VPWR sources (the other "
        "tracks at 0 V, 10 fF on each rail), the net energy of the three per cycle. Residual: "
        "max |V| over the last 10 % of every wait quarter of the measured cycles (PULSE has fallen), "
        "both rails of the four counted stages (the driver's and the dummy's in the details). Function: at "
        "every mid-hold of the measured cycles the counted stages' sign(Y-YB), with |Y-YB| >= VDD/2, equals "
        "the bit expected from the PRBS7 and the stage's latency (static: Y against VDD/2 at "
        "mid-cycle, inverted on odd stages).", "",
        f"Tolerance: energies within max({REL:.0%}, {FLOOR_FJ:g} fJ), the residual within "
        f"max({REL:.0%}, {FLOOR_MV:g} mV), function errors exactly; an empty cell must be empty "
        "in both. Halving the maximum step (Q / 2048, tt, every frequency) moves no figure by "
        "more than 0.2 % (the power-clocked rows' e_dc at 250 kHz, 0.004 fJ) and no residual by "
        "0.01 mV. The floors serve the near-zero figures (e_dc of the power-clocked "
        "rows, e_pulse), which halving the step moves by 0.004 fJ or less; 0.1 fJ is under 0.6 % "
        "of a stage's clock energy at any frequency, 0.5 mV 1 % of the 50 mV residual limit.", "",
        f"Checked: {source}. " + ("Every entry within tolerance." if not findings
                                   else f"{len(findings)} FINDINGS (below)."), "",
        "| chain | corner | frequency | column | energy.csv | independent | tolerance | |",
        "|---|---|---|---|---|---|---|---|"]
    for key, col, a, b, tol, ok in rows:
        lines.append(f"| {key[0]} | {key[1]} | {hz(key[2])} | {col} | {_f(a)} | {_f(b)} | "
                     f"{'' if tol is None else _f(tol)} | {'ok' if ok else 'DIFFERS'} |")
    lines += [""] + [f"- {b}" for b in findings] + [""]
    lines += ["## Details of the independent figures", "",
              "Per output the residual (mV; d the driver, 4 the dummy); the gross energies "
              "(max(-V*I, 0): returned energy not counted back; the copies 'gross for net' below "
              "use them); e_pulse_square as compared (pull-up on) beside VDD times the PULSE sources' "
              "charge out over their whole measured cycles; eel_in "
              "alone per cycle (CK3, PULSE3, VPWR net); function samples.", "",
              "| chain | corner | frequency | residual per output (mV) | gross e_clock / e_pulse / e_dc (fJ) | "
              "e_pulse_square pull-up on / whole cycles (fJ) | eel_in CK / PULSE / VPWR (fJ) | samples, errors |",
              "|---|---|---|---|---|---|---|---|"]
    for (corner, f), s in sorted(sims.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        for chain in ec.chains_at(f):
            r = s[chain]
            g = r["_gross"]
            res = ", ".join(f"{k}: {v:.2f}" for k, v in r.get("_residual", {}).items()) or "-"
            gross = " / ".join(_f(g.get(c)) for c in ("e_clock_fj", "e_pulse_fj", "e_dc_fj"))
            sq = f"{r['e_pulse_square_fj']:.4g} / {r['_pulse_square_whole']:.4g}" if ec.DUAL[chain] else "-"
            d = r.get("_driver")
            drv = f"{d['ck']:.4g} / {d['pl']:.4g} / {d['pwr']:.4g}" if d else "-"
            lines.append(f"| {chain} | {corner} | {hz(f)} | {res} | {gross} | {sq} | {drv} | "
                         f"{r['_samples']}, {r['func_errors']} |")
    lines += ["", "## Damaged copies", "",
              "Each damage on a copy of the CSV checked above, one entry (or row) at a time, every "
              "row: every figure doubled; e_clock and e_pulse swapped; a net figure replaced by "
              "the bench's own gross figure (the sign of returned charge flipped: returned energy "
              "counted as drawn); a row's per-stage figures over 5 or 7 cells instead of 6 (x 6/5, "
              "x 6/7); a chain's ss row given its tt figures. A copy is caught when a finding "
              "names every entry it moves beyond the tolerance; invisible when it moves none beyond "
              "it (the copy still states the independent figure within the tolerance; the entries "
              "are listed, 'no change' where the damage leaves the copy equal, as a 0 doubled); MISSED otherwise; 'already differs' counts the copies whose entries "
              "the undamaged CSV's findings above already name.", "",
              "| damage | frequency | copies | caught | already differs | invisible: entries moved within tolerance "
              "| MISSED |", "|---|---|---|---|---|---|---|"]
    for fam in FAMILIES:
        for f in sorted({_freq(r[1]) for r in records if r[0] == fam}, key=_value):
            mine = [r for r in records if r[0] == fam and _freq(r[1]) == f]
            st = [status(r[3], r[4]) for r in mine]
            inv = [_row(e) for r in mine if status(r[3], r[4]) == "invisible" for e in sorted(r[2] - r[3])]
            inv += [f"{_row(r[1])} (no change)" for r in mine if not r[2]]
            miss = [e for r in mine for e in sorted(r[3] - r[4])]
            lines.append(f"| {fam} | {f} | {len(mine)} | {st.count('caught')} | "
                         f"{sum(bool(r[5] & r[3]) for r in mine)} | {', '.join(inv) or '-'} | "
                         f"{', '.join(miss) or '-'} |")
    return "\n".join(lines) + "\n"


def _freq(target: str) -> str:
    """The frequency a damage's target names ('250 kHz')."""
    return " ".join(target.split()[2:4])


def _value(h: str) -> float:
    """Hz of a frequency as hz() writes it."""
    n, unit = h.split()
    return float(n) * {"MHz": 1e6, "kHz": 1e3, "Hz": 1.0}[unit]


def _row(e: str) -> str:
    """An entry without its frequency ('eel tt_025C_3v30 func_errors')."""
    w = e.split()
    return " ".join(w[:2] + w[4:])
