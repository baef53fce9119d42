"""Tests of model/runmodel.py: parsing of the model's figures and per-pair file, the lock and settling measures,
and one build and run of the model itself (unit checks of the blocks and a short step, a few seconds)."""
import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import runmodel  # noqa: E402
from runmodel import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TREF = 6.4e-9


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


# ---- figures ---------------------------------------------------------------------------------------------------
def test_figures_parsed():
    figures = runmodel.parse_figures(text("model_figures_ok.txt"))
    assert figures["cold_lock_us"] == pytest.approx(5.97881)
    assert figures["band_code"] == 15
    assert figures["calfail"] == 0
    assert len(figures) == 6


@pytest.mark.parametrize("name", ["model_figures_garbled.txt", "model_figures_unfinished.txt",
                                  "model_figures_error.txt"])
def test_figures_bad_output_fails(name):
    with pytest.raises(ModelError):
        runmodel.parse_figures(text(name))


def test_figures_duplicate_and_non_finite_fail():
    with pytest.raises(ModelError):
        runmodel.parse_figures("a = 1\na = 2\ndone\n")
    with pytest.raises(ModelError):
        runmodel.parse_figures("a = nan\ndone\n")
    with pytest.raises(ModelError):
        runmodel.parse_figures("done\n")


# ---- per-pair file ---------------------------------------------------------------------------------------------
def test_edges_read():
    edges = runmodel.read_edges(case("model_edges_ok.txt"))
    assert len(edges["t"]) == 40
    assert edges["err"][0] == pytest.approx(120e-12)
    assert edges["err"][5] == pytest.approx(-60e-12)
    assert np.all(edges["closed"] == 1)


@pytest.mark.parametrize("name", ["model_edges_garbled.txt", "model_edges_short_row.txt", "no_such_file.txt",
                                  "model_figures_ok.txt"])
def test_edges_bad_file_fails(name):
    with pytest.raises(ModelError):
        runmodel.read_edges(case(name))


