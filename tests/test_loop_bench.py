"""Tests of bench loop's own measurements (benches/loop.py) on waveforms with known answers, written as ngspice
wrdata files."""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("loop", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 1.2


def clock(t, freq, first_edge, rise=20e-12):
    """A 50 % clock of rising edges at first_edge + k/freq, low before first_edge."""
    phase = (t - first_edge) * freq
    frac = phase % 1.0
    ramp = rise * freq
    v = np.clip(np.minimum(frac / ramp, (0.5 + ramp - frac) / ramp), 0, 1)
    v[phase < 0] = 0.0
    return VDD * v


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_timing_moves_the_reference_in_a_low_half():
    for start_ps, latency in ((150, 1.25e-9), (-100, 1.25e-9), (100, 0.2e-9)):
        tdel, trel, tsw, tshift = loop.timing(0.23e-9, latency, start_ps)
        before = ((tsw - tdel) / loop.TREF) % 1.0
        after = ((tsw - tdel - tshift) / loop.TREF) % 1.0
        assert 0.5 < before < 1.0 and 0.5 < after < 1.0
        # the first DIV edge (trel + TREF + latency) lags REFCK's shifted fourth edge by start_ps
        refck = tdel + 4 * loop.TREF + tshift + 0.23e-9
        assert (trel + loop.TREF + latency - refck) == pytest.approx(start_ps * 1e-12, abs=1e-15)


def test_timing_refuses_a_move_of_half_a_period():
    with pytest.raises(loop.BenchError):
        loop.timing(0.23e-9, 4.0e-9, 100)


def tank(t, freq, tau):
    """The tank's two outputs around 1.2 V, the amplitude settling from 5 % of 0.4 V with time constant tau."""
    amp = 0.4 * (1 - 0.95 * np.exp(-t / tau))
    osc = amp * np.sin(2 * np.pi * freq * t)
    return {"v(xosc.outp)": 1.2 + osc, "v(xosc.outn)": 1.2 - osc}


def test_osc_figures_known_frequency_and_latency(tmp_path):
    t = np.arange(0, loop.OSC_TREL + loop.OSC_TAIL, 2e-12)
    f = 5.01e9
    trel = loop.OSC_TREL
    latency = -0.45e-9     # DIV crosses vdd/2 10 ps (half its 20 ps edge) after the edge starts
    path = tmp_path / "osc.txt"
    write(path, {"time": t, "v(ckp)": clock(t, f, 0.1e-9), "v(div)": clock(t, f / 32, trel + 32 / f + latency - 10e-12),
                 **tank(t, f, 0.3e-9), "v(vdd)": np.full_like(t, VDD)})
    freq, lat = loop.osc_figures(str(path))
    assert freq == pytest.approx(f, rel=1e-4)
    assert lat == pytest.approx(latency, abs=3e-12)


def test_osc_figures_fail_without_div_or_before_the_amplitude_settles(tmp_path):
    t = np.arange(0, loop.OSC_TREL + loop.OSC_TAIL, 2e-12)
    path = tmp_path / "osc.txt"
    write(path, {"time": t, "v(ckp)": clock(t, 5e9, 0.1e-9), "v(div)": np.zeros_like(t), **tank(t, 5e9, 0.3e-9),
                 "v(vdd)": np.full_like(t, VDD)})
    with pytest.raises(loop.BenchError):
        loop.osc_figures(str(path))
    # the amplitude still growing at the release (time constant 2.5 ns: within 2 % from about 9.6 ns)
    path = tmp_path / "slow.txt"
    write(path, {"time": t, "v(ckp)": clock(t, 5e9, 0.1e-9), "v(div)": clock(t, 5e9 / 32, 10e-9),
                 **tank(t, 5e9, 2.5e-9), "v(vdd)": np.full_like(t, VDD)})
    with pytest.raises(loop.BenchError):
        loop.osc_figures(str(path))
    # a tank that decays fails too
    decaying = {key: 1.2 + (v - 1.2) * np.exp(-t / 3e-9) for key, v in tank(t, 5e9, 0.3e-9).items()}
    path = tmp_path / "decay.txt"
    write(path, {"time": t, "v(ckp)": clock(t, 5e9, 0.1e-9), "v(div)": clock(t, 5e9 / 32, 10e-9), **decaying,
                 "v(vdd)": np.full_like(t, VDD)})
    with pytest.raises((loop.BenchError, loop.pllmeas.MeasureError)):
        loop.osc_figures(str(path))


def pulses(t, edges, rise=20e-12, width=None):
    """Rising edges at the given times (crossing half the supply there), each high for width."""
    width = width or loop.TREF / 2
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, np.clip(np.minimum((t - edge) / rise + 0.5, (edge + width - t) / rise + 0.5), 0, 1))
    return VDD * v


