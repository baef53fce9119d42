#!/usr/bin/env python3
"""vco_range: the coarse bank's bands at one corner (command bench, cell vco).

Two ngspice sessions in pipe mode each hold the VCO with the bias cell, its coil and an output-buffer stand-in, CB from the
bench's own sources. For every coarse code CB = 0..31 (fine bank at mid-code 0000111) a session runs the VCO at
VCTRL = 0.3 V and then at VCTRL = vdd - 0.3 V, each point from its own operating point, and writes v(outp), v(outn)
and the coil's currents of each run. VCOEN is high from the start: what is measured is the running oscillator, not
its enable (the vco bench measures the start-up from VCOEN's edge).
The tank starts with a current in its coil: ISTART carries it in the operating point and lets go over the run's
first 10 ps. The bands run two at a time, one in each session, in rounds from the top (CB 0, 1; then 2, 3; ...;
30, 31):
  1. CB 0 and 1, the bands with the most gain to spare, start from START_A, a small start that stands in for
     noise, and run FIRST_RUN;
  2. every later band starts with the coil current of its settled swing in its coil (the preset), extrapolated
     linearly in code from the two bands measured just above it at the same VCTRL, together with the share by which
     the operating point's coil current exceeds ISTART (the pair's own current adds to it), so that it is settled
     from its first cycles, and runs RUN_CYCLES periods of its frequency, extrapolated the same way. (At the slow
     corner the low bands have little gain to spare: a small start there takes ~12 ns to settle, a preset a cycle.)
Every frequency is read only once the amplitude has settled (tools/pllmeas.settled_amplitude: every cycle within
2 % of the final amplitude, 16 cycles at least), from then to the run's end; a band whose amplitude grows, decays or
has not settled fails and prints no figure (and the bands below it, which need its preset, are not run).
Prints fmin_ghz, fmax_ghz, overlap_min_pct (locked rows) and overlap_min_code, coarse_step_max_mhz,
span_min_mhz, step_span_ratio (the worst adjacent pair's step over that pair's smaller span) and step_span_code.
Exits non-zero, printing no figure, when a run or a measurement fails.
"""
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import pllmeas  # noqa: E402

CODES = range(32)
FIRST = (0, 1)          # the first round: the two highest bands
FB_MID = 0b0000111
STEP = 4e-12            # max step 4 ps: 1/50 of a 5 GHz cycle (under the trapezoidal rule a coarser step warps the
                        # tank's frequency)
START_A = 5e-3          # the first round's start current, about a fifth of the settled swing's: it settles within
                        # 2 % by 1.5 ns at tt, 1.7 ns at slow
FIRST_RUN = 7e-9        # the first round's run at each VCTRL: the growth, then 16 settled cycles (3.1 ns at 5.1 GHz)
                        # and spare. At 6 ns the settled edge moved at fast and CB 1's reading with it.
RUN_CYCLES = 16.75      # a preset band's run at each VCTRL, in periods: the first rising edge comes half a period
                        # in and 16 settled cycles follow (the 17th edge 16.54 periods in at most), so the first
                        # cycle must be inside 2 % too (1.6 % at most, at slow)
START_TOL = 0.25        # a run's first coil current must be its ISTART within this share: the operating point kept
                        # the preset (the pair's own current adds about 2 % to it)
MAX_PARALLEL = 2
LOWER_PRIORITY = 5   # niceness of this bench's process and its ngspice runs
COIL = ("l.xl.lp#branch", "l.xl.ln#branch")   # the coil halves' currents, P to CT and N to CT
VECTORS = ("v(outp)", "v(outn)") + COIL
CB_BITS = (4, 3, 2, 1, 0)
READY = "vco_range ready"
# ngspice log text that voids a run (a session has no exit status for each run, so every error counts)
FATAL = ("Error", "error!", "Timestep too small", "timestep too small", "simulation(s) aborted",
         "Transient solution failed", "could not find a valid modelname", "Unable to find definition")


def band_levels(code, vdd):
    """CB4..CB0 in volts."""
    if not 0 <= code <= 31:
        raise ValueError(f"band code {code} outside 0..31")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in CB_BITS]


def fine_levels():
    """FB6..FB0 as supply or ground."""
    return " ".join("vdd" if (FB_MID >> bit) & 1 else "0" for bit in range(6, -1, -1))


