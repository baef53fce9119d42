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


# ---- worst, start and mean picks (the largest error negative and mid-window, in both orders) -----------------
def _lock_case(tail):
    """A run whose first error is +120 ps, then eight cycles of +60 ps, then the given 32-cycle tail."""
    ref = np.arange(41) * 6.4e-9 + 1e-9
    err = np.concatenate([[120e-12], np.full(8, 60e-12), tail])
    return ref, ref + err


def test_lock_figures_worst_negative_mid_window_both_orders():
    tail = np.full(32, 4e-12)
    tail[13] = -21e-12          # the largest magnitude, negative, mid-window
    tail[20] = 17e-12           # a smaller positive one after it
    for t in (tail, tail[::-1]):
        figures = pllmeas.lock_figures(*_lock_case(t), last=32)
        assert figures["worst_error"] == pytest.approx(21e-12)
        assert figures["start_error"] == pytest.approx(120e-12)
    # the positive one larger: the pick follows it, in both orders
    tail[20] = 25e-12
    for t in (tail, tail[::-1]):
        assert pllmeas.lock_figures(*_lock_case(t), last=32)["worst_error"] == pytest.approx(25e-12)


def test_lock_figures_start_tail_and_mean_all_differ():
    tail = np.concatenate([np.full(16, -10e-12), np.full(16, 2e-12)])
    tail[7] = -30e-12
    figures = pllmeas.lock_figures(*_lock_case(tail), last=32)
    assert figures["start_error"] == pytest.approx(120e-12)     # not the tail's, not the 60 ps cycles'
    assert figures["worst_error"] == pytest.approx(30e-12)      # a magnitude, from the tail only
    assert figures["mean_error"] == pytest.approx((15 * -10 - 30 + 16 * 2) / 32 * 1e-12)   # signed: -4.6875 ps
    assert figures["paired"] == 41


def test_lock_figures_before_cuts_the_window():
    ref = np.arange(50) * 6.4e-9
    err = np.full(50, 3e-12)
    err[-5:] = 40e-12           # after the cut: not judged
    err[0] = 110e-12
    figures = pllmeas.lock_figures(ref, ref + err, last=32, before=ref[45] - 1e-9)
    assert figures["paired"] == 45
    assert figures["worst_error"] == pytest.approx(3e-12)
    assert len(figures["times"]) == 45 and figures["times"][-1] == ref[44]