def test_edges_times_must_increase(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(runmodel.EDGES_HEADER + "\n1e-6 1e-12 1\n1e-6 2e-12 1\n")
    with pytest.raises(ModelError):
        runmodel.read_edges(str(path))


# ---- lock time ---------------------------------------------------------------------------------------------------
def test_lock_time_known_answer():
    # pair 5 (-60 ps) breaks the run; pairs 6..39 are in the window; the 32nd of them is pair 37 (error -9 ps, so
    # its reference edge is the later one)
    edges = runmodel.read_edges(case("model_edges_ok.txt"))
    reached = runmodel.lock_time(edges["t"], edges["err"], edges["closed"], TREF)
    assert reached == pytest.approx(1e-6 + 37 * TREF, abs=1e-15)


def test_lock_time_later_edge_and_window_edges():
    t = 1e-6 + TREF * np.arange(40)
    err = np.full(40, 50e-12)          # on the window's edge: inside
    err[0:3] = [-51e-12, 51e-12, -51e-12]   # just outside, both signs
    err[34] = 20e-12                   # the 32nd in-window pair lags by 20 ps: its DIV edge is the later one
    reached = runmodel.lock_time(t, err, np.ones(40), TREF)
    assert reached == pytest.approx(t[34] + 20e-12, abs=1e-16)
    err[34] = -20e-12                  # leading: the reference edge is the later one
    assert runmodel.lock_time(t, err, np.ones(40), TREF) == pytest.approx(t[34], abs=1e-16)


def test_lock_time_needs_pump_and_no_gap():
    t = 1e-6 + TREF * np.arange(40)
    err = np.zeros(40)
    closed = np.ones(40)
    closed[10] = 0                     # the pump off for one pair restarts the count
    assert runmodel.lock_time(t, err, closed, TREF) is None   # only 29 pairs after it
    t_gap = t.copy()
    t_gap[5:] += 2 * TREF              # a missing reference cycle restarts the count
    assert runmodel.lock_time(t_gap, err, np.ones(40), TREF) == pytest.approx(t_gap[36], abs=1e-16)
    err[39] = 70e-12                   # a lock lost at the end: the last run is short
    assert runmodel.lock_time(t, err, np.ones(40), TREF) is None
    with pytest.raises(ModelError):
        runmodel.lock_time([], [], [], TREF)


# ---- settling figures ----------------------------------------------------------------------------------------------
def test_settle_figures_known_answer():
    # start 120 ps; the last 32 pairs ramp from +6.2 to -6.2 ps (slope -0.4 ps a cycle, mean 0) with one -30 ps
    # pair in the middle: worst -30 ps, start, worst and mean all differ
    tail = 6.2e-12 - 0.4e-12 * np.arange(32)
    tail[15] = -30e-12
    err = np.concatenate([[120e-12, 60e-12, 20e-12], tail])
    fig = runmodel.settle_figures(err)
    assert fig["start"] == pytest.approx(120e-12)
    assert fig["worst"] == pytest.approx(30e-12)
    assert fig["mean"] == pytest.approx(float(np.mean(tail)))
    assert fig["mean"] != pytest.approx(0.0, abs=1e-13)
    reversed_fig = runmodel.settle_figures(np.concatenate([[120e-12], tail[::-1]]))
    assert reversed_fig["worst"] == pytest.approx(30e-12)
    clean = runmodel.settle_figures(np.concatenate([[1e-10], 6.2e-12 - 0.4e-12 * np.arange(32)]))
    assert clean["slope"] == pytest.approx(-0.4e-12)
    with pytest.raises(ModelError):
        runmodel.settle_figures(np.zeros(32))


def test_plusargs():
    args = runmodel.plusargs("step", "/p/x.params", "/e.txt", {"start_ps": 120.0, "cycles": 90, "trace": True,
                                                                "skip": False})
    assert args[:3] == ["+params=/p/x.params", "+scenario=step", "+edges=/e.txt"]
    assert "+nologic" in args and "+start_ps=120" in args and "+cycles=90" in args and "+trace" in args
    assert not any("skip" in a for a in args)
    with pytest.raises(ModelError):
        runmodel.plusargs("warm", "p", "e", {})
    with pytest.raises(ModelError):
        runmodel.plusargs("cold", "p", "e", {"bad name": 1})


# ---- the model itself: built once (about 15 s), then its unit checks and a short step --------------------------------
@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the model cannot be built")
    return runmodel.build(str(tmp_path_factory.mktemp("model")))


def test_model_unit_checks(binary):
    result = runmodel.run(binary, case("model_typical.params"), "unit")
    figures = result["figures"]
    assert figures["unit_pass"] == 1
    assert figures["unit_up_width_ps"] == pytest.approx(200.0, abs=0.01)
    assert abs(figures["unit_up_charge_rel_error"]) < 1e-6
    assert abs(figures["unit_dn_charge_rel_error"]) < 1e-5
    assert abs(figures["unit_vco_ramp_error_fs"]) < 10.0
    assert figures["unit_rail_entries"] == 1
    assert abs(figures["unit_rail_v1_error_uv"]) < 20.0
    # the pump's line at 0.575 vdd, its zero -14 ps (half-way between VMID's -10 and VHI's -18 ps), ICP code 5:
    # 20 ps above it 1.5 x 430 uA x 20 ps, 20 ps below -1.5 x 400 uA x 20 ps, at -7 ps (DIV first, but above
    # the zero) 1.5 x 430 uA x 7 ps, and 80 ps either side, 30 ps beyond the knee: 1.5 x (430 uA x 50 ps + 330 uA
    # x 30 ps) and -1.5 x (400 uA x 50 ps + 310 uA x 30 ps)
    assert figures["unit_pump_zero_ok"] == 1
    for n, error_ps, charge_fc in ((0, 6.0, 12.9), (1, -34.0, -12.0), (2, -7.0, 4.515), (3, 66.0, 47.1),
                                   (4, -94.0, -43.95)):
        assert figures[f"unit_pair{n}_error_ps"] == pytest.approx(error_ps, abs=0.01)
        assert figures[f"unit_pair{n}_charge_fc"] == pytest.approx(charge_fc, rel=1e-4)
        assert abs(figures[f"unit_pair{n}_charge_error_fc"]) < 1e-5


def test_model_step(binary):
    result = runmodel.run(binary, case("model_typical.params"), "step", start_ps=120.0, cycles=60)
    figures = result["figures"]
    assert figures["start_error_ps"] == pytest.approx(120.0, abs=0.5)
    assert figures["band_code"] == 15
    err = result["edges"]["err"]
    assert err[0] > 0 and np.min(err) < 0          # DIV lagging is pulled in, with an undershoot
    assert np.max(np.abs(err[-32:])) < 50e-12


def test_unoptimised_build_gives_the_same_figures(binary, tmp_path):
    plain = runmodel.build(str(tmp_path / "plain"), optimise=False)
    optimised = runmodel.run(binary, case("model_typical.params"), "step", start_ps=120.0, cycles=60)
    unoptimised = runmodel.run(plain, case("model_typical.params"), "step", start_ps=120.0, cycles=60)
    assert unoptimised["figures"] == optimised["figures"]
    assert np.array_equal(unoptimised["edges"]["err"], optimised["edges"]["err"])


def test_model_hold_after_a_fine_step_waits_and_relocks(binary):
    """HOLD written 1 us after a fine step takes effect once the wait after the step (TWAIT 13, 10.65 us) has run
    out, so the cell has finished its slew before the pump stops, and the relock stays within 1 us."""
    result = runmodel.run(binary, case("model_typical.params"), "relock", relock_case="fine")
    figures = result["figures"]
    assert figures["step_to_hold_write_us"] == pytest.approx(1.0, abs=0.05)
    assert figures["step_to_hold_write_us"] + figures["hold_write_to_hold_us"] == pytest.approx(10.65, abs=0.05)
    assert figures["fb_cells"] == 2
    assert figures["relock_us"] <= 1.0


def test_model_settles_at_the_pumps_zero(binary):
    """A long step settles near the zero at its VCTRL (-10.67 ps at 0.615 V between VMID's -10 and VHI's -18 ps),
    not at no error: with the zeros turned to +10 / +18 ps the mean turns too."""
    result = runmodel.run(binary, case("model_typical.params"), "step", start_ps=120.0, cycles=400)
    mean = result["figures"]["settle_mean_error_ps"]
    assert mean == pytest.approx(-10.67, abs=1.0)
    assert result["figures"]["drift_ps"] < 1.0


def test_model_settles_at_a_zero_of_the_other_sign(binary, tmp_path):
    flipped = re.sub(r"(?m)^(cp_zero_\w+\s+)-", r"\g<1>", text("model_typical.params"))
    assert flipped.count("cp_zero_") == 3 and "cp_zero_vmid_s      10e-12" in flipped
    path = tmp_path / "flipped.params"
    path.write_text(flipped)
    result = runmodel.run(binary, str(path), "step", start_ps=120.0, cycles=400)
    assert result["figures"]["settle_mean_error_ps"] == pytest.approx(10.67, abs=1.0)


def test_model_missing_params_fails(binary, tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("".join(line for line in text("model_typical.params").splitlines(keepends=True)
                           if not line.startswith("cp_leak_a")))
    with pytest.raises(ModelError):
        runmodel.run(binary, str(bad), "step")
    garbled, count = re.subn(r"(?m)^(cp_leak_a\s+)(\S+)", r"\g<1>1e-1O", text("model_typical.params"))
    assert count == 1
    bad.write_text(garbled)
    with pytest.raises(ModelError):
        runmodel.run(binary, str(bad), "step")
    unknown = text("model_typical.params") + "cp_extra_a 1e-6\n"
    bad.write_text(unknown)
    with pytest.raises(ModelError):
        runmodel.run(binary, str(bad), "step")


@pytest.mark.parametrize("key,value", [("cp_zero_vhi_s", None), ("cp_zero_vmid_s", "-1Oe-12"),
                                       ("cp_zero_vlo_s", "95e-12"), ("cp_zero_vhi_s", "-95e-12"),
                                       ("pfd_skew_s", "2e-12")])
def test_model_refuses_a_missing_garbled_or_too_large_zero(binary, tmp_path, key, value):
    """The pump's zeros are required; one of 95 ps lies inside their range but not against the 180 ps reset pulse
    (pll_pfd delays an output's rise by it); the skew is no key any more."""
    lines = [line for line in text("model_typical.params").splitlines(keepends=True)
             if not line.startswith(key + " ")]
    if value is not None:
        lines.append(f"{key} {value}\n")
    bad = tmp_path / "bad.params"
    bad.write_text("".join(lines))
    with pytest.raises(ModelError):
        runmodel.run(binary, str(bad), "step")