def ten_wave(tmp_path, name, lag_ps, lead_ps, q, ratio=32, c1_f=30e-12, c2_f=2e-12):
    """The one ten-cycle run: DIV's eleven edges from REFCK's edge 2, REFCK lag_ps ahead of them for five pairs
    and lead_ps behind for six. Each pair puts +q (DIV late) or -q into C2, which then hands it to C1."""
    trel = loop.TDEL + loop.TEN_RELEASE_EDGE * loop.TREF + 0.37e-9
    t = np.arange(0, trel + 11 * loop.TREF + 1.3e-9, 2e-12)
    div = np.array([loop.TDEL + (2 + k) * loop.TREF + 0.3e-9 for k in range(11)])
    shift = np.array([-lag_ps if k < 5 else lead_ps for k in range(11)]) * 1e-12
    ref = np.concatenate([[loop.TDEL + 0.3e-9, loop.TDEL + loop.TREF + 0.3e-9], div + shift])
    c1 = np.full_like(t, 0.6)
    vctrl = np.full_like(t, 0.6)
    tau = 18e3 * c1_f * c2_f / (c1_f + c2_f)
    for k, edge in enumerate(div):
        sign = 1 if k < 5 else -1
        after = t > edge + 0.1e-9
        shared = np.where(after, 1 - np.exp(-(t - edge - 0.1e-9) / tau), 0.0)
        final = sign * q / (c1_f + c2_f)
        c1 += final * shared
        vctrl += np.where(after, sign * q / c2_f - (sign * q / c2_f - final) * shared, 0.0)
    ckp = clock(t, ratio / loop.TREF, 0.05e-9)
    path = tmp_path / name
    write(path, {"time": t, "v(refck)": pulses(t, ref), "v(div)": pulses(t, div), "v(ckp)": ckp,
                 f"v(xpll.xfront.xlpf.{loop.LPF_C1_NODE})": c1, "v(vctrl)": vctrl, "v(vdd)": np.full_like(t, VDD)})
    return str(path), trel


def test_ten_halves_count_charge_and_first_errors(tmp_path):
    q = 20e-15
    path, trel = ten_wave(tmp_path, "ten.txt", 40, 35, q)
    counts, q_lag, q_lead, first_lag, first_lead = loop.ten_halves(path, trel, 30e-12, 2e-12, 0.6)
    assert list(counts) == [32] * 10
    # five charges in the lag half, six out in the lead half, C2's share carried over at the move
    assert q_lag == pytest.approx(5 * q, rel=1e-3)
    assert q_lead == pytest.approx(-6 * q, rel=1e-3)
    assert first_lag == pytest.approx(40e-12, abs=1e-12)
    assert first_lead == pytest.approx(-35e-12, abs=1e-12)
    path, trel = ten_wave(tmp_path, "ten16.txt", 30, 45, q, ratio=16)
    counts, _, _, first_lag, first_lead = loop.ten_halves(path, trel, 30e-12, 2e-12, 0.6)
    assert list(counts) == [16] * 10
    assert (first_lag, first_lead) == (pytest.approx(30e-12, abs=1e-12), pytest.approx(-45e-12, abs=1e-12))


