"""Tests of model/characterise.py's measurements against signals and data with known answers (no ngspice)."""
import math
import os
import re

import numpy as np
import pytest

from model import characterise as ch
from model.characterise import CharError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
L = 1e-9


def osc(freq, t_end, amp=0.8, step=2e-12, grow=None, t_on=0.0):
    """A differential oscillation; grow: (time constant) of an exponential approach to amp from 5 mV at t_on."""
    t = np.arange(0.0, t_end, step)
    env = np.full_like(t, amp)
    if grow is not None:
        env = np.where(t < t_on, 0.005, amp - (amp - 0.005) * np.exp(-(t - t_on) / grow))
    return t, env * np.sin(2 * math.pi * freq * t + 0.3)


def test_spice_numbers():
    assert ch.spice_number("0.5n") == pytest.approx(5e-10)
    assert ch.spice_number("2meg") == pytest.approx(2e6)
    assert ch.spice_number("3m") == pytest.approx(3e-3)
    assert ch.spice_number("1e-9") == pytest.approx(1e-9)
    for bad in ("", "n5", "abc", "1..2"):
        with pytest.raises(CharError):
            ch.spice_number(bad)


def test_coil_inductance_of_the_project_coil_and_a_case():
    with open(os.path.join(ROOT, "spice", "coil.spice")) as handle:
        assert ch.coil_inductance(handle.read()) == pytest.approx(1e-9)
    with open(os.path.join(CASES, "characterise_coil_2n.spice")) as handle:
        assert ch.coil_inductance(handle.read()) == pytest.approx(2e-9)
    with pytest.raises(CharError):
        ch.coil_inductance("* a coil with one inductor\nLP P N 1n\n")


def test_tank_equation_known_answer():
    # 1 nH and 1 pF resonate at 1 / (2 pi sqrt(1e-21)) = 5.0329 GHz
    assert float(ch.tank_freq(1e-12, L)) == pytest.approx(5.0329212e9, rel=1e-6)
    assert float(ch.tank_cap(5.0329212e9, L)) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(CharError):
        ch.tank_cap(-1.0, L)


def band_points(c0, lsb, msb, bands):
    return [(cb, float(ch.tank_freq(c0 + lsb * (cb & 7) + msb * (cb >> 3), L))) for cb in bands]


def test_band_fit_recovers_the_capacitances():
    pts = band_points(0.88e-12, 9e-15, 72e-15, (0, 7, 24, 31))
    c, lsb, msb, resid = ch.fit_bands(pts, L)
    assert c == pytest.approx(0.88e-12, rel=1e-9)
    assert lsb == pytest.approx(9e-15, rel=1e-6)
    assert msb == pytest.approx(72e-15, rel=1e-6)
    assert resid < 1.0
    # the same points in another order give the same fit
    assert ch.fit_bands(pts[::-1], L)[:3] == pytest.approx((c, lsb, msb))


def test_band_fit_refuses_too_few_or_degenerate_bands():
    with pytest.raises(CharError):
        ch.fit_bands(band_points(0.88e-12, 9e-15, 72e-15, (0, 7, 24)), L)
    with pytest.raises(CharError):   # CB<4:3> never moves
        ch.fit_bands(band_points(0.88e-12, 9e-15, 72e-15, (0, 1, 3, 7)), L)
    with pytest.raises(CharError):   # frequency rising with CB: no capacitance in a step
        ch.fit_bands(band_points(0.88e-12, -9e-15, 72e-15, (0, 7, 24, 31)), L)


def test_cv_fit_known_answer_and_sign():
    volts = [0.6, 0.42, 0.51, 0.69, 0.78]
    caps = [1.0e-12 - 28e-15 * (v - 0.6) + 3e-15 * (v - 0.6) ** 2 for v in volts]
    c_mid, cv1, cv2, resid = ch.fit_cv(volts, ch.tank_freq(caps, L), 0.6, L)
    assert c_mid == pytest.approx(1e-12, rel=1e-9)
    assert cv1 == pytest.approx(-28e-15, rel=1e-6)
    assert cv2 == pytest.approx(3e-15, rel=1e-4)
    assert resid < 1.0
    # frequency falling with VCTRL is refused
    with pytest.raises(CharError):
        ch.fit_cv(volts, ch.tank_freq([2e-12 - c for c in caps], L), 0.6, L)
    with pytest.raises(CharError):
        ch.fit_cv([0.6, 0.6, 0.7], [5e9, 5e9, 5.01e9], 0.6, L)


