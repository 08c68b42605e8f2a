"""Energy bench results written out in code, as the gates see them (no simulation): every row
at every corner and sweep frequency, every counted stage and rail, the driver's rails."""
from ucharge.sim import energy_bench as E
from ucharge.spec import CORNERS

STAGES = range(E.blockdef.ENERGY_STAGES)
RAILS = ("Y", "YB")


def results(residual_mv=40.0, driver_mv=40.0, ratio=0.5) -> E.Results:
    """Results whose every row has the given figures (static e_dc 1, EEL and ECRL clock
    energy `ratio`, no PULSE energy)."""
    rows = {}
    for c in CORNERS:
        for f in E.SWEEP:
            for kind in E.KINDS:
                figs = {"e_dc": 1.0, "e_clock": ratio, "e_pulse": 0.0, "e_pulse_square": 0.0, "sources": {}}
                r = E.Row(kind, c, f, figs)
                if kind != "static":
                    r.residual = {(s, rail): residual_mv / 1e3 for s in STAGES for rail in RAILS}
                    r.residual.update({("d", rail): driver_mv / 1e3 for rail in RAILS})
                rows[(kind, c, f)] = r
    return E.Results(rows, {}, {}, {}, [], {})


def set_stages(res, corner, freq_hz, mv, outputs=STAGES, rails=RAILS):
    """The wait residual of `outputs`' `rails` in the EEL row at one corner and frequency."""
    r = res.row("eel", corner, freq_hz).residual
    for s in outputs:
        for rail in rails:
            r[(s, rail)] = mv / 1e3


def case_sets(path) -> dict:
    """{set: [(corner, freq_hz, residual_mv, expected)]} of a residuals case file
    ('#' lines are comments)."""
    out = {}
    lines = [l for l in path.read_text().splitlines() if l.strip() and not l.startswith("#")]
    for line in lines:
        name, corner, freq, mv, expected = (x.strip() for x in line.split(",", 4))
        out.setdefault(name, []).append((corner, float(freq), float(mv), expected))
    return out
