import importlib.util
import math
import os

import numpy as np
import pytest

from model import characterise
from model.characterise import CharError
from tools import pllmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("vco_drift", os.path.join(ROOT, "benches", "vco_drift.py"))
vco_drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_drift)


def header_case():
    with open(os.path.join(CASES, "drift_header_tt.spice")) as handle:
        return handle.read()


# ---- HEADER ---------------------------------------------------------------------------------------------
def test_retarget_header_sets_one_temperature_and_q():
    text = header_case()
    out = vco_drift.retarget_header(text, -40.0, 12.0)
    lines = out.splitlines()
    assert [line for line in lines if line.startswith(".temp")] == [".temp -40"]
    assert [line for line in lines if "coil_q" in line] == [".param coil_q=12"]
    changed = [(a, b) for a, b in zip(text.splitlines(), lines) if a != b]
    assert changed == [(".temp 27", ".temp -40"), (".param coil_q=11", ".param coil_q=12")]
    assert ".temp 125" in vco_drift.retarget_header(text, 125.0, 10.0).splitlines()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".temp 27\n", ""),
    lambda text: text + ".temp 60\n",
    lambda text: text.replace(".param coil_q=11\n", ""),
    lambda text: text + ".param coil_q=10\n",
    lambda text: text + ".options temp=60\n",
])
def test_retarget_header_refuses_an_unclear_header(edit):
    with pytest.raises(CharError):
        vco_drift.retarget_header(edit(header_case()), -40.0, 12.0)


def test_header_param():
    assert vco_drift.header_param(header_case(), "coil_q") == pytest.approx(11.0)
    assert vco_drift.header_param(header_case(), "vdd") == pytest.approx(1.2)
    with pytest.raises(CharError):
        vco_drift.header_param(header_case(), "coil_l")
    with pytest.raises(CharError):
        vco_drift.header_param(header_case() + ".param coil_q=12\n", "coil_q")


def test_q_cases():
    assert vco_drift.q_cases(11.0) == [("corner_q", 11.0, 11.0), ("q_falling", 12.0, 10.0)]
    with pytest.raises(CharError):
        vco_drift.q_cases(0.0)


