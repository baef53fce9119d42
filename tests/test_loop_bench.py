"""Tests of the loop benches' own measurements (benches/loop.py, benches/lock_post.py) on waveforms with known
answers, written as ngspice wrdata files."""
import importlib.util
import os
import subprocess
import sys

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


def test_osc_figures_known_frequency_and_latency(tmp_path):
    t = np.arange(0, 8e-9 + 2 * loop.TREF + 1e-9, 2e-12)
    f = 5.01e9
    trel = loop.OSC_TREL
    latency = 1.2e-9       # DIV crosses vdd/2 10 ps (half its 20 ps edge) after the edge starts
    path = tmp_path / "osc.txt"
    write(path, {"time": t, "v(ckp)": clock(t, f, 0.1e-9), "v(div)": clock(t, f / 32, trel + 32 / f + latency - 10e-12),
                 "v(vdd)": np.full_like(t, VDD)})
    freq, lat = loop.osc_figures(str(path))
    assert freq == pytest.approx(f, rel=1e-4)
    assert lat == pytest.approx(latency, abs=3e-12)


def test_osc_figures_without_div_fails(tmp_path):
    t = np.arange(0, 20e-9, 2e-12)
    path = tmp_path / "osc.txt"
    write(path, {"time": t, "v(ckp)": clock(t, 5e9, 0.1e-9), "v(div)": np.zeros_like(t), "v(vdd)": np.full_like(t, VDD)})
    with pytest.raises(loop.BenchError):
        loop.osc_figures(str(path))


def ten_run(tmp_path, name, c1_slope, ratio=32):
    trel = 20e-9
    t = np.arange(0, trel + 12 * loop.TREF, 2e-12)
    fdiv = 1 / loop.TREF
    div = clock(t, fdiv, trel + loop.TREF + 1e-9)
    ckp = clock(t, fdiv * ratio, 0.05e-9)
    ref = clock(t, fdiv, trel + loop.TREF + 1e-9 - 100e-12)
    c1 = 0.6 + c1_slope * t
    path = tmp_path / name
    write(path, {"time": t, "v(refck)": ref, "v(div)": div, "v(ckp)": ckp,
                 f"v(xpll.xfront.xlpf.{loop.LPF_C1_NODE})": c1, "v(vdd)": np.full_like(t, VDD)})
    return str(path), trel


def test_ten_figures_count_and_sign(tmp_path):
    path, trel = ten_run(tmp_path, "up.txt", c1_slope=1e5)
    counts, dv, first = loop.ten_figures(path, trel)
    assert list(counts) == [32] * 10
    assert dv == pytest.approx(1e5 * 10 * loop.TREF, rel=1e-3)
    assert first == pytest.approx(100e-12, abs=1e-12)      # DIV lags REF by 100 ps
    path, trel = ten_run(tmp_path, "down.txt", c1_slope=-2e5, ratio=16)
    counts, dv, _ = loop.ten_figures(path, trel)
    assert list(counts) == [16] * 10
    assert dv < 0


def test_lock_post_prints_figures_and_fails_without_file(tmp_path):
    tref = 6.4e-9
    t = np.arange(0, 45 * tref, 4e-12)
    ref = clock(t, 1 / tref, 1e-9)
    div = clock(t, 1 / tref, 1e-9 + 30e-12)                   # DIV lags by 30 ps throughout
    ckp = clock(t, 32 / tref, 1e-9 + 30e-12)
    write(tmp_path / "lock_tt.txt", {"time": t, "v(refck)": ref, "v(div)": div, "v(ckp)": ckp,
                                      "v(vctrl)": np.full_like(t, 0.6), "v(vdd)": np.full_like(t, VDD),
                                      "i(vdd)": np.full_like(t, -10e-3)})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lock_post.py")], env=env,
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figures = dict(line.split(" = ") for line in out.stdout.strip().splitlines())
    assert float(figures["worst_error_ps"]) == pytest.approx(30, abs=0.5)
    assert float(figures["start_error_ps"]) == pytest.approx(30, abs=0.5)
    assert float(figures["power_mw"]) == pytest.approx(12.0, rel=1e-3)
    assert float(figures["count_min"]) == 32 and float(figures["count_max"]) == 32
    missing = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lock_post.py")],
                             env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "none")), capture_output=True, text=True)
    assert missing.returncode != 0 and missing.stdout == ""


def test_probe_shift_places_refck_ahead_of_div(tmp_path):
    tdel, ref_delay = 1e-9, 0.23e-9
    trel = tdel + 3 * loop.TREF + ref_delay + 100e-12
    div1 = trel + loop.TREF + 1.3e-9
    t = np.arange(0, div1 + 1e-9, 2e-12)
    # clock() crosses half the supply 10 ps after the edge it is given
    ref = clock(t, 1 / loop.TREF, tdel + ref_delay - 10e-12)
    div = clock(t, 1 / loop.TREF, div1 - 10e-12)
    path = tmp_path / "probe.txt"
    write(path, {"time": t, "v(refck)": ref, "v(div)": div, "v(vdd)": np.full_like(t, VDD)})
    for start_ps in (40.0, -40.0):
        shift = loop.probe_shift(str(path), trel, start_ps, tdel)
        refck4 = tdel + 4 * loop.TREF + shift + ref_delay
        assert div1 - refck4 == pytest.approx(start_ps * 1e-12, abs=0.5e-12)
    with pytest.raises(loop.BenchError):
        loop.probe_shift(str(path), trel, 8000.0, tdel)
