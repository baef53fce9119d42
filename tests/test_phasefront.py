import importlib.util
import os

import numpy as np
import pytest

from tools import phasefront, pllmeas
from tools.phasefront import TDEL, TREF, PhaseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pfd_cp", os.path.join(ROOT, "benches", "pfd_margin.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
PS = 1e-12
FC = 1e-15


def clock(time, rises, edge=20e-12):
    """High for half a period from each rise, crossing mid-swing at the rise."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                    (rise + TREF / 2 - edge / 2, VDD), (rise + TREF / 2 + edge / 2, 0.0)]
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def charge(time, starts, ends, steps):
    total = np.zeros_like(time)
    for start, end, step in zip(starts, ends, steps):
        total += step * np.clip((time - start) / (end - start), 0.0, 1.0)
    return total


def run(offsets, steps, start=0.0, stop=None, drop=()):
    """REFCK, DIV with the planned offsets, and the pump's charge: each cycle's step from its earlier edge to 0.3 ns
    after its later one. DIV's rises listed in drop are left out."""
    count = len(offsets) + 1
    ref = TDEL + TREF * np.arange(count)
    div = ref + np.append(np.asarray(offsets, dtype=float), 0.0)
    time = np.arange(start, phasefront.stop_time(offsets) if stop is None else stop, 1e-12)
    starts = np.minimum(ref, div)[:len(steps)]
    ends = np.maximum(ref, div)[:len(steps)] + 0.3e-9
    kept = np.delete(div, list(drop))
    return time, clock(time, ref), clock(time, kept), charge(time, starts, ends, steps)


def pwl_source(text, name):
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(f"{name} ") and line.endswith("pwl("))
    values = []
    for line in lines[first + 1:]:
        if line == "+ )":
            break
        assert line.startswith("+ ")
        values += [float(field) for field in line[2:].split()]
    return np.array(values[0::2]), np.array(values[1::2])


LOAD = phasefront.load_lines((12e-15, [(2e3, 40e-15), (15e3, 3e-12)], 0.4))


# ---- schedule ------------------------------------------------------------------------------------------------
def test_schedule_blocks_to_offsets():
    offsets = phasefront.schedule([(10 * PS, 3), (-20 * PS, 2), (0.0, 1)])
    assert offsets == pytest.approx([10 * PS] * 3 + [-20 * PS] * 2 + [0.0])
    assert len(offsets) == 6


def test_schedule_zero_cycle_block_fails():
    with pytest.raises(PhaseError):
        phasefront.schedule([(10 * PS, 3), (-20 * PS, 0), (0.0, 1)])
    with pytest.raises(PhaseError):
        phasefront.schedule([(10 * PS, -1)])


def test_block_ends_known_answer():
    assert phasefront.block_ends([(10 * PS, 3), (-20 * PS, 3), (0.0, 1)]) == [2, 5, 6]
    assert phasefront.block_ends([(0.0, 1), (5 * PS, 4)]) == [0, 4]


# ---- square_pwl and pwl_text ---------------------------------------------------------------------------------
def test_square_pwl_corners_in_order():
    points = phasefront.square_pwl([5e-9, 11e-9], 2e-9, 0.1e-9, 0.5, 1e-9)
    expected = [(0.0, 0.5), (1e-9, 0.5), (1.1e-9, 0.0),
                (4.95e-9, 0.0), (5.05e-9, 1.0), (6.95e-9, 1.0), (7.05e-9, 0.0),
                (10.95e-9, 0.0), (11.05e-9, 1.0), (12.95e-9, 1.0), (13.05e-9, 0.0)]
    assert len(points) == len(expected)
    for (time, level), (time_expected, level_expected) in zip(points, expected):
        assert time == pytest.approx(time_expected, abs=1e-18)
        assert level == level_expected


def test_square_pwl_rises_where_asked():
    rises = [3e-9, 9.4e-9, 15.83e-9]
    points = phasefront.square_pwl(rises, 3.2e-9, 75e-12, 0.5, 1e-9)
    times, levels = np.array(points).T
    assert pllmeas.crossings(times, levels, 0.5, "rise") == pytest.approx(rises, abs=0.01 * PS)
    assert pllmeas.crossings(times, levels, 0.5, "fall") == pytest.approx(np.array(rises) + 3.2e-9, abs=0.01 * PS)