def test_ten_halves_fails_on_missing_or_wrong_input(tmp_path):
    path, trel = ten_wave(tmp_path, "ten.txt", 40, 40, 20e-15)
    with pytest.raises(loop.BenchError):
        loop.ten_halves(path, trel, 30e-12, 2e-12, 0.65)        # C1 did not start at its preset
    lines = open(path).read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises((loop.BenchError, loop.pllmeas.MeasureError)):
        loop.ten_halves(str(cut), trel, 30e-12, 2e-12, 0.6)
    header = lines[0].replace("v(vctrl)", "v(other)")
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises((KeyError, loop.BenchError)):
        loop.ten_halves(str(renamed), trel, 30e-12, 2e-12, 0.6)


def test_lead_control_moves_from_the_last_lag_pair():
    before, after = loop.lead_control(40)
    assert f"stop when time = {loop.lead_move_time()}" in before
    assert "rise=LAST" in after and "resume" in after
    assert "let move_ns = (lag_last + 4e-11) * 1e9" in after
    share = ((loop.lead_move_time() - loop.TDEL) / loop.TREF) % 1.0
    assert 0.5 < share < 1.0 and loop.LEAD_EDGE == loop.TEN_RELEASE_EDGE + 6


def test_probe_shift_places_refck_ahead_of_div(tmp_path):
    tdel, ref_delay = 1e-9, 0.23e-9
    # the ten-cycle runs' release after REFCK's edge 1 (the default edge 2 moved), and one after edge 3
    for release_edge, kwargs in ((loop.TEN_RELEASE_EDGE, {}), (3, {"edge": 4})):
        trel = tdel + release_edge * loop.TREF + ref_delay + 100e-12
        div1 = trel + loop.TREF + 1.3e-9
        t = np.arange(0, div1 + 1e-9, 2e-12)
        # clock() crosses half the supply 10 ps after the edge it is given
        ref = clock(t, 1 / loop.TREF, tdel + ref_delay - 10e-12)
        div = clock(t, 1 / loop.TREF, div1 - 10e-12)
        path = tmp_path / f"probe{release_edge}.txt"
        write(path, {"time": t, "v(refck)": ref, "v(div)": div, "v(vdd)": np.full_like(t, VDD)})
        for start_ps in (40.0, -40.0):
            shift = loop.probe_shift(str(path), trel, start_ps, tdel, **kwargs)
            refck = tdel + (release_edge + 1) * loop.TREF + shift + ref_delay
            assert div1 - refck == pytest.approx(start_ps * 1e-12, abs=0.5e-12)
        with pytest.raises(loop.BenchError):
            loop.probe_shift(str(path), trel, 8000.0, tdel, **kwargs)
        # the edge the bench moves must be the one the first DIV edge pairs with
        with pytest.raises(loop.BenchError):
            loop.probe_shift(str(path), trel, 40.0, tdel, edge=release_edge + 2)


def test_timing_after_an_earlier_release():
    # the ten-cycle runs: DIVRST falls after REFCK's edge 1 and the reference moves before edge 2
    for start_ps in (40.0, -40.0):
        tdel, trel, tsw, tshift = loop.timing(0.23e-9, -0.46e-9, start_ps, loop.TEN_RELEASE_EDGE)
        assert trel == pytest.approx(tdel + loop.TREF + 0.33e-9)
        assert trel < tsw < tdel + 2 * loop.TREF + min(0.0, tshift)
        refck = tdel + 2 * loop.TREF + tshift + 0.23e-9
        assert (trel + loop.TREF - 0.46e-9 - refck) == pytest.approx(start_ps * 1e-12, abs=1e-15)


def test_move_time_before_another_edge():
    # a move before edge 3 happens in the low half between edges 2 and 3, whatever its sign
    for shift in (0.2e-9, -0.2e-9, 1.3e-9):
        tsw = loop.move_time(shift, edge=3)
        assert loop.TDEL + 2.5 * loop.TREF < tsw < loop.TDEL + 3 * loop.TREF
        after = ((tsw - loop.TDEL - shift) / loop.TREF) % 1.0
        assert 0.5 < after < 1.0


