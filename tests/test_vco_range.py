"""Tests of benches/vco_range.py: its band figures, its measurement of a run, its presets and rounds (signals with
known answers)."""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("vco_range", os.path.join(ROOT, "benches", "vco_range.py"))
vco_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_range)


def test_known_bands():
    # three bands, CB = 0 highest: spans 40, 30, 20 MHz
    fmin = [5.020e9, 5.000e9, 4.990e9]
    fmax = [5.060e9, 5.030e9, 5.010e9]
    fig = vco_range.band_figures(fmin, fmax)
    assert fig["fmin_ghz"] == pytest.approx(4.990)
    assert fig["fmax_ghz"] == pytest.approx(5.060)
    # overlap(0) = (5.030 - 5.020) / 0.040 = 25 %; overlap(1) = (5.010 - 5.000) / 0.030 = 33.3 %
    assert fig["overlap_min_pct"] == pytest.approx(25.0)
    assert fig["overlap_min_code"] == 0
    # steps: max(20, 30) = 30 MHz and max(10, 20) = 20 MHz
    assert fig["coarse_step_max_mhz"] == pytest.approx(30.0)
    assert fig["span_min_mhz"] == pytest.approx(20.0)
    # each pair over its smaller span: 30/30 and 20/20
    assert fig["step_span_ratio"] == pytest.approx(1.0)


def test_step_span_each_pair_in_either_order():
    # spans 100, 90, 70, 60 MHz and steps 60, 50, 30 MHz: the pairs give 60/90, 50/70 and 30/60, the worst in the
    # middle; the largest step over the smallest span of the whole set (60/60) mixes bands and reads 1.0
    fig = vco_range.band_figures([5.300e9, 5.250e9, 5.220e9, 5.200e9], [5.400e9, 5.340e9, 5.290e9, 5.260e9])
    assert fig["step_span_ratio"] == pytest.approx(50 / 70)
    assert fig["step_span_code"] == 1
    # spans 100, 90, 80, 60 and steps 70, 50, 40: 70/90, 50/80, 40/60, the worst now at the head
    fig = vco_range.band_figures([5.300e9, 5.240e9, 5.200e9, 5.180e9], [5.400e9, 5.330e9, 5.280e9, 5.240e9])
    assert fig["step_span_ratio"] == pytest.approx(70 / 90)
    assert fig["step_span_code"] == 0


def test_worst_overlap_in_either_order():
    # the same two overlaps in the other order: the worst is now at code 1
    fmin = [5.020e9, 5.010e9, 4.990e9]
    fmax = [5.050e9, 5.030e9, 5.015e9]
    fig = vco_range.band_figures(fmin, fmax)
    # overlap(0) = 10/30 = 33.3 %; overlap(1) = 5/20 = 25 %
    assert fig["overlap_min_pct"] == pytest.approx(25.0)
    assert fig["overlap_min_code"] == 1


def test_gap_is_negative_overlap():
    fig = vco_range.band_figures([5.05e9, 5.00e9], [5.09e9, 5.04e9])
    assert fig["overlap_min_pct"] == pytest.approx(-25.0)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        vco_range.band_figures([5.0e9], [5.1e9])
    with pytest.raises(ValueError):
        vco_range.band_figures([5.0e9, 4.9e9], [5.1e9])
    # VCTRL up lowers the frequency: a wrong sign must fail
    with pytest.raises(ValueError):
        vco_range.band_figures([5.1e9, 5.0e9], [5.05e9, 4.95e9])