def vctrl_points(vdd):
    return (0.3, vdd - 0.3)


def circuit(vdd, lane):
    """The deck a session holds: the VCO with its coil, bias and load, CB, VCTRL and the start set for each run."""
    vectors = " ".join(VECTORS)
    sources = "\n".join(f"VCB{bit} cb{bit} 0 0" for bit in CB_BITS)
    pins = " ".join(f"cb{bit}" for bit in CB_BITS)
    return f"""* vco_range: session {lane}, FB = 0000111; CB, VCTRL and the tank's start are set for each run
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
VDD vdd 0 {{vdd}}
* bias: the bias cell's own IBVCO; its other outputs into the diode loads of the blocks they feed
VENA ena 0 {{vdd}}
XBIAS vdd 0 ena ibcp ibvco ibbuf ibcmp vlo vmid vhi bias
XLCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLBUF ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=1u m=5
XLCMP ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
* VCOEN high from the start: the tail's bias filter (~20 ns) is then settled at the first step, where an enable
* edge would leave it to recover through the whole run
VEN vcoen 0 {{vdd}}
* the tank's start: the operating point carries this current from OUTP through the coil to OUTN (the coil is a
* short there); it lets go over the first 10 ps (a 1 ps release stopped the first step: timestep too small), and
* the coil's current then swings the tank
ISTART outn outp PULSE(0 0 0 10p 10p 1 2)
VC vctrl 0 0.3
* the band code from its own sources at vdd or 0, so that one session runs every band without parsing again
{sources}
XVCO vdd 0 outp outn vctrl {pins} {fine_levels()} ibvco vcoen ct vco
XL outp outn ct 0 coil
* next stage: the output buffer's input, <= 30 fF a side
XLP outp 0 cparasitic C=30f
XLN outn 0 cparasitic C=30f
* KLU: the same waveforms as the default solver (the frequency to 1e-11), in about 3/4 of its time on this deck
.options method=trap klu
.save {vectors}
.end
"""


def run_commands(code, vdd, run):
    """ngspice commands for one run; run: (vctrl, start current, run length, wrdata file). Every run starts from
    its own operating point: a step in VCTRL would kick the varactors' coupled nodes through their 40 um bias
    resistors, which take ~5 ns to recover and drag the frequency by MHz meanwhile."""
    vctrl, i_start, t_stop, path = run
    levels = [f"alter vcb{bit} dc = {volts:.6g}" for bit, volts in zip(CB_BITS, band_levels(code, vdd))]
    return levels + [
        f"alter vc dc = {vctrl:.6g}",
        f"alter @istart[pulse] = [ {i_start:.6e} 0 0 10p 10p 1 2 ]",
        f"tran {STEP} {t_stop:.6e} 0 {STEP}",
        f"wrdata {path} {' '.join(VECTORS)}",
        "destroy all",
    ]


