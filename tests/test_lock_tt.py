"""Tests of bench lock_tt's own measurements (benches/lock_tt.py) on waveforms with known answers, written as ngspice
wrdata files: the probe's figures, the presets and the reference's move taken from them, and the lock run's
figures."""
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("lock_tt", os.path.join(ROOT, "benches", "lock_tt.py"))
lock_tt = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lock_tt)

VDD = 1.2
TREF = lock_tt.TREF
TDEL = lock_tt.TDEL


def pulses(t, edges, width, rise=20e-12):
    """A waveform that rises at each edge (crossing VDD/2 at the edge itself) and stays high for width."""
    v = np.zeros_like(t)
    for edge in edges:
        phase = t - edge + rise / 2
        v = np.maximum(v, np.clip(np.minimum(phase / rise, (width - phase) / rise), 0, 1))
    return VDD * v


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def probe_file(path, freq, vctrl, div_first, delay=0.22e-9, tau=0.6e-9, early=None):
    """A probe: the tank from time 0 at freq, its amplitude settling with time constant tau; REFCK from the
    reference source's edge 1 (edge 0 swallowed by the receiver) delayed by delay; one DIV edge. early = (frequency,
    VCTRL) before the release, where they differ."""
    tstop = lock_tt.trel() + TREF + lock_tt.PROBE_TAIL
    t = np.arange(0, tstop, 2e-12)
    amp = 0.8 * (1 - 0.95 * np.exp(-t / tau))
    osc = amp * np.sin(2 * np.pi * freq * t)
    ckp_edges = np.arange(1, int(tstop * freq)) / freq
    vctrl = np.full_like(t, vctrl)
    if early is not None:
        f_early, v_early = early
        before = np.arange(1, int(lock_tt.trel() * f_early) + 1) / f_early
        ckp_edges = np.concatenate([before, before[-1] + np.arange(1, int(tstop * freq)) / freq])
        ckp_edges = ckp_edges[ckp_edges < tstop - 0.5 / freq]
        vctrl[t < lock_tt.trel()] = v_early
    ref_edges = TDEL + np.arange(1, 4) * TREF + delay
    write(path, {"time": t, "v(refck)": pulses(t, ref_edges, TREF / 2), "v(div)": pulses(t, [div_first], TREF / 2),
                 "v(ckp)": pulses(t, ckp_edges, 0.5 / freq), "v(xpll.xosc.outp)": 1.2 + osc / 2,
                 "v(xpll.xosc.outn)": 1.2 - osc / 2, "v(vctrl)": vctrl,
                 "v(vdd)": np.full_like(t, VDD)})
    return str(path)


def test_probe_figures_known_answer(tmp_path):
    div_first = lock_tt.trel() + TREF + 0.6e-9
    fig = lock_tt.probe_figures(probe_file(tmp_path / "p.txt", 4.99e9, 0.48, div_first))
    assert fig["freq"] == pytest.approx(4.99e9, rel=2e-5)
    assert fig["vctrl"] == pytest.approx(0.48)
    assert fig["div"] == pytest.approx(div_first, abs=1e-12)
    assert fig["delay"] == pytest.approx(0.22e-9, abs=1e-12)
    # the amplitude is within 2 % once 0.95 exp(-t / tau) < 0.02: 0.6 ns x ln(47.5) = 2.3 ns, to a cycle
    assert fig["settled"] == pytest.approx(0.6e-9 * np.log(47.5), abs=0.25e-9)


def test_probe_figures_read_from_the_release_on(tmp_path):
    # 4.95 GHz and 0.40 V until the release, then 4.99 GHz and 0.48 V: a read from the settled amplitude would mix them
    div_first = lock_tt.trel() + TREF + 0.6e-9
    fig = lock_tt.probe_figures(probe_file(tmp_path / "p.txt", 4.99e9, 0.48, div_first, early=(4.95e9, 0.40)))
    assert fig["freq"] == pytest.approx(4.99e9, rel=2e-4)
    assert fig["vctrl"] == pytest.approx(0.48, abs=2e-3)


