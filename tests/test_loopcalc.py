"""Tests of model/loopcalc.py: the linear loop against closed forms, and the points the model bench judges."""
import math
import os

import pytest

from model import loopcalc as lc
from model.loopcalc import LoopError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def second_order(i_cp, k_vco, r, c1, n=32):
    """Closed forms of the type-II, second-order loop (no C2, no sampling delay): -3 dB bandwidth and peaking.

    wn^2 = Icp Kvco / (N C1), zeta = R/2 sqrt(Icp Kvco C1 / N); H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)); the peak at (w/wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4
    zeta^2).
    """
    wn = math.sqrt(i_cp * k_vco / (n * c1))
    zeta = r / 2 * math.sqrt(i_cp * k_vco * c1 / n)
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return w3 / (2 * math.pi), 10 * math.log10(peak)


@pytest.mark.parametrize("i_cp,k_vco,r,c1", [(375e-6, 75e6, 18e3, 30e-12), (250e-6, 40e6, 5e3, 100e-12),
                                             (600e-6, 80e6, 18e3, 30e-12)])
def test_second_order_loop_closed_form(i_cp, k_vco, r, c1):
    bw, pk = lc.response(i_cp, k_vco, r, c1, c1 * 1e-9, 0.0)
    bw0, pk0 = second_order(i_cp, k_vco, r, c1)
    assert bw == pytest.approx(bw0, rel=2e-3)
    assert pk == pytest.approx(pk0, abs=0.01)


def test_known_numbers_catch_a_factor_of_two():
    # Icp 375 uA, Kvco 75 MHz/V, R 18 kOhm, C1 30 pF: wn = 5.4127e6 rad/s, zeta = 1.4614, w3dB = 3.2614 wn, so
    # f3dB = 2.8096 MHz; the peak at (w/wn)^2 = 0.38076 is |H|^2 = 4.2528 / 3.6363: 0.680 dB (worked by hand)
    bw, pk = lc.response(375e-6, 75e6, 18e3, 30e-12, 30e-21, 0.0)
    assert bw == pytest.approx(2.8096e6, rel=1e-3)
    assert pk == pytest.approx(0.680, abs=0.005)
    # twice the gain is not the same loop
    bw2, _ = lc.response(750e-6, 75e6, 18e3, 30e-12, 30e-21, 0.0)
    assert bw2 / bw == pytest.approx(1.9, abs=0.15)


def test_c2_and_sampling_delay_add_peaking_and_order_does_not_matter():
    base = lc.response(375e-6, 75e6, 18e3, 30e-12, 30e-21, 0.0)
    with_c2 = lc.response(375e-6, 75e6, 18e3, 30e-12, 0.8e-12, 0.0)
    with_both = lc.response(375e-6, 75e6, 18e3, 30e-12, 0.8e-12, 6.4e-9)
    assert with_c2[1] > base[1]
    assert with_both[1] > with_c2[1]
    # a delay of half of 6.4 ns at ~4 MHz is ~4.6 degrees: a small but visible change
    assert with_both[1] - with_c2[1] < 0.5


def test_response_refuses_a_bad_loop():
    with pytest.raises(LoopError):
        lc.response(-375e-6, 75e6, 18e3, 30e-12, 0.8e-12, 6.4e-9)
    with pytest.raises(LoopError):
        lc.response(375e-6, 75e6, 0.0, 30e-12, 0.8e-12, 6.4e-9)


def params():
    return lc.read_params(os.path.join(CASES, "loopcalc_tt.params"))


def test_tank_slope_matches_the_tank_equation():
    p = params()
    for cells in (0, 3, 7):
        for v in (0.42, 0.6, 0.78):
            num = (lc.vco_freq(p, 15, cells, v + 1e-4) - lc.vco_freq(p, 15, cells, v - 1e-4)) / 2e-4
            assert lc.kvco(p, 15, cells, v) == pytest.approx(num, rel=1e-4)
    # 1 nH and C(15, 3 cells, VMID) = c0 + 7 lsb + msb + 3 cfb
    c = p["vco_c0_f"] + 7 * p["vco_ccb_lsb_f"] + p["vco_ccb_msb_f"] + 3 * p["vco_cfb_f"]
    assert lc.vco_freq(p, 15, 3, 0.6) == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * c)))
    # Kvco = f / (2 C) * |cv1| at VMID
    assert lc.kvco(p, 15, 3, 0.6) == pytest.approx(lc.vco_freq(p, 15, 3, 0.6) / (2 * c) * -p["vco_cv1_f_per_v"])