def test_extremes_in_the_middle_of_the_band_set():
    # five bands, CB = 0 highest, but the highest top and the lowest bottom belong to middle bands (a coarse cell
    # out of order), and the largest step, the smallest span and the least overlap each sit mid-set
    fmin = [5.100e9, 5.080e9, 5.040e9, 4.950e9, 4.990e9]
    fmax = [5.160e9, 5.170e9, 5.110e9, 5.000e9, 5.040e9]
    fig = vco_range.band_figures(fmin, fmax)
    assert fig["fmin_ghz"] == pytest.approx(4.950)                  # band 3, not the last band
    assert fig["fmax_ghz"] == pytest.approx(5.170)                  # band 1, not band 0
    # spans 60, 90, 70, 50, 50 MHz; the smallest, 50, at band 3 (and 4)
    assert fig["span_min_mhz"] == pytest.approx(50.0)
    # steps: max(20, -10) = 20, max(40, 60) = 60, max(90, 110) = 110, max(-40, -40) = -40: the largest at 2 -> 3
    assert fig["coarse_step_max_mhz"] == pytest.approx(110.0)
    # pairs: 20/60, 60/70, 110/50, -40/50: the worst at 2 -> 3
    assert fig["step_span_ratio"] == pytest.approx(110.0 / 50.0)
    assert fig["step_span_code"] == 2
    # overlaps: (5.170-5.100)/60 = 116.7 %, (5.110-5.080)/90 = 33.3 %, (5.000-5.040)/70 = -57.1 %, (5.040-4.950)/50
    # = 180 %: the least at code 2
    assert fig["overlap_min_pct"] == pytest.approx(-40 / 70 * 100)
    assert fig["overlap_min_code"] == 2


def test_extremes_in_the_middle_other_order():
    # the same kinds of extremes at other positions: lowest bottom at band 1, highest top at band 2; the least
    # overlap, the largest step and the smallest span at the head, then moved to the middle below
    fmin = [5.100e9, 4.940e9, 5.060e9, 5.000e9]
    fmax = [5.160e9, 5.030e9, 5.180e9, 5.080e9]
    fig = vco_range.band_figures(fmin, fmax)
    assert fig["fmin_ghz"] == pytest.approx(4.940)
    assert fig["fmax_ghz"] == pytest.approx(5.180)
    # spans 60, 90, 120, 80: the smallest at band 0
    assert fig["span_min_mhz"] == pytest.approx(60.0)
    # steps: max(160, 130) = 160, max(-120, -150) = -120, max(60, 100) = 100
    assert fig["coarse_step_max_mhz"] == pytest.approx(160.0)
    # overlaps: (5.030-5.100)/60 = -116.7 %, (5.180-4.940)/90 = 266.7 %, (5.080-5.060)/120 = 16.7 %
    assert fig["overlap_min_pct"] == pytest.approx(-70 / 60 * 100)
    assert fig["overlap_min_code"] == 0
    # moved to the middle: a wide band in front shifts the least overlap to code 1 (its own overlap is -40 %) and
    # the largest step to 1 -> 2; the smallest span is still band 0's old 60 MHz, now band 1
    fig = vco_range.band_figures([5.2e9] + fmin, [5.3e9] + fmax)
    assert fig["overlap_min_code"] == 1
    assert fig["overlap_min_pct"] == pytest.approx(-70 / 60 * 100)
    assert fig["coarse_step_max_mhz"] == pytest.approx(160.0)
    assert fig["span_min_mhz"] == pytest.approx(60.0)


# ---- the bench's measurement of one run, its presets and its rounds ----------------------------------------------
F0 = 5.0e9
VDD = 1.2


def write_run(path, t_stop=4e-9, amp=lambda t: 0.8 + 0 * t, coil=lambda t: 0.025 + 0 * t, columns=None, dt=2e-12):
    """A wrdata file like the bench's: v(outp) - v(outn) = amp(t) sin(w t), the coil's circulating current
    coil(t) cos(w t) (at its peak at t = 0, when the differential voltage crosses zero), on a 4 mA common
    current."""
    t = np.arange(0.0, t_stop + dt / 2, dt)
    w = 2 * np.pi * F0
    vd = amp(t) * np.sin(w * t)
    circ = coil(t) * np.cos(w * t)
    vectors = {"v(outp)": VDD + vd / 2, "v(outn)": VDD - vd / 2,
               "l.xl.lp#branch": -0.002 + circ, "l.xl.ln#branch": -0.002 - circ}
    names = columns if columns is not None else list(vectors)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for k, tk in enumerate(t):
            handle.write(f" {tk:.12e} " + " ".join(f"{vectors[n][k]:.12e}" for n in names) + "\n")
    return str(path)


def test_measure_settled_run(tmp_path):
    # a settled run: 5 GHz, 0.8 V, 25 mA in the coil that started at 1.02 times a 24.51 mA preset
    path = write_run(tmp_path / "run.dat")
    freq, amp, swing, gain = vco_range.measure(path, 4e-9, 0.025 / 1.02)
    assert freq == pytest.approx(F0, rel=1e-5)
    assert amp == pytest.approx(0.8, rel=1e-3)
    # the circulating current is (i_p - i_n) / 2: 25 mA, not 50 mA
    assert swing == pytest.approx(0.025, rel=2e-3)
    assert gain == pytest.approx(1.02, rel=1e-6)


