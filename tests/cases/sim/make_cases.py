"""Writes the synthetic chain waveforms of this folder (wrdata format, columns
time v(ch_yk) v(ch_ybk)) for the measurement and Verilog-match tests:

    PYTHONPATH=. .venv/bin/python tests/cases/sim/make_cases.py

ideal.txt: an ideal four-stage chain on the spec's PRBS7 bits at 25 MHz: stage k's Y
follows CK(k) in cycle c when bit c is 1 and stays at 0 V otherwise; YB the complement.
residual_<s><mV>.txt: ideal, but stage 2 YB sits at +-mV through the whole wait quarter
of measured cycle 10. weak_<mV>.txt: ideal, but the high rail of stage 1 in cycle 9
only reaches mV (|Y-YB| of the Verilog-match validity test).
model_right.txt, model_wrong.txt: Icarus-style samples "c i Y YB" of the ideal chain,
right and with bit 9 flipped.
swing_high_<mV>.txt: ideal, but the high rail of stage 2 in cycle 10 only reaches mV;
swing_low_<mV>.txt: ideal, but the low rail of stage 2 sits at +mV through the hold quarter
of cycle 10 (the ECRL swing gate: 0.95 VDD = 3135 mV, 0.05 VDD = 165 mV; one millivolt
past each side fails, one inside passes).
<figure>_<dip|bump>_<early|late>_<mV>.txt: ideal, but stage 2 holds a level over only part
of one window of cycle 10, early or late in it, so that a reduction taking the wrong
extreme over the window's samples reads another figure: the swing gate's (middle half of
hold), the settled figure's (PULSE-high plateau) and the residual's (last 10 % of wait);
'm' before the millivolts is a negative level.
"""
from pathlib import Path

import numpy as np

from ucharge.sim.chain import ChainSetup
from ucharge.sim.stimulus import clean, cycle_trapezoid

HERE = Path(__file__).parent
SETUP = ChainSetup()
OFFSET_AT = (2, "YB", 10)     # stage, rail, cycle
WEAK_AT = (1, 9)              # stage, cycle
SWING_AT = (2, 10)            # stage, cycle
PART_AT = (2, 10)             # stage, cycle of the part-window plants


def rail_points(k: int, want: int, high=None, at=WEAK_AT):
    """PWL points of stage k's rail that swings when the bit equals `want`."""
    clk, pts = SETUP.clk, []
    for c, b in enumerate(SETUP.bits()):
        level = clk.vdd if b == want else 0.0
        if high and (k, c) == at and b == want:
            level = high
        pts += cycle_trapezoid(clk, k % 4, c, level)
    return clean(pts)


def with_offset(points, t0: float, t1: float, v: float):
    eps = 1e-12
    keep = [(t, x) for t, x in points if not t0 < t < t1]
    return sorted(keep + [(t0 + eps, v), (t1 - eps, v)])


def with_step(points, t0: float, t1: float, v: float):
    """The rail at v over [t0, t1] (1 ps steps at both ends), as it was outside."""
    eps, (ts, xs) = 1e-12, zip(*points)
    ends = [(t0, float(np.interp(t0, ts, xs))), (t1, float(np.interp(t1, ts, xs)))]
    keep = [(t, x) for t, x in points if not t0 <= t <= t1]
    return sorted(keep + ends + [(t0 + eps, v), (t1 - eps, v)])


def part_window(figure: str, when: str):
    """(t0, t1): the early or late 40 % of the window `figure` reads in PART_AT's cycle."""
    clk, (k, c) = SETUP.clk, PART_AT
    if figure == "swing":
        h0, h1 = clk.hold(k % 4, c)
        a, b = h0 + clk.quarter / 4, h1 - clk.quarter / 4
    elif figure == "settled":
        a, b = clk.pulse_high(k % 4, c)
    else:
        a, b = clk.wait(k % 4, c)[1] - 0.1 * clk.quarter, clk.wait(k % 4, c)[1]
    span = 0.4 * (b - a)
    t0 = a + 0.05 * (b - a) if when == "early" else b - 0.05 * (b - a) - span
    return round(t0, 13), round(t0 + span, 13)