def settle_run(tmp_path, errors_ps, trel, stop):
    """A settling run's REFCK and DIV, DIV lagging REFCK edge k (k = 4, 5, ...) by errors_ps[k - 4]."""
    t = np.arange(0, stop + 4e-12, 4e-12)
    ref = clock(t, 1 / loop.TREF, loop.TDEL + 0.2e-9 - 10e-12)
    div = np.zeros_like(t)
    for k, err in enumerate(errors_ps):
        edge = loop.TDEL + 0.2e-9 + (4 + k) * loop.TREF + err * 1e-12 - 10e-12
        phase = t - edge
        div = np.maximum(div, np.clip(np.minimum(phase / 20e-12, (loop.TREF / 2 - phase) / 20e-12), 0, 1) * VDD)
    path = tmp_path / "settle.txt"
    write(path, {"time": t, "v(refck)": ref, "v(div)": div, "v(vctrl)": np.full_like(t, 0.61),
                 f"v(xfront.xlpf.{loop.LPF_C1_NODE})": np.full_like(t, 0.6), "v(vdd)": np.full_like(t, VDD)})
    return str(path)


def test_settle_figures_and_drift_known_answer(tmp_path):
    trel = loop.TDEL + 3 * loop.TREF + 0.3e-9
    n = loop.SETTLE_CYCLES
    errors = np.concatenate([[120.0], np.linspace(-35, 5, n - 33), 6.0 - 0.05 * np.arange(32)])
    fig = loop.settle_figures(settle_run(tmp_path, errors, trel, loop.settle_stop()), trel)
    assert fig["paired"] == loop.SETTLE_CYCLES
    assert fig["start_error"] * 1e12 == pytest.approx(120, abs=0.5)
    assert fig["worst_error"] * 1e12 == pytest.approx(6.0, abs=0.5)
    assert fig["mean_error"] * 1e12 == pytest.approx(6.0 - 0.05 * 15.5, abs=0.5)
    drift = loop.pllmeas.drift(fig["times"], fig["errors"], 18e3, 30e-12)
    assert drift * 1e12 == pytest.approx(0.05 / 6.4e-9 * 18e3 * 30e-12, rel=0.05)     # 4.22 ps
    assert fig["c1_end"] == pytest.approx(0.6)


def test_settle_figures_short_run_fails(tmp_path):
    trel = loop.TDEL + 3 * loop.TREF + 0.3e-9
    path = settle_run(tmp_path, np.full(40, 10.0), trel, loop.TDEL + 45 * loop.TREF)
    with pytest.raises(loop.BenchError):
        loop.settle_figures(path, trel)


def test_model_static_known_answer_both_orders():
    # the run settles at -15 ps over its last 32 edges, the model at -13 ps: the model 2 ps above the run
    run = np.concatenate([[120e-12], np.linspace(-40e-12, -20e-12, 137), np.full(32, -15e-12)])
    model = np.concatenate([[120e-12], np.linspace(-30e-12, -10e-12, 137), np.full(32, -13e-12)])
    mean, diff = loop.model_static(run, model)
    assert mean == pytest.approx(-13e-12, abs=1e-18)
    assert diff == pytest.approx(2e-12, abs=1e-18)
    # the other way round: the model below the run
    mean, diff = loop.model_static(model, run)
    assert (mean, diff) == (pytest.approx(-15e-12, abs=1e-18), pytest.approx(-2e-12, abs=1e-18))
    # the run's mean is the one bench loop prints (pllmeas.lock_figures: the last 32 paired edges)
    assert np.mean(run[-32:]) == pytest.approx(-15e-12)
    # a model with more edges is read at the run's edges, not its own last ones
    longer = np.concatenate([model, np.full(5, 40e-12)])
    assert loop.model_static(run, longer) == (pytest.approx(-13e-12, abs=1e-18), pytest.approx(2e-12, abs=1e-18))
    # the window is the last 32 edges: a 33rd edge from the end does not count
    shifted = model.copy()
    shifted[-33] = 1e-9
    assert loop.model_static(run, shifted)[0] == pytest.approx(-13e-12, abs=1e-18)
    shifted[-32] = 33e-12                  # one edge of the window moved by +46 ps: the mean by 46 / 32 ps
    assert loop.model_static(run, shifted)[0] == pytest.approx(-13e-12 + 46e-12 / 32, abs=1e-18)