def test_measure_reads_the_frequency_only_once_settled(tmp_path):
    # the amplitude grows from 0.4 V and settles by 1.2 ns; the frequency is still read right (5 GHz), and the
    # coil's swing is the settled one, not the start's
    grow = lambda t: 0.8 - 0.4 * np.exp(-t / 0.15e-9)  # noqa: E731
    path = write_run(tmp_path / "run.dat", t_stop=6e-9, amp=grow, coil=lambda t: 0.025 * grow(t) / 0.8)
    freq, amp, swing, _ = vco_range.measure(path, 6e-9, 0.0125)
    assert freq == pytest.approx(F0, rel=1e-5)
    assert amp == pytest.approx(0.8, rel=1e-3)
    assert swing == pytest.approx(0.025, rel=2e-3)


@pytest.mark.parametrize("amp", [
    lambda t: 0.4 + 0.1 * t / 1e-9,             # still growing at the end
    lambda t: 0.8 * np.exp(-t / 2e-9),          # decaying: a band that does not sustain
])
def test_measure_unsettled_amplitude_fails(tmp_path, amp):
    path = write_run(tmp_path / "run.dat", amp=amp)
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.measure(path, 4e-9, 0.025)


def test_measure_bad_runs_fail(tmp_path):
    good = write_run(tmp_path / "good.dat")
    # the run stopped before its end
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.measure(good, 5e-9, 0.025)
    # the operating point lost the preset: the coil started at half of it
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.measure(good, 4e-9, 0.05)
    # a coil current missing
    path = write_run(tmp_path / "short.dat", columns=["v(outp)", "v(outn)", "l.xl.lp#branch"])
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.measure(path, 4e-9, 0.025)
    # no file, and a garbled one
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.measure(str(tmp_path / "none.dat"), 4e-9, 0.025)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(open(good).read().replace("e-03", "e-0x", 1))
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.measure(str(garbled), 4e-9, 0.025)


def test_coil_swing_takes_the_last_cycles():
    # the current steps from 30 mA to 20 mA half-way: the swing is the last eight cycles' 20 mA
    t = np.arange(0.0, 8e-9, 2e-12)
    w = 2 * np.pi * F0
    level = np.where(t < 4e-9, 0.030, 0.020)
    swing = vco_range.coil_swing(t, np.sin(w * t), level * np.cos(w * t), -level * np.cos(w * t))
    assert swing == pytest.approx(0.020, rel=2e-3)
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.coil_swing(t[:500], np.sin(w * t[:500]), np.cos(w * t[:500]), -np.cos(w * t[:500]))
    with pytest.raises(vco_range.pllmeas.MeasureError):
        bad = np.cos(w * t)
        bad[100] = np.nan
        vco_range.coil_swing(t, np.sin(w * t), bad, -np.cos(w * t))


def rows(freq_low, freq_high, swing_low, swing_high, gain=1.25):
    return [(freq_low, 0.8, swing_low, gain), (freq_high, 0.8, swing_high, gain)]


def test_preset_extrapolates_from_the_two_nearest_bands():
    measured = {0: rows(5.30e9, 5.35e9, 0.0250, 0.0260), 1: rows(5.28e9, 5.33e9, 0.0248, 0.0257)}
    low, high = vco_range.preset(measured, 2)
    # one step on: 24.6 mA and 25.4 mA of swing, divided by the start gain 1.25 (not multiplied)
    assert low[0] == pytest.approx(0.0246 / 1.25)
    assert high[0] == pytest.approx(0.0254 / 1.25)
    assert low[1] == pytest.approx(vco_range.RUN_CYCLES / 5.26e9)
    assert high[1] == pytest.approx(vco_range.RUN_CYCLES / 5.31e9)
    # two steps on, and the same from a dict in the other order
    low3, _ = vco_range.preset({1: measured[1], 0: measured[0]}, 3)
    assert low3[0] == pytest.approx(0.0244 / 1.25)
    assert low3[1] == pytest.approx(vco_range.RUN_CYCLES / 5.24e9)
    # with more bands measured, the two nearest are used: bands 2 and 3, not 0 and 1
    measured[2] = rows(5.26e9, 5.31e9, 0.0200, 0.0210)
    measured[3] = rows(5.24e9, 5.29e9, 0.0190, 0.0200)
    low4, high4 = vco_range.preset(measured, 4)
    assert low4[0] == pytest.approx(0.0180 / 1.25)
    assert high4[0] == pytest.approx(0.0190 / 1.25)