def test_settled_frequency_known_answer():
    t, v = osc(5.0e9, 6e-9)
    f, amp = ch.settled_frequency(t, v, 3e-9, 6e-9)
    assert f == pytest.approx(5.0e9, rel=1e-5)
    assert amp == pytest.approx(0.8, rel=1e-3)
    t, v = osc(4.6e9, 6e-9)
    assert ch.settled_frequency(t, v, 3e-9, 6e-9)[0] == pytest.approx(4.6e9, rel=1e-5)


def test_settled_frequency_refuses_a_growing_or_dead_oscillation():
    t, v = osc(5.0e9, 6e-9, grow=2e-9)
    with pytest.raises(CharError):
        ch.settled_frequency(t, v, 3e-9, 6e-9)
    t, v = osc(5.0e9, 6e-9, amp=0.01)
    with pytest.raises(CharError):
        ch.settled_frequency(t, v, 3e-9, 6e-9)


def test_start_time_known_answer():
    # envelope 0.8 - 0.795 exp(-(t - 1 ns) / 3 ns) is within 5 % of 0.8 after 1 ns + 3 ns * ln(0.795 / 0.04)
    t, v = osc(5.0e9, 30e-9, grow=3e-9, t_on=1e-9)
    expected = 3e-9 * math.log(0.795 / 0.04)
    assert ch.start_time(t, v, 1e-9, 25e-9) == pytest.approx(expected, abs=0.15e-9)
    # twice as slow a start reads twice as long
    t, v = osc(5.0e9, 50e-9, grow=6e-9, t_on=1e-9)
    assert ch.start_time(t, v, 1e-9, 45e-9) == pytest.approx(2 * expected, abs=0.15e-9)


def test_start_time_refuses_an_unsettled_end():
    t, v = osc(5.0e9, 12e-9, grow=6e-9, t_on=1e-9)
    with pytest.raises(CharError):
        ch.start_time(t, v, 1e-9, 10e-9)


def test_div_count_known_answer():
    ck = np.arange(60) * 0.2e-9 + 0.05e-9          # rises at 0.05, 0.25, 0.45 ... ns
    div = np.array([0.03e-9, 7.73e-9, 14.13e-9])     # a DIV rise before the release is ignored
    # release at 0.1 ns: the rises 0.25 ... 7.65 ns are 38, the last 80 ps before DIV
    cycles, latency = ch.div_count(ck, 0.1e-9, div)
    assert cycles == 38
    assert latency == pytest.approx(80e-12)
    with pytest.raises(CharError):
        ch.div_count(ck, 0.1e-9, np.array([0.07e-9]))
    with pytest.raises(CharError):
        ch.div_count(ck, 0.1e-9, np.array([0.2e-9]))


def pump_ops(leaks):
    ops = {("up", "lo"): 380e-6, ("up", "mid"): 376e-6, ("up", "hi"): 370e-6,
           ("dn", "lo"): -368e-6, ("dn", "mid"): -374e-6, ("dn", "hi"): -378e-6}
    ops.update({("off", lv): x for lv, x in zip(("lo", "mid", "hi"), leaks)})
    return ops


def test_pump_figures_known_answer_and_worst_leak_both_orders():
    iup, idn, slope, leak = ch.pump_figures(pump_ops((1e-10, 2e-11, -3e-10)), 0.42, 0.6, 0.78)
    assert (iup, idn) == pytest.approx((376e-6, 374e-6))
    # mean current 374 uA at VLO and 374 uA at VHI: no slope
    assert slope == pytest.approx(0.0, abs=1e-9)
    assert leak == pytest.approx(-3e-10)
    assert ch.pump_figures(pump_ops((-3e-10, 2e-11, 1e-10)), 0.42, 0.6, 0.78)[3] == pytest.approx(-3e-10)
    assert ch.pump_figures(pump_ops((3e-10, 2e-11, -1e-10)), 0.42, 0.6, 0.78)[3] == pytest.approx(3e-10)
    ops = pump_ops((0, 0, 0))
    ops[("up", "hi")], ops[("dn", "hi")] = 400e-6, -400e-6     # +26 uA over 0.36 V at 375 uA
    assert ch.pump_figures(ops, 0.42, 0.6, 0.78)[2] == pytest.approx((400e-6 - 374e-6) / 0.36 / 375e-6)


