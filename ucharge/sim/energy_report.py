"""reports/energy.csv and reports/energy.md from an energy_bench run, and the physical
cross-checks they state (PULSE square energy against the PULSE nets' capacitance, the
static row's energy against C x VDD^2 of its nodes)."""
import csv
import io
from pathlib import Path

from ucharge import kit, unmet
from ucharge.flow import block as blockdef
from ucharge.flow import energy_blocks as eb
from ucharge.sim import energy_bench as E
from ucharge.sim import energy_caps, stimulus
from ucharge.spec import CORNERS, SPEC, VDD

CSV = kit.ROOT / "reports" / "energy.csv"
MD = kit.ROOT / "reports" / "energy.md"
SWEEP_CSV = kit.ROOT / "reports" / "energy_sweep.csv"   # the curves docs/img's picture is drawn from
SWEEP_CURVES = ("clock", "adiabatic", "driven", "static")
SWEEP_COLUMNS = ["corner", "freq_hz"] + [f"e_{c}_fj" for c in SWEEP_CURVES]
CROSS_TOL = 0.10                                  # the physical cross-checks, relative
STEP_TOL = 0.01                                   # half the step moves a figure by less


def fj(x, nd=2) -> str:
    return f"{x * 1e15:.{nd}f}"


def short(corner) -> str:
    return corner.split("_")[0]


def shown(path, rundir) -> str:
    """A netlist as the report names it: in the bench's run folder, so any run's report
    reads alike."""
    p = Path(path).resolve()
    return str(p.relative_to(rundir)) if rundir and p.is_relative_to(rundir) else p.name


# ---------------------------------------------------------------- CSV

def order(res):
    corners = [c for c in CORNERS if any(k[1] == c for k in res.rows)]
    return [res.rows[(k, c, f)] for k in E.KINDS for c in corners
            for f in sorted({f for kk, cc, f in res.rows if kk == k and cc == c})]


def csv_text(res) -> str:
    out = io.StringIO()
    w = csv.writer(out, lineterminator="\n")
    w.writerow(E.COLUMNS)
    for r in order(res):
        w.writerow(r.csv())
    return out.getvalue()


def read_csv(text: str) -> list:
    return list(csv.DictReader(io.StringIO(text)))


def sweep_curves(res) -> dict:
    """{corner: {curve: [J per stage and cycle over SWEEP]}} of the EEL curves and static."""
    corners = [c for c in CORNERS if any(k[1] == c for k in res.rows)]
    return {c: {name: E.curve(res, name, c) for name in SWEEP_CURVES} for c in corners}


def sweep_csv_text(curves) -> str:
    out = io.StringIO()
    w = csv.writer(out, lineterminator="\n")
    w.writerow(SWEEP_COLUMNS)
    for corner, cs in curves.items():
        for i, f in enumerate(sorted(E.SWEEP)):
            w.writerow([corner, f"{f:.0f}"] + [fj(cs[name][i], 3) for name in SWEEP_CURVES])
    return out.getvalue()


def read_sweep(text: str) -> dict:
    """The curves of sweep_csv_text back, in J, over SWEEP in its order."""
    curves = {}
    for r in read_csv(text):
        cs = curves.setdefault(r["corner"], {name: [] for name in SWEEP_CURVES})
        for name in SWEEP_CURVES:
            cs[name].append((float(r["freq_hz"]), float(r[f"e_{name}_fj"]) * 1e-15))
    freqs = sorted(E.SWEEP)
    for cs in curves.values():
        for name, pts in cs.items():
            if [f for f, _ in pts] != freqs:
                raise ValueError(f"{SWEEP_CSV.name}: {name} not over the sweep {freqs}")
            cs[name] = [e for _, e in pts]
    return curves


# ---------------------------------------------------------------- cross-checks

def pulse_check(res, kind, corner, freq) -> dict:
    """e_pulse_square against VDD^2 x the PULSE nets' capacitance per stage."""
    x = res.blocks[kind]
    split = energy_caps.pulse_split(x.block, x.netlists[corner], corner, res.cells[corner])
    cells = len(blockdef.logic_insts(x.block))
    want = VDD ** 2 * split["total"] * 1e-15 / cells
    got = res.row(kind, corner, freq).figs["e_pulse_square"]
    return {"split": split, "expected": want, "measured": got, "rel": got / want - 1, "cells": cells}