def test_square_pwl_out_of_order_fails():
    with pytest.raises(PhaseError):
        phasefront.square_pwl([5e-9, 6e-9], 2e-9, 0.1e-9, 0.5, 1e-9)      # overlapping pulses
    with pytest.raises(PhaseError):
        phasefront.square_pwl([11e-9, 5e-9], 2e-9, 0.1e-9, 0.5, 1e-9)     # rises reversed
    with pytest.raises(PhaseError):
        phasefront.square_pwl([5e-9], 2e-9, 0.1e-9, 0.5, 5e-9)            # first rise in the hold


def test_pwl_text_scales_and_wraps_six_pairs():
    assert phasefront.pwl_text([(0.0, 0.5), (1e-9, 1.0)], 1.2) == "+ 0.000000e+00 0.6 1.000000e-09 1.2\n"
    points = [(k * 1e-9, k % 2) for k in range(8)]
    lines = phasefront.pwl_text(points, 1.08).splitlines()
    assert len(lines) == 2
    assert len(lines[0].split()) == 13 and len(lines[1].split()) == 5
    values = [float(field) for line in lines for field in line[2:].split()]
    assert values[0::2] == pytest.approx([k * 1e-9 for k in range(8)])
    assert values[1::2] == pytest.approx([1.08 * (k % 2) for k in range(8)])


# ---- drive_deck ----------------------------------------------------------------------------------------------
def test_drive_deck_div_source_edges_land_on_the_plan():
    offsets = [15 * PS, -40 * PS, 0.0, 25 * PS]
    base = 0.35e-9
    text = phasefront.drive_deck(VDD, offsets, base, 0.6, LOAD)
    times, levels = pwl_source(text, "VDS")
    assert np.all(np.diff(times) > 0)
    planned = TDEL + base + TREF * np.arange(5) + np.array(offsets + [0.0])
    # DIV rises on source falls
    falls = pllmeas.crossings(times, levels, VDD / 2, "fall")
    assert falls == pytest.approx(planned, abs=0.1 * PS)
    rises = pllmeas.crossings(times, levels, VDD / 2, "rise")
    assert rises[1:] == pytest.approx(planned + TREF / 2, abs=0.1 * PS)
    assert levels.max() == pytest.approx(VDD) and levels.min() == pytest.approx(0.0)


def test_drive_deck_reference_edges_and_swing():
    text = phasefront.drive_deck(1.08, [0.0] * 3, 0.2e-9, 0.54, LOAD)
    times, levels = pwl_source(text, "VREF")
    rises = pllmeas.crossings(times, levels, 0.54, "rise")
    assert rises == pytest.approx(TDEL + TREF * np.arange(4), abs=0.1 * PS)
    assert levels.max() == pytest.approx(1.08)
    assert phasefront.stop_time([0.0] * 3) == pytest.approx(rises[-2] + phasefront.END_S, abs=0.1 * PS)


def test_drive_deck_initial_conditions_carry_vpre():
    for vpre in (0.42, 0.78):
        lines = phasefront.drive_deck(VDD, [0.0] * 3, 0.2e-9, vpre, LOAD).splitlines()
        ic = [line for line in lines if line.startswith(".ic")]
        assert ic == [f".ic v(vctrl)={vpre:g} v(vf)={vpre:g} v(xlpf.nc)={vpre:g}"]
        assert "VAM vctrl vf 0" in lines
        assert any(line.startswith("xcp ") for line in lines)


def test_drive_deck_includes_the_load_network():
    text = phasefront.drive_deck(VDD, [0.0] * 3, 0.2e-9, 0.6, LOAD)
    assert LOAD in text
    assert text.count("CLOAD") == 3


def test_drive_deck_without_the_pump():
    text = phasefront.drive_deck(VDD, [0.0] * 3, 0.2e-9, 0.6, pump=False)
    lines = text.splitlines()
    for name in ("xcp ", "xbias ", "xlpf ", "VAM ", ".ic", "CLOAD"):
        assert not any(line.startswith(name) for line in lines)
    assert "XMNL1UA l1u up 0 0 sg13_lv_nmos w=4u l=0.13u" in lines
    assert any(line.startswith("xpfd ") for line in lines)


def test_drive_deck_pump_without_load_fails():
    with pytest.raises(PhaseError):
        phasefront.drive_deck(VDD, [0.0] * 3, 0.2e-9, 0.6)