class Session:
    """One ngspice process in pipe mode that holds circuit() and runs the commands it is sent, so that the kit's
    models and the netlist are parsed once for all bands instead of once a band."""

    def __init__(self, deck_path, program=("ngspice", "-p")):
        self.process = subprocess.Popen(list(program), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        try:
            # numdgt is an option of the circuit: it is set once the circuit is loaded
            log = self.send(["set noaskquit", "set wr_singlescale", "set wr_vecnames", f"source {deck_path}",
                             "option numdgt=12"])
            with open(os.path.splitext(deck_path)[0] + ".log", "w") as handle:
                handle.write(log)
            fatal = [mark for mark in FATAL if mark in log]
            if fatal:
                raise RuntimeError(f"ngspice could not load {deck_path} ({fatal[0]})")
        except BaseException:
            self.close()
            raise

    def send(self, commands):
        """Runs the commands and returns what ngspice printed meanwhile, up to its echo of READY."""
        self.process.stdin.write("\n".join(list(commands) + [f"echo {READY}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            # pipe mode echoes each command after its prompt: only the echo's own output ends the commands
            if line.rstrip().endswith(READY) and "echo" not in line:
                return "".join(lines)
            lines.append(line)
        raise RuntimeError(f"ngspice ended (exit {self.process.wait()}) before it had run: {commands[-1]}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.communicate("quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()


def coil_swing(t, vd, i_p, i_n, cycles=8):
    """Settled amplitude of the coil's circulating current (i_p - i_n) / 2: the mean over the last `cycles` cycles
    (between rising zero crossings of the differential output vd) of half its peak-to-peak in each, the cycles that
    settled_amplitude takes for the final amplitude."""
    t, vd = pllmeas._check_wave(t, vd)
    _, i_p = pllmeas._check_wave(t, i_p)
    _, i_n = pllmeas._check_wave(t, i_n)
    edges = pllmeas.crossings(t, vd, 0.0, "rise")
    if len(edges) < cycles + 1:
        raise pllmeas.MeasureError(f"{len(edges)} oscillator cycles: too few for the coil's swing")
    circ = 0.5 * (i_p - i_n)
    swings = []
    for a, b in zip(edges[-cycles - 1:-1], edges[-cycles:]):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 4:
            raise pllmeas.MeasureError("an oscillator cycle has fewer than four samples")
        swings.append(0.5 * (circ[inside].max() - circ[inside].min()))
    return float(np.mean(swings))


def measure(path, t_stop, i_start):
    """(frequency, settled amplitude, coil current swing, start gain) of one run, read once its amplitude has
    settled; the start gain is the coil's circulating current at the start over ISTART (the pair's own current adds
    to ISTART in the operating point). Fails on a run that stopped short, that did not start from its preset, or
    whose amplitude has not settled."""
    data = pllmeas.read_wrdata(path)
    missing = [name for name in ("time", "v(outp)", "v(outn)") + COIL if name not in data]
    if missing:
        raise pllmeas.MeasureError(f"{path}: {', '.join(missing)} missing")
    t = data["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise pllmeas.MeasureError(f"{path}: the run ended at {t[-1]:.4e} s, before {t_stop:.4e} s")
    gain = 0.5 * (data[COIL[0]][0] - data[COIL[1]][0]) / i_start
    if abs(gain - 1) > START_TOL:
        raise pllmeas.MeasureError(f"{path}: the coil started at {gain:.3f} times its preset {i_start:.4e} A")
    vd = data["v(outp)"] - data["v(outn)"]
    t_settled, amp = pllmeas.settled_amplitude(t, data["v(outp)"], data["v(outn)"])
    freq = pllmeas.frequency(t, vd, 0.0, t0=t_settled)
    return freq, amp, coil_swing(t, vd, data[COIL[0]], data[COIL[1]]), gain


def run_code(code, vdd, folder, starts, session):
    """Both VCTRL points of one band in a session; starts: (start current, run length) for VCTRL low and high.
    Returns [(frequency, amplitude, coil swing, start gain)] for low and high."""
    base = os.path.join(folder, f"cb{code:02d}")
    runs = []
    for (i_start, t_stop), vctrl, name in zip(starts, vctrl_points(vdd), ("low", "high")):
        path = f"{base}_{name}.dat"
        if os.path.exists(path):
            os.remove(path)
        runs.append((vctrl, i_start, t_stop, path))
    log = session.send([line for run in runs for line in run_commands(code, vdd, run)])
    with open(base + ".log", "w") as handle:
        handle.write(log)
    fatal = [mark for mark in FATAL if mark in log]
    if fatal:
        raise RuntimeError(f"ngspice failed for CB {code} ({fatal[0]}); see {base}.log")
    return [measure(path, t_stop, i_start) for _, i_start, t_stop, path in runs]


def preset(measured, code):
    """A band's start: measured = {code: [(frequency, amplitude, coil swing, start gain)] for VCTRL low, high} of
    bands run before. Returns [(ISTART, run length)] for low, high: the coil swing and the start gain extrapolated
    (or interpolated) linearly in code from the two measured bands nearest to code, ISTART = swing / gain so that
    the coil starts at the swing, and RUN_CYCLES periods of the frequency extrapolated the same way."""
    near = sorted(measured, key=lambda other: (abs(other - code), other))[:2]
    if len(near) < 2 or code in near:
        raise ValueError(f"band {code}: need two other measured bands for its preset")
    (c_a, a), (c_b, b) = sorted((other, measured[other]) for other in near)
    if len(a) != 2 or len(b) != 2:
        raise ValueError(f"bands {c_a}, {c_b}: need both VCTRL points")
    share = (code - c_a) / (c_b - c_a)
    starts = []
    for row_a, row_b in zip(a, b):
        (fa, _, sa, ga), (fb, _, sb, gb) = row_a, row_b
        freq, swing, gain = (x + share * (y - x) for x, y in ((fa, fb), (sa, sb), (ga, gb)))
        if not min(fa, fb, freq, sa, sb, swing, ga, gb, gain) > 0:
            raise ValueError(f"band {code}: no positive preset from bands {c_a}, {c_b}")
        starts.append((swing / gain, RUN_CYCLES / freq))
    return starts


def rounds():
    """The bands two at a time from the top: the first round, then each next pair of codes."""
    rest = [code for code in CODES if code not in FIRST]
    return [list(FIRST)] + [rest[k:k + MAX_PARALLEL] for k in range(0, len(rest), MAX_PARALLEL)]


def band_figures(fmin, fmax):
    """Figures of the coarse bands. fmin[k], fmax[k]: band k's frequency (Hz) at VCTRL = 0.3 V and vdd - 0.3 V;
    CB = 0 is the highest band, so band k + 1 lies below band k.
    overlap(k) = (fmax[k+1] - fmin[k]) / span(k), span(k) = fmax[k] - fmin[k]; the step between k and k + 1 is the
    larger of fmin[k] - fmin[k+1] and fmax[k] - fmax[k+1], and that pair's ratio is its step over the smaller of
    its two spans."""
    if len(fmin) != len(fmax) or len(fmin) < 2:
        raise ValueError("need at least two bands with both ends")
    spans = [hi - lo for lo, hi in zip(fmin, fmax)]
    if min(spans) <= 0:
        raise ValueError(f"band {spans.index(min(spans))}: VCTRL up does not raise the frequency")
    overlaps = [(fmax[k + 1] - fmin[k]) / spans[k] * 100 for k in range(len(fmin) - 1)]
    steps = [max(fmin[k] - fmin[k + 1], fmax[k] - fmax[k + 1]) for k in range(len(fmin) - 1)]
    ratios = [steps[k] / min(spans[k], spans[k + 1]) for k in range(len(steps))]
    worst = min(range(len(overlaps)), key=lambda k: overlaps[k])
    worst_pair = max(range(len(ratios)), key=lambda k: ratios[k])
    return {
        "fmin_ghz": min(fmin) / 1e9,
        "fmax_ghz": max(fmax) / 1e9,
        "overlap_min_pct": overlaps[worst],
        "overlap_min_code": worst,
        "coarse_step_max_mhz": max(steps) / 1e6,
        "span_min_mhz": min(spans) / 1e6,
        "step_span_ratio": ratios[worst_pair],
        "step_span_code": worst_pair,
    }


def main():
    # below lock_tt's priority: lock_tt is CI's longest bench, and these benches' two runs at a time would
    # otherwise take cores from it (the work and its results are the same)
    os.nice(LOWER_PRIORITY)
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    sessions = []
    try:
        for lane in range(MAX_PARALLEL):
            path = os.path.join(folder, f"session{lane}.sp")
            with open(path, "w") as handle:
                handle.write(circuit(vdd, lane))
            sessions.append(Session(path))
        with concurrent.futures.ThreadPoolExecutor(MAX_PARALLEL) as pool:
            for codes in rounds():
                plan = {code: ([(START_A, FIRST_RUN)] * 2 if code in FIRST else preset(results, code))
                        for code in codes}
                futures = {pool.submit(run_code, code, vdd, folder, plan[code], session): code
                           for code, session in zip(codes, sessions)}
                failed = False
                for future in concurrent.futures.as_completed(futures):
                    code = futures[future]
                    try:
                        results[code] = future.result()
                    except (RuntimeError, pllmeas.MeasureError) as error:
                        print(f"vco_range: CB {code}: {error}", file=sys.stderr)
                        failed = True
                if failed:
                    return 1
    except (ValueError, RuntimeError, OSError) as error:
        print(f"vco_range: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()
    fmin = [results[code][0][0] for code in CODES]
    fmax = [results[code][1][0] for code in CODES]
    for code in CODES:
        (_, a_low, *_), (_, a_high, *_) = results[code]
        print(f"band CB {code:2d}: {fmin[code] / 1e9:.4f} .. {fmax[code] / 1e9:.4f} GHz, "
              f"amplitude {a_low:.3f} .. {a_high:.3f} V")
    try:
        figures = band_figures(fmin, fmax)
    except ValueError as error:
        print(f"vco_range: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(pllmeas.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
