"""Tests of bench spur's measurements (tools/spurmeas.py) against signals with known answers."""
import math

import numpy as np
import pytest

from tools import spurmeas
from tools.pllmeas import MeasureError

FREF = 156.25e6


def ripple(amp, phase=0.3, mean=0.6, n=6000, t_end=20 / FREF, seed=1):
    """A ripple at FREF on a mean, with a second harmonic and a slower tone, on an uneven time grid."""
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, t_end, n))
    t[0], t[-1] = 0.0, t_end
    v = (mean + amp * np.cos(2 * math.pi * FREF * t + phase) + 0.5 * amp * np.cos(4 * math.pi * FREF * t)
         + 0.3 * amp * np.sin(6 * math.pi * FREF * t + 1.0))
    return t, v


def test_tone_known_amplitude_not_half_or_double():
    t, v = ripple(4e-3)
    c = spurmeas.tone(t, v, FREF, 5 / FREF, 8)
    assert abs(c) == pytest.approx(4e-3, rel=2e-3)
    assert np.angle(c) == pytest.approx(0.3, abs=5e-3)


def test_tone_sees_no_component_at_another_frequency_and_no_mean():
    t, v = ripple(4e-3)
    # the window holds whole periods of FREF/2 too (8 cycles of FREF = 4 of FREF/2): nothing at FREF/2
    assert abs(spurmeas.tone(t, v, FREF / 2, 5 / FREF, 4)) < 4e-5
    t2 = np.linspace(0, 10 / FREF, 2000)
    assert abs(spurmeas.tone(t2, np.full_like(t2, 0.7), FREF, 1 / FREF, 8)) < 1e-6


def test_tone_window_must_be_inside_whole_cycles_and_well_sampled():
    t, v = ripple(4e-3)
    with pytest.raises(MeasureError):
        spurmeas.tone(t, v, FREF, 15 / FREF, 8)          # runs past the end
    with pytest.raises(MeasureError):
        spurmeas.tone(t, v, FREF, 1 / FREF, 2.5)         # not whole cycles
    with pytest.raises(MeasureError):
        spurmeas.tone(t, v, -FREF, 1 / FREF, 2)
    sparse = np.linspace(0, 10 / FREF, 30)
    with pytest.raises(MeasureError):
        spurmeas.tone(sparse, np.cos(2 * math.pi * FREF * sparse), FREF, 0.0, 8)


def test_tone_refuses_garbled_input():
    t, v = ripple(4e-3)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        spurmeas.tone(t, bad, FREF, 1 / FREF, 8)
    with pytest.raises(MeasureError):
        spurmeas.tone(t[::-1], v, FREF, 1 / FREF, 8)
    with pytest.raises(MeasureError):
        spurmeas.tone(t, v[:-1], FREF, 1 / FREF, 8)
    with pytest.raises(MeasureError):
        spurmeas.tone([], [], FREF, 0.0, 1)


def test_sideband_known_answer():
    # beta = 78 MHz/V x 10 mV / 156.25 MHz = 4.992e-3; each sideband beta/2: -52.05 dBc (without the /2: -46.0)
    assert spurmeas.sideband_dbc(78e6, 10e-3, FREF) == pytest.approx(-52.054, abs=0.01)
    # twice the ripple is 6.02 dB more
    assert spurmeas.sideband_dbc(78e6, 20e-3, FREF) - spurmeas.sideband_dbc(78e6, 10e-3, FREF) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("args", [(0.0, 1e-3, FREF), (78e6, 0.0, FREF), (78e6, 1e-3, 0.0), (-78e6, 1e-3, FREF),
                                  (78e6, float("nan"), FREF), (78e6, 1e-3, float("inf"))])
def test_sideband_refuses_zero_negative_or_missing(args):
    with pytest.raises(MeasureError):
        spurmeas.sideband_dbc(*args)


def test_gain_known_answer_both_orders_and_sign():
    assert spurmeas.gain(4.990e9, 0.55, 5.002e9, 0.70) == pytest.approx(80e6)
    assert spurmeas.gain(5.002e9, 0.70, 4.990e9, 0.55) == pytest.approx(80e6)
    with pytest.raises(MeasureError):
        spurmeas.gain(5.002e9, 0.55, 4.990e9, 0.70)      # frequency falling with VCTRL
    with pytest.raises(MeasureError):
        spurmeas.gain(5.0e9, 0.6, 5.1e9, 0.6)
    with pytest.raises(MeasureError):
        spurmeas.gain(float("nan"), 0.5, 5.1e9, 0.6)