def test_pump_figures_refuse_a_wrong_sign_or_a_missing_point():
    ops = pump_ops((0, 0, 0))
    ops[("up", "mid")] = -376e-6
    with pytest.raises(CharError):
        ch.pump_figures(ops, 0.42, 0.6, 0.78)
    ops = pump_ops((0, 0, 0))
    del ops[("off", "hi")]
    with pytest.raises(CharError):
        ch.pump_figures(ops, 0.42, 0.6, 0.78)


def test_bias_start_known_answer():
    t = np.arange(0, 1.5e-6, 1e-9)
    i = np.where(t < 20e-9, 0.0, 100e-6 * (1 - np.exp(-(t - 20e-9) / 100e-9)))
    # within 2 % after 100 ns * ln(50)
    assert ch.bias_start(t, i, 20e-9) == pytest.approx(100e-9 * math.log(50), abs=2e-9)
    with pytest.raises(CharError):
        ch.bias_start(t, np.where(t < 20e-9, 0.0, 100e-6 * (1 - np.exp(-(t - 20e-9) / 600e-9))), 20e-9)


def pfd_wave(offsets, reset_lag=200e-12, reset_lead=200e-12, d_up=60e-12, d_dn=50e-12, step=1e-12):
    """REF at 2 ns + k Tref, DIV offsets[k] later; UP and DN rise after their paths' delays and both fall the reset
    pulse after the later rise (reset_lag with DIV lagging, reset_lead leading)."""
    offsets = np.asarray(offsets, dtype=float)
    t = np.arange(0, 2e-9 + len(offsets) * ch.TREF, step)
    wave = {"time": t, "v(vdd)": np.full_like(t, 1.2)}
    ref = 2e-9 + np.arange(len(offsets)) * ch.TREF
    div = ref + offsets
    up_r, dn_r = ref + d_up, div + d_dn
    fall = np.maximum(up_r, dn_r) + np.where(offsets > 0, reset_lag, reset_lead)

    def pulses(starts, ends):
        v = np.zeros_like(t)
        for a, b in zip(starts, ends):
            v[(t >= a) & (t < b)] = 1.2
        return v
    wave["v(ref)"] = pulses(ref, ref + ch.TREF / 2)
    wave["v(div)"] = pulses(div, div + ch.TREF / 2)
    wave["v(up)"] = pulses(up_r, fall)
    wave["v(dn)"] = pulses(dn_r, fall)
    return wave


TURNS = (30e-12, -30e-12) * 3


def test_pfd_reset_known_answer_both_sides():
    # DN's pulse 200 ps with DIV lagging, UP's 160 ps with DIV leading: the mean, not either side alone
    assert ch.pfd_reset(pfd_wave(TURNS, 200e-12, 160e-12), TURNS) == pytest.approx(180e-12, abs=1.5e-12)
    assert ch.pfd_reset(pfd_wave(TURNS, 160e-12, 230e-12), TURNS) == pytest.approx(195e-12, abs=1.5e-12)
    # the later output's pulse, not the earlier one's (which lasts the offset longer)
    offset, pulse = ch.pfd_cycle(pfd_wave((80e-12,) * 4), 3)
    assert offset == pytest.approx(80e-12, abs=1.5e-12)
    assert pulse == pytest.approx(200e-12, abs=1.5e-12)
    # the cycles before the first read do not count: a long pulse there changes nothing
    wave = pfd_wave(TURNS, 200e-12, 160e-12)
    early = pfd_wave(TURNS, 400e-12, 160e-12)
    for name in ("v(up)", "v(dn)"):
        early[name][wave["time"] > 2e-9 + 1.5 * ch.TREF] = wave[name][wave["time"] > 2e-9 + 1.5 * ch.TREF]
    assert ch.pfd_reset(early, TURNS) == pytest.approx(180e-12, abs=1.5e-12)