def static_check(res, corner, freq) -> dict:
    """The static row's e_dc against C x VDD^2 of its nodes plus the inverters' Liberty
    internal energy, per stage and cycle."""
    x, st = res.blocks["static"], E.setup(freq)
    cycles = range(st.warmup, st.warmup + st.measured)
    e = energy_caps.static_expected(x.block, x.netlists[corner], corner, res.cells[corner],
                                    st.load_f * 1e15, st.bits(), cycles, VDD)
    div = st.measured * len(blockdef.logic_insts(x.block))
    got = res.row("static", corner, freq).figs["e_dc"]
    whole = sum((n["c"] + n["own"]) * 1e-15 * VDD ** 2 * n["rises"] for n in e["nodes"].values())
    return {"cv2": e["cv2"] / div, "whole": whole / div, "internal": e["internal"] / div, "expected": e["total"] / div,
            "measured": got, "rel": got / (e["total"] / div) - 1, "nodes": e["nodes"],
            "internal_per_edge": e["internal_per_edge"]}


def step_changes(res) -> list:
    """[(kind, freq, column, value, value at half the step, relative change)] of every
    CSV figure that is a number (Row.values, unrounded)."""
    out = []
    for (kind, freq), (a, b) in sorted(res.steps.items()):
        va, vb = a.values(), b.values()
        for col in E.COLUMNS[3:9]:
            if va[col] is not None:
                x, y = va[col], vb[col]
                out.append((kind, freq, col, x, y, abs(y - x) / abs(x)))
    return out


# ---------------------------------------------------------------- markdown

def sizing(cell) -> str:
    devs = []
    for line in (blockdef.SPICE_DIR / f"{cell}.spice").read_text().splitlines():
        w = line.split()
        if w and w[0].startswith("X") and "=" in line:
            kv = dict(x.split("=") for x in w if "=" in x)
            devs.append(f"{w[0][1:]} {'p' if 'pfet' in line else 'n'} {kv['w']}/{kv['l']}")
    return ", ".join(devs)


def table(head, rows) -> list:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]