def test_model_static_refuses_short_or_garbled_errors():
    run = np.full(170, -15e-12)
    with pytest.raises(loop.pllmeas.MeasureError):
        loop.model_static(run, np.full(169, -13e-12))
    with pytest.raises(loop.pllmeas.MeasureError):
        loop.model_static(run[:20], run[:20])
    model = np.full(170, -13e-12)
    model[-3] = np.nan
    with pytest.raises(loop.pllmeas.MeasureError):
        loop.model_static(run, model)


def test_lpf_from_known_filter(tmp_path):
    freq = 10 ** np.arange(3, 10.01, 0.1)
    w = 2 * np.pi * freq
    z = 1 / (1 / (18e3 + 1 / (1j * w * 30e-12)) + 1j * w * 0.8e-12)
    write(tmp_path / "lpf_z.txt", {"frequency": freq, "zr": z.real, "zi": z.imag})
    r, c1, c2 = loop.lpf_from(str(tmp_path / "lpf_z.txt"))
    assert (r, c1, c2) == (pytest.approx(18e3, rel=1e-3), pytest.approx(30e-12, rel=1e-3),
                           pytest.approx(0.8e-12, rel=2e-3))
    write(tmp_path / "no_scale.txt", {"time": freq, "zr": z.real, "zi": z.imag})
    with pytest.raises(loop.BenchError):
        loop.lpf_from(str(tmp_path / "no_scale.txt"))


def refbuf_run(tmp_path, delays, node_op=0.62, cap=-0.011):
    """The reference buffer's run: REFCK rising delays[k] after the source's edge k (crossing half the supply
    10 ps after the ramp starts); the input node at node_op at time 0, and REFIN - node equal to cap at each
    multiple of the period."""
    t = np.arange(0, (len(delays) + 0.5) * loop.TREF + loop.TDEL, 5e-12)
    ref = np.zeros_like(t)
    for k, d in enumerate(delays):
        edge = loop.TDEL + k * loop.TREF + d - 10e-12
        phase = t - edge
        ref = np.maximum(ref, np.clip(np.minimum(phase / 20e-12, (loop.TREF / 2 - phase) / 20e-12), 0, 1) * VDD)
    refin = 0.6 * (1 - np.cos(2 * np.pi * t / loop.TREF))          # 0 V at t = k TREF
    node = refin - cap + 0.02 * np.sin(2 * np.pi * t / loop.TREF)   # the capacitor's ripple is 0 at k TREF
    node[0] = node_op
    path = tmp_path / "refdelay.txt"
    write(path, {"time": t, "v(refck)": ref, "v(refin)": refin, f"v(xref.{loop.REF_NODE})": node,
                 "v(vdd)": np.full_like(t, VDD)})
    return str(path)


def test_refbuf_settled_known_answer(tmp_path):
    # the delay creeps from 213 ps towards 268 ps with a time constant of 8 cycles; settled within 0.5 ps by the end
    k = np.arange(60)
    delays = 268e-12 - 55e-12 * np.exp(-k / 8.0)
    delay, vrest = loop.refbuf_settled(refbuf_run(tmp_path, delays))
    assert delay == pytest.approx(268e-12, abs=0.3e-12)
    assert vrest == pytest.approx(0.62 - 0.011, abs=1e-4)       # the node's operating level + the capacitor's


