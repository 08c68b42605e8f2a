"""Sizing sweep for eel_buf (see docs/sizing.md): parameterised copies of the schematic,
each in its own four-stage chain, all chains of a corner in one ngspice process, both
corners in parallel.

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.sizing

rewrites the table between the sweep markers of docs/sizing.md (and build/sim/sizing/sizing.md).
"""
import re
import sys
from pathlib import Path

from ucharge import kit
from ucharge.sim import chain, measure, session
from ucharge.spec import CORNERS, SPEC

# (W_p, W_n, W_nr) in um, L = 0.5 um. The row (4.07 um) allows W_p <= 1.0 and
# W_n = W_nr <= 0.65 (MN and MNR share one diffusion strip). Points marked off-row
# are for the trend only.
POINTS = [(1.0, 0.65, 0.65), (1.0, 0.55, 0.55), (1.0, 0.42, 0.42), (0.75, 0.65, 0.65), (0.75, 0.42, 0.42),
          (0.5, 0.42, 0.42), (1.0, 0.65, 0.42), (2.0, 1.0, 1.0)]
ROW_MAX = {"wp": 1.0, "wn": 0.65}
DOC = kit.ROOT / "docs" / "sizing.md"
BEGIN, END = "<!-- sweep: begin -->", "<!-- sweep: end -->"


def schematic_point(schematic=chain.SCHEMATIC) -> tuple:
    """(W_p, W_n, W_nr) of the hand schematic (MP1, MN1, MNR1)."""
    w = {}
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in ("XMP1", "XMN1", "XMNR1"):
            w[words[0].upper()] = float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1))
    return w["XMP1"], w["XMN1"], w["XMNR1"]


def on_row(wp, wn, wr) -> bool:
    return wp <= ROW_MAX["wp"] and wn <= ROW_MAX["wn"] and wr == wn


def tag(wp, wn, wr) -> str:
    return f"p{round(wp * 100):03d}n{round(wn * 100):03d}r{round(wr * 100):03d}"


def sized_copy(schematic, wp: float, wn: float, wr: float, outdir) -> tuple:
    """A copy of the schematic with new widths and sub-circuit name; (path, name)."""
    name = f"eel_buf_{tag(wp, wn, wr)}"
    widths = {"XMP": wp, "XMNR": wr, "XMN": wn}
    out = []
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "eel_buf":
            line = line.replace(" eel_buf ", f" {name} ", 1)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0].upper().startswith("XM"):
            key = next(k for k in widths if words[0].upper().startswith(k))
            line, n = re.subn(r"\bw=[0-9.eE+-]+", f"w={widths[key]}", line)
            if n != 1:
                raise ValueError(f"{schematic}: no single w= on {words[0]}")
        out.append(line)
    path = Path(outdir) / f"{name}.spice"
    path.write_text("\n".join(out) + "\n")
    return path, name


RON_W = {"n": (0.42, 0.65), "p": (0.5, 1.0)}


def ron_bench() -> session.Bench:
    """Linear-region resistance of single devices: |Vgs| = VDD, |Vds| = 0.1 V."""
    vdd, lines, probes = chain.ChainSetup().clk.vdd, [], []
    lines += [f"Vrong rong 0 {vdd}", f"Vronp ronp 0 {vdd}"]
    for kind, widths in RON_W.items():
        dev = SPEC["process"]["nmos" if kind == "n" else "pmos"]
        for w in widths:
            n = f"ron{kind}{round(w * 100):03d}"
            if kind == "n":
                lines += [f"V{n} {n} 0 0.1", f"X{n} {n} rong 0 0 {dev} w={w} l=0.5"]
            else:
                lines += [f"V{n} {n} 0 {vdd - 0.1}", f"X{n} {n} 0 ronp ronp {dev} w={w} l=0.5"]
            probes.append(f"i(v{n})")
    return session.Bench("ron", lines, probes)


SETUP = chain.ChainSetup(steps_per_quarter=800)      # 12.5 ps: PULSE energy within ~5%


def sweep(rundir, points=POINTS, schematic=chain.SCHEMATIC, setup=SETUP):
    """{corner: {point: figures}}, {corner: {(kind, W): ohm}} and {corner: seconds}."""
    rundir = Path(rundir)
    benches, includes = [ron_bench()], []
    for i, pt in enumerate(points):
        path, name = sized_copy(schematic, *pt, rundir)
        includes.append(path)
        benches.append(chain.chain_bench(path, setup, prefix=f"z{i}", cell=name))
    files, seconds = session.run_corners({c: (benches, includes) for c in CORNERS},
                                         setup.tstop, setup.tstep, rundir)
    out, ron = {}, {}
    for corner, f in files.items():
        wave = session.read_wrdata(f)
        out[corner] = {pt: measure.chain_figures(wave, setup, f"z{i}") for i, pt in enumerate(points)}
        ron[corner] = {(k, w): 0.1 / abs(float(wave[f"i(vron{k}{round(w * 100):03d})"][-1]))
                       for k, ws in RON_W.items() for w in ws}
    return out, ron, seconds


def table(results: dict, ron: dict) -> str:
    keys = list(next(iter(ron.values())))
    lines = ["| corner | " + " | ".join(f"R_on {k.upper()} W={w} kohm" for k, w in keys) + " |",
             "|---" * (1 + len(keys)) + "|"]
    for corner, r in ron.items():
        lines.append(f"| {corner} | " + " | ".join(f"{v / 1e3:.2f}" for v in r.values()) + " |")
    lines += ["", "| corner | W_p | W_n | W_nr | row | residual mV (worst) | settled mV | swing V | "
             "CK fJ/cycle/stage | PULSE fJ/cycle/stage |", "|---|---|---|---|---|---|---|---|---|---|"]
    here = schematic_point()
    for corner, pts in results.items():
        for (wp, wn, wr), m in pts.items():
            row = ("yes" if on_row(wp, wn, wr) else "off-row") + (", **schematic**" if (wp, wn, wr) == here else "")
            lines.append(f"| {corner} | {wp} | {wn} | {wr} | {row} | "
                         f"{max(m['residual'].values()) * 1e3:.1f} | {max(m['settled'].values()) * 1e3:.1f} | "
                         f"{min(m['high'].values()):.3f} | {m['energy_ck'] * 1e15:.2f} | "
                         f"{m['energy_pulse'] * 1e15:.3f} |")
    return "\n".join(lines) + "\n"


def main() -> int:
    rundir = kit.run_dir("sim", "sizing")
    results, ron, seconds = sweep(rundir)
    text = table(results, ron)
    print("run time (s): " + ", ".join(f"{c} {s:.0f}" for c, s in seconds.items()))
    (rundir / "sizing.md").write_text(text)
    doc = DOC.read_text()
    if BEGIN not in doc or END not in doc:
        raise RuntimeError(f"{DOC}: no sweep markers")
    head, rest = doc.split(BEGIN, 1)
    DOC.write_text(head + BEGIN + "\n" + text + END + rest.split(END, 1)[1])
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
