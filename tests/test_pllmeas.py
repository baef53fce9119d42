"""Tests of the project's waveform measurements against signals with known answers."""
import os

import numpy as np
import pytest

from tools import pllmeas
from tools.pllmeas import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(freq, t_end, delay=0.0, step=1e-12, vdd=1.2, rise=20e-12):
    """A trapezoidal clock: rising edges at delay + k/freq, 50 % duty."""
    t = np.arange(0.0, t_end, step)
    phase = ((t - delay) * freq) % 1.0
    period = 1.0 / freq
    ramp = rise / period
    v = np.where(phase < ramp, phase / ramp, np.where(phase < 0.5, 1.0, np.where(phase < 0.5 + ramp, 1.0 - (phase - 0.5) / ramp, 0.0)))
    v[t < delay] = 0.0
    return t, vdd * v


def test_crossings_rise_and_fall_are_distinct():
    t, v = square(1e9, 5e-9, delay=0.1e-9)
    rise = pllmeas.crossings(t, v, 0.6, "rise")
    fall = pllmeas.crossings(t, v, 0.6, "fall")
    # mid-ramp of a 20 ps edge: 10 ps after the edge starts
    assert rise[0] == pytest.approx(0.11e-9, abs=0.5e-12)
    assert fall[0] == pytest.approx(0.61e-9, abs=0.5e-12)


def test_crossings_rejects_a_bad_edge_name():
    t, v = square(1e9, 2e-9)
    with pytest.raises(MeasureError):
        pllmeas.crossings(t, v, 0.6, "up")


def test_frequency_known_answer_not_half_or_double():
    t, v = square(5e9, 10e-9, step=0.5e-12)
    f = pllmeas.frequency(t, v, 0.6, t0=1e-9)
    assert f == pytest.approx(5e9, rel=1e-4)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        pllmeas.frequency(t, np.zeros_like(t), 0.6)


def test_pfd_error_sign_lag_is_positive():
    ref = np.arange(10) * 6.4e-9
    div = ref + 30e-12          # DIV lags by 30 ps
    _, err = pllmeas.pfd_errors(ref, div)
    assert np.allclose(err, 30e-12)
    _, err = pllmeas.pfd_errors(ref, ref - 45e-12)   # DIV leads by 45 ps
    assert np.allclose(err, -45e-12)


def test_pfd_error_missing_div_edge_fails():
    ref = np.arange(10) * 6.4e-9
    div = np.delete(ref, 5) + 10e-12
    with pytest.raises(MeasureError):
        pllmeas.pfd_errors(ref, div)


def test_pfd_error_drops_unpaired_edges_at_the_ends():
    ref = np.arange(10) * 6.4e-9
    div = ref[2:8] + 5e-12
    times, err = pllmeas.pfd_errors(ref, div)
    assert len(err) == 6 and times[0] == ref[2]


def test_counts_between_known_answer():
    fast = np.arange(0, 64e-9, 0.2e-9) + 0.05e-9     # 5 GHz
    slow = np.arange(0, 64e-9, 6.4e-9)               # 156.25 MHz
    counts = pllmeas.counts_between(fast, slow)
    assert list(counts) == [32] * (len(slow) - 1)


def test_counts_between_detects_a_wrong_ratio():
    fast = np.arange(0, 64e-9, 0.4e-9) + 0.05e-9
    slow = np.arange(0, 64e-9, 6.4e-9)
    assert set(pllmeas.counts_between(fast, slow)) == {16}


def test_worst_keeps_sign_in_both_orders():
    assert pllmeas.worst([3.0, -7.0, 5.0]) == -7.0
    assert pllmeas.worst([-7.0, 3.0, 5.0]) == -7.0
    assert pllmeas.worst([5.0, -3.0]) == 5.0
    assert pllmeas.worst([-3.0, 5.0]) == 5.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        pllmeas.worst([])


def test_figure_refuses_nan():
    assert pllmeas.figure("x_ps", 12.5) == "x_ps = 12.5"
    with pytest.raises(MeasureError):
        pllmeas.figure("x_ps", float("nan"))


def test_read_wrdata_known_file():
    data = pllmeas.read_wrdata(os.path.join(CASES, "wrdata_ok.txt"))
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(0.9)


def test_read_wrdata_missing_file_fails():
    with pytest.raises(MeasureError):
        pllmeas.read_wrdata(os.path.join(CASES, "no_such_file.txt"))


def test_read_wrdata_garbled_file_fails():
    with pytest.raises(MeasureError):
        pllmeas.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))


def test_read_wrdata_short_row_fails():
    with pytest.raises(MeasureError):
        pllmeas.read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"))


def test_non_monotonic_time_fails():
    with pytest.raises(MeasureError):
        pllmeas.crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)


def test_lock_figures_decaying_error():
    ref = np.arange(60) * 6.4e-9 + 1e-9
    err = 150e-12 * np.exp(-np.arange(60) / 5.0)      # 150 ps decaying over 5 cycles
    figures = pllmeas.lock_figures(ref, ref + err, last=32)
    assert figures["start_error"] == pytest.approx(150e-12)
    assert figures["worst_error"] == pytest.approx(150e-12 * np.exp(-28 / 5.0), rel=1e-6)


def test_lock_figures_negative_start_is_a_magnitude():
    ref = np.arange(40) * 6.4e-9
    err = np.full(40, 5e-12)
    err[0] = -120e-12
    figures = pllmeas.lock_figures(ref, ref + err, last=32)
    assert figures["start_error"] == pytest.approx(120e-12)
    assert figures["worst_error"] == pytest.approx(5e-12)


def test_lock_figures_too_short_run_fails():
    ref = np.arange(20) * 6.4e-9
    with pytest.raises(MeasureError):
        pllmeas.lock_figures(ref, ref + 1e-12, last=32)