def test_preset_interpolates_between_bands():
    measured = {0: rows(5.3e9, 5.4e9, 0.026, 0.027), 31: rows(4.6e9, 4.7e9, 0.020, 0.021)}
    (i_low, t_low), _ = vco_range.preset(measured, 20)
    share = 20 / 31
    assert i_low == pytest.approx((0.026 + share * (0.020 - 0.026)) / 1.25)
    assert t_low == pytest.approx(vco_range.RUN_CYCLES / (5.3e9 + share * (4.6e9 - 5.3e9)))


def test_preset_bad_input_fails():
    with pytest.raises(ValueError):
        vco_range.preset({0: rows(5.3e9, 5.35e9, 0.025, 0.026)}, 2)
    with pytest.raises(ValueError):
        vco_range.preset({0: rows(5.3e9, 5.35e9, 0.025, 0.026), 1: rows(5.28e9, 5.33e9, 0.025, 0.026)[:1]}, 2)
    # a swing that extrapolates to below zero
    with pytest.raises(ValueError):
        vco_range.preset({0: rows(5.3e9, 5.35e9, 0.025, 0.026), 1: rows(5.28e9, 5.33e9, 0.005, 0.006)}, 3)
    # the band asked for is one of the measured ones
    with pytest.raises(ValueError):
        vco_range.preset({0: rows(5.3e9, 5.35e9, 0.025, 0.026), 1: rows(5.28e9, 5.33e9, 0.024, 0.025)}, 1)


def test_rounds_cover_every_band_once_with_presets_before_them():
    order = vco_range.rounds()
    assert order[0] == list(vco_range.FIRST)
    flat = [code for codes in order for code in codes]
    assert sorted(flat) == list(vco_range.CODES)
    done = set(order[0])
    for codes in order[1:]:
        assert 1 <= len(codes) <= vco_range.MAX_PARALLEL
        assert len(done) >= 2
        done.update(codes)