def plant_rail(figure: str, side: str) -> str:
    """The rail of PART_AT's stage a part-window plant changes: in hold the rail that is
    high (side 'high') or low there; in wait YB."""
    if figure != "swing":
        return "YB"
    high = "Y" if SETUP.bits()[PART_AT[1]] else "YB"
    return high if side == "high" else ("YB" if high == "Y" else "Y")


def write(path: Path, offset_v: float = 0.0, high: float = None, at=WEAK_AT, low: float = None,
          plant=None):
    """plant: (rail, t0, t1, V) on PART_AT's stage."""
    cols = {}
    for k in range(SETUP.stages):
        for rail, want in (("Y", 1), ("YB", 0)):
            pts = rail_points(k, want, high, at)
            if offset_v and (k, rail) == OFFSET_AT[:2]:
                pts = with_offset(pts, *SETUP.clk.wait(k % 4, OFFSET_AT[2]), offset_v)
            if low and k == at[0] and SETUP.bits()[at[1]] != want:      # the rail low there
                pts = with_offset(pts, *SETUP.clk.hold(k % 4, at[1]), low)
            if plant and (k, rail) == (PART_AT[0], plant[0]):
                pts = with_step(pts, *plant[1:])
            cols[f"v(ch_{'y' if rail == 'Y' else 'yb'}{k})"] = pts
    times = sorted({round(t, 13) for pts in cols.values() for t, _ in pts} | {round(SETUP.tstop, 13)})
    data = [np.array(times)] + [np.interp(times, *zip(*pts)) for pts in cols.values()]
    header = " ".join(f"{n:<16}" for n in ["time", *cols])
    np.savetxt(path, np.column_stack(data), fmt="%.10g", header=header, comments="")


def write_model(path: Path, flip: int = None):
    bits = list(SETUP.bits())
    if flip is not None:
        bits[flip] ^= 1
    lines = [f"{c} {k} {b} {1 - b}" for c, b in enumerate(bits) for k in range(SETUP.stages)]
    path.write_text("\n".join(lines) + "\n")


# (figure, side, early|late, mV): one millivolt past each swing limit and inside it, early
# and late; the settled figure of either sign; the residual limit's 51 mV and 49 mV.
PART_CASES = [("swing", "high", "early", 3134), ("swing", "high", "late", 3134), ("swing", "high", "late", 3136),
              ("swing", "low", "early", 166), ("swing", "low", "late", 166), ("swing", "low", "early", 164),
              ("settled", "", "early", -80), ("settled", "", "late", 80),
              ("residual", "", "early", 51), ("residual", "", "late", -51), ("residual", "", "late", 49)]


def write_all(folder: Path):
    write(folder / "ideal.txt")
    for mv in (51, -51, 49, -49):
        write(folder / f"residual_{'p' if mv > 0 else 'm'}{abs(mv)}.txt", offset_v=mv / 1000)
    for mv in (1600, 1700):
        write(folder / f"weak_{mv}.txt", high=mv / 1000)
    for mv in (3134, 3136):
        write(folder / f"swing_high_{mv}.txt", high=mv / 1000, at=SWING_AT)
    for mv in (166, 164):
        write(folder / f"swing_low_{mv}.txt", low=mv / 1000, at=SWING_AT)
    for figure, side, when, mv in PART_CASES:
        t0, t1 = part_window(figure, when)
        kind = "dip" if side == "high" else "bump"
        name = f"{figure}_{side + '_' if figure == 'swing' else ''}{kind}_{when}_{'m' if mv < 0 else ''}{abs(mv)}.txt"
        write(folder / name, plant=(plant_rail(figure, side), t0, t1, mv / 1000))
    write_model(folder / "model_right.txt")
    write_model(folder / "model_wrong.txt", flip=WEAK_AT[1])


if __name__ == "__main__":
    write_all(HERE)