# ---- DECK -----------------------------------------------------------------------------------------------
def test_deck_holds_the_ammeter_the_header_and_the_probes(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    header = str(tmp_path / "header_cold.spice")
    text, tstop = characterise.osc_deck("run", 13, 3, 0.6, vco_drift.KICK, vco_drift.RUN, header=header,
                                        bias=vco_drift.BIAS_METERED, probes=vco_drift.PROBES,
                                        extra_vectors=vco_drift.VECTORS)
    assert tstop == vco_drift.RUN
    lines = text.splitlines()
    assert lines[1] == f".include {header}"
    assert "xbias vdd 0 ena ibcp ibvco_bias ibbuf vdd vlo vmid vhi bias" in lines
    assert "VIBVCO ibvco_bias ibvco 0" in lines
    assert "xvco vdd 0 outp outn vctrl cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0 ibvco vcoen ct vco" in lines
    assert "BTEMP tprobe 0 V=temper" in lines
    assert "wrdata run.txt v(outp) v(outn) v(vdd) i(vibvco) v(tprobe) v(qprobe) v(tsense)" in lines
    assert "tran 1p 6e-09 0 4p" in lines


# ---- BAND SEARCH ----------------------------------------------------------------------------------------
def bank(code):
    """A coarse bank falling 40 MHz a code from 5.52 GHz at CB 0, with a larger step where CB<2:0> rolls over."""
    return 5.52e9 - 40e6 * code - 15e6 * (code // 8)


def search(target, start=vco_drift.START_BAND, freq=bank):
    measured = {}
    for _ in range(16):
        band, codes = vco_drift.next_bands(measured, target, start)
        if band is not None:
            return band, measured
        assert 1 <= len(codes) <= 2 and not set(codes) & set(measured)
        measured.update({code: freq(code) for code in codes})
    raise AssertionError("the search did not end")


def nearest(target, freq=bank):
    return min(range(32), key=lambda code: abs(freq(code) - target))


@pytest.mark.parametrize("target", [5.0e9, 5.021e9, 5.019e9, 5.41e9, 4.5e9, 5.2e9, 4.3e9, 5.6e9, 4.0e9])
def test_band_search_finds_the_nearest_band(target):
    band, measured = search(target)
    assert band == nearest(target)
    assert len(measured) <= 6


def test_band_search_takes_the_nearer_of_two_neighbours_in_both_orders():
    # CB 13 lies at 5.0 GHz + 10 MHz and CB 14 at 5.0 GHz - 30 MHz, then the other way round
    assert vco_drift.next_bands({13: 5.010e9, 14: 4.970e9}) == (13, [])
    assert vco_drift.next_bands({13: 5.030e9, 14: 4.990e9}) == (14, [])


def test_band_search_from_the_start_pair_in_one_round():
    band, measured = search(bank(14) - 10e6)
    assert band == 14 and sorted(measured) == [14, 15]


def test_band_search_runs_one_band_where_the_other_is_known():
    # the cold bands at tt, searched from CB 13: the crossing is predicted at 14.8, and CB 14 has run
    assert vco_drift.next_bands({13: 5033.11e6, 14: 5014.72e6}) == (None, [15])
    assert vco_drift.next_bands({13: 5033.11e6, 14: 5014.72e6, 15: 4996.45e6}) == (15, [])
    assert vco_drift.next_bands({16: 4978.36e6, 17: 4960.0e6}) == (None, [14, 15])


def test_band_search_at_the_ends_of_the_bank():
    assert vco_drift.next_bands({0: 4.9e9, 1: 4.85e9}) == (0, [])
    assert vco_drift.next_bands({30: 5.2e9, 31: 5.1e9}) == (31, [])


def test_band_search_fails_on_a_bank_that_does_not_fall():
    with pytest.raises(CharError):
        vco_drift.next_bands({13: 4.99e9, 14: 5.01e9})
    with pytest.raises(CharError):
        vco_drift.next_bands({13: 5.01e9, 14: float("nan")})
    with pytest.raises(CharError):
        vco_drift.next_bands({32: 5.01e9, 31: 5.02e9})


# ---- FIGURES --------------------------------------------------------------------------------------------
def test_case_figures_known_answer():
    fig = vco_drift.case_figures(5.033e9, 4.947e9, 4.980e9, 4.990e9)
    assert fig["drift"] == pytest.approx(86e6)
    assert fig["warm"] == pytest.approx(-53e6)
    assert fig["cool"] == pytest.approx(-43e6)
    fig = vco_drift.case_figures(5.010e9, 5.000e9, 5.040e9, 4.960e9)
    assert fig["drift"] == pytest.approx(10e6)
    assert fig["warm"] == pytest.approx(30e6)
    assert fig["cool"] == pytest.approx(40e6)


def test_case_figures_fail_on_swapped_or_missing_runs():
    with pytest.raises(CharError):
        vco_drift.case_figures(5.033e9, 4.947e9, 4.940e9, 4.990e9)
    with pytest.raises(CharError):
        vco_drift.case_figures(5.033e9, 4.947e9, 4.980e9, 5.040e9)
    with pytest.raises(CharError):
        vco_drift.case_figures(5.033e9, float("nan"), 4.980e9, 4.990e9)
    with pytest.raises(CharError):
        vco_drift.case_figures(5.033e9, 0.0, 4.980e9, 4.990e9)


def test_worst_case_in_both_orders():
    one = {"drift": 85e6, "warm": -51e6, "cool": -30e6}
    two = {"drift": 77e6, "warm": -40e6, "cool": -45e6}
    for cases in ({"a": one, "b": two}, {"b": two, "a": one}):
        worst = vco_drift.worst_case(cases)
        assert worst["drift"] == (85e6, "a")
        assert worst["warm"] == (-51e6, "a")
        assert worst["cool"] == (-45e6, "b")
        assert worst["margin"] == (-51e6, "a warm")
    worst = vco_drift.worst_case({"a": {"drift": 5e6, "warm": 12e6, "cool": 3e6},
                                  "b": {"drift": 6e6, "warm": 4e6, "cool": 9e6}})
    assert worst["margin"] == (3e6, "a cool")
    with pytest.raises(CharError):
        vco_drift.worst_case({})


# ---- CHECKS OF THE RUN ----------------------------------------------------------------------------------
def test_check_conditions():
    good = {"v(tprobe)": np.full(5, -40.0), "v(qprobe)": np.full(5, 12.0)}
    vco_drift.check_conditions(good, -40.0, 12.0)
    with pytest.raises(CharError):
        vco_drift.check_conditions(good, 125.0, 12.0)
    with pytest.raises(CharError):
        vco_drift.check_conditions({**good, "v(tprobe)": np.full(5, 27.0)}, -40.0, 12.0)
    with pytest.raises(CharError):
        vco_drift.check_conditions({**good, "v(qprobe)": np.full(5, 11.0)}, -40.0, 12.0)
    with pytest.raises(CharError):
        vco_drift.check_conditions({**good, "v(tprobe)": np.array([])}, -40.0, 12.0)
    with pytest.raises(CharError):
        vco_drift.check_conditions({"v(tprobe)": np.full(5, -40.0)}, -40.0, 12.0)


def test_check_sensor():
    assert vco_drift.check_sensor([0.267, 0.267], [0.124, 0.124]) == pytest.approx(0.143)
    with pytest.raises(CharError):
        vco_drift.check_sensor([0.212], [0.212])
    with pytest.raises(CharError):
        vco_drift.check_sensor([0.124], [0.267])
    with pytest.raises(CharError):
        vco_drift.check_sensor([0.212], [0.180])


def oscillation(freq=5.0e9, t_end=8e-9, amp=0.8, ibvco=100e-6, step=2e-12, grow=0.3e-9):
    t = np.arange(0.0, t_end + step / 2, step)
    envelope = amp - (amp - 0.05) * np.exp(-t / grow)
    half = 0.5 * envelope * np.sin(2 * math.pi * freq * t + 0.3)
    return {"time": t, "v(outp)": 1.2 + half, "v(outn)": 1.2 - half, "v(vdd)": np.full_like(t, 1.2),
            "i(vibvco)": np.full_like(t, ibvco), "v(tprobe)": np.full_like(t, -40.0),
            "v(qprobe)": np.full_like(t, 12.0), "v(tsense)": np.full_like(t, 0.267)}


def test_measure_known_answer():
    freq, amp, ibvco = vco_drift.measure(oscillation(), 8e-9)
    assert freq == pytest.approx(5.0e9, rel=1e-5)
    assert amp == pytest.approx(0.8, rel=1e-3)
    assert ibvco == pytest.approx(100e-6)
    freq, amp, ibvco = vco_drift.measure(oscillation(freq=4.95e9, amp=0.4, ibvco=150e-6), 8e-9)
    assert freq == pytest.approx(4.95e9, rel=1e-5)
    assert amp == pytest.approx(0.4, rel=1e-3)
    assert ibvco == pytest.approx(150e-6)


def test_measure_fails_on_a_bad_run():
    with pytest.raises(CharError):
        vco_drift.measure(oscillation(t_end=6e-9), 8e-9)
    wave = oscillation()
    del wave["i(vibvco)"]
    with pytest.raises(CharError):
        vco_drift.measure(wave, 8e-9)
    with pytest.raises(CharError):
        vco_drift.measure(oscillation(ibvco=-100e-6), 8e-9)
    with pytest.raises(pllmeas.MeasureError):
        vco_drift.measure(oscillation(grow=20e-9), 8e-9)


def test_fb_code():
    assert vco_drift.fb_code(0) == "0000000"
    assert vco_drift.fb_code(3) == "0000111"
    assert vco_drift.fb_code(7) == "1111111"