def test_circuit_drives_the_band_code_from_its_own_sources(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = vco_range.circuit(1.2, 0)
    # CB from sources VCB4..VCB0; the fine bank tied at 0000111
    assert "XVCO vdd 0 outp outn vctrl cb4 cb3 cb2 cb1 cb0 0 0 0 0 vdd vdd vdd ibvco vcoen ct vco" in text
    for bit in range(5):
        assert f"VCB{bit} cb{bit} 0 0" in text
    assert ".save v(outp) v(outn) l.xl.lp#branch l.xl.ln#branch" in text
    assert ".control" not in text and text.rstrip().endswith(".end")


def test_run_commands_set_the_band_and_the_preset():
    commands = vco_range.run_commands(5, 1.2, (0.3, 0.0211, 3.6e-9, "lo.dat"))
    # CB = 5 is 00101
    assert commands == [
        "alter vcb4 dc = 0", "alter vcb3 dc = 0", "alter vcb2 dc = 1.2", "alter vcb1 dc = 0", "alter vcb0 dc = 1.2",
        "alter vc dc = 0.3",
        "alter @istart[pulse] = [ 2.110000e-02 0 0 10p 10p 1 2 ]",
        "tran 4e-12 3.600000e-09 0 4e-12",
        "wrdata lo.dat v(outp) v(outn) l.xl.lp#branch l.xl.ln#branch",
        "destroy all",
    ]
    assert vco_range.run_commands(26, 1.14, (0.84, 0.02, 3e-9, "hi.dat"))[:6] == [
        "alter vcb4 dc = 1.14", "alter vcb3 dc = 1.14", "alter vcb2 dc = 0", "alter vcb1 dc = 1.14",
        "alter vcb0 dc = 0", "alter vc dc = 0.84"]
    with pytest.raises(ValueError):
        vco_range.band_levels(32, 1.2)


# a stand-in for ngspice in pipe mode: it echoes each command after a prompt, as ngspice does, prints the text of
# an echo on its own line, and exits on quit or die
STAND_IN = """
import sys
for number, line in enumerate(sys.stdin, start=1):
    command = line.strip()
    print(f"ngspice {number} -> {command}", flush=True)
    if command.startswith("source ") and "broken" in command:
        print("Error: unknown subckt: xvco vdd 0 outp outn vctrl cb4 cb3 cb2 cb1 cb0", flush=True)
    if command.startswith("echo "):
        print(command[5:], flush=True)
    if command == "quit":
        sys.exit(0)
    if command == "die":
        sys.exit(3)
"""


def stand_in(tmp_path):
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    return (vco_range.sys.executable, str(script))


def test_session_returns_what_each_batch_printed(tmp_path):
    session = vco_range.Session(str(tmp_path / "session0.sp"), program=stand_in(tmp_path))
    try:
        # the circuit first, then its output precision (an option needs a loaded circuit)
        log = (tmp_path / "session0.log").read_text()
        assert log.index("-> source") < log.index("-> option numdgt=12")
        out = session.send(["alter vc dc = 0.3", "tran 4e-12 1e-9 0 4e-12"])
        # the prompts and commands of this batch only, and not the ready line itself
        assert "-> alter vc dc = 0.3" in out and "-> tran 4e-12 1e-9 0 4e-12" in out
        assert "source" not in out
        assert not any(line.strip() == vco_range.READY for line in out.splitlines())
        assert "-> wrdata" in session.send(["wrdata x.dat v(outp)"])
    finally:
        session.close()
    assert session.process.returncode == 0


def test_session_fails_when_ngspice_ends_or_cannot_load(tmp_path):
    session = vco_range.Session(str(tmp_path / "session0.sp"), program=stand_in(tmp_path))
    with pytest.raises(RuntimeError):
        session.send(["die"])
    session.close()
    with pytest.raises(RuntimeError):
        vco_range.Session(str(tmp_path / "broken.sp"), program=stand_in(tmp_path))


class FakeSession:
    """Writes a settled 5 GHz run (write_run) for each wrdata it is sent, as long as the tran before it, and
    prints `extra` in its log."""

    def __init__(self, extra="", write=True):
        self.extra, self.write, self.sent = extra, write, []

    def send(self, commands):
        self.sent.append(commands)
        t_stop = None
        for command in commands:
            if command.startswith("tran "):
                t_stop = float(command.split()[2])
            if command.startswith("wrdata ") and self.write:
                write_run(command.split()[1], t_stop=t_stop)
        return "\n".join(commands) + "\n" + self.extra


def test_run_code_measures_both_points_of_a_band(tmp_path):
    session = FakeSession()
    rows = vco_range.run_code(3, VDD, str(tmp_path), [(0.025 / 1.02, 4e-9), (0.025 / 1.02, 4.2e-9)], session)
    assert len(rows) == 2
    for freq, amp, swing, gain in rows:
        assert freq == pytest.approx(F0, rel=1e-5)
        assert amp == pytest.approx(0.8, rel=1e-3)
        assert gain == pytest.approx(1.02, rel=1e-6)
    # one batch: VCTRL low, then high, each from its own operating point
    (batch,) = session.sent
    assert [c for c in batch if c.startswith("alter vc ")] == ["alter vc dc = 0.3", "alter vc dc = 0.9"]
    assert [c for c in batch if c.startswith("tran ")] == ["tran 4e-12 4.000000e-09 0 4e-12",
                                                           "tran 4e-12 4.200000e-09 0 4e-12"]
    assert "alter vc dc = 0.9" in (tmp_path / "cb03.log").read_text()


def test_run_code_fails_on_a_fatal_log_or_a_stale_file(tmp_path):
    starts = [(0.025 / 1.02, 4e-9)] * 2
    for extra in ("Timestep too small", "Error: no such vector outp"):
        with pytest.raises(RuntimeError):
            vco_range.run_code(3, VDD, str(tmp_path), starts, FakeSession(extra=extra))
    # waveforms left by an earlier run are removed first: a session that writes nothing leaves nothing to measure
    vco_range.run_code(3, VDD, str(tmp_path), starts, FakeSession())
    with pytest.raises(vco_range.pllmeas.MeasureError):
        vco_range.run_code(3, VDD, str(tmp_path), starts, FakeSession(write=False))