def test_drive_deck_overlapping_div_pulses_fail():
    with pytest.raises(PhaseError):
        phasefront.drive_deck(VDD, [0.0, -3.3e-9], 0.2e-9, 0.6, LOAD)


# ---- port_deck and load_lines --------------------------------------------------------------------------------
def test_port_deck_codes_and_source():
    lines = phasefront.port_deck(VDD, 0.6).splitlines()
    assert "VCTRL vctrl 0 dc 0.6 ac 1" in lines
    codes = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("VCCB") or line.startswith("VCFB")}
    assert codes == {"cb4": 0.0, "cb3": VDD, "cb2": VDD, "cb1": VDD, "cb0": VDD,
                     "fb6": 0.0, "fb5": 0.0, "fb4": 0.0, "fb3": 0.0, "fb2": VDD, "fb1": VDD, "fb0": VDD}
    band = sum(2 ** k for k, name in enumerate(("cb0", "cb1", "cb2", "cb3", "cb4")) if codes[name] > 0)
    assert band == 15
    oscillator = next(line for line in lines if line.startswith("xvco "))
    assert oscillator.split()[5] == "vctrl" and oscillator.split()[-3] == "0"    # disabled


def test_load_lines_known_network():
    lines = phasefront.load_lines((12e-15, [(2e3, 40e-15), (15e3, 3e-12)], 0.4)).splitlines()
    fields = [line.split() for line in lines]
    assert [field[:3] for field in fields] == [["CLOAD", "vf", "0"],
                                       ["RLOAD0", "vf", "nload0"], ["CLOAD0", "nload0", "0"],
                                       ["RLOAD1", "vf", "nload1"], ["CLOAD1", "nload1", "0"]]
    values = [float(field[3]) for field in fields]
    assert values == pytest.approx([12e-15, 2e3, 40e-15, 15e3, 3e-12], rel=1e-9)


def test_load_lines_without_branches():
    assert phasefront.load_lines((7.5e-15, [], 0.1)).splitlines() == ["CLOAD vf 0 7.500000000e-15"]


def test_stop_time_after_the_last_scheduled_edges():
    assert phasefront.stop_time([0.0] * 3) == pytest.approx(TDEL + 2 * TREF + phasefront.END_S)
    assert phasefront.stop_time([0.0] * 10) == pytest.approx(TDEL + 9 * TREF + phasefront.END_S)
    assert phasefront.stop_time([0.0, 40 * PS]) == pytest.approx(TDEL + TREF + 40 * PS + phasefront.END_S)
    assert phasefront.stop_time([0.0, -40 * PS]) == pytest.approx(TDEL + TREF + phasefront.END_S)


# ---- cycles --------------------------------------------------------------------------------------------------
OFFSETS = [12 * PS, 12 * PS, 12 * PS, -25 * PS, -25 * PS, -25 * PS, 40 * PS]
STEPS = [0.31 * FC, 0.18 * FC, 0.12 * FC, -0.52 * FC, -0.35 * FC, -0.29 * FC, 0.9 * FC]