def test_probe_figures_fail_without_div_or_settled_amplitude(tmp_path):
    path = probe_file(tmp_path / "nodiv.txt", 5.0e9, 0.6, lock_tt.trel() + TREF + 5e-9)   # DIV past the run
    with pytest.raises(lock_tt.BenchError):
        lock_tt.probe_figures(path)
    path = probe_file(tmp_path / "growing.txt", 5.0e9, 0.6, lock_tt.trel() + TREF + 1e-9, tau=20e-9)
    with pytest.raises(lock_tt.pllmeas.MeasureError):
        lock_tt.probe_figures(path)
    path = probe_file(tmp_path / "early.txt", 5.0e9, 0.6, lock_tt.trel() - 1e-9)          # DIV during DIVRST
    with pytest.raises(lock_tt.BenchError):
        lock_tt.probe_figures(path)


def probe(vctrl, freq, div):
    return {"vctrl": vctrl, "freq": freq, "div": div, "delay": 0.22e-9}


def test_preset_on_the_line_through_the_probes():
    a, b = probe(0.48, 4.990e9, 22e-9), probe(0.72, 5.014e9, 22e-9)
    v0, kvco = lock_tt.preset(a, b)
    assert kvco == pytest.approx(100e6)
    assert v0 == pytest.approx(0.58)
    # the same points in the other order give the same line
    assert lock_tt.preset(b, a)[0] == pytest.approx(0.58)
    with pytest.raises(lock_tt.BenchError):
        lock_tt.preset(probe(0.48, 5.01e9, 22e-9), probe(0.72, 4.99e9, 22e-9))     # falling with VCTRL


def test_refine_finds_the_parabola_root_not_the_line():
    # f = 5 GHz + 80 MHz/V (v - 0.6) + 40 MHz/V^2 (v - 0.6)^2: 5 GHz at 0.6 V exactly
    f = lambda v: 5e9 + 80e6 * (v - 0.6) + 40e6 * (v - 0.6) ** 2
    a, b = probe(0.48, f(0.48), 22e-9), probe(0.72, f(0.72), 22e-9)
    line, _ = lock_tt.preset(a, b)
    assert abs(line - 0.6) > 1e-3                     # the line misses by the curvature
    c = probe(line, f(line), 22e-9)
    assert lock_tt.refine(a, b, c) == pytest.approx(0.6, abs=1e-9)
    # in another order of the first two the same root
    assert lock_tt.refine(b, a, c) == pytest.approx(0.6, abs=1e-9)


def test_refine_near_the_line_from_three_probes_run_at_once():
    # the three probes at 0.4, 0.5, 0.6 vdd; the root is sought near the outer two's line, not near the middle one
    f = lambda v: 5e9 + 80e6 * (v - 0.63) + 40e6 * (v - 0.63) ** 2
    a, m, b = (probe(v, f(v), 22e-9) for v in (0.48, 0.6, 0.72))
    line, _ = lock_tt.preset(a, b)
    assert lock_tt.refine(a, b, m, near=line) == pytest.approx(0.63, abs=1e-9)
    assert lock_tt.refine(b, a, m, near=line) == pytest.approx(0.63, abs=1e-9)
    # without `near` the root is sought within REFINE_MAX of the middle probe, 30 mV away: refused
    with pytest.raises(lock_tt.BenchError):
        lock_tt.refine(a, b, m)
    # a root far from the line is refused
    with pytest.raises(lock_tt.BenchError):
        lock_tt.refine(a, b, m, near=line + 0.05)


def test_refine_refuses_a_far_or_falling_root():
    f = lambda v: 5e9 + 80e6 * (v - 0.6)
    a, b = probe(0.48, f(0.48), 22e-9), probe(0.72, f(0.72), 22e-9)
    with pytest.raises(lock_tt.BenchError):
        lock_tt.refine(a, b, probe(0.65, f(0.65), 22e-9))          # 50 mV from the third probe
    with pytest.raises(lock_tt.BenchError):
        lock_tt.refine(a, b, probe(0.48, f(0.6), 22e-9))           # two probes at one VCTRL


def test_lock_shift_puts_refck_start_ps_ahead():
    div_first = TDEL + lock_tt.FIRST_EDGE * TREF + 0.5e-9
    shift = lock_tt.lock_shift(div_first, 0.22e-9)
    refck = TDEL + lock_tt.FIRST_EDGE * TREF + shift + 0.22e-9
    assert div_first - refck == pytest.approx(lock_tt.START_PS * 1e-12, abs=1e-15)


