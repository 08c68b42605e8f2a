"""OpenRCX parasitics and OpenSTA timing of a routed block, one run per corner."""
import math
from pathlib import Path

from ucharge.flow import tools, corners
from ucharge.spec import SPEC


def extract(tech_lef, cell_lefs, routed_def, corner, rundir):
    """SPEF of the routed block at the corner's RC; returns (path, seconds)."""
    rundir = Path(rundir)
    spef, report = rundir / f"{corner}.spef", rundir / "rcx.rpt"
    env = {"UC_TECH_LEF": Path(tech_lef).resolve(), "UC_DEF": Path(routed_def).resolve(),
           "UC_CELL_LEFS": " ".join(str(Path(p).resolve()) for p in cell_lefs),
           "UC_RULES": corners.openrcx_rules(corner), "UC_SPEF": spef.resolve(),
           "UC_REPORT": report.resolve()}
    secs = tools.openroad("rcx.tcl", rundir, "rcx.log", env, report)
    if not spef.exists():
        raise tools.FlowError(f"OpenRCX wrote no {spef}")
    return spef, secs


# Decimals of the load capacitances sta.tcl writes (pF): one step is the resolution.
CAP_DIGITS = 6
CAP_STEP_PF = 10.0 ** -CAP_DIGITS


def run(verilog, top, sdc, corner, rundir, spef=None):
    """OpenSTA on the block at `corner`; returns (result dict, seconds)."""
    rundir = Path(rundir)
    report = rundir / "sta.rpt"
    env = {"UC_LIB": corners.liberty(corner).resolve(), "UC_VERILOG": Path(verilog).resolve(),
           "UC_TOP": top, "UC_SDC": Path(sdc).resolve(), "UC_SPEF": Path(spef).resolve() if spef else "",
           "UC_CHECKS": (rundir / "checks.rpt").resolve(), "UC_REPORT": report.resolve(),
           "UC_CAP_DIGITS": CAP_DIGITS}
    secs = tools.sta("sta.tcl", rundir, "sta.log", env, report)
    return parse(report.read_text()), secs


def _slack(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def _limit(text):
    return None if text == "none" else float(text)


def parse(text: str) -> dict:
    """The summary report of sta.tcl: endpoints (setup, hold slack), slews (rise, fall),
    loads (driver pin -> cap, fanout, clock, sta_cap_limit, sta_fanout_limit) and
    OpenSTA's violation counts (slew, cap, fanout)."""
    res = {"endpoints": {}, "violations": {}, "slews": {}, "loads": {}}
    for line in text.splitlines():
        w = line.split()
        if w and w[0] == "endpoint":
            res["endpoints"][w[1]] = (_slack(w[3]), _slack(w[5]))
        elif w and w[0] == "slew":
            res["slews"][w[1]] = (float(w[2]), float(w[3]))
        elif w and w[0] == "load":
            f = dict(zip(w[2::2], w[3::2]))
            res["loads"][w[1]] = {"cap": float(f["cap"]), "fanout": int(f["fanout"]),
                                  "clock": f["clock"] == "1",
                                  "sta_cap_limit": _limit(f["sta_cap_limit"]),
                                  "sta_fanout_limit": _limit(f["sta_fanout_limit"])}
        elif w and w[0].endswith("_violations"):
            res["violations"][w[0][:-len("_violations")]] = int(w[1])
    return res


def worst_slew(res: dict, edge: str) -> float:
    """The largest rise ('rise') or fall ('fall') transition over all pins, ns."""
    return max(v[0 if edge == "rise" else 1] for v in res["slews"].values())


def gated_loads(res: dict) -> dict:
    """Driver pins under the capacitance and fanout limits: all but the power-clock
    sources (ideal clocks, pre-routed straps; OpenSTA does not check them either)."""
    return {p: v for p, v in res["loads"].items() if not v["clock"]}


def _load_problems(res, drivers, spec):
    bad = []
    limits = {"cap": spec["phase_sdc"]["max_capacitance_pf"], "fanout": spec["phase_sdc"]["max_fanout"]}
    loads = gated_loads(res)
    if not loads:
        bad.append("no driver loads in the report")
    bad += [f"{d}: no load in the report" for d in drivers if d not in loads]
    for pin, v in loads.items():
        if v["cap"] > limits["cap"]:
            bad.append(f"{pin}: load {v['cap']:.{CAP_DIGITS}f} pF over max_capacitance {limits['cap']} pF")
        if v["fanout"] > limits["fanout"]:
            bad.append(f"{pin}: fanout {v['fanout']} over max_fanout {limits['fanout']}")
        # OpenSTA's counts are a second opinion only where it checks the spec's limit
        for kind in ("cap", "fanout"):
            lim = v[f"sta_{kind}_limit"]
            if lim is None:
                bad.append(f"{pin}: OpenSTA checks no max {kind}")
            elif lim > limits[kind]:
                bad.append(f"{pin}: OpenSTA's max {kind} {lim} is looser than spec.yaml's {limits[kind]}")
    return bad


def problems(res: dict, expected_endpoints, spec=SPEC, drivers=()) -> list:
    """Every expected endpoint timed with non-negative setup and hold slack; no rise
    transition over max_transition; every driver pin (each of `drivers` must be there)
    with its load within max_capacitance and its fanout within max_fanout, compared here
    with spec.yaml; OpenSTA's violation counts as a second opinion. A missing section or
    an untimed endpoint is a problem. The fall transition (return to zero) is a figure of
    its own (fall_slew_ok), gated against UNMET.md by the caller."""
    bad = []
    if not res["endpoints"]:
        bad.append("no endpoints in the report")
    for ep in expected_endpoints:
        if ep not in res["endpoints"]:
            bad.append(f"{ep}: not a timing endpoint")
            continue
        for kind, s in zip(("setup", "hold"), res["endpoints"][ep]):
            if not math.isfinite(s):
                bad.append(f"{ep}: {kind} not timed")
            elif s < 0:
                bad.append(f"{ep}: {kind} slack {s:.3f} ns")
    limit = spec["phase_sdc"]["max_transition_ns"]
    if not res["slews"]:
        bad.append("no slews in the report")
    elif worst_slew(res, "rise") > limit:
        bad.append(f"rise transition {worst_slew(res, 'rise'):.3f} ns over max_transition")
    bad += _load_problems(res, drivers, spec)
    for kind in ("slew", "cap", "fanout"):
        n = res["violations"].get(kind)
        if n is None:
            bad.append(f"no {kind} check in the report")
        elif kind == "slew":
            # falls over the limit are fall_slew_ok's; a count nothing here explains is not
            if n and res["slews"] and max(worst_slew(res, "rise"), worst_slew(res, "fall")) <= limit:
                bad.append(f"OpenSTA counts {n} max slew violations, no slew here is over max_transition")
        elif n:
            bad.append(f"OpenSTA counts {n} max {kind} violations")
    return bad


def fall_slew_ok(res: dict, spec=SPEC) -> bool:
    if not res["slews"]:
        return False
    return worst_slew(res, "fall") <= spec["phase_sdc"]["max_transition_ns"]