def markdown(res) -> str:
    corners = [c for c in CORNERS if any(k[1] == c for k in res.rows)]
    eel, sta = res.blocks["eel"].block, res.blocks["static"].block
    cells = {k: len(blockdef.logic_insts(x.block)) for k, x in res.blocks.items()}
    st0 = E.setup(E.FREQS[0])
    bits = st0.bits()
    L = ["# Use case 1: energy of the routed chains", "",
         "Written by `python -m ucharge.sim.energy_bench` (`make all`, step `energy`); SPEC.md "
         "\"Definitions: Energy\" defines every figure. The CSV beside it is `reports/energy.csv`.", ""]

    L += ["## Chains, data, loads, netlists", ""]
    for k, x in res.blocks.items():
        row = " | ".join(f"{i.master}" + (f" ({i.conns['CK']})" if "CK" in i.conns else "") for i in x.block.insts)
        L.append(f"- {k}: `{x.block.name}`, one row of {x.block.width / 1000:.2f} um: {row}.")
    L += ["", f"- Sizing (W/L um): eel_buf {sizing('eel_buf')}; ecrl_buf is eel_buf without MNR1/MNR2; "
          f"the static reference inv_3v3 {sizing('inv_3v3')}, the inverter whose PMOS and NMOS are eel_buf's "
          "MP and MN.",
          f"- Data: PRBS7 ({E.EB['data']['polynomial']}, seed {E.EB['data']['seed']:#04x}, msb first) on the "
          f"block input D, a static level with {E.EDGE_S * 1e12:.0f} ps edges at every frequency: bit c from "
          "c*T + 2.5*T/4 in the power-clocked rows (the middle of CK3's wait quarter, before eel_in evaluates), "
          "from c*T in the static row. Bits 0-19: " + "".join(map(str, bits)) + f". {st0.warmup} warm-up and "
          f"{st0.measured} measured cycles; counted stage s carries bit c-1 in cycle c.",
          f"- Loads: {st0.load_f * 1e15:.0f} fF from every counted output rail (y0..y3, yb0..yb3) and the dummy's "
          "(y4, yb4) to VGND; the driver's rails (yd, ybd) carry only stage 0's inputs and their wire.",
          "- Sources: CK0..3 trapezoids of equal quarters (evaluate, hold, recover, wait), CK(k+1) a quarter "
          "after CK(k); PULSE(k) in CK(k)'s wait quarter ("
          + ", ".join(f"{SPEC['power_clock']['pulse'][k + '_frac']:.0%} {k}" for k in ("guard", "rise", "fall"))
          + " of a quarter, then low to the quarter's end); VPWR 3.3 V DC. The static "
          "row's eight tracks are tied to 0 V.",
          "- Netlists: each routed block's merged GDS extracted whole by Magic, flat, with R and C at the "
          "corner's extract style (flow.energy_blocks; no floating node, every clock pin on its track), "
          "in the bench's run folder (build/energy/ for `python -m ucharge.sim.energy_bench`):"]
    for k, x in res.blocks.items():
        for c in corners:
            s = eb.sizes(eb.parse(x.netlists[c], x.block.name))
            L.append(f"  - {k} {short(c)}: `{shown(x.netlists[c], res.rundir)}` ({s['devices']} devices, "
                     f"{s['R']} R, {s['C']} C, {s['C_total_fF']:.1f} fF)")
    L += [f"- eel_in alone (`e_driver_fj`): its one-cell extraction with R and C on its own CK3, PULSE3 and "
          f"VPWR sources, D as in the rows, {st0.load_f * 1e15:.0f} fF on each rail; "
          "e_driver = CK + PULSE (both net) + VPWR per cycle.",
          "- Sessions: per corner one single-threaded ngspice process runs the acceptance benches (the three rows "
          "and eel_in alone at 25 MHz, then at 250 kHz): one circuit, so the models are loaded once, and one "
          "transient per frequency, every PWL source set to the next frequency's waveform by `alter` between "
          "them and each run's source samples checked against it; one more per corner runs the sweep (EEL and "
          f"static rows, eel_in alone) the same way at {', '.join(E.hz(f) for f in E.SWEEP if f not in E.FREQS)}; "
          "the step check runs "
          f"at {short(E.STEP_CORNER)} in one process per acceptance frequency. Gear integration (the "
          f"trapezoidal rule rings in the sources' currents after D's edges); maximum step a quarter / "
          f"{E.STEPS_PER_QUARTER}; D's edges carry a breakpoint every {E.EDGE_S / E.D_PIECES * 1e12:.2f} ps "
          f"through the edge and {E.D_TAIL} edge lengths after it (the same waveform).", ""]

    L += ["## How the energies are counted", "",
          "In a routed row every cell of phase k hangs on the one CK(k) and PULSE(k) track, and every cell on "
          "the one VPWR rail, so a row's energy cannot be split by cell: **every figure per stage is the row's "
          f"sources' total over the measured cycles, divided by the cycles and by the cells on those sources** "
          f"({cells['eel']} in the EEL row: eel_in, four counted stages, the dummy; {cells['ecrl']} in the ECRL "
          f"row; {cells['static']} inverters in the static row). So the driver's and the dummy's energy is "
          "spread over the six, as in both kinds of row alike.", "",
          "- e_clock: net integral of V*I of the four CK sources over each source's measured cycles (from its "
          "evaluate start of cycle 4 to that of cycle 20); charge returned counts back.",
          "- e_pulse: the same for the four PULSE sources (PULSE driven by an adiabatic trapezoid source).",
          "- e_pulse_square: VDD times the charge the PULSE sources push out while a CMOS square driver's "
          "pull-up would drive them, from the start of each rise to the start of each fall (returned charge "
          "not counted). Charge a PULSE source delivers at 0 V while a neighbouring track falls would come "
          "from VGND through a driver's pull-down and costs VDD nothing; counted over whole cycles it would "
          "add the figure in the \"whole cycle\" column below.",
          "- e_dc: net integral of V*I of VPWR: the static row's whole energy, over [3.75 T, 19.75 T] (D's 16 "
          "measured edges at c*T and the chain's answer inside); in the power-clocked rows (n-well bias and "
          "eel_in's inner inverter) over [4 T, 20 T]. Not in the ratios (SPEC.md: adiabatic energy is clock "
          "plus PULSE).",
          "- At a breakpoint of any source ngspice's sample is the current just before its jump: the step "
          "that starts there is integrated with its end value (energy.integral_corners).", ""]

    L += ["## Energy per stage and cycle (fJ)", ""]
    head = ["chain", "corner", "frequency", "clock", "PULSE net", "PULSE square", "PULSE square, whole cycle",
            "VPWR", "eel_in alone", "residual mV", "Verilog mismatches"]
    rows = []
    for r in order(res):
        f, clocked = r.figs, r.kind != "static"
        rows.append([r.kind, short(r.corner), E.hz(r.freq_hz),
                     fj(f["e_clock"]) if clocked else "", fj(f["e_pulse"]) if clocked else "",
                     fj(f["e_pulse_square"]) if clocked else "", fj(f["e_pulse_square_whole"]) if clocked else "",
                     fj(f["e_dc"]), fj(r.driver["e_driver"]) if clocked else "",
                     f"{r.stage_residual() * 1e3:.1f}" if clocked else "", len(r.func)])
    L += table(head, rows) + [""]

    L += ["## Ratios to the static chain", "",
          "Per stage and cycle at the same corner, frequency, data and loads; the static chain's energy is "
          "its e_dc. ECRL's row has eel_in on PULSE3, so its PULSE sources are driven too.", ""]
    head = ["corner", "frequency"] + [E.RATIOS[n][1] for n in E.RATIOS] + ["EEL clock only"]
    rows = []
    for c in corners:
        for fr in E.FREQS:
            eelr, s = res.row("eel", c, fr), res.row("static", c, fr).figs["e_dc"]
            rows.append([short(c), E.hz(fr)] + [f"{E.ratio(res, n, c, fr):.2f}" for n in E.RATIOS] +
                        [f"{eelr.figs['e_clock'] / s:.2f}"])
    L += table(head, rows) + [""]
    tg = E.TARGETS
    L += ["Targets (spec.yaml `targets`): EEL adiabatic / static at most " +
          ", ".join(f"{v} at {E.hz(f)}" for f, v in tg["energy_ratio_eel_adiabatic_to_static"].items()) +
          "; EEL with PULSE as driven / static at most " +
          ", ".join(f"{v} at {E.hz(f)}" for f, v in tg["energy_ratio_eel_to_static"].items()) + ".", ""]
    for key, items in E.checks(res):
        L.append(f"- `{key}`: {'met' if all(i.passed for i in items) else 'missed (UNMET.md)'}: "
                 f"{unmet.describe(items)}")
    L.append("")

    L += ["## Crossover frequencies", "",
          "Where an EEL curve crosses the static chain's over the sweep (interpolated in log f between "
          "sweep points); \"none\" where it does not cross between "
          f"{E.hz(min(E.SWEEP))} and {E.hz(max(E.SWEEP))}.", ""]
    rows = []
    for c in corners:
        for name, (title, _) in E.CURVES.items():
            xs = E.crossover(res, name, c)
            below = [f for f in sorted(E.SWEEP) if CURVE(res, name, c, f) < res.row("static", c, f).figs["e_dc"]]
            rows.append([short(c), title, ", ".join(E.hz(x) for x in xs) or "none",
                         ", ".join(E.hz(f) for f in below) or "none"])
    L += table(["corner", "curve", "crosses static at", "below static at"], rows) + [""]
    L += ["Energy per stage and cycle over the sweep (fJ):", ""]
    rows = []
    for c in corners:
        for f in sorted(E.SWEEP):
            e = res.row("eel", c, f)
            rows.append([short(c), E.hz(f), fj(e.figs["e_clock"]), fj(e.adiabatic()), fj(e.driven()),
                         fj(res.row("static", c, f).figs["e_dc"]), f"{e.stage_residual() * 1e3:.1f}",
                         f"{e.driver_residual() * 1e3:.1f}"])
    L += table(["corner", "frequency", "EEL clock", "EEL adiabatic", "EEL clock + PULSE square", "static",
                "EEL residual mV (stages)", "eel_in residual mV (row)"], rows) + [""]

    L += ["## Per source (fJ per cycle, the row's totals)", "",
          "The eight tracks couple, so energy moves between the CK and PULSE sources and from stage to stage: "
          "a single source's figure depends on its neighbours (CK3 and PULSE3 also carry eel_in, CK0 and "
          "PULSE0 the dummy). Only the sums above are compared.", ""]
    rows = []
    for r in order(res):
        if r.kind == "static" or r.freq_hz not in E.FREQS:
            continue
        s = r.figs["sources"]
        rows.append([r.kind, short(r.corner), E.hz(r.freq_hz)] + [fj(s[f"CK{k}"]) for k in range(4)] +
                    [fj(s[f"PULSE{k}"]) for k in range(4)] +
                    [f"{s[f'PULSE{k} charge'] * 1e15:.1f}" for k in range(4)] + [fj(s["VPWR"])])
    L += table(["chain", "corner", "frequency"] + [f"CK{k}" for k in range(4)] + [f"PULSE{k}" for k in range(4)] +
               [f"PULSE{k} fC" for k in range(4)] + ["VPWR"], rows) + [""]
    rows = []
    for c in corners:
        for f in sorted(E.SWEEP):
            d = res.row("eel", c, f).driver
            rows.append([short(c), E.hz(f), fj(d["ck"]), fj(d["pulse"]), fj(d["pulse_square"]), fj(d["dc"]),
                         fj(d["e_driver"])])
    L += ["eel_in alone (fJ per cycle):", ""]
    L += table(["corner", "frequency", "CK", "PULSE net", "PULSE square", "VPWR", "e_driver"], rows) + [""]

    L += ["## Wait residual", "",
          f"Max |V| over the last 10 % of every measured wait quarter (after PULSE has fallen), mV. The gate "
          f"is {E.LIMIT_MV} mV on the counted EEL stages (CSV `residual_mv`); the driver's rails in the row "
          "are gated apart (eel_in_row_wait_residual); the dummy is reported; ECRL is reported, not gated "
          "(its rails float near |Vtp| in wait).", ""]
    outs = [("d", "driver yd/ybd")] + [(s, f"stage {s}") for s in range(blockdef.ENERGY_STAGES)] + \
           [(blockdef.ENERGY_STAGES, "dummy")]
    rows = []
    for kind in ("eel", "ecrl"):
        for c in corners:
            for f in E.FREQS:
                r = res.row(kind, c, f).residual
                rows.append([kind, short(c), E.hz(f)] + [f"{r[(o, 'Y')] * 1e3:.1f} / {r[(o, 'YB')] * 1e3:.1f}"
                                                          for o, _ in outs])
    L += table(["chain", "corner", "frequency"] + [t + " Y / YB" for _, t in outs], rows) + [""]
    for c in corners:
        L.append(f"- Residual fmax at {short(c)} (every counted EEL output within {E.LIMIT_MV} mV at every "
                 f"sweep frequency up to it): {E.hz(E.residual_fmax(res, c))} (target "
                 f"{E.hz(E.TARGETS['residual_fmax_hz'])}).")
    L += causes(res, corners) + [""]

    L += ["## Physical cross-checks", ""]
    rows = []
    for kind in ("eel", "ecrl"):
        for c in corners:
            p = pulse_check(res, kind, c, E.FREQS[0])
            s = p["split"]
            rows.append([kind, short(c), s["cells"], f"{s['pins']:.2f}", f"{s['tracks']:.2f}", f"{s['total']:.2f}",
                         f"{s['wiring']:.2f}", f"{s['gates']:.2f}", fj(p["expected"]), fj(p["measured"]),
                         f"{p['rel'] * 100:+.1f} %"])
    L += ["PULSE square energy against the capacitance the PULSE sources charge (fF, whole row; at "
          f"{E.hz(E.FREQS[0])}): the cells' PULSE pins (Liberty, which holds each cell's pin wiring, its own "
          "track segment and the MNR gates) plus the tracks' wiring beyond them (each phase's track runs over "
          "the whole row, so over every cell of the other phases, the taps and the via drops); equally, "
          "the block's extracted PULSE wiring plus the MNR gates (Liberty less the pin wiring of the cell's own "
          f"extraction). Expected = VDD^2 x total / cells. Tolerance {CROSS_TOL:.0%}.", ""]
    L += table(["chain", "corner", "cells on PULSE", "pins (Liberty)", "tracks' wiring", "total",
                "extracted PULSE wiring", "MNR gates", "expected fJ", "e_pulse_square fJ", "off"], rows) + [""]
    rows = []
    for c in corners:
        for f in E.FREQS:
            s = static_check(res, c, f)
            rows.append([short(c), E.hz(f), fj(s["whole"]), f"{(s['measured'] / s['whole'] - 1) * 100:+.1f} %",
                         fj(s["cv2"]), fj(s["internal"]), fj(s["expected"]), fj(s["measured"]),
                         f"{s['rel'] * 100:+.1f} %"])
    s = static_check(res, corners[0], E.FREQS[0])
    L += ["Static chain against C x VDD^2 x rising edges of its switched nodes (C: the extracted net, the "
          "bench's load, the gate part of the inverter it drives, less the driving inverter's own Y wiring), "
          "plus each inverter's Liberty internal energy per input edge (its own output charge and crowbar; "
          f"{fj(s['internal_per_edge']['rise'], 3)} fJ A rising, {fj(s['internal_per_edge']['fall'], 3)} fJ A "
          f"falling at 0.1 ns at {short(corners[0])}), per stage and cycle. Tolerance {CROSS_TOL:.0%}. "
          "C x VDD^2 of the whole nets alone (the driving inverter's Y wiring kept in) leaves out each "
          "inverter's drain junctions, its gate-drain overlap and its crowbar, which the extracted netlist "
          "holds as devices, not capacitors: e_dc is above it by more than the tolerance, so the gate counts "
          "the Liberty internal energy instead of the driver's own wiring.", ""]
    L += table(["corner", "frequency", "C x VDD^2, whole nets", "e_dc over it", "C x VDD^2 less own Y wiring",
                "internal", "expected", "e_dc", "off"], rows) + [""]
    L += ["Nodes at " + short(corners[0]) + " (fF): " + "; ".join(
        f"{n} {v['c']:.2f} x {v['rises']} rises" for n, v in s["nodes"].items()) + ".", ""]
    rows = [[short(c), fj(res.row("eel", c, E.FREQS[1]).figs["e_clock"]),
             fj(res.row("eel", c, E.FREQS[0]).figs["e_clock"])] for c in corners]
    L += ["EEL clock energy per stage and cycle (fJ; the slower clock must cost less):", ""]
    L += table(["corner", f"at {E.hz(E.FREQS[1])}", f"at {E.hz(E.FREQS[0])}"], rows) + [""]

    if res.steps:
        changes = step_changes(res)
        L += ["## Time step", "",
              f"Every CSV figure at {short(E.STEP_CORNER)} with half the maximum step (a quarter / "
              f"{2 * E.STEPS_PER_QUARTER}) in a process of its own: the largest move is "
              f"{max(c[-1] for c in changes) * 100:.2f} % (limit {STEP_TOL:.0%}).", ""]
        rows = [[k, E.hz(f), col, f"{x:.3f}", f"{y:.3f}", f"{d * 100:.2f} %"] for k, f, col, x, y, d in changes]
        L += table(["chain", "frequency", "figure", "step", "half step", "moved"], rows) + [""]

    L += ["## Pictures", "",
          "`make all` draws into build/report/: `eel_cycle.png` (one measured cycle of the EEL row at tt 25 MHz: "
          "CK0..3, PULSE0..3, Y/YB of every stage, the 50 mV band in wait), `ecrl_vs_eel.png` (the ECRL row's "
          "rails beside EEL's), `energy_vs_frequency.png` (also docs/img/, drawn from the sweep's curves as "
          "committed in `reports/energy_sweep.csv`), `residual_vs_frequency.png`.", ""]
    return "\n".join(L)