def test_pump_current_follows_its_slope():
    p = params()
    p["cp_slope_per_v"] = 0.1
    mean = 0.5 * (p["cp_iup_a"] + p["cp_idn_a"])
    assert lc.icp(p, 0.6) == pytest.approx(mean)
    assert lc.icp(p, 0.7) == pytest.approx(mean * 1.01)
    assert lc.icp(p, 0.5) == pytest.approx(mean * 0.99)


def test_lock_band_nearest_from_either_side():
    p = params()
    f15 = lc.vco_freq(p, 15, 3, 0.6)
    f16 = lc.vco_freq(p, 16, 3, 0.6)
    assert lc.lock_band(p, f15 + 0.2 * (f16 - f15)) == 15   # nearer the band above in code
    assert lc.lock_band(p, f16 + 0.2 * (f15 - f16)) == 16   # nearer the band below
    assert lc.lock_band(p, 1e12) == 0
    assert lc.lock_band(p, 1e6) == 31


def test_lock_voltage_known_and_held_to_the_window():
    p = params()
    target = lc.vco_freq(p, 15, 3, 0.55)
    assert lc.lock_voltage(p, 15, 3, target, 0.42, 0.78) == pytest.approx(0.55, abs=1e-6)
    assert lc.lock_voltage(p, 15, 3, 1e12, 0.42, 0.78) == 0.78
    assert lc.lock_voltage(p, 15, 3, 1e6, 0.42, 0.78) == 0.42


def test_judged_points():
    p = params()
    pts = lc.judged_points(p)
    assert [x[0] for x in pts] == ["vlo", "vmid", "vhi", "fine_none", "fine_all"]
    assert [x[3] for x in pts[:3]] == pytest.approx([p["cmp_vlo_v"], 0.6, p["cmp_vhi_v"]])
    # with no fine cell the band is faster, so it locks lower in VCTRL than with all seven
    assert pts[3][3] < pts[4][3]
    for label, cb, cells, v in pts:
        bw, pk, k, i = lc.point(p, cb, cells, v)
        assert 1e6 < bw < 20e6 and 0 < pk < 6


def test_local_slope_known_answers():
    # f = 5 GHz + 50 MHz/V (v - 0.42): 50 MHz/V wherever it is read, not twice or half that
    volts = [0.395, 0.42, 0.445]
    line = [5e9 + 50e6 * (v - 0.42) for v in volts]
    assert lc.local_slope(volts, line, 0.42) == (pytest.approx(50e6), (0.395, 0.445))
    # a parabola on unequal steps: each secant is the slope at its middle, so the interpolation is exact between
    # the outermost middles (df/dV = 40 MHz/V + 2 x 60 MHz/V^2 (v - 0.6)) and holds the last secant beyond them
    volts = [0.395, 0.42, 0.445, 0.575, 0.6, 0.625]
    curve = [5e9 + 40e6 * (v - 0.6) + 60e6 * (v - 0.6) ** 2 for v in volts]
    for v in (0.42, 0.4173, 0.51, 0.6, 0.61):
        assert lc.local_slope(volts, curve, v)[0] == pytest.approx(40e6 + 120e6 * (v - 0.6), rel=1e-9)
    assert lc.local_slope(volts, curve, 0.62)[0] == pytest.approx(40e6 + 120e6 * (0.6125 - 0.6), rel=1e-9)
    assert lc.local_slope(volts, curve, 0.51)[1] == (0.42, 0.575)


def test_local_slope_picks_the_flat_end_in_either_order():
    # the curve flattens below 0.45 V (30 MHz/V) and is steep above (70 MHz/V)
    volts = [0.395, 0.42, 0.445, 0.575, 0.6, 0.625, 0.755, 0.78, 0.805]
    freqs = [5e9 + (30e6 * (v - 0.45) if v < 0.45 else 70e6 * (v - 0.45)) for v in volts]
    for order in (1, -1):
        assert lc.local_slope(volts[::order], freqs[::order], 0.42)[0] == pytest.approx(30e6)
        assert lc.local_slope(volts[::order], freqs[::order], 0.78)[0] == pytest.approx(70e6)
        assert lc.local_slope(volts[::order], freqs[::order], 0.6)[0] == pytest.approx(70e6)