def test_refbuf_not_settled_fails(tmp_path):
    k = np.arange(20)
    delays = 268e-12 - 55e-12 * np.exp(-k / 8.0)       # still moving by 7 ps over the last 8 edges
    with pytest.raises(loop.BenchError):
        loop.refbuf_settled(refbuf_run(tmp_path, delays))


def test_settle_figures_refuse_a_lost_preset(tmp_path):
    # the synthetic run's C1 starts at 0.6 V: a preset of 0.615 V was lost
    trel = loop.TDEL + 3 * loop.TREF + 0.3e-9
    n = loop.SETTLE_CYCLES
    errors = np.concatenate([[120.0], np.linspace(-35, 5, n - 33), 6.0 - 0.05 * np.arange(32)])
    path = settle_run(tmp_path, errors, trel, loop.settle_stop())
    assert loop.settle_figures(path, trel, v0=0.6005)["paired"] == loop.SETTLE_CYCLES
    with pytest.raises(loop.BenchError):
        loop.settle_figures(path, trel, v0=0.615)


def test_op_fallbacks_change_only_the_options_line():
    deck = "* d\nR1 a 0 1k\n" + loop.control("x", ["v(a)"], "4p").replace("%TSTOP%", "1n")
    tries = [change(deck) for _, change in loop.OP_FALLBACKS]
    assert tries[0] == deck
    for text in tries[1:]:
        assert "klu" not in text
        diff = [(a, b) for a, b in zip(deck.splitlines(), text.splitlines()) if a != b]
        assert len(diff) == 1 and diff[0][0].startswith(".options")
    assert len(set(tries)) == len(tries)


def test_op_failure_is_recognised():
    assert loop.OP_FAILED.search("Error: Transient op failed, timestep too small")
    assert loop.OP_FAILED.search("Warning: gmin stepping failed")
    assert not loop.OP_FAILED.search("Timestep too small; time = 1e-9")


