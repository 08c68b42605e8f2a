"""Pictures of the use case 1 energy bench (matplotlib, Agg): one measured cycle of the
EEL row at tt 25 MHz, the ECRL row's rails beside EEL's, energy per stage and cycle
against frequency (with the crossovers), residual against frequency. PNGs carry no
software tag or time, at a fixed size and DPI, so a rerun writes the same bytes. The
committed copy in docs/img is drawn from the committed curves (reports/energy_sweep.csv),
not from a run's unrounded figures, whose last digits differ from machine to machine."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ucharge import kit  # noqa: E402
from ucharge.flow import block as blockdef  # noqa: E402
from ucharge.sim import energy_bench as E  # noqa: E402
from ucharge.sim import energy_report as R  # noqa: E402
from ucharge.spec import CORNERS  # noqa: E402

OUT = kit.BUILD / "report"
DOC = kit.ROOT / "docs" / "img" / "energy_vs_frequency.png"
DPI = 100
STYLE = {"tt_025C_3v30": "-", "ss_100C_3v30": "--"}
TT = "tt_025C_3v30"


def save(fig, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def _cycle(res, kind, corner=TT):
    """(t in ns from the cycle's start, wave, prefix, setup, cycle) of the first measured
    cycle of row `kind` at 25 MHz."""
    f = E.FREQS[0]
    wave, p = res.wave(kind, corner, f)
    st = E.setup(f)
    c = st.warmup
    t0 = c * st.clk.period
    m = (wave["time"] >= t0) & (wave["time"] <= t0 + st.clk.period)
    return (wave["time"][m] - t0) * 1e9, {k: v[m] for k, v in wave.items()}, p, st, c


def _wait_spans(st, k, c):
    """(wait start, last-10 % start, wait end) ns of stage k's wait quarter inside cycle c's period."""
    q, T = st.clk.quarter * 1e9, st.clk.period * 1e9
    w0 = ((k + 3) * q) % T
    return w0, w0 + 0.9 * q, w0 + q


def eel_cycle(res, path) -> Path:
    t, w, p, st, c = _cycle(res, "eel")
    n = blockdef.ENERGY_STAGES
    fig = plt.figure(figsize=(10, 11))
    gs = fig.add_gridspec(2 + n, 2, width_ratios=[3, 1], hspace=0.45, wspace=0.25)
    ax = fig.add_subplot(gs[0, :])
    for k in range(4):
        ax.plot(t, w[f"v({p}_ck{k})"], label=f"CK{k}")
    ax.set_ylabel("V")
    ax.set_title(f"EEL row, tt 25 MHz, measured cycle {c}: power clocks")
    ax.legend(loc="upper right", ncol=4, fontsize=8)
    ax = fig.add_subplot(gs[1, :])
    for k in range(4):
        ax.plot(t, w[f"v({p}_pl{k})"], label=f"PULSE{k}")
    ax.set_ylabel("V")
    ax.legend(loc="upper right", ncol=4, fontsize=8)
    lim = E.LIMIT_MV
    for k in range(n):
        a0, a1, a2 = _wait_spans(st, k, c)
        ax = fig.add_subplot(gs[2 + k, 0])
        ax.plot(t, w[f"v({p}_y{k})"], label=f"y{k}")
        ax.plot(t, w[f"v({p}_yb{k})"], label=f"yb{k}")
        ax.axvspan(a0, a2, color="0.9")
        ax.set_ylabel(f"stage {k} (CK{k})  V", fontsize=8)
        ax.legend(loc="upper right", fontsize=8)
        z = fig.add_subplot(gs[2 + k, 1])
        m = (t >= a0) & (t <= a2)
        z.plot(t[m], 1e3 * w[f"v({p}_y{k})"][m])
        z.plot(t[m], 1e3 * w[f"v({p}_yb{k})"][m])
        z.axhspan(-lim, lim, color="tab:green", alpha=0.15)
        z.axvspan(a1, a2, color="0.8")
        z.set_ylim(-3 * lim, 3 * lim)
        z.set_ylabel("mV", fontsize=8)
        z.set_title(f"wait quarter: +-{lim:g} mV band, last 10 % shaded", fontsize=8)
        if k == n - 1:
            ax.set_xlabel("ns")
            z.set_xlabel("ns")
    return save(fig, path)


def ecrl_vs_eel(res, path) -> Path:
    n = blockdef.ENERGY_STAGES
    fig, axes = plt.subplots(n, 2, figsize=(10, 8), sharex=True, sharey=True)
    for col, kind in enumerate(("eel", "ecrl")):
        t, w, p, st, c = _cycle(res, kind)
        for k in range(n):
            ax = axes[k, col]
            a0, _, a2 = _wait_spans(st, k, c)
            ax.axvspan(a0, a2, color="0.9")
            ax.plot(t, w[f"v({p}_y{k})"], label=f"y{k}")
            ax.plot(t, w[f"v({p}_yb{k})"], label=f"yb{k}")
            ax.legend(loc="upper right", fontsize=8)
            if col == 0:
                ax.set_ylabel(f"stage {k}  V", fontsize=8)
        axes[0, col].set_title(f"{kind.upper()} row, tt 25 MHz (wait quarter shaded)")
        axes[-1, col].set_xlabel("ns")
    return save(fig, path)


def energy_vs_frequency(curves, path) -> Path:
    """curves: {corner: {curve: [J over SWEEP]}} as energy_report.sweep_curves gives."""
    freqs = sorted(E.SWEEP)
    fig, ax = plt.subplots(figsize=(8, 5))
    colours = {"clock": "tab:blue", "driven": "tab:red", "static": "black"}
    names = {"clock": "EEL clock only", "driven": "EEL clock + PULSE square", "static": "static inv_3v3"}
    for corner, cs in curves.items():
        s = corner.split("_")[0]
        static = np.array(cs["static"]) * 1e15
        for name in ("clock", "driven", "static"):
            ax.plot(freqs, np.array(cs[name]) * 1e15, STYLE.get(corner, ":"), marker="o", ms=3,
                    color=colours[name], label=f"{names[name]}, {s}")
        for name in ("clock", "driven"):
            for x in E.crossovers(freqs, cs[name], cs["static"]):
                yv = float(np.interp(np.log10(x), np.log10(freqs), static))
                ax.plot([x], [yv], marker="x", ms=10, mew=2, color=colours[name])
                ax.annotate(f"{E.hz(x)} ({s})", (x, yv), textcoords="offset points", fontsize=8,
                            xytext=(8, 8) if corner != TT else (8, -16))
    ax.set_xscale("log")
    ax.set_xlabel("power-clock frequency (Hz)")
    ax.set_ylabel("energy per stage and cycle (fJ)")
    ax.set_title("Use case 1 rows (routed, extracted): EEL against static; x = crossover")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    return save(fig, path)


def residual_vs_frequency(res, path) -> Path:
    freqs = sorted(E.SWEEP)
    fig, ax = plt.subplots(figsize=(8, 4.5))
    for corner in [c for c in CORNERS if any(k[1] == c for k in res.rows)]:
        s = corner.split("_")[0]
        ax.plot(freqs, [res.row("eel", corner, f).stage_residual() * 1e3 for f in freqs], STYLE.get(corner, ":"),
                marker="o", color="tab:blue", label=f"EEL stages 0-3, {s}")
        ax.plot(freqs, [res.row("eel", corner, f).driver_residual() * 1e3 for f in freqs], STYLE.get(corner, ":"),
                marker="s", color="tab:orange", label=f"eel_in in the row, {s}")
    ax.axhline(E.LIMIT_MV, color="red", lw=1)
    ax.annotate(f"{E.LIMIT_MV:g} mV", (freqs[0], E.LIMIT_MV), textcoords="offset points", xytext=(2, 4),
                color="red", fontsize=8)
    ax.set_xscale("log")
    ax.set_xlabel("power-clock frequency (Hz)")
    ax.set_ylabel("wait residual, max |V| (mV)")
    ax.set_title("Wait residual of the routed EEL row")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    return save(fig, path)


def draw(res, out=OUT, doc=DOC, sweep_csv=R.SWEEP_CSV) -> list:
    """The run's pictures into `out`, and the docs/img copy `doc` from the curves in
    `sweep_csv` (written from this run by energy_bench.main before it draws)."""
    out = Path(out)
    paths = [eel_cycle(res, out / "eel_cycle.png"), ecrl_vs_eel(res, out / "ecrl_vs_eel.png"),
             energy_vs_frequency(R.sweep_curves(res), out / "energy_vs_frequency.png"),
             residual_vs_frequency(res, out / "residual_vs_frequency.png")]
    if doc:
        paths.append(energy_vs_frequency(R.read_sweep(Path(sweep_csv).read_text()), doc))
    return paths
