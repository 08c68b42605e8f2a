"""Verilog match: Icarus runs a four-stage chain of the Verilog models (chain_tb.v beside
this file; static_tb.v for the static chain) on the same PRBS7 bits as the SPICE chain.

Power-clocked chains: at the middle of every hold quarter of every measured cycle the
SPICE logic value sign(Y-YB), valid only if |Y-YB| >= VDD/2, must equal the model's
(Y=1, YB=0 is 1; Y=0, YB=1 is 0; any other model state matches nothing).
Static chain: at the middle of every measured cycle the output's logic value, valid only
if |Y - VDD/2| >= VDD/4 (the dual-rail rule with YB = VDD - Y), must equal the model's Y.
"""
import subprocess
from pathlib import Path

import numpy as np

from ucharge import kit

MODELS = kit.ROOT / "views" / "verilog"
MODEL = MODELS / "eel_buf.v"
TESTBENCH = Path(__file__).with_name("chain_tb.v")
STATIC_TESTBENCH = Path(__file__).with_name("static_tb.v")
# chain -> (testbench, defines)
BENCHES = {"eel": (TESTBENCH, []), "ecrl": (TESTBENCH, ["-DCHAIN_ECRL"]),
           "eel_in": (TESTBENCH, ["-DCHAIN_EEL_IN"]), "static": (STATIC_TESTBENCH, [])}


def run_model(model, setup, rundir, bits=None, chain: str = "eel") -> Path:
    """Compile and run the chain on the model file(s) `model`; returns the sample file
    vvp wrote (a missing model or sample file is an error)."""
    models = [Path(model)] if isinstance(model, (str, Path)) else [Path(m) for m in model]
    for m in models:
        if not m.is_file():
            raise FileNotFoundError(f"no Verilog model {m}")
    testbench, defines = BENCHES[chain]
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    bits = setup.bits() if bits is None else list(bits)
    (rundir / "bits.mem").write_text("".join(f"{b}\n" for b in bits))
    out = rundir / "model.txt"
    if out.exists():
        out.unlink()
    clk = setup.clk
    pon, poff = (round(1000 * f) for f in clk.pulse_50_fracs)
    with open(rundir / "icarus.log", "w") as log:
        subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", str(rundir / "chain.vvp"),
                        str(testbench), *map(str, models)], stdout=log, stderr=subprocess.STDOUT, check=False)
        subprocess.run(["vvp", "-n", str(rundir / "chain.vvp"), f"+bits={rundir / 'bits.mem'}",
                        f"+out={out}", f"+cycles={len(bits)}", f"+period_ps={round(clk.period * 1e12)}",
                        f"+pulse_on={pon}", f"+pulse_off={poff}"],
                       cwd=rundir, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not out.exists():
        raise RuntimeError(f"Icarus wrote no samples: see {rundir / 'icarus.log'}")
    return out


def read_model(path) -> dict:
    """{(cycle, stage): logic value 0/1, or None for any other state}: lines "c i Y YB"
    (dual-rail) or "c i Y" (static)."""
    out = {}
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) == 4:
            c, i, y, yb = words
            out[(int(c), int(i))] = {("1", "0"): 1, ("0", "1"): 0}.get((y, yb))
        elif len(words) == 3:
            c, i, y = words
            out[(int(c), int(i))] = {"1": 1, "0": 0}.get(y)
    if not out:
        raise RuntimeError(f"{path}: no model samples")
    return out


def spice_logic(wave: dict, setup, prefix: str = "ch") -> dict:
    """{(cycle, stage): (logic or None, Y-YB in V)} at every measured mid-hold."""
    t, clk, out = wave["time"], setup.clk, {}
    for c in range(setup.warmup, setup.warmup + setup.measured):
        for k in range(setup.stages):
            h0, h1 = clk.hold(k % 4, c)
            tm = (h0 + h1) / 2
            d = float(np.interp(tm, t, wave[f"v({prefix}_y{k})"]) - np.interp(tm, t, wave[f"v({prefix}_yb{k})"]))
            out[(c, k)] = ((1 if d > 0 else 0) if abs(d) >= clk.vdd / 2 else None, d)
    return out


def static_logic(wave: dict, setup, prefix: str) -> dict:
    """{(cycle, stage): (logic or None, Y in V)} at the middle of every measured cycle."""
    t, clk, out = wave["time"], setup.clk, {}
    for c in range(setup.warmup, setup.warmup + setup.measured):
        for k in range(setup.stages):
            v = float(np.interp((c + 0.5) * clk.period, t, wave[f"v({prefix}_y{k})"]))
            out[(c, k)] = ((1 if v > clk.vdd / 2 else 0) if abs(v - clk.vdd / 2) >= clk.vdd / 4 else None, v)
    return out


def compare(wave: dict, model: dict, setup, prefix: str = "ch", static: bool = False) -> list:
    """[(cycle, stage, spice logic, model logic, Y-YB or Y)] of every disagreement; [] = match."""
    bad = []
    logic = static_logic(wave, setup, prefix) if static else spice_logic(wave, setup, prefix)
    for (c, k), (value, d) in sorted(logic.items()):
        m = model.get((c, k))
        if value is None or m is None or value != m:
            bad.append((c, k, value, m, round(d, 3)))
    return bad