def test_first_value_reads_the_named_column(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 0.25 0.5\n 1e-9 0.3 0.6\n")
    assert loop.first_value(str(path), "v(b)") == 0.5
    assert loop.first_value(str(path), "v(a)") == 0.25
    with pytest.raises(loop.BenchError):
        loop.first_value(str(path), "v(c)")
    path.write_text(" time v(a)\n")
    with pytest.raises(loop.BenchError):
        loop.first_value(str(path), "v(a)")


def test_op_fallbacks_of_a_deck_without_klu_still_reach_the_gmin_steps():
    deck = "* d\nR1 a 0 1k\n" + loop.control("x", ["v(a)"], "4p", klu=False).replace("%TSTOP%", "1n")
    tries = [change(deck) for _, change in loop.OP_FALLBACKS]
    assert tries[1] == deck
    assert "gminsteps=40" in tries[2]



def test_op_fallbacks_keep_the_tolerances():
    deck = "* d\nR1 a 0 1k\n" + loop.control("x", ["v(a)"], "300p", tolerances="chgtol=1e-16 trtol=3").replace(
        "%TSTOP%", "1n")
    assert ".options method=trap klu chgtol=1e-16 trtol=3\n" in deck
    tries = [change(deck) for _, change in loop.OP_FALLBACKS]
    assert ".options method=trap chgtol=1e-16 trtol=3\n" in tries[1]
    assert ".options method=trap chgtol=1e-16 trtol=3 gminsteps=40 srcsteps=40\n" in tries[2]
    for text in tries[1:]:
        diff = [(a, b) for a, b in zip(deck.splitlines(), text.splitlines()) if a != b]
        assert len(diff) == 1 and diff[0][0].startswith(".options")


def reference_edges(tdel, tsw, tshift, tstop, resolution=0.05e-12):
    """Rising and falling edges of loop_stimuli's reference (the zero crossings of its sine), found numerically."""
    t = np.arange(0, tstop, resolution)
    phase = np.sin(2 * np.pi * (t - tdel - np.where(t > tsw, tshift, 0.0)) / loop.TREF)
    rise = t[1:][(phase[:-1] <= 0) & (phase[1:] > 0)]
    fall = t[1:][(phase[:-1] >= 0) & (phase[1:] < 0)]
    return rise, fall


def corner_times(text):
    body = text.split("pwl(0 0\n")[1].split("+ )")[0]
    values = [float(x) for line in body.splitlines() for x in line[1:].split()]
    assert values[1::2] == [k % 2 for k in range(len(values) // 2)]
    return np.array(values[0::2])


@pytest.mark.parametrize("start_ps", [120.0, -40.0])
def test_reference_corners_bracket_every_edge(start_ps):
    tdel, trel, tsw, tshift = loop.timing(268e-12, -440e-12, start_ps)
    tstop = 60e-9
    text = loop.reference_corners(tdel, tsw, tshift, tstop)
    assert "\nRCORNER corner 0 1k\n" in text
    corners = corner_times(text)
    rise, fall = reference_edges(tdel, tsw, tshift, tstop)
    edges = np.sort(np.concatenate([rise, fall]))
    assert len(rise) == 10 and len(corners) == 2 * len(edges)
    # one corner 50 ps before and one 50 ps after each edge, the 10-90 % part of which spans about +-37 ps
    assert np.allclose(corners[0::2], edges - 50e-12, atol=0.1e-12)
    assert np.allclose(corners[1::2], edges + 50e-12, atol=0.1e-12)


def test_settle_deck_runs_on_the_truncation_error_with_klu(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = loop.settle_deck(14, (5.0e9, 76e6, 0.0, 0.6), 0.585, -440e-12, 268e-12, 0.61, loop.settle_stop(), 45e-12)
    assert f".options method=trap klu {loop.SETTLE_TOLERANCES}\n" in deck
    assert f"tran 1p {loop.settle_stop()} 0 {loop.SETTLE_TMAX}\n" in deck
    tdel, trel, tsw, tshift = loop.timing(268e-12, -440e-12, loop.START_PS)
    rise, fall = reference_edges(tdel, tsw, tshift, loop.settle_stop(), resolution=1e-12)
    assert len(corner_times(deck)) == 2 * (len(rise) + len(fall))

    # the behavioural divider's latency less the output stage's delay, and the stage between it and the PFD
    assert f"tlat={-440e-12 - 45e-12} kedge={loop.DIVB_KEDGE}" in deck
    assert "xdr r1 divb vdd 0 sg13g2_inv_1\nxdo vdd 0 r1 div div16_out\n" in deck


def test_edge_factor_gives_the_asked_edge():
    for t1090 in (24e-12, 48e-12):
        kedge = loop.edge_factor(t1090)
        t = np.arange(-200e-12, 200e-12, 0.01e-12)
        wave = 0.5 * (1 + np.tanh(kedge * np.sin(2 * np.pi * loop.FNOM * t / 32)))
        rise = t[np.argmax(wave > 0.9)] - t[np.argmax(wave > 0.1)]
        assert rise == pytest.approx(t1090, rel=0.01)
    with pytest.raises(loop.BenchError):
        loop.edge_factor(0.0)


def test_chain_delay_known_answer(tmp_path):
    t = np.arange(0, loop.CHAIN_TREL + 32 / loop.FNOM + 0.5e-9, 1e-12)
    crossing = loop.CHAIN_TREL + 32 / loop.FNOM
    # DIV falls 20 ps after the count's crossing in the second case: only its rise 60 ps after is read
    for falls_first in (False, True):
        v = np.where(t > crossing + 60e-12, VDD, 0.0)
        if falls_first:
            v = np.where(t < crossing + 20e-12, VDD, v)
        path = tmp_path / f"chain{int(falls_first)}.txt"
        write(path, {"time": t, "v(div)": v, "v(vdd)": np.full_like(t, VDD)})
        assert loop.chain_delay(str(path)) == pytest.approx(60e-12, abs=1.5e-12)


def test_chain_delay_refuses_no_rise_or_a_garbled_file(tmp_path):
    t = np.arange(0, loop.CHAIN_TREL + 32 / loop.FNOM + 0.5e-9, 1e-12)
    path = tmp_path / "flat.txt"
    write(path, {"time": t, "v(div)": np.zeros_like(t), "v(vdd)": np.full_like(t, VDD)})
    with pytest.raises(loop.BenchError):
        loop.chain_delay(str(path))
    early = tmp_path / "early.txt"
    write(early, {"time": t, "v(div)": np.where(t > loop.CHAIN_TREL + 32 / loop.FNOM - 100e-12, VDD, 0.0),
                  "v(vdd)": np.full_like(t, VDD)})
    with pytest.raises(loop.BenchError):
        loop.chain_delay(str(early))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(div) v(vdd)\n0 0.0\n")
    with pytest.raises(Exception):
        loop.chain_delay(str(garbled))


def test_start_ps_default_set_and_refused(monkeypatch):
    monkeypatch.delenv("LOOP_START_PS", raising=False)
    assert loop.start_ps() == loop.START_PS
    monkeypatch.setenv("LOOP_START_PS", "-120")
    assert loop.start_ps() == -120.0
    for text in ("lead", "-20", "250", ""):
        monkeypatch.setenv("LOOP_START_PS", text)
        with pytest.raises(loop.BenchError):
            loop.start_ps()


def test_plain_step_and_settle_cycles(monkeypatch):
    monkeypatch.delenv("LOOP_PLAIN_STEP", raising=False)
    assert not loop.plain_step() and loop.settle_cycles() == loop.SETTLE_CYCLES
    monkeypatch.setenv("LOOP_PLAIN_STEP", "1")
    assert loop.plain_step() and loop.settle_cycles() == loop.PLAIN_CYCLES
    assert loop.settle_stop() == pytest.approx(loop.TDEL + (4 + loop.PLAIN_CYCLES - 0.5) * loop.TREF)
    monkeypatch.setenv("LOOP_PLAIN_STEP", "yes")
    with pytest.raises(loop.BenchError):
        loop.plain_step()


def test_settle_deck_starts_below_the_lock_voltage_by_the_preset(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = loop.settle_deck(14, (5.0e9, 76e6, 0.0, 0.6), 0.585, -440e-12, 268e-12, 0.61, loop.settle_stop(), 45e-12,
                            preset=0.016)
    assert f".ic v(vctrl)={0.585 - 0.016} v(xfront.xlpf.{loop.LPF_C1_NODE})={0.585 - 0.016}\n" in deck


def test_settle_preset_takes_the_pump_zero_and_the_gain_of_its_side():
    params = {"cp_zero_vlo_s": -10e-12, "cp_zero_vmid_s": -6e-12, "cp_zero_vhi_s": 2e-12,
              "cp_iup_a": 480e-6, "cp_idn_a": 380e-6}
    filt = (18e3, 30e-12, 0.9e-12, 77e6)
    # VCTRL halfway from VLO to VMID at 1.2 V: the zero lies halfway, -8 ps
    preset, zero = loop.settle_preset(120e-12, params, 0.51, 1.2, *filt)
    assert zero == pytest.approx(-8e-12)
    assert preset == pytest.approx(loop.pllmeas.fast_mode_preset(128e-12, 480e-6, *filt[:3], 77e6, loop.TREF, loop.FNOM))
    # DIV leading: the step runs the other way at DN's gain
    preset, zero = loop.settle_preset(-120e-12, params, 0.6, 1.2, *filt)
    assert zero == pytest.approx(-6e-12)
    assert preset == pytest.approx(loop.pllmeas.fast_mode_preset(-114e-12, 380e-6, *filt[:3], 77e6, loop.TREF, loop.FNOM))
    with pytest.raises(KeyError):
        loop.settle_preset(120e-12, {"cp_iup_a": 480e-6}, 0.6, 1.2, *filt)