def lock_file(path, errors_ps, inwin_low=(), ivdd=-14e-3, stop=None):
    """A lock run: REFCK edges FIRST_EDGE.. at TDEL + k TREF + 0.22 ns, DIV lagging each by errors_ps; CKP at 32 a
    DIV period; CLKSYS with every other REF edge; INWIN high but for the CLKSYS samples listed (by REF edge)."""
    stop = lock_tt.lock_stop() if stop is None else stop
    t = np.arange(0, stop + 4e-12, 4e-12)
    k = np.arange(lock_tt.FIRST_EDGE, lock_tt.FIRST_EDGE + len(errors_ps))
    ref = TDEL + np.arange(1, int(stop / TREF)) * TREF + 0.22e-9
    ref = ref[ref < stop - 0.2e-9]
    div = TDEL + k * TREF + 0.22e-9 + np.asarray(errors_ps) * 1e-12
    clk = ref[::2] + 0.1e-9
    inwin = np.full_like(t, VDD)
    for edge in inwin_low:
        sample = TDEL + edge * TREF + 0.32e-9
        inwin[(t > sample - TREF / 2) & (t < sample + TREF / 2)] = 0.0
    ckp = np.concatenate([d + np.arange(32) * TREF / 32 for d in div])
    write(path, {"time": t, "v(refck)": pulses(t, ref, TREF / 2), "v(div)": pulses(t, div, TREF / 2),
                 "v(ckp)": pulses(t, ckp, TREF / 64), "v(clksys)": pulses(t, clk, TREF),
                 "v(inwin)": inwin, "v(vctrl)": np.full_like(t, 0.62), f"v({lock_tt.C1_NODE})": np.full_like(t, 0.61),
                 "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, ivdd)})
    return str(path)


def known_errors():
    """120 ps at the start, an undershoot to -30 ps, then a 32-cycle tail of known slope with its largest value
    negative and mid-window."""
    n = lock_tt.CYCLES
    head = np.concatenate([[120.0], np.linspace(60, -30, n - 33)])
    tail = 3.0 - 0.1 * np.arange(32)
    tail[14] = -9.0
    return np.concatenate([head, tail])


def test_lock_figures_known_answer(tmp_path):
    errors = known_errors()
    # a CLKSYS sample (CLKSYS rises with the odd REF edges here) 40 or 41 edges after the first is low: it covers
    # two judged cycles
    low = lock_tt.FIRST_EDGE + 40 + (lock_tt.FIRST_EDGE + 40 + 1) % 2
    path = lock_file(tmp_path / "lock.txt", np.concatenate([errors, [0.0, 0.0, 0.0]]), inwin_low=[low])
    result = lock_tt.lock_figures(path, 18e3, 30e-12)
    fig = result["fig"]
    assert fig["start_error"] * 1e12 == pytest.approx(120, abs=0.1)
    assert fig["worst_error"] * 1e12 == pytest.approx(9.0, abs=0.1)
    tail = errors[-32:]
    assert fig["mean_error"] * 1e12 == pytest.approx(tail.mean(), abs=0.1)
    times = np.arange(32) * TREF
    slope = np.polyfit(times, tail * 1e-12, 1)[0]
    assert result["drift"] == pytest.approx(abs(slope) * 18e3 * 30e-12, rel=1e-3)
    assert result["inwin"] == 30
    assert result["power"] == pytest.approx(14e-3 * VDD, rel=1e-3)
    assert set(result["counts"]) == {32}


def test_lock_figures_fail_on_a_short_or_missing_run(tmp_path):
    errors = known_errors()
    path = lock_file(tmp_path / "short.txt", errors[:50], stop=TDEL + 55 * TREF)
    with pytest.raises(lock_tt.BenchError):
        lock_tt.lock_figures(path, 18e3, 30e-12)
    with pytest.raises(lock_tt.pllmeas.MeasureError):
        lock_tt.lock_figures(str(tmp_path / "none.txt"), 18e3, 30e-12)


def test_bench_without_signoff_fails_and_prints_no_figure():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lock_tt.py")], env=env,
                         capture_output=True, text=True)
    assert out.returncode != 0 and out.stdout == ""


def test_lock_figures_refuse_a_lost_preset(tmp_path):
    errors = known_errors()
    path = lock_file(tmp_path / "lock.txt", np.concatenate([errors, [0.0, 0.0, 0.0]]))
    assert lock_tt.lock_figures(path, 18e3, 30e-12, v0=0.611)["inwin"] == 32     # C1 starts at 0.61 V
    with pytest.raises(lock_tt.BenchError):
        lock_tt.lock_figures(path, 18e3, 30e-12, v0=0.62)
