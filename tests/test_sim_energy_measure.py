"""Energy measurements on waveforms with known answers: a source charging and discharging
a capacitor through a resistor, a square driver, the sign of returned charge."""
import numpy as np
import pytest

from ucharge.sim import energy

T = np.linspace(0, 4e-8, 40001)


def test_capacitor_charged_and_returned_nets_zero_but_draws_cv():
    """An ideal ramp 0 -> V -> 0 into C: the net energy is 0, the charge out is C*V."""
    c, vdd = 10e-15, 3.3
    v = np.interp(T, [0, 1e-8, 2e-8, 3e-8, 4e-8], [0, vdd, vdd, 0, 0])
    i = -c * np.gradient(v, T)                      # into + through the source
    assert abs(energy.delivered(T, v, i, 0, 4e-8)) < 1e-3 * c * vdd ** 2
    assert energy.charge_out(T, i, 0, 4e-8) == pytest.approx(c * vdd, rel=1e-3)
    assert energy.delivered(T, v, i, 0, 2e-8) == pytest.approx(c * vdd ** 2 / 2, rel=1e-3)


def test_resistor_takes_v2_over_r_for_the_time():
    r, vdd = 1e5, 3.3
    v = np.full_like(T, vdd)
    i = -v / r
    assert energy.delivered(T, v, i, 1e-8, 3e-8) == pytest.approx(vdd ** 2 / r * 2e-8, rel=1e-9)
    assert energy.charge_out(T, i, 1e-8, 3e-8) == pytest.approx(vdd / r * 2e-8, rel=1e-9)


def test_returned_charge_is_not_counted_out():
    """A current that flows out then back in equal measure: net charge 0, out = the half."""
    i = -1e-6 * np.sin(2 * np.pi * T / 4e-8)
    assert energy.charge_out(T, i, 0, 4e-8) == pytest.approx(1e-6 * 4e-8 / np.pi, rel=1e-4)


def test_per_stage_and_bad_windows():
    assert energy.per_stage(96e-15, 16, 6) == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        energy.per_stage(1.0, 0, 6)
    with pytest.raises(ValueError, match="empty or outside"):
        energy.integral(T, T, 3e-8, 1e-8)
    with pytest.raises(ValueError, match="empty or outside"):
        energy.integral(T, T, 0, 5e-8)
