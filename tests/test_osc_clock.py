"""Tests of benches/osc_clock.py's reading of a run (signals with known answers)."""
import importlib.util
import os

import numpy as np
import pytest

from tools.pllmeas import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("osc_clock", os.path.join(ROOT, "benches", "osc_clock.py"))
osc_clock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc_clock)

VDD = 1.2


def run_file(path, freq=5.0e9, amp=0.8, ckp=(0.0, 1.2), ckn=(0.0, 1.2), tau=0.5e-9, t_end=None, drop=None,
             collapse=None):
    """A wrdata file of a run: the tank settling to amp (peak differential) at freq, CKP and CKN squares between
    their (low, high), IBVCO 100 uA and IBBUF 50 uA, VCTRL and VMID at half the supply. From `collapse` (a time) on,
    CKP stays high."""
    t_end = osc_clock.TSTOP if t_end is None else t_end
    t = np.arange(0, t_end + 1e-13, 2e-12)
    vd = amp * (1 - 0.9 * np.exp(-t / tau)) * np.sin(2 * np.pi * freq * t)
    square = np.sin(2 * np.pi * freq * t) > 0
    columns = {
        "v(xosc.outp)": VDD + vd / 2,
        "v(xosc.outn)": VDD - vd / 2,
        "v(ckp)": np.where(square | (t >= (t_end if collapse is None else collapse)), ckp[1], ckp[0]),
        "v(ckn)": np.where(square, ckn[0], ckn[1]),
        "i(vibvco)": np.full_like(t, 100e-6),
        "i(vibbuf)": np.full_like(t, 50e-6),
        "v(div)": np.zeros_like(t),
        "v(vctrl)": np.full_like(t, VDD / 2),
        "v(vmid)": np.full_like(t, VDD / 2),
        "v(vdd)": np.full_like(t, VDD),
    }
    names = [name for name in osc_clock.VECTORS if name != drop]
    np.savetxt(path, np.column_stack([t] + [columns[name] for name in names]), header=" ".join(["time"] + names),
               comments="")
    return str(path)


def test_measure_known_answer(tmp_path):
    fig = osc_clock.measure(run_file(tmp_path / "a.txt", freq=4.98e9, amp=0.6))
    assert fig["freq_ghz"] == pytest.approx(4.98, abs=1e-4)
    assert fig["tank_v"] == pytest.approx(0.6, rel=0.01)
    assert fig["ibvco_ua"] == pytest.approx(100.0)
    assert fig["ibbuf_ua"] == pytest.approx(50.0)
    assert fig["ckp_swing_pct"] == pytest.approx(100.0)
    assert fig["swing_pct"] == pytest.approx(100.0)


def test_measure_takes_the_smaller_swing_in_either_order(tmp_path):
    fig = osc_clock.measure(run_file(tmp_path / "p.txt", ckp=(0.0, 1.2), ckn=(1.1, 1.2)))
    assert fig["ckp_swing_pct"] == pytest.approx(100.0)
    assert fig["ckn_swing_pct"] == pytest.approx(100 * 0.1 / 1.2)
    assert fig["swing_pct"] == pytest.approx(100 * 0.1 / 1.2)
    fig = osc_clock.measure(run_file(tmp_path / "n.txt", ckp=(0.0, 0.006), ckn=(0.0, 1.2)))
    assert fig["ckp_swing_pct"] == pytest.approx(0.5)
    assert fig["swing_pct"] == pytest.approx(0.5)


def test_measure_fails_on_a_missing_vector_a_short_run_or_no_settled_tank(tmp_path):
    with pytest.raises(MeasureError):
        osc_clock.measure(run_file(tmp_path / "a.txt", drop="v(ckn)"))
    with pytest.raises(MeasureError):
        osc_clock.measure(run_file(tmp_path / "b.txt", t_end=osc_clock.TSTOP - 1e-9))
    with pytest.raises(MeasureError):
        osc_clock.measure(run_file(tmp_path / "c.txt", tau=8e-9))
    with pytest.raises(MeasureError):
        osc_clock.measure(str(tmp_path / "none.txt"))


def test_measure_fails_on_a_swing_that_collapses_inside_the_judged_cycles(tmp_path):
    with pytest.raises(MeasureError):
        osc_clock.measure(run_file(tmp_path / "a.txt", collapse=osc_clock.TSTOP - 2e-9))
    # a collapse before the judged cycles leaves CKP at its rail throughout them
    fig = osc_clock.measure(run_file(tmp_path / "b.txt", collapse=osc_clock.TSTOP - 5e-9))
    assert fig["ckp_swing_pct"] == pytest.approx(0.0)
    assert fig["swing_pct"] == pytest.approx(0.0)
    # a probe reads the tank alone
    fig = osc_clock.measure(run_file(tmp_path / "c.txt", collapse=osc_clock.TSTOP - 2e-9), pins=False)
    assert fig["freq_ghz"] == pytest.approx(5.0, abs=1e-4)
    assert "swing_pct" not in fig