# ---- drift ---------------------------------------------------------------------------------------------------
def test_lsq_slope_known_answer_and_bad_input():
    x = np.arange(10.0)
    assert pllmeas.lsq_slope(x, 3 * x - 2) == pytest.approx(3.0)
    # a symmetric bump has no slope; one outlier at the end tilts it by a known amount
    y = np.zeros(10)
    y[-1] = 9.0
    assert pllmeas.lsq_slope(x, y) == pytest.approx(9 * (9 - 4.5) / np.sum((x - 4.5) ** 2))
    with pytest.raises(MeasureError):
        pllmeas.lsq_slope([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        pllmeas.lsq_slope([1.0, 2.0], [0.0, 1.0])


def test_drift_known_answer():
    tref, r, c1 = 6.4e-9, 18e3, 30e-12
    times = np.arange(60) * tref
    # the last 32 errors fall by 0.1 ps a cycle: slope -0.1 ps / 6.4 ns; R C1 = 540 ns: 8.4375 ps still to go
    errors = np.concatenate([np.linspace(200e-12, 10e-12, 28), 8e-12 - 0.1e-12 * np.arange(32)])
    assert pllmeas.drift(times, errors, r, c1) == pytest.approx(0.1e-12 / tref * r * c1, rel=1e-9)
    assert pllmeas.drift(times, errors, r, c1) * 1e12 == pytest.approx(8.4375, rel=1e-9)
    # a rising tail gives the same magnitude; a flat tail none, however steep the start
    assert pllmeas.drift(times, -errors, r, c1) == pytest.approx(0.1e-12 / tref * r * c1, rel=1e-9)
    flat = np.concatenate([np.linspace(300e-12, 0, 28), np.full(32, -5e-12)])
    assert pllmeas.drift(times, flat, r, c1) == pytest.approx(0.0, abs=1e-20)


def test_drift_of_an_exponential_tail():
    # error A exp(-t / tau) with tau = R C1: slope x R C1 is about the error at the window's middle
    tref, r, c1 = 6.4e-9, 18e3, 30e-12
    tau = r * c1
    times = np.arange(60) * tref
    errors = 50e-12 * np.exp(-times / tau)
    expected = abs(np.polyfit(times[-32:], errors[-32:], 1)[0]) * tau
    assert pllmeas.drift(times, errors, r, c1) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(50e-12 * np.exp(-times[-32:].mean() / tau), rel=0.01)


def test_drift_bad_input_fails():
    times = np.arange(40) * 6.4e-9
    with pytest.raises(MeasureError):
        pllmeas.drift(times[:20], np.zeros(20), 18e3, 30e-12)
    with pytest.raises(MeasureError):
        pllmeas.drift(times, np.zeros(40), 18e3, 0.0)


# ---- INWIN read on CLKSYS ------------------------------------------------------------------------------------
def _inwin_case(results, tref=6.4e-9, delay=0.1e-9):
    """Reference edges, CLKSYS edges and an INWIN waveform as the lock detector makes it: cycle k's result is
    latched half a period after its REF edge, and INWIN is high while the last two latched results are both in."""
    n = len(results)
    ref = 1e-9 + np.arange(n) * tref
    t = np.arange(0, ref[-1] + 3 * tref, 5e-12)
    inwin = np.zeros_like(t)
    for k in range(1, n):
        start = ref[k] + tref / 2            # cycle k latched: INWIN shows cycles k - 1 and k
        if results[k] and results[k - 1]:
            inwin[(t >= start) & (t < start + tref)] = 1.2
    clk = ref[::2] + delay                   # CLKSYS rises with every other REF edge
    return ref, clk, t, inwin


def test_inwin_all_in_window():
    ref, clk, t, inwin = _inwin_case([1] * 40)
    assert pllmeas.inwin_cycles(ref[4:36], clk, t, inwin, 0.6, 6.4e-9) == 32


def test_inwin_one_miss_costs_its_sample_pair():
    # CLKSYS rises with REF edges 0, 2, 4...: the sample at edge 2j covers cycles 2j - 2 and 2j - 1
    for miss, window, expected in ((17, (4, 36), 30),    # mid-window: cycles 16 and 17 lose their credit
                                   (18, (4, 36), 30),    # cycles 18 and 19
                                   (35, (4, 36), 30),    # the last judged cycle, read after the window's end
                                   (36, (4, 36), 32),    # just after the window
                                   (3, (4, 36), 32),     # just before it
                                   (4, (5, 37), 31)):    # a pair that straddles the window's start
        results = [1] * 40
        results[miss] = 0
        ref, clk, t, inwin = _inwin_case(results)
        count = pllmeas.inwin_cycles(ref[window[0]:window[1]], clk, t, inwin, 0.6, 6.4e-9)
        assert count == expected, (miss, window)


def test_inwin_miss_outside_the_window_is_not_counted():
    results = [1] * 40
    results[1] = 0
    ref, clk, t, inwin = _inwin_case(results)
    assert pllmeas.inwin_cycles(ref[4:36], clk, t, inwin, 0.6, 6.4e-9) == 32


def test_inwin_needs_a_sample_after_the_last_cycle():
    ref, clk, t, inwin = _inwin_case([1] * 40)
    with pytest.raises(MeasureError):
        pllmeas.inwin_cycles(ref[4:36], clk[clk < ref[35]], t, inwin, 0.6, 6.4e-9)
    with pytest.raises(MeasureError):
        pllmeas.inwin_cycles(ref[4:36], [], t, inwin, 0.6, 6.4e-9)


# ---- amplitude, power, filter ----------------------------------------------------------------------------------
def _oscillation(freq, t_end, tau, final=0.8):
    t = np.arange(0, t_end, 2e-12)
    amp = final * (1 - 0.9 * np.exp(-t / tau))
    v = amp * np.sin(2 * np.pi * freq * t)
    return t, 1.2 + v / 2, 1.2 - v / 2


def test_settled_amplitude_known_answer():
    tau = 1e-9
    t, vp, vn = _oscillation(5e9, 12e-9, tau)
    t_settled, final = pllmeas.settled_amplitude(t, vp, vn, tol=0.02)
    # within 2 % once 0.9 exp(-t / tau) < 0.02: t > tau ln(45) = 3.81 ns, to a cycle
    assert t_settled == pytest.approx(tau * np.log(45), abs=0.25e-9)
    assert final == pytest.approx(0.8, rel=0.01)


def test_settled_amplitude_still_growing_fails():
    t, vp, vn = _oscillation(5e9, 6e-9, 4e-9)
    with pytest.raises(MeasureError):
        pllmeas.settled_amplitude(t, vp, vn)


def test_supply_power_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 5e-9, -10e-3, -20e-3)      # the source delivers 10 mA, then 20 mA
    assert pllmeas.supply_power(t, v, i, 5e-9, 10e-9) == pytest.approx(24e-3, rel=1e-3)
    assert pllmeas.supply_power(t, v, i, 0, 10e-9) == pytest.approx(18e-3, rel=2e-3)
    with pytest.raises(MeasureError):
        pllmeas.supply_power(t, v, i, 5e-9, 11e-9)


def _filter_z(freq, r, c1, c2):
    w = 2 * np.pi * freq
    series = r + 1 / (1j * w * c1)
    return 1 / (1 / series + 1j * w * c2)


def test_lpf_values_known_answer():
    freq = 10 ** np.arange(3, 10.01, 0.1)
    r, c1, c2 = pllmeas.lpf_values(freq, _filter_z(freq, 18e3, 30e-12, 0.8e-12))
    assert r == pytest.approx(18e3, rel=1e-3)
    assert c1 == pytest.approx(30e-12, rel=1e-3)
    assert c2 == pytest.approx(0.8e-12, rel=2e-3)
    # other values are not mistaken for these (C1 and C2 not swapped, R not halved)
    r, c1, c2 = pllmeas.lpf_values(freq, _filter_z(freq, 9e3, 20e-12, 1.5e-12))
    assert (r, c1, c2) == (pytest.approx(9e3, rel=1e-3), pytest.approx(20e-12, rel=1e-3), pytest.approx(1.5e-12, rel=2e-3))


def test_lpf_values_bad_input_fails():
    freq = 10 ** np.arange(3, 10.01, 0.1)
    with pytest.raises(MeasureError):
        pllmeas.lpf_values(freq[:20], _filter_z(freq[:20], 18e3, 30e-12, 0.8e-12))     # stops below 1 GHz
    with pytest.raises(MeasureError):
        pllmeas.lpf_values(freq, -_filter_z(freq, 18e3, 30e-12, 0.8e-12))             # negative values


# ---- model agreement -------------------------------------------------------------------------------------------
def test_agreement_known_answer_both_orders():
    run = np.array([120e-12, 80e-12, 30e-12, -10e-12, -5e-12, 0.0])
    model = run.copy()
    model[3] = -16e-12          # 6 ps off, mid-run, where the error is negative
    model[1] = 84e-12           # 4 ps off
    assert pllmeas.agreement_pct(run, model) == pytest.approx(5.0)       # 6 ps of a 120 ps start
    # with the roles swapped the largest difference and the start (120 ps in both) are the same
    assert pllmeas.agreement_pct(model, run) == pytest.approx(5.0)
    model[1] = 90e-12           # now 10 ps off, earlier in the run
    assert pllmeas.agreement_pct(run, model) == pytest.approx(10 / 120 * 100)
    # a longer model run is compared at the run's edges only
    assert pllmeas.agreement_pct(run, np.concatenate([model, [1e-9]])) == pytest.approx(10 / 120 * 100)


def test_agreement_needs_the_model_to_cover_the_run():
    run = np.array([120e-12, 80e-12, 30e-12])
    with pytest.raises(MeasureError):
        pllmeas.agreement_pct(run, run[:2])
    with pytest.raises(MeasureError):
        pllmeas.agreement_pct(np.zeros(3), np.zeros(3))


def test_time_average_weights_by_time():
    # dense samples at 1 V over the first 1 ns, sparse at 0 V over the next 9 ns: the average is 0.1 V, not 0.9
    t = np.concatenate([np.linspace(0, 1e-9, 91), np.linspace(1.0001e-9, 10e-9, 10)])
    v = np.where(t <= 1e-9, 1.0, 0.0)
    assert pllmeas.time_average(t, v, 0, 10e-9) == pytest.approx(0.1, abs=0.01)
    with pytest.raises(MeasureError):
        pllmeas.time_average(t, v, 0, 11e-9)


LOOP_VALUES = (375e-6, 20e3, 32e-12, 2.5e-12, 65e6, 6.4e-9, 5e9)   # Icp, R, C1, C2, Kvco, Tref, fnom


def test_sampled_loop_slow_oscillator_lags_by_its_phase():
    # a 1 mV preset below lock with the pump all but off: DIV lags more each period by Tref Kvco 1 mV / fnom
    values = (1e-15,) + LOOP_VALUES[1:]
    errors, _, _ = pllmeas.sampled_loop(0.0, 1e-3, 3, *values)
    step = 6.4e-9 * 65e6 * 1e-3 / 5e9
    assert errors[1] == pytest.approx(step, rel=1e-3)
    assert errors[2] == pytest.approx(2 * step, rel=1e-3)


def test_sampled_loop_shares_the_pump_charge_over_both_capacitors():
    # the oscillator all but deaf and R at 20 ohm: one edge's charge ends on C1 and C2 alike after a period
    values = (375e-6, 20.0) + LOOP_VALUES[2:4] + (1e-3,) + LOOP_VALUES[5:]
    _, vc1, vctrl = pllmeas.sampled_loop(100e-12, 0.0, 1, *values)
    share = 375e-6 * 100e-12 / (32e-12 + 2.5e-12)
    assert vc1 == pytest.approx(share, rel=1e-3)
    assert vctrl == pytest.approx(share, rel=1e-3)


def test_fast_mode_preset_removes_the_slow_tail_for_either_sign():
    for start in (120e-12, -90e-12):
        preset = pllmeas.fast_mode_preset(start, *LOOP_VALUES)
        assert preset * start > 0
        plain, _, _ = pllmeas.sampled_loop(start, 0.0, 170, *LOOP_VALUES)
        fast, _, _ = pllmeas.sampled_loop(start, preset, 170, *LOOP_VALUES)
        assert np.max(np.abs(plain[100:])) > 0.015 * abs(start)
        assert np.max(np.abs(fast[100:])) < 0.001 * abs(start)
    # a larger step needs the larger preset, in proportion
    assert pllmeas.fast_mode_preset(120e-12, *LOOP_VALUES) == pytest.approx(
        2 * pllmeas.fast_mode_preset(60e-12, *LOOP_VALUES), rel=1e-9)


def test_sampled_loop_refuses_bad_values():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.sampled_loop(1e-12, 0.0, 10, 375e-6, 0.0, 32e-12, 2.5e-12, 65e6, 6.4e-9, 5e9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.fast_mode_preset(1e-12, 375e-6, 20e3, 32e-12, 2.5e-12, 65e12, 6.4e-9, 5e9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.fast_mode_preset(1e-12, 375e-6, 20e3, float("nan"), 2.5e-12, 65e6, 6.4e-9, 5e9)


def pump_then_share(q, c1_f, c2_f, r_ohm, t_pulse=1e-9, t_end=40e-9):
    """C1 and VCTRL of a filter (C2 at VCTRL, R then C1) that takes charge q at t_pulse and shares it after."""
    t = np.linspace(0.0, t_end, 40001)
    tau = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    final = q / (c1_f + c2_f)
    after = t > t_pulse
    shared = np.where(after, 1 - np.exp(-(t - t_pulse) / tau), 0.0)
    vctrl = 0.6 + np.where(after, q / c2_f - (q / c2_f - final) * shared, 0.0)
    c1 = 0.6 + final * shared
    return t, c1, vctrl


def test_net_charge_carries_c2_charge_over():
    q, c1_f, c2_f = 30e-15, 30e-12, 2e-12
    t, c1, vctrl = pump_then_share(q, c1_f, c2_f, 18e3)
    # just after the kick nearly all the charge sits on C2, then moves to C1: the sum stays q at every instant
    for t1 in (1.2e-9, 5e-9, 39e-9):
        assert pllmeas.net_charge(t, c1, vctrl, c1_f, c2_f, 0.5e-9, t1) == pytest.approx(q, rel=1e-3, abs=0)
    # C1 alone reads a fraction shortly after the kick; C1 and C2 swapped read the wrong total
    assert c1_f * (np.interp(5e-9, t, c1) - 0.6) < 0.5 * q
    assert abs(pllmeas.net_charge(t, c1, vctrl, c2_f, c1_f, 0.5e-9, 5e-9) - q) > 0.2 * q
    # charge taken out reads negative; an interval with no pulse reads nothing
    t, c1, vctrl = pump_then_share(-q, c1_f, c2_f, 18e3)
    assert pllmeas.net_charge(t, c1, vctrl, c1_f, c2_f, 0.5e-9, 39e-9) == pytest.approx(-q, rel=1e-3, abs=0)
    assert pllmeas.net_charge(t, c1, vctrl, c1_f, c2_f, 5e-9, 39e-9) == pytest.approx(0.0, abs=1e-3 * q)


def test_net_charge_refuses_bad_input():
    t, c1, vctrl = pump_then_share(30e-15, 30e-12, 2e-12, 18e3)
    with pytest.raises(MeasureError):
        pllmeas.net_charge(t, c1, vctrl, 30e-12, 2e-12, 5e-9, 1e-9)
    with pytest.raises(MeasureError):
        pllmeas.net_charge(t, c1, vctrl, 30e-12, 2e-12, 0.0, 50e-9)
    with pytest.raises(MeasureError):
        pllmeas.net_charge(t, c1, vctrl[:-1], 30e-12, 2e-12, 0.0, 5e-9)
    bad = vctrl.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        pllmeas.net_charge(t, c1, bad, 30e-12, 2e-12, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        pllmeas.net_charge(t, c1, vctrl, 0.0, 2e-12, 0.0, 5e-9)


# ---- the clock at the pins, the band nearest a target ------------------------------------------------------------
def test_cycle_window_is_the_last_whole_cycles():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * 5e9 * (t - 0.05e-9))
    t0, t1 = pllmeas.cycle_window(t, v, 8)
    # rising zero crossings at 0.05 ns + k 0.2 ns: the last inside 4 ns is 3.85 ns
    assert t1 == pytest.approx(3.85e-9, abs=0.5e-12)
    assert t1 - t0 == pytest.approx(8 * 0.2e-9, abs=0.5e-12)
    with pytest.raises(MeasureError):
        pllmeas.cycle_window(t, v, 20)
    with pytest.raises(MeasureError):
        pllmeas.cycle_window(t, v, 0)


def test_swing_pct_known_answer_inside_its_window():
    t = np.arange(0, 4e-9, 1e-12)
    # 1.2 V peak-to-peak for the first 2 ns, then 0.3 V around 1.05 V: the window sees only the second
    v = np.where(t < 2e-9, 0.6 + 0.6 * np.sin(2 * np.pi * 5e9 * t), 1.05 + 0.15 * np.sin(2 * np.pi * 5e9 * t))
    assert pllmeas.swing_pct(t, v, 1.2, 2.2e-9, 3.8e-9) == pytest.approx(25.0, abs=0.01)
    assert pllmeas.swing_pct(t, v, 1.2, 0.2e-9, 1.8e-9) == pytest.approx(100.0, abs=0.01)
    assert pllmeas.swing_pct(t, v, 0.6, 2.2e-9, 3.8e-9) == pytest.approx(50.0, abs=0.01)


def test_swing_pct_bad_input_fails():
    t = np.arange(0, 4e-9, 1e-12)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 5e9 * t)
    with pytest.raises(MeasureError):
        pllmeas.swing_pct(t, v, 1.2, 3e-9, 5e-9)          # past the run's end
    with pytest.raises(MeasureError):
        pllmeas.swing_pct(t, v, 1.2, 3e-9, 2e-9)          # empty window
    with pytest.raises(MeasureError):
        pllmeas.swing_pct(t, v, 0.0, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        pllmeas.swing_pct(t, v[:-1], 1.2, 1e-9, 2e-9)


def _tank_freq(code, c0=0.9e-12, lsb=0.01e-12, ind=1e-9):
    return 1 / (2 * np.pi * np.sqrt(ind * (c0 + lsb * code)))


def test_nearest_band_from_a_bracket_in_either_order():
    freqs = {code: _tank_freq(code) for code in range(32)}
    truth = min(range(32), key=lambda code: abs(freqs[code] - 5.0e9))
    for pair in ((6, 23), (23, 6)):
        band, freq = pllmeas.nearest_band({code: freqs[code] for code in pair}, 5.0e9)
        assert band == truth
        assert freq == pytest.approx(freqs[truth], rel=1e-9)
    # beyond the measured bands the capacitance's line is extrapolated
    band, _ = pllmeas.nearest_band({0: freqs[0], 3: freqs[3]}, freqs[20] + 1e6)
    assert band == 20


def test_nearest_band_reads_a_measured_band_as_measured():
    freqs = {code: _tank_freq(code) for code in (6, 13, 23)}
    # band 13 measured 30 MHz high: 5.000 GHz moves to a higher code, its neighbour interpolated from 13's reading
    high = {**freqs, 13: freqs[13] + 30e6}
    band, freq = pllmeas.nearest_band(high, freqs[13])
    assert band > 13
    assert freq < high[13]
    assert pllmeas.nearest_band(high, high[13])[0] == 13
    assert pllmeas.nearest_band(high, high[13])[1] == high[13]


def test_nearest_band_bad_input_fails():
    with pytest.raises(MeasureError):
        pllmeas.nearest_band({6: 5.1e9}, 5.0e9)
    with pytest.raises(MeasureError):
        pllmeas.nearest_band({6: 4.9e9, 23: 5.1e9}, 5.0e9)     # the frequency rises with the code
    with pytest.raises(MeasureError):
        pllmeas.nearest_band({6: 5.1e9, 23: 0.0}, 5.0e9)