def test_pfd_reset_refuses_a_swapped_plan_or_one_side():
    wave = pfd_wave(TURNS)
    with pytest.raises(CharError):                  # DIV led where the plan says it lags
        ch.pfd_reset(wave, tuple(-x for x in TURNS))
    with pytest.raises(CharError):                  # lagging only
        ch.pfd_reset(pfd_wave((30e-12,) * 6), (30e-12,) * 6)
    with pytest.raises(CharError):                  # more cycles planned than the run has
        ch.pfd_reset(wave, TURNS + (30e-12,))
    flat = pfd_wave(TURNS)
    flat["v(dn)"] = np.zeros_like(flat["time"])     # DN never rises
    with pytest.raises(CharError):
        ch.pfd_reset(flat, TURNS)


def test_pfd_deck_turns_div_about_ref(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, tstop = ch.pfd_deck(1.2, ch.PFD_OFFSETS)
    assert tstop == pytest.approx(2e-9 + (len(ch.PFD_OFFSETS) - 1) * ch.TREF + 1e-9)
    assert "XMNL1DA l1d dn 0 0 sg13_lv_nmos w=4u l=0.13u" in text and "xld vdd 0 up dn ref inwin lockdet" in text

    def rises(name):
        body = text.split(f"{name} 0 pwl(\n")[1].split("+ )")[0]
        values = [float(x) for line in body.splitlines() for x in line[1:].split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        up = np.nonzero((levels[:-1] == 0) & (levels[1:] == 1.2))[0]
        return 0.5 * (times[up] + times[up + 1])
    ref, div = rises("VRF ref_s"), rises("VDV div_s")
    assert ref == pytest.approx(2e-9 + ch.TREF * np.arange(len(ch.PFD_OFFSETS)), abs=1e-16)
    assert div - ref == pytest.approx(np.array(ch.PFD_OFFSETS), abs=1e-16)
    # the cycles read hold both signs
    read = np.array(ch.PFD_OFFSETS[ch.PFD_FIRST_READ:])
    assert np.any(read > 0) and np.any(read < 0)


def pump_line(**changes):
    """Figures as bench pfd_cp's measure returns them: unequal on every pair, so that a swap shows."""
    figures = {"static_vlo": -4e-12, "static_vmid": -12e-12, "static_vhi": -17e-12, "gain": 440e-6, "slope": 380e-6,
               "pa_step": 40.0, "na_step": 25.0, "window_up": 47e-12, "window_dn": 31e-12, "gain_up": 455e-6,
               "gain_dn": 418e-6, "gain_up_far": 290e-6, "gain_dn_far": 335e-6}
    figures.update(changes)
    return figures


def test_pump_params_known_answer_both_orders():
    p = ch.pump_params(pump_line())
    assert p == {"cp_iup_a": 455e-6, "cp_idn_a": 418e-6, "cp_zero_vlo_s": -4e-12, "cp_zero_vmid_s": -12e-12,
                 "cp_zero_vhi_s": -17e-12, "lockdet_win_lead_s": 31e-12, "lockdet_win_lag_s": 47e-12,
                 "cp_knee_s": 50e-12, "cp_iup_far_a": 290e-6, "cp_idn_far_a": 335e-6}
    # each pair the other way round follows its side
    p = ch.pump_params(pump_line(gain_up=418e-6, gain_dn=455e-6, window_up=31e-12, window_dn=47e-12,
                                 static_vlo=-17e-12, static_vhi=-4e-12, gain_up_far=335e-6, gain_dn_far=290e-6))
    assert (p["cp_iup_a"], p["cp_idn_a"]) == (418e-6, 455e-6)
    assert (p["cp_iup_far_a"], p["cp_idn_far_a"]) == (335e-6, 290e-6)
    assert (p["lockdet_win_lag_s"], p["lockdet_win_lead_s"]) == (31e-12, 47e-12)
    assert (p["cp_zero_vlo_s"], p["cp_zero_vhi_s"]) == (-17e-12, -4e-12)
    # a zero of either sign is kept with its sign
    assert ch.pump_params(pump_line(static_vmid=6e-12))["cp_zero_vmid_s"] == 6e-12
    assert set(p) <= set(ch.KEYS)


@pytest.mark.parametrize("changes", [{"gain_up": None}, {"window_dn": None}, {"static_vhi": None},
                                     {"gain_dn": "418u"}, {"static_vmid": float("nan")}, {"window_up": float("inf")},
                                     {"gain_up": -455e-6}, {"window_dn": 0.0}, {"static_vlo": 150e-12},
                                     {"gain_dn_far": None}, {"gain_up_far": 0.0}, {"gain_dn_far": "x"}])
def test_pump_params_refuse_missing_or_garbled_figures(changes):
    figures = pump_line()
    for name, value in changes.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(CharError):
        ch.pump_params(figures)


def test_pump_zeros_lie_where_bench_pfd_cp_presets_vctrl():
    assert tuple(ch.pfd_cp.PRESETS) == ch.ZERO_LEVELS
    with open(os.path.join(ROOT, "model", "pll_cp.sv")) as handle:
        text = handle.read()
    assert "VLO_SHARE = 0.35, VHI_SHARE = 0.65" in text


def sv_keys():
    """The key list of the model's reader (model/pll_params.sv)."""
    with open(os.path.join(ROOT, "model", "pll_params.sv")) as handle:
        text = handle.read()
    body = text[text.index("localparam string KEYS[NKEYS] = '{"):]
    body = body[:body.index("};")]
    return re.findall(r'"(\w+)"', body)


def test_writer_and_readers_share_the_keys():
    assert sv_keys() == list(ch.KEYS)
    for name in ("model_typical.params", "model_hop.params", "loopcalc_tt.params"):
        with open(os.path.join(CASES, name)) as handle:
            keys = [line.split()[0] for line in handle if line.split() and not line.startswith("#")]
        assert keys == list(ch.KEYS), name


def test_echoed_values():
    text = "noise\nlpf_r = 17934.1\nlpf_c1 = 2.9e-11\n"
    assert ch.echoed(text, ["lpf_r", "lpf_c1"], "lpf") == {"lpf_r": 17934.1, "lpf_c1": 2.9e-11}
    with pytest.raises(CharError):
        ch.echoed(text, ["lpf_c2"], "lpf")
    with pytest.raises(CharError):
        ch.echoed("lpf_r = nan\n", ["lpf_r"], "lpf")
    with pytest.raises(CharError):
        ch.echoed("lpf_r = 1\nlpf_r = 2\n", ["lpf_r"], "lpf")


def test_write_params_needs_every_key(tmp_path):
    params = {key: 1.0 for key in ch.KEYS}
    ch.write_params(tmp_path / "a.params", params, ["a note"])
    lines = (tmp_path / "a.params").read_text().splitlines()
    assert lines[0] == "# a note"
    assert [line.split()[0] for line in lines[1:]] == list(ch.KEYS)
    del params["vco_cfb_f"]
    with pytest.raises(CharError):
        ch.write_params(tmp_path / "b.params", params, [])
    params["vco_cfb_f"] = float("nan")
    with pytest.raises(CharError):
        ch.write_params(tmp_path / "b.params", params, [])


def test_slew_10_90_known_answer_both_edges():
    t = np.arange(0, 40e-6, 20e-9)
    tau = 2.8e-6
    v = np.where(t < 0.5e-6, 1.2, 1.2 * np.exp(-(t - 0.5e-6) / tau))
    v = np.where(t < 20.5e-6, v, 1.2 * (1 - np.exp(-(t - 20.5e-6) / (2 * tau))))
    # an RC edge's 10-90 % time is tau ln 9
    assert ch.slew_10_90(t, v, 1.2, "fall", 0.5e-6) == pytest.approx(tau * math.log(9), rel=0.01)
    assert ch.slew_10_90(t, v, 1.2, "rise", 20.5e-6) == pytest.approx(2 * tau * math.log(9), rel=0.01)
    with pytest.raises(CharError):
        ch.slew_10_90(t, np.full_like(t, 1.2), 1.2, "fall", 0.5e-6)


def test_band_run_by_the_coarse_msbs():
    # CB<4:3> at 2 or 3 (the most capacitance) settles slowest: the longer run; the window is its last part
    assert ch.band_run(0) == pytest.approx(ch.SETTLE_LOW + ch.BAND_WINDOW)
    assert ch.band_run(15) == pytest.approx(ch.SETTLE_LOW + ch.BAND_WINDOW)
    assert ch.band_run(16) == pytest.approx(ch.SETTLE_HIGH + ch.BAND_WINDOW)
    assert ch.band_run(31) == pytest.approx(ch.SETTLE_HIGH + ch.BAND_WINDOW)
    assert ch.band_run(24) > ch.band_run(7)
    with pytest.raises(CharError):
        ch.band_run(32)


def test_window_levels():
    assert ch.window_levels(1.2) == pytest.approx([0.6, 0.42, 0.78])          # VMID, VLO, VHI
    assert ch.window_levels(1.14) == pytest.approx([0.57, 0.399, 0.741])
    assert ch.slope_levels(1.2) == pytest.approx([0.575, 0.625, 0.395, 0.445, 0.755, 0.805])


def test_settled_frequency_reads_the_level_run_once_settled():
    """A run whose frequency moves from 5.030 to 4.985 GHz at 5 ns: the window at the end of a level's run lies after
    the move and reads the final frequency."""
    step = 2e-12
    t = np.arange(0.0, ch.LEVEL_RUN, step)
    f_t = np.where(t < 5e-9, 5.030e9, 4.985e9)
    v = 0.8 * np.sin(2 * math.pi * np.cumsum(f_t) * step)
    f, _ = ch.settled_frequency(t, v, ch.LEVEL_RUN - ch.BAND_WINDOW, ch.LEVEL_RUN)
    assert f == pytest.approx(4.985e9, rel=2e-5)
    assert ch.LEVEL_RUN - ch.BAND_WINDOW >= 5e-9 + 1e-9

def test_tran_stop_condition_line():
    text = ch.tran("x", 1e-6, ["v(a)"], "0.5n", stop=[("v(a)", ">", 0.6), ("v(b)", "<", 0.12)])
    lines = text.splitlines()
    assert "stop when v(a) > 0.6 when v(b) < 0.12" in lines
    assert lines.index("stop when v(a) > 0.6 when v(b) < 0.12") == lines.index("tran 1p 1e-06 0 0.5n") - 1
    assert not any(line.startswith("stop") for line in ch.tran("x", 1e-6, ["v(a)"]).splitlines())


def test_check_end_accepts_only_the_runs_own_stop():
    ch.check_end("run", 1e-6, 1e-6, "")                       # reached its end
    ch.check_end("run", 0.7e-6, 1e-6, "1 : condition met: stop  when v(a) > 0.6\n")
    with pytest.raises(CharError):                           # ended early for another reason
        ch.check_end("run", 0.7e-6, 1e-6, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(CharError):
        ch.check_end("run", 0.7e-6, 1e-6, "")


def test_divider_run_needs_the_supply_and_stops_at_div(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, tstop = ch.osc_deck("div", 15, 3, 0.6, "6m", 20e-9, dividers=True, t_release=9e-9, vdd=1.2)
    assert tstop == pytest.approx(20e-9)
    assert "stop when v(divrst) < 0.12 when v(div) > 1.08" in text.splitlines()
    # a band run has no stop: it runs to its end
    text, _ = ch.osc_deck("band", 15, 3, 0.6, "6m", 7.5e-9)
    assert "stop when" not in text
    with pytest.raises(CharError):
        ch.osc_deck("div", 15, 3, 0.6, "6m", 20e-9, dividers=True, t_release=9e-9)


def test_cmpwin_run_stops_once_both_thresholds_are_crossed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, _ = ch.cmpwin_deck(1.2)
    # the ramp 1 mV under way from VHI - 14 mV (0.766 V), ABOVE and BELOW both past 90 % of 1.2 V
    assert "stop when v(vch) > 0.767 when v(ah) > 1.08 when v(bl) > 1.08" in text.splitlines()
