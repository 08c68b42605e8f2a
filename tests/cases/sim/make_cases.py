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


def write(path: Path, offset_v: float = 0.0, high: float = None, at=WEAK_AT, low: float = None):
    cols = {}
    for k in range(SETUP.stages):
        for rail, want in (("Y", 1), ("YB", 0)):
            pts = rail_points(k, want, high, at)
            if offset_v and (k, rail) == OFFSET_AT[:2]:
                pts = with_offset(pts, *SETUP.clk.wait(k % 4, OFFSET_AT[2]), offset_v)
            if low and k == at[0] and SETUP.bits()[at[1]] != want:      # the rail low there
                pts = with_offset(pts, *SETUP.clk.hold(k % 4, at[1]), low)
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
    write_model(folder / "model_right.txt")
    write_model(folder / "model_wrong.txt", flip=WEAK_AT[1])


if __name__ == "__main__":
    write_all(HERE)