def met1_under_tracks(def_path) -> dict:
    """{net: {track: um}} of the routed DEF's horizontal met1 wires that lie under a
    power-clock track (same y in the row)."""
    from ucharge.flow import defwrite
    from ucharge.geometry import template as T
    by_y = {y: n for n, y in T.TRACK_Y.items()}
    out, net, inside = {}, None, False
    for line in Path(def_path).read_text().splitlines():
        w = line.replace("(", " ").replace(")", " ").split()
        if not w:
            continue
        if w[0] == "NETS":
            inside = True
        elif w[:2] == ["END", "NETS"]:
            inside = False
        elif inside and w[0] == "-":
            net = w[1]
        elif inside and "met1" in w:
            k = w.index("met1")
            nums = w[k + 1:k + 5]
            if len(nums) == 4 and nums[3] == "*" and "*" not in nums[:3]:
                x0, y, x1 = int(nums[0]), int(nums[1]), int(nums[2])
                track = by_y.get(y - defwrite.MARGIN)
                if track:
                    out.setdefault(net, {})
                    out[net][track] = out[net].get(track, 0.0) + abs(x1 - x0) / 1000
    return out


def causes(res, corners) -> list:
    """Where the EEL row's residual comes from, from the run and the routed DEF."""
    x = res.blocks["eel"]
    L = []
    for c in corners:
        for f in E.FREQS:
            v, where = E.worst_residual(res.row("eel", c, f).residual, range(blockdef.ENERGY_STAGES))
            L.append(f"- Worst counted output at {short(c)} {E.hz(f)}: {where}, {v * 1e3:.1f} mV.")
    routed = Path(x.result["gds"]).parents[1] / "route" / "routed.def"
    under = met1_under_tracks(routed)
    own = []
    for i in blockdef.logic_insts(x.block):
        for pin in ("Y", "YB"):
            net = i.conns.get(pin)
            um = under.get(net, {}).get(i.conns.get("PULSE"))
            if um:
                own.append(f"{net} ({i.name} on {i.conns['PULSE']}: {um:.2f} um)")
    L.append("- Routed wires under a PULSE track (met1 at a track's height, routed.def): " +
             "; ".join(f"{n} under " + ", ".join(f"{t} {um:.2f} um" for t, um in sorted(d.items()))
                       for n, d in sorted(under.items()) if any(t.startswith("PULSE") for t in d)) +
             ". Under its own stage's PULSE track: " + (", ".join(own) or "none") + ": PULSE's fall couples into "
             "that floating rail after MNR has let go.")
    sz = eb.sizes(eb.parse(x.netlists[corners[0]], x.block.name))["C_port_fF"]
    drv = ", ".join(f"{n} {sz[n]:.2f} fF" for n in eb.roles(x.block)["driver"])
    alone = ", ".join(f"{short(c)} {E.hz(f)} {res.row('eel', c, f).driver['residual'] * 1e3:.1f} mV"
                      for c in corners for f in E.FREQS)
    L.append(f"- eel_in's rails in the row carry stage 0's inputs and their wire ({drv} of extracted wiring at "
             f"{short(corners[0])}), not the bench's 10 fF, so the same charge from PULSE3's fall leaves a "
             f"larger voltage. eel_in alone with 10 fF per rail: {alone}.")
    return L