def test_crossing_known_answer_both_orders():
    # drift -3 at -10 ps, +5 at +10 ps: zero at -2.5 ps
    assert spurmeas.crossing(-10.0, -3.0, 10.0, 5.0) == pytest.approx(-2.5)
    assert spurmeas.crossing(10.0, 5.0, -10.0, -3.0) == pytest.approx(-2.5)
    # both on one side: extrapolates
    assert spurmeas.crossing(0.0, 2.0, 10.0, 6.0) == pytest.approx(-5.0)
    with pytest.raises(MeasureError):
        spurmeas.crossing(1.0, 2.0, 3.0, 2.0)
    with pytest.raises(MeasureError):
        spurmeas.crossing(1.0, 2.0, 1.0, 3.0)


def test_cycle_means_known_ramp_and_ripple():
    # a ramp of 2 mV a cycle with a ripple at FREF: each cycle's mean is the ramp at mid-cycle
    t = np.linspace(0, 8 / FREF, 8001)
    v = 0.6 + 2e-3 * t * FREF + 5e-3 * np.sin(2 * math.pi * FREF * t)
    edges = np.arange(1, 8) / FREF
    means = spurmeas.cycle_means(t, v, edges)
    assert means == pytest.approx(0.6 + 2e-3 * (np.arange(1, 7) + 0.5), abs=1e-7)


def test_cycle_means_refuses_bad_edges():
    t = np.linspace(0, 8 / FREF, 8001)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        spurmeas.cycle_means(t, v, [1 / FREF])
    with pytest.raises(MeasureError):
        spurmeas.cycle_means(t, v, [3 / FREF, 2 / FREF])
    with pytest.raises(MeasureError):
        spurmeas.cycle_means(t, v, [1 / FREF, 9 / FREF])
    with pytest.raises(MeasureError):
        spurmeas.cycle_means(t[::500], v[::500], [1 / FREF, 2 / FREF])




POLES = np.logspace(6, 10.5, 19)
SWEEP = np.logspace(6, math.log10(2e9), 67)


def test_rc_admittance_known_answer():
    # 100 fF in parallel with 1 kohm in series with 1 pF: at the branch's corner (159.2 MHz) it adds (1 + j) / 2 kohm
    f = 1 / (2 * math.pi * 1e3 * 1e-12)
    y = spurmeas.rc_admittance([f], 100e-15, [(1e3, 1e-12)])[0]
    assert y.real == pytest.approx(0.5e-3, rel=1e-9)
    assert y.imag == pytest.approx(2 * math.pi * f * 100e-15 + 0.5e-3, rel=1e-9)


def test_rc_fit_recovers_a_network_on_its_poles():
    # branches with corners at three of the fit's poles (the kind of port that AC-coupled varactors give)
    truth = [(1 / (2 * math.pi * p * c), c) for p, c in ((POLES[4], 40e-15), (POLES[8], 25e-15), (POLES[16], 60e-15))]
    y = spurmeas.rc_admittance(SWEEP, 30e-15, truth)
    c_inf, branches, error = spurmeas.rc_fit(SWEEP, y, POLES, 0.5)
    assert error < 1e-6
    assert c_inf == pytest.approx(30e-15, rel=1e-6)
    assert len(branches) == 3
    for (r, c), (r_true, c_true) in zip(branches, truth):
        assert c == pytest.approx(c_true, rel=1e-6) and r == pytest.approx(r_true, rel=1e-6)


def test_rc_fit_between_poles_is_close_and_passive():
    truth = [(20e3, 70e-15), (9e3, 15e-15)]             # corners at 114 MHz and 1.18 GHz, between the poles
    y = spurmeas.rc_admittance(SWEEP, 25e-15, truth)
    c_inf, branches, error = spurmeas.rc_fit(SWEEP, y, POLES, 1.0)
    assert 0.1 < error < 1.0
    assert c_inf >= 0 and all(r > 0 and c > 0 for r, c in branches)
    fitted = spurmeas.rc_admittance(SWEEP, c_inf, branches)
    assert np.max(np.abs(fitted - y) / np.abs(y)) * 100 == pytest.approx(error, rel=1e-6)
    # the total capacitance at low frequency is kept
    assert c_inf + sum(c for _, c in branches) == pytest.approx(110e-15, rel=5e-3)


def test_rc_fit_refuses_what_no_rc_network_gives():
    s = 2j * math.pi * SWEEP
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP, 1 / (s * 10e-9), POLES, 1.0)          # an inductor
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP, s * 100e-15 - 1e-5, POLES, 1.0)        # a negative conductance
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP, -s * 100e-15, POLES, 1.0)              # a negative capacitance


def test_rc_fit_refuses_garbled_input():
    y = spurmeas.rc_admittance(SWEEP, 100e-15, [])
    bad = y.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP, bad, POLES, 1.0)
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP, y[:-1], POLES, 1.0)
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP[:19], y[:19], POLES, 1.0)               # too few frequencies for the values
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(-SWEEP, y, POLES, 1.0)
    with pytest.raises(MeasureError):
        spurmeas.rc_fit(SWEEP, np.zeros_like(y), POLES, 1.0)