def test_cycles_errors_and_charges_known_answer():
    errors, charges = phasefront.cycles(*run(OFFSETS, STEPS), VDD, OFFSETS)
    assert len(errors) == len(charges) == len(OFFSETS) - 1
    np.testing.assert_allclose(errors, OFFSETS[:-1], atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(charges, STEPS[:-1], atol=0.01 * FC, rtol=0)


def test_cycles_div_leading_and_lagging():
    offsets = [30 * PS, -1.2e-9, -30 * PS, 150 * PS, 0.0]
    steps = [0.4 * FC, -1.7 * FC, -0.45 * FC, 2.2 * FC, 0.05 * FC]
    errors, charges = phasefront.cycles(*run(offsets, steps), VDD, offsets)
    np.testing.assert_allclose(errors, offsets[:-1], atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(charges, steps[:-1], atol=0.01 * FC, rtol=0)


def test_cycles_ignores_a_startup_edge():
    time, ref, div, total = run(OFFSETS, STEPS)
    ref = ref + clock(time, [0.3e-9], edge=20e-12) * (time < 0.5e-9)
    assert len(pllmeas.crossings(time, ref, VDD / 2, "rise")) == len(OFFSETS) + 1
    errors, charges = phasefront.cycles(time, ref, div, total, VDD, OFFSETS)
    np.testing.assert_allclose(errors, OFFSETS[:-1], atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(charges, STEPS[:-1], atol=0.01 * FC, rtol=0)


def test_cycles_missing_div_edge_fails():
    for missing in (3, len(OFFSETS) - 1):
        with pytest.raises(PhaseError):
            phasefront.cycles(*run(OFFSETS, STEPS, drop=[missing]), VDD, OFFSETS)


def test_cycles_short_run_fails():
    with pytest.raises(PhaseError):
        phasefront.cycles(*run(OFFSETS, STEPS, stop=TDEL + 5.5 * TREF), VDD, OFFSETS)


def test_cycles_run_starting_late_fails():
    with pytest.raises(PhaseError):
        phasefront.cycles(*run(OFFSETS, STEPS, start=TDEL - 0.6e-9), VDD, OFFSETS)


def test_cycles_missing_reference_edge_fails():
    time, ref, div, total = run(OFFSETS, STEPS)
    gap = (time > TDEL + 2.5 * TREF) & (time < TDEL + 3.6 * TREF)
    ref[gap] = 0.0
    with pytest.raises(PhaseError):
        phasefront.cycles(time, ref, div, total, VDD, OFFSETS)


# ---- zero_charge ---------------------------------------------------------------------------------------------
def test_zero_charge_known_line_both_orders():
    for gain, zero in ((20e-6, 3 * PS), (35e-6, -4 * PS)):
        points = [(e, gain * (e - zero)) for e in (10 * PS, -20 * PS)]
        for (e_a, q_a), (e_b, q_b) in (points, points[::-1]):
            found_gain, found_zero = phasefront.zero_charge(e_a, q_a, e_b, q_b)
            assert found_gain == pytest.approx(gain, rel=1e-9)
            assert found_zero == pytest.approx(zero, abs=1e-6 * PS)


def test_zero_charge_equal_errors_fail():
    with pytest.raises(PhaseError):
        phasefront.zero_charge(10 * PS, 0.2 * FC, 10 * PS, 0.3 * FC)


def test_zero_charge_negative_or_flat_gain_fails():
    with pytest.raises(PhaseError):
        phasefront.zero_charge(10 * PS, -0.2 * FC, -20 * PS, 0.4 * FC)
    with pytest.raises(PhaseError):
        phasefront.zero_charge(10 * PS, 0.2 * FC, -20 * PS, 0.2 * FC)


# ---- decisions -----------------------------------------------------------------------------------------------
RESULTS = [True, False, False, True, True, False, True]


def detector(results, stop):
    """REFCK and Q2: each cycle's result latched half a period after its REF edge."""
    time = np.arange(0.0, stop, 1e-12)
    ref = TDEL + TREF * np.arange(len(results) + 1)
    corners = [(0.0, 0.0)]
    level = 0.0
    for edge, result in zip(ref, results):
        latch = edge + TREF / 2
        corners += [(latch, level), (latch + 50e-12, VDD if result else 0.0)]
        level = corners[-1][1]
    times, levels = zip(*corners)
    return time, clock(time, ref), np.interp(time, times, levels)


def test_decisions_known_results():
    time, ref, inside = detector(RESULTS, TDEL + 7.5 * TREF)
    assert list(phasefront.decisions(time, ref, inside, VDD, 7)) == RESULTS
    assert list(phasefront.decisions(time, ref, inside, VDD, 4)) == RESULTS[:4]
    flipped = [not result for result in RESULTS]
    time, ref, inside = detector(flipped, TDEL + 7.5 * TREF)
    assert list(phasefront.decisions(time, ref, inside, VDD, 7)) == flipped


def test_decisions_run_ending_early_fails():
    time, ref, inside = detector(RESULTS, TDEL + 6.7 * TREF)
    assert list(phasefront.decisions(time, ref, inside, VDD, 6)) == RESULTS[:6]
    with pytest.raises(PhaseError):
        phasefront.decisions(time, ref, inside, VDD, 7)
    time, ref, inside = detector(RESULTS, TDEL + 4.5 * TREF)
    with pytest.raises(PhaseError):
        phasefront.decisions(time, ref, inside, VDD, 7)


# ---- window_edge ---------------------------------------------------------------------------------------------
SWEEP = np.array([30, 34, 38, 42, 46, 50]) * PS


def test_window_edge_in_the_middle_both_orders():
    accepted = np.array([True, True, True, False, False, False])
    assert phasefront.window_edge(SWEEP, accepted) == pytest.approx(40 * PS)
    assert phasefront.window_edge(SWEEP[::-1], accepted[::-1]) == pytest.approx(40 * PS)
    assert phasefront.window_edge(-SWEEP, accepted) == pytest.approx(40 * PS)
    order = [3, 0, 5, 1, 4, 2]
    assert phasefront.window_edge(-SWEEP[order], accepted[order]) == pytest.approx(40 * PS)
    shifted = np.array([True, False, False, False, False, False])
    assert phasefront.window_edge(SWEEP, shifted) == pytest.approx(32 * PS)
    assert phasefront.window_edge(SWEEP[::-1], shifted[::-1]) == pytest.approx(32 * PS)


def test_window_edge_all_or_none_accepted_fails():
    with pytest.raises(PhaseError):
        phasefront.window_edge(SWEEP, np.ones(6, dtype=bool))
    with pytest.raises(PhaseError):
        phasefront.window_edge(SWEEP, np.zeros(6, dtype=bool))


def test_window_edge_narrow_overlap_takes_its_middle():
    sweep = np.array([30.0, 34.0, 37.0, 39.0, 42.0, 46.0]) * PS
    accepted = np.array([True, True, False, True, False, False])
    assert phasefront.window_edge(sweep, accepted) == pytest.approx(38 * PS)
    assert phasefront.window_edge(sweep[::-1], accepted[::-1]) == pytest.approx(38 * PS)


def test_window_edge_accepted_beyond_refused_fails():
    accepted = np.array([True, False, False, True, False, False])
    with pytest.raises(PhaseError):
        phasefront.window_edge(SWEEP, accepted)
    with pytest.raises(PhaseError):
        phasefront.window_edge(SWEEP[::-1], accepted[::-1])


def test_window_edge_empty_sweep_fails():
    with pytest.raises(PhaseError):
        phasefront.window_edge(np.array([]), np.array([], dtype=bool))


# ---- margin --------------------------------------------------------------------------------------------------
def test_margin_nearer_edge_wins():
    assert phasefront.margin(8 * PS, 40 * PS, 30 * PS) == pytest.approx(32 * PS)
    assert phasefront.margin(-6 * PS, 40 * PS, 30 * PS) == pytest.approx(24 * PS)
    assert phasefront.margin(8 * PS, 30 * PS, 40 * PS) == pytest.approx(22 * PS)
    assert phasefront.margin(-6 * PS, 30 * PS, 40 * PS) == pytest.approx(34 * PS)
    assert phasefront.margin(0.0, 30 * PS, 40 * PS) == pytest.approx(30 * PS)


# ---- bench pfd_cp --------------------------------------------------------------------------------------------
def test_vmid_blocks_as_measure_reads_them():
    blocks = bench.vmid_blocks()
    assert [cycles for _, cycles in blocks] == [3, 3, 1, 1, 1]
    assert [offset for offset, _ in blocks] == pytest.approx([10 * PS, -20 * PS, 100 * PS, -100 * PS, 0.0], abs=1e-6 * PS)
    offsets = phasefront.schedule(blocks)
    lag, lead = phasefront.block_ends(blocks)[:2]
    assert offsets[lag] == pytest.approx(10 * PS) and offsets[lead] == pytest.approx(-20 * PS)
    assert offsets[-3] == pytest.approx(100 * PS) and offsets[-2] == pytest.approx(-100 * PS)


def test_window_blocks_sweep_each_side_outwards():
    offsets = np.array(phasefront.schedule(bench.window_blocks()))
    steps = bench.WINDOW_STEPS
    assert len(offsets) == 2 * steps + 3
    assert offsets[:2] == pytest.approx([0.0, 0.0])
    lag, lead = offsets[2:2 + steps], offsets[2 + steps:2 + 2 * steps]
    assert np.all(np.diff(lag) > 0) and np.all(lag > 0)
    assert np.all(np.diff(lead) < 0) and np.all(lead < 0)
    assert lag == pytest.approx(-lead)
    assert lag[0] == pytest.approx(bench.WINDOW_FROM_PS * PS)
    assert offsets[-1] == 0.0


def excursion(time, centre, height):
    return height * np.clip(1.0 - (np.abs(time - centre) - 0.1e-9) / 0.1e-9, 0.0, 1.0)


def source_wave(edge):
    time = np.arange(0.0, 10e-9, 5e-12)
    pa = np.interp(time, [0.0, 3.2e-9, 3.3e-9, 10e-9], [0.85, 0.85, 0.9, 0.9])
    pa += excursion(time, edge + 0.4e-9, 0.035) + excursion(time, edge + 2.5e-9, 0.08)
    na = 0.3 - excursion(time, edge + 0.9e-9, 0.022) - excursion(time, edge - 1.5e-9, 0.06)
    return {"time": time, "v(xcp.pa)": pa, "v(xcp.na)": na}


def test_source_steps_known_excursion():
    steps = bench.source_steps(source_wave(4e-9), 4e-9)
    assert steps == pytest.approx([35.0, 22.0], abs=0.01)


def test_source_steps_sparse_or_early_run_fails():
    wave = source_wave(4e-9)
    keep = (wave["time"] < 3.85e-9) | (wave["time"] > 5.6e-9)
    with pytest.raises(bench.BenchError):
        bench.source_steps({name: values[keep] for name, values in wave.items()}, 4e-9)
    with pytest.raises(pllmeas.MeasureError):
        bench.source_steps(source_wave(4e-9), 0.3e-9)


def side_cycles(q_up, q_dn, q_up_far, q_dn_far, d_up=48 * PS, d_dn=-53 * PS, d_up_far=97 * PS, d_dn_far=-104 * PS):
    """Offsets from the zero and charges of a sides run's block ends (indices 0..3: up, dn, up_far, dn_far)."""
    return [d_up, d_dn, d_up_far, d_dn_far], [q_up, q_dn, q_up_far, q_dn_far]


def test_side_gains_known_answer_both_sides():
    # UP: 24 fC at 48 ps (500 uA), 40 fC at 97 ps: (40 - 500 uA x 50 ps) / 47 ps = 319.1 uA beyond the knee;
    # DN: -17.5 fC at -53 ps (330.2 uA), -34 fC at -104 ps: (34 - 16.51) / 54 ps = 323.9 uA
    g = bench.side_gains(*side_cycles(24 * FC, -17.5 * FC, 40 * FC, -34 * FC), 0, 1, 2, 3)
    assert g["gain_up"] == pytest.approx(500e-6, rel=1e-9)
    assert g["gain_up_far"] == pytest.approx(15e-15 / 47e-12, rel=1e-9)
    assert g["gain_dn"] == pytest.approx(17.5 / 53 * 1e-3, rel=1e-9)
    assert g["gain_dn_far"] == pytest.approx((34 - 17.5 / 53 * 50) * FC / (54 * PS), rel=1e-9)
    # the blocks given in the other order follow their indices
    offsets, charges = side_cycles(24 * FC, -17.5 * FC, 40 * FC, -34 * FC)
    h = bench.side_gains(offsets[::-1], charges[::-1], 3, 2, 1, 0)
    assert h == pytest.approx(g, rel=1e-12)


def test_side_gains_refuse_a_wrong_sign_or_a_block_inside_the_knee():
    with pytest.raises(bench.BenchError):      # UP's near block gives charge of the wrong sign
        bench.side_gains(*side_cycles(-24 * FC, -17.5 * FC, 40 * FC, -34 * FC), 0, 1, 2, 3)
    with pytest.raises(bench.BenchError):      # DN's far block gives less than its near line at the knee
        bench.side_gains(*side_cycles(24 * FC, -17.5 * FC, 40 * FC, -15 * FC), 0, 1, 2, 3)
    with pytest.raises(bench.BenchError):      # the far block lies inside the knee's reach
        bench.side_gains(*side_cycles(24 * FC, -17.5 * FC, 40 * FC, -34 * FC, d_up_far=60 * PS), 0, 1, 2, 3)
    with pytest.raises(bench.BenchError):      # the sides swapped: UP's near block lies below the zero
        bench.side_gains(*side_cycles(24 * FC, -17.5 * FC, 40 * FC, -34 * FC, d_up=-48 * PS), 0, 1, 2, 3)