def check_failures(res) -> list:
    """The physical cross-checks and the time-step check; [] = pass."""
    bad = []
    for kind in ("eel", "ecrl"):
        for c in {k[1] for k in res.rows}:
            for f in E.FREQS:
                p = pulse_check(res, kind, c, f)
                if abs(p["rel"]) > CROSS_TOL:
                    bad.append(f"{kind} {c} {E.hz(f)}: e_pulse_square {fj(p['measured'])} fJ, VDD^2 x C "
                               f"{fj(p['expected'])} fJ ({p['rel']:+.1%})")
    for c in {k[1] for k in res.rows}:
        for f in E.FREQS:
            s = static_check(res, c, f)
            if abs(s["rel"]) > CROSS_TOL:
                bad.append(f"static {c} {E.hz(f)}: e_dc {fj(s['measured'])} fJ, expected {fj(s['expected'])} fJ "
                           f"({s['rel']:+.1%})")
        slow, fast = (res.row("eel", c, f).figs["e_clock"] for f in sorted(E.FREQS))
        if not slow < fast:
            bad.append(f"eel {c}: clock energy {fj(slow)} fJ at {E.hz(min(E.FREQS))} not below "
                       f"{fj(fast)} fJ at {E.hz(max(E.FREQS))}")
    bad += [f"{k} {E.hz(f)} {col}: {x:.4g} -> {y:.4g} at half the step ({d:.2%})"
            for k, f, col, x, y, d in step_changes(res) if d >= STEP_TOL]
    return bad


def CURVE(res, name, corner, f):
    return E.CURVES[name][1](res.row("eel", corner, f))