@pytest.mark.parametrize("volts,freqs,v", [
    ([0.42, 0.445], [5.0e9, 5.001e9], 0.43),                    # two levels
    ([0.42, 0.445, 0.47], [5.0e9, 5.001e9], 0.43),              # a frequency missing
    ([0.42, 0.445, 0.445], [5.0e9, 5.001e9, 5.002e9], 0.43),    # a level twice
    ([0.42, 0.445, 0.47], [5.0e9, float("nan"), 5.002e9], 0.43),
    ([0.42, 0.445, 0.47], [5.0e9, -5.001e9, 5.002e9], 0.43),
    ([0.42, 0.445, 0.47], [5.002e9, 5.001e9, 5.0e9], 0.43),     # falling with VCTRL
    ([0.42, 0.445, 0.47], [5.0e9, 5.001e9, 5.002e9], 0.48),     # outside the levels
])
def test_local_slope_refuses_garbled_or_too_few_levels(volts, freqs, v):
    with pytest.raises(LoopError):
        lc.local_slope(volts, freqs, v)


def model_tuning(p, cb=None):
    """Band cb's curve (the band of 5 GHz unless given) at mid-code from the tank equation, at the levels that the
    characterisation runs."""
    from model import characterise
    cb = lc.lock_band(p, 5e9) if cb is None else cb
    volts = sorted(characterise.window_levels(p["vdd_v"]) + characterise.slope_levels(p["vdd_v"]))
    return cb, volts, [lc.vco_freq(p, cb, lc.MID_CELLS, v) for v in volts]


def test_tuned_kvco_follows_the_tank_equation_at_every_fine_code():
    # three fine cells move f by 0.45 % here, so a square for the cube leaves Kvco 0.45 % off, the first power 0.9 %
    # and no scaling 1.4 %: all well outside the 0.01 % asked
    p = params()
    tuning = model_tuning(p)
    for label, cb, cells, v in lc.judged_points(p):
        k, used = lc.tuned_kvco(p, tuning, cb, cells, v)
        assert k == pytest.approx(lc.kvco(p, cb, cells, v), rel=1e-4), label
        assert used[0] <= v <= used[1]
    with pytest.raises(LoopError):
        lc.tuned_kvco(p, model_tuning(p, 14), 13, 3, 0.6)


def test_read_params_refuses_garbled_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        lc.read_params(str(tmp_path / "missing.params"))
    bad = tmp_path / "bad.params"
    bad.write_text("tref_s 6.4e-9 extra\n")
    with pytest.raises(LoopError):
        lc.read_params(str(bad))
    bad.write_text("tref_s six\n")
    with pytest.raises(LoopError):
        lc.read_params(str(bad))
    bad.write_text("tref_s 1\ntref_s 2\n")
    with pytest.raises(LoopError):
        lc.read_params(str(bad))
    p = params()
    del p["vco_cfb_f"]
    with pytest.raises(KeyError):
        lc.point(p, 15, 3, 0.6)


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_picks_the_longest_relock_in_any_order():
    bench = bench_module()
    cases = {("vlo", -2e-10): 0.41, ("vlo", 2e-10): 0.73, ("vhi", -2e-10): 0.52, ("vhi", 2e-10): 0.38}
    assert bench.worst_relock(cases) == (0.73, ("vlo", 2e-10))
    reordered = dict(reversed(list(cases.items())))
    assert bench.worst_relock(reordered) == (0.73, ("vlo", 2e-10))
    with pytest.raises(Exception):
        bench.worst_relock({})


def test_bench_prints_five_judged_pairs():
    bench = bench_module()
    p = params()
    lines = bench.loop_lines(p, model_tuning(p))
    assert sum(line.startswith("bw_mhz = ") for line in lines) == 5
    assert sum(line.startswith("peaking_db = ") for line in lines) == 5
    assert sum("scaled to" in line for line in lines) == 2
