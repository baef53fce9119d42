"""Bench loop (command, every block; once a corner): the settling run and ten reference cycles on transistors.

What it runs, at the corner that signoff sets (all from transistor cells unless said):
  A. the reference buffer alone, from the bench's reference source until it has settled (its input is AC-coupled
     and self-biased: from a wrong charge on its coupling capacitor REFCK's delay moves by about 50 ps over 40
     cycles at tt): its settled delay, and the source's level at the operating point that gives the capacitor its
     running charge, which every loop deck below uses so that the reference's phase does not creep through the
     runs; and the oscillator at the corner: pll_osc (vco, coil, outbuf,
     div2, div16) with the bias cell, at two bands around mid-range to find the band of 5.000 GHz, then at that
     band at VCTRL = 0.35, 0.5 and 0.65 vdd. A quadratic f(VCTRL) is fitted, and the dividers' latency (DIVRST
     release to the first DIV rise, less 32 VCO periods) is measured in the same runs; each run's tank must have
     settled its amplitude before the release.
  B. the settling run: pll_front (bias, refbuf, pfd, lockdet, cp, lpf, cmpwin on transistors) with the
     behavioural oscillator and dividers of spice/vcodiv_behav.spice fitted in A, behind the divider's own output
     stage (its delay, measured by a short run of the stage behind the behavioural divider, comes off the fitted
     latency). C1 and VCTRL start below the fit's 5.000 GHz point by the fast-mode preset: the sampled
     linear loop (R, C1 and C2 of the filter cell's AC run, A's Kvco, the pump's charge per ps and its zero from D's
     characterisation) gives the charge that the step's own correction leaves on C1, so the step excites no slow
     tail. The reference edge is delayed so the first DIV edge lags by START_PS, for SETTLE_CYCLES reference cycles;
     its steps follow the truncation error, with time points at the reference's edges. Drift: |least-squares slope
     of the error over the last 32 cycles| x R x C1.
  C. ten reference cycles on transistors alone (pll_core), started in lock from A's fit (C1 = VCTRL at its
     5.000 GHz point). A short probe run finds the first DIV edge after the release (it depends on the oscillator's
     phase then); one run follows that moves the reference so that DIV lags by SIGN_PS for five cycles, then stops,
     reads its own last lag pair and moves the reference so that DIV leads by LEAD_PS for five more: the count of
     VCO cycles between successive DIV edges, and for each half the sign of the pump's net charge (C1 dV(C1) +
     C2 dV(VCTRL) between instants when the pump idles), which must oppose the half's error.
  D. the real-number model at the same corner: model/characterise.py measures the blocks (its own transistor runs,
     made here), the model is built (model/runmodel.py) and its step scenario runs from the settling run's start
     error and preset for as many cycles. agreement_pct is the largest difference between the model's and the
     settling run's PFD errors at the same reference edges, as a percentage of the settling run's start error;
     model_mean_error_ps the model's mean error over the settling run's judged window (the same 32 reference
     edges), and model_error_diff_ps that less the settling run's mean (settle_mean_error_ps).
  Two lanes of one ngspice run each after A (whose second round runs its three points at once): D's
  characterisation, then B; C's probe, then its run. The bench runs below lock_tt's
  priority. Where D fails (the characterisation, the model's build or run), agreement_pct is not printed, so its
  row has no value and fails, and the reason goes to standard error; B then takes its preset from the pump's
  current at code 2 and a zero at no error, and the transistor figures still stand. LOOP_PLAIN_STEP=1 runs the
  plain step from the 5.000 GHz point for PLAIN_CYCLES instead (make loop-plain).
Prints: settle_error_ps settle_drift_ps start_error_ps settle_mean_error_ps (B), count sign_ok q_lag_fc q_lead_fc (C),
agreement_pct model_mean_error_ps model_error_diff_ps (D), and band, fit, preset, filter, latency, output stage and model figures.
Exits non-zero, printing no figure, when a run or a measurement fails.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOWER_PRIORITY = 5   # niceness of this bench's process and its ngspice runs
sys.path.insert(0, ROOT)
from tools import phasefront, pllmeas  # noqa: E402

FNOM = 5.0e9          # target oscillator frequency
TREF = 6.4e-9         # reference period, 156.25 MHz
TDEL = 1e-9           # the reference's first rising edge
START_PS = 120.0      # start error of the settling run (DIV lagging), >= 100 ps as the row asks, as in lock_tt.
                      # LOOP_START_PS replaces it (make loop-lead: DIV leading, outside CI)
SIGN_PS = 40.0        # imposed lead and lag of the ten-cycle runs, inside the +-50 ps of lock
LEAD_PS = 35.0        # the lead half's first error: the lag half leaves VCTRL high, so the lead grows by about 4 ps
                      # over the next cycles (to -48 ps at slow from -44); 5 ps less keeps the half inside +-50 ps
MID_CODE = 15         # first guess of the 5.000 GHz band
FB_MID = (0, 0, 0, 0, 1, 1, 1)   # FB6..FB0 at mid-code
ICP = (0, 1, 0)       # ICP2..ICP0: code 2, 375 uA (the default)
LPF_C1_NODE = "nc"   # the lpf cell's node between R and C1
OSC_TREL = 8e-9       # DIVRST release in the oscillator runs, once the tank has its full swing (osc_figures checks
                      # it), and the start of the frequency's window: at slow the frequency still rose by about
                      # 16 MHz after the amplitude had settled (4.3 ns at band 15), so a window from 4 ns read band 6
                      # 16 MHz low (a development run of these runs)
OSC_TAIL = 2 * TREF + 1e-9   # the oscillator runs end this long after the release: the frequency's window
REF_CYCLES = 60       # the reference buffer's run: about eight of its input's RC time constants (tt)
REF_NODE = "a"        # the reference buffer's input node behind its coupling capacitor
SETTLE_TMAX = "300p"   # the settling run's longest step: its steps follow the truncation error
SETTLE_TOLERANCES = "chgtol=1e-16 trtol=3"   # the default chgtol (1e-14 C) lies above the charge on a kit gate's
                      # nodes, so the truncation error ignored the logic's edges and a 12 ps cap set every step; that
                      # cap put REFCK 1.1 ps late and the start error 1.3 ps short of a 6 ps cap's at tt, where these
                      # tolerances stay within 0.4 ps of it over 45 cycles (development runs of the settling run)
REF_CORNER = 50e-12   # a time point this long before and after every reference edge (reference_corners)
SETTLE_CYCLES = 80    # reference edges of the settling run from the first after the release; the last 32 judged.
                      # C1 and VCTRL start below the lock voltage by the charge of the step's own correction
                      # (pllmeas.fast_mode_preset), so the step excites no slow tail. At slow the fast mode's
                      # undershoot still rang at cycle 40, and 66 cycles read 5.3 ps of drift
PLAIN_CYCLES = 170    # the plain step from the lock voltage (LOOP_PLAIN_STEP=1, make loop-plain): its undershoot of
                      # about 11 ps (tt) decays with about R*C1, and 170 edges leave under 2.5 ps of drift
ICP_A = 375e-6        # the pump's current at ICP code 2, for the preset


# ngspice log lines that void a run even where it exits 0
FATAL = ("Timestep too small", "timestep too small", "simulation(s) aborted", "Transient solution failed",
         "Error: no such vector", "could not find a valid modelname", "Unable to find definition")


class BenchError(Exception):
    """A run or a measurement of this bench failed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench from signoff")
    return value


TRAN_STOP = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.MULTILINE)
STUCK_AT = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def stuck_at_the_end(deck_text, log_text):
    """True when the only failure in the log is a time step that shrank to nothing at the run's very end (ngspice
    then reports "Timestep too small" at tstop and aborts after the last point, with every point written)."""
    stop = TRAN_STOP.search(deck_text)
    stuck = STUCK_AT.findall(log_text)
    if not stop or len(stuck) != 1:
        return False
    others = [mark for mark in FATAL if mark in log_text and mark not in
              ("Timestep too small", "timestep too small", "simulation(s) aborted")]
    return not others and float(stuck[0]) >= float(stop.group(1)) * (1 - 1e-9)


OPTIONS_LINE = re.compile(r"^\.options method=trap( klu)?([^\n]*)\n", re.MULTILINE)
OP_FAILED = re.compile(r"op failed|gmin stepping failed|source stepping failed", re.IGNORECASE)

# Operating-point fallbacks, in order: the deck as written (trapezoidal, KLU), then the default sparse solver, then
# that solver with more gmin and source steps. Each changes only how ngspice finds the starting point, never the
# circuit or the stimuli; the log of every try is kept and the one that ran is named in the bench's log.
OP_FALLBACKS = (
    ("as written", lambda text: text),
    ("sparse solver", lambda text: OPTIONS_LINE.sub(r".options method=trap\2\n", text, count=1)),
    ("sparse solver, 40 gmin and source steps",
     lambda text: OPTIONS_LINE.sub(r".options method=trap\2 gminsteps=40 srcsteps=40\n", text, count=1)),
)


def run_once(folder, name, text):
    """Run one deck; return (exit code, log text, fatal marks). No wall-clock limit: a transient ends at its stop
    time or where ngspice gives up on a step, and signoff's own limit on the bench bounds the rest."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text_log = open(log, errors="replace").read() if os.path.exists(log) else ""
    return result.returncode, text_log, [mark for mark in FATAL if mark in text_log]


def first_value(path, column):
    """The first sample of one column of a wrdata file (its header names the columns)."""
    with open(path) as handle:
        names = handle.readline().split()
        row = handle.readline().split()
    if column not in names or len(row) != len(names):
        raise BenchError(f"{os.path.basename(path)}: no column {column} or no first row")
    return float(row[names.index(column)])


def run_deck(folder, name, text, preset=None):
    """Write and run one deck with ngspice (one thread); return the path of its wrdata file.

    A deck whose transient operating point fails is run again with the next of OP_FALLBACKS, and so is one whose
    first sample of preset[0] (a wrdata column) is not the preset preset[1]: ngspice's last resort for an operating
    point, a transient start, drops the initial conditions and still exits 0. Any other failure, or the last
    fallback failing, is an error."""
    log = os.path.join(folder, f"{name}.log")
    data = os.path.join(folder, f"{name}.txt")
    for k, (how, change) in enumerate(OP_FALLBACKS):
        try_text = change(text)
        if k and try_text == text:
            continue                      # this fallback is the deck as written
        code, text_log, fatal = run_once(folder, name, try_text)
        failed = (code != 0 or fatal) and not stuck_at_the_end(try_text, text_log)
        lost = False
        op_failed = bool(OP_FAILED.search(text_log))
        if not failed and preset is not None:
            try:
                check_preset(first_value(data, preset[0]), preset[1])
            except BenchError as error:
                failed, op_failed, fatal, lost = True, True, [str(error)], True
        if not failed:
            if k:
                print(f"{name}: operating point found with the fallback '{how}'", flush=True)
            break
        if not op_failed:
            break
        os.replace(log, os.path.join(folder, f"{name}.op{k}.log"))
        # said without ngspice's own words: signoff reads those in a bench's output as a failed run
        print(f"{name}: the operating point failed ({how}{', the presets lost' if lost else ''}); trying the next "
              "fallback", flush=True)
        log_kept = os.path.join(folder, f"{name}.op{k}.log")
    if failed:
        where = log if os.path.exists(log) else log_kept
        raise BenchError(f"ngspice failed on {name} (exit {code}{', ' + fatal[0] if fatal else ''}); see {where}")
    if not os.path.isfile(data):
        raise BenchError(f"ngspice wrote no waveforms for {name}; see {log}")
    return data


def code_params(cb):
    if not 0 <= cb <= 31:
        raise BenchError(f"band code {cb} outside 0..31")
    bits = [(cb >> k) & 1 for k in (4, 3, 2, 1, 0)]
    names = [f"cb{k}={b}" for k, b in zip((4, 3, 2, 1, 0), bits)]
    names += [f"fb{k}={b}" for k, b in zip((6, 5, 4, 3, 2, 1, 0), FB_MID)]
    names += [f"icp{k}={b}" for k, b in zip((2, 1, 0), ICP)]
    return " ".join(names)


CODE_BITS = [f"cb{k}" for k in (4, 3, 2, 1, 0)] + [f"fb{k}" for k in (6, 5, 4, 3, 2, 1, 0)]


def code_sources():
    """The code bits as levels at the logic's buffers' inputs (the bench's edge)."""
    return "".join(f"V{bit.upper()} l{bit} 0 {{{bit}*vdd}}\n" for bit in CODE_BITS)


def code_buffers():
    """The logic's kit output buffers, as pll_front has them."""
    return "".join(f"xb{bit} {bit} l{bit} vdd 0 sg13g2_buf_1\n" for bit in CODE_BITS)


def head(title):
    return (f"* {title}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
            f".include {os.path.join(ROOT, 'spice', 'pll_core.spice')}\n")


def control(name, vectors, step, klu=True, tolerances=""):
    """The run's options and control block. KLU (faster on the whole transistor loop) finds some of these decks'
    operating points worse than the default sparse solver: run_deck falls back to the latter where it fails."""
    return (f".options method=trap{' klu' if klu else ''}{' ' + tolerances if tolerances else ''}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"tran 1p {{tstop}} 0 {step}\n".replace("{tstop}", "%TSTOP%") +
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")


# ---- the filter's R and C1 (for the drift figure) -------------------------------------------------------------
def lpf_deck():
    """The loop filter alone, AC: a 1 uA current into VCTRL; Z = v(vctrl) / 1 uA written as real and imaginary."""
    text = head("the loop filter's R and C1 from its impedance")
    text += """IIN 0 vctrl dc 0 ac 1u
* the operating point's DC path (the filter has none); 1 TOhm is five decades above |Z| at 1 kHz
RDC vctrl 0 1e12
xlpf vctrl 0 lpf
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 10 1k 10g
let zr = real(v(vctrl)) / 1e-6
let zi = imag(v(vctrl)) / 1e-6
wrdata lpf_z.txt zr zi
.endc
.end
"""
    return text


def lpf_from(path):
    """(R, C1, C2) from the filter's AC run."""
    wave = pllmeas.read_wrdata(path)
    if "frequency" not in wave:
        raise BenchError(f"{os.path.basename(path)}: no frequency scale")
    return pllmeas.lpf_values(wave["frequency"], wave["zr"] + 1j * wave["zi"])


# ---- A: reference buffer delay and oscillator fit ------------------------------------------------------
def refbuf_deck(vdd, cycles=None):
    """The reference buffer alone with its loads, from the bench's reference source, for REF_CYCLES periods."""
    tstop = (REF_CYCLES if cycles is None else cycles) * TREF
    text = head("loop A: reference buffer, settling from the bench's start")
    text += f""".param tref={TREF} tdel={TDEL} tsw=1 tshift=0
VDD vdd 0 {{vdd}}
BREF refsrc 0 v = 0.5*{{vdd}}*(1 + ((time > {{tdel - tref/4}}) ? tanh(30*sin(6.283185307179586*(time - {{tdel}})/{{tref}})) : 0))
RREF refsrc refin 50
VENA ena 0 {{vdd}}
VPORB porb 0 pulse(0 {{vdd}} 2n 50p 50p 1 2)
xref vdd 0 refin refck clksys ena porb refbuf
* loads: the PFD's and the lock detector's REF flip-flops, and the logic's clock (an inv_1 is a kit
* flip-flop's clock pin)
xl1 yl1 refck vdd 0 sg13g2_inv_1
xl2 yl2 refck vdd 0 sg13g2_inv_1
xl3 yl3 clksys vdd 0 sg13g2_inv_1
"""
    return text + control("refdelay", ["v(refck)", "v(refin)", f"v(xref.{REF_NODE})", "v(vdd)"], "10p").replace(
        "%TSTOP%", f"{tstop}")


def refbuf_settled(path, last=8, tol=0.5e-12):
    """(REFCK's delay from the source's edges once settled, the source's level at the loop decks' operating point).

    The receiver is AC-coupled and self-biased: started from a wrong charge on its coupling capacitor, its input
    node takes several of its RC time constants to reach its running level, and REFCK's delay moves with it (by
    about 50 ps at tt from the plain start). The delay is the mean over the last `last` edges, which must agree
    within tol. The loop decks hold the source at vrest at their operating point, so that the capacitor starts with
    the charge it has at the same phase (time 0, a multiple of the period, in the low half) once settled:
    vrest = the input node's operating level (at time 0 here, where the capacitor blocks the source) + the
    capacitor's voltage REFIN - node at multiples of the period over the settled cycles."""
    wave = pllmeas.read_wrdata(path)
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    edges = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    edges = edges[edges > TDEL]
    if len(edges) < last + 2:
        raise BenchError(f"the reference buffer gave {len(edges)} REFCK edges; {last + 2} are needed")
    delays = edges - (TDEL + np.floor((edges - TDEL) / TREF) * TREF)
    tail = delays[-last:]
    if np.max(tail) - np.min(tail) > tol:
        raise BenchError(f"REFCK's delay has not settled: {tail.min() * 1e12:.2f}..{tail.max() * 1e12:.2f} ps over "
                         f"the last {last} edges")
    node = wave[f"v(xref.{REF_NODE})"]
    k = np.floor(edges[-last] / TREF) + np.arange(last)
    k = k[k * TREF <= t[-1]]
    cap = pllmeas.sample_at(t, wave["v(refin)"] - node, k * TREF)
    return float(np.mean(tail)), float(node[0] + np.mean(cap))


def osc_deck(name, cb, vctrl, trel=OSC_TREL):
    tstop = trel + OSC_TAIL
    text = head(f"loop A: oscillator and dividers at band {cb}, VCTRL {vctrl:.3f} V")
    text += f""".param {code_params(cb)}
VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
* the control voltage is this characterisation's input, held by the bench
VCTRL vctrl 0 {vctrl}
{code_sources()}VDIVRST ldivrst 0 pulse({{vdd}} 0 {trel} 50p 50p 1 2)
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
* the logic's buffers, as in pll_front
{code_buffers()}xbr divrst ldivrst vdd 0 sg13g2_buf_2
xosc vdd 0 vctrl cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0 ibvco vdd ibbuf divrst ckp ckn div cntck pll_osc
* loads: serializer clock pins, the PFD's DIV flip-flop, the logic's counter on CNTCK (an inv_1 is a kit
* flip-flop's clock pin)
xlp ckp 0 cparasitic C=50f
xln ckn 0 cparasitic C=50f
xl1 yl1 div vdd 0 sg13g2_inv_1
xl2 yl2 cntck vdd 0 sg13g2_inv_1
* the tank's start: a 40 fC differential kick (about 40 mV), a stand-in for the noise that starts a real oscillator.
* An initial condition would set the tank's DC level too, which sits below VDD by RCT's drop
IKICK xosc.outn xosc.outp pulse(0 1m 10p 10p 10p 30p 1)
"""
    return text + control(name, ["v(ckp)", "v(div)", "v(xosc.outp)", "v(xosc.outn)", "v(vdd)"], "4p").replace(
        "%TSTOP%", f"{tstop}")


def div_rises(path, after):
    """(waveforms, time, the supply's level, DIV's rising edges after `after`) of one run's wrdata file."""
    wave = pllmeas.read_wrdata(path)
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    return wave, t, vdd, div[div > after]


def osc_figures(path, trel=OSC_TREL):
    """(frequency, divider latency) from one oscillator run: the frequency from the release on, which must come
    after the tank's amplitude has settled (pllmeas.settled_amplitude), since the latency counts 32 periods from it."""
    wave, t, vdd, div = div_rises(path, trel)
    t_settled, _ = pllmeas.settled_amplitude(t, wave["v(xosc.outp)"], wave["v(xosc.outn)"])
    if t_settled > trel:
        raise BenchError(f"{os.path.basename(path)}: the tank's amplitude settled at {t_settled * 1e9:.2f} ns, after "
                         f"the dividers' release at {trel * 1e9:.2f} ns")
    freq = pllmeas.frequency(t, wave["v(ckp)"], vdd / 2, t0=trel)
    if len(div) < 1:
        raise BenchError(f"{os.path.basename(path)}: DIV never rose after DIVRST was released")
    latency = div[0] - trel - 32.0 / freq
    return freq, latency


def fit_oscillator(folder, vdd, pool):
    """Find the band of 5.000 GHz, fit f(VCTRL) there; returns (cb, coefficients, v0, latency, points)."""
    vmid = 0.5 * vdd
    runs = {cb: pool.submit(run_deck, folder, f"osc_cb{cb}_mid", osc_deck(f"osc_cb{cb}_mid", cb, vmid))
            for cb in (MID_CODE, MID_CODE + 1)}
    f_a, lat_a = osc_figures(runs[MID_CODE].result())
    f_b, lat_b = osc_figures(runs[MID_CODE + 1].result())
    step = f_a - f_b
    if step <= 0:
        raise BenchError(f"band {MID_CODE + 1} is not below band {MID_CODE}: {f_a:.4e} Hz, {f_b:.4e} Hz")
    cb = int(min(31, max(0, MID_CODE + round((f_a - FNOM) / step))))
    volts = [0.35 * vdd, 0.5 * vdd, 0.65 * vdd]
    futures = [pool.submit(run_deck, folder, f"osc_cb{cb}_{k}", osc_deck(f"osc_cb{cb}_{k}", cb, v))
               for k, v in enumerate(volts)]
    points = [osc_figures(f.result()) for f in futures]
    freqs = np.array([p[0] for p in points])
    latency = float(np.median([p[1] for p in points] + [lat_a, lat_b]))
    if not (freqs[0] <= FNOM <= freqs[2]):
        raise BenchError(f"band {cb} spans {freqs[0]:.4e}..{freqs[2]:.4e} Hz over 0.35..0.65 vdd: 5 GHz is outside")
    k2, k1, f0 = np.polyfit(np.array(volts) - vmid, freqs, 2)
    roots = np.roots([k2, k1, f0 - FNOM]) if abs(k2) > 0 else np.array([(FNOM - f0) / k1])
    roots = [r.real + vmid for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12 and volts[0] - 0.05 <= r.real + vmid <= volts[2] + 0.05]
    if not roots:
        raise BenchError("the fit does not reach 5 GHz inside the lock window")
    return cb, (f0, k1, k2, vmid), float(roots[0]), latency, list(zip(volts, freqs))


# ---- B: settling run -------------------------------------------------------------------------------------
def move_time(tshift, edge=4):
    """When the reference's edges move by tshift (after edge - 1, before edge; edges counted from 0 at TDEL): at
    edge - 0.25 + s/2 periods for a move of s periods, so the reference is in its low half both before and after
    the move. A move of half a period or more would add or drop an edge and is refused."""
    share = tshift / TREF
    if not -0.5 < share < 0.5:
        raise BenchError(f"the reference would move by {tshift:.3e} s, half a period or more")
    return TDEL + (edge - 0.25 + share / 2) * TREF


def timing(ref_delay, latency, start_ps, release_edge=3):
    """Reference and release times: DIVRST falls 100 ps after REFCK's edge release_edge; at tsw (in the low half
    before the next edge) the reference edges move by tshift so that the first DIV edge lags REFCK by start_ps."""
    trel = TDEL + release_edge * TREF + ref_delay + 100e-12
    # first DIV rise: trel + TREF + latency; REFCK's next edge after the shift: TDEL + (release_edge + 1) TREF +
    # tshift + ref_delay
    tshift = (trel + TREF + latency) - (TDEL + (release_edge + 1) * TREF + ref_delay) - start_ps * 1e-12
    return TDEL, trel, move_time(tshift, release_edge + 1), tshift


def stimuli_params(cb, tdel, trel, tsw, tshift, vrest, cpen=1):
    return (f".param tref={TREF} tdel={tdel} trel={trel} tsw={tsw} tshift={tshift} vrest={vrest} cpen={cpen}\n"
            f".param {code_params(cb)}\n")


def reference_corners(tdel, tsw, tshift, tstop):
    """A PWL source on a node of its own with a corner REF_CORNER before and after every edge of the reference
    (rising edges at tdel + k TREF, falling ones half a period later, all moved by tshift after tsw).

    ngspice lands a time point on each corner and starts the next step small. The reference is a B-source, which
    has no breakpoints: with steps from the truncation error alone, a long step ran into its edges and REFCK's
    edges came out tens of ps off."""
    corners = []
    for k in range(int(2 * (tstop - tdel) / TREF) + 2):
        edge = tdel + k * TREF / 2 + (tshift if tdel + k * TREF / 2 > tsw else 0.0)
        corners += [t for t in (edge - REF_CORNER, edge + REF_CORNER) if 0 < t < tstop]
    if len(corners) < 2 or np.any(np.diff(corners) <= 0):
        raise BenchError("the reference's corners are not in order")
    pairs = [f"{t:.6e} {k % 2}" for k, t in enumerate(corners)]
    lines = "".join(f"+ {' '.join(pairs[k:k + 8])}\n" for k in range(0, len(pairs), 8))
    return f"* time points at the reference's edges\nVCORNER corner 0 pwl(0 0\n{lines}+ )\nRCORNER corner 0 1k\n"


CHAIN_TREL = 1e-9      # the divider chain's run: release of the behavioural divider


def edge_factor(t1090, fnom=FNOM):
    """vcodiv_behav's kedge for a 10-90 % edge of t1090: near the count's crossing tanh(kedge sin(2 pi c / 32))
    has the slope kedge 2 pi fnom / 32 per second, and tanh spans 10-90 % of the swing over 2 atanh(0.8)."""
    if not t1090 > 0:
        raise BenchError(f"a 10-90 % edge of {t1090:.3e} s")
    return 2 * math.atanh(0.8) / (2 * math.pi / 32 * fnom * t1090)


# the retimer's drive, as the phase-path runs that characterise the model have it: a ramp of DIV_EDGE (0-100 %)
DIVB_KEDGE = edge_factor(0.8 * phasefront.DIV_EDGE)

DIV_STAGE = """* the divider's output stage from the behavioural divider's DIVB: the retimer's driver, then div16_out
xdr r1 divb vdd 0 sg13g2_inv_1
xdo vdd 0 r1 div div16_out
"""


def chain_deck(vdd):
    """The behavioural divider at exactly 5.000 GHz into the divider's output stage and the PFD, for the delay that
    the stage adds to the count's crossing."""
    tstop = CHAIN_TREL + 32 / FNOM + 0.5e-9
    text = head("loop A: the divider's output stage behind the behavioural divider")
    text += f".include {os.path.join(ROOT, 'spice', 'vcodiv_behav.spice')}\n"
    text += f"""VDD vdd 0 {{vdd}}
VCTRL vctrl 0 0.6
xosc vctrl divb vdd 0 vcodiv_behav f0={FNOM} k1=0 k2=0 v0=0.6 fnom={FNOM} trel={CHAIN_TREL} tlat=0 kedge={DIVB_KEDGE}
{DIV_STAGE}* DIV's load: the PFD, with REF low and the reset released
VREFCK refck 0 0
VRST rst 0 0
xpfd vdd 0 refck div up upb dn dnb rst pfd
"""
    return text + control("divchain", ["v(div)", "v(divb)", "v(vdd)"], "5p").replace("%TSTOP%", f"{tstop}")


def chain_delay(path, trel=CHAIN_TREL, fnom=FNOM):
    """DIV's first rise after the behavioural count reached 32 (at trel + 32 / fnom), in seconds."""
    _, _, _, div = div_rises(path, trel)
    if len(div) < 1:
        raise BenchError(f"{os.path.basename(path)}: DIV never rose after the release")
    delay = float(div[0] - trel - 32 / fnom)
    if not 0 < delay < 0.5e-9:
        raise BenchError(f"{os.path.basename(path)}: the output stage's delay {delay * 1e12:.1f} ps is outside 0-500 ps")
    return delay


def settle_deck(cb, fit, v0, latency, ref_delay, vrest, tstop, stage_delay, start=START_PS, preset=0.0):
    f0, k1, k2, vfit = fit
    tdel, trel, tsw, tshift = timing(ref_delay, latency, start)
    text = head("loop B: settling run, pll_front on transistors, behavioural oscillator and dividers")
    text += f".include {os.path.join(ROOT, 'spice', 'vcodiv_behav.spice')}\n"
    text += stimuli_params(cb, tdel, trel, tsw, tshift, vrest)
    text += f".include {os.path.join(ROOT, 'benches', 'common', 'loop_stimuli.spice')}\n"
    text += f"""xfront vdd 0 refin ena porb lcb4 lcb3 lcb2 lcb1 lcb0 lfb6 lfb5 lfb4 lfb3 lfb2 lfb1 lfb0 licp2 licp1 licp0
+ lvcoen lcpen lpre ldivrst lcmpck
+ cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0 vcoen divrst ibvco ibbuf
+ div refck clksys inwin above below up dn vctrl pll_front
xosc vctrl divb vdd 0 vcodiv_behav f0={f0} k1={k1} k2={k2} v0={vfit} fnom={FNOM} trel={trel}
+ tlat={latency - stage_delay} kedge={DIVB_KEDGE}
{DIV_STAGE}* the oscillator's bias input, as the vco cell loads it: a diode-connected NMOS
xmb ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.26u
xmo ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
.ic v(vctrl)={v0 - preset} v(xfront.xlpf.{LPF_C1_NODE})={v0 - preset}
"""
    text += reference_corners(tdel, tsw, tshift, tstop)
    vectors = ["v(refck)", "v(div)", "v(up)", "v(dn)", "v(vctrl)", f"v(xfront.xlpf.{LPF_C1_NODE})", "v(vdd)"]
    # KLU: where its operating point drops the presets (once at fast), run_deck falls back to the sparse solver
    return text + control("settle", vectors, SETTLE_TMAX, tolerances=SETTLE_TOLERANCES).replace("%TSTOP%", f"{tstop}")


def check_preset(value, preset, tol=2e-3):
    """A run's first C1 value must be its preset: where the operating point fails its usual methods, ngspice falls
    back to a transient start that drops the initial conditions, and still exits 0. None skips the check."""
    if value is None or preset is None:
        return
    if abs(value - preset) > tol:
        raise BenchError(f"C1 started at {value:.4f} V where it was preset to {preset:.4f} V: the operating point "
                         "lost the initial conditions")


def settle_cycles():
    """The settling run's reference edges: SETTLE_CYCLES from the fast-mode start, PLAIN_CYCLES for the plain step."""
    return PLAIN_CYCLES if plain_step() else SETTLE_CYCLES


def plain_step():
    """True where LOOP_PLAIN_STEP=1 asks for the plain step from the lock voltage."""
    text = os.environ.get("LOOP_PLAIN_STEP", "0")
    if text not in ("0", "1"):
        raise BenchError(f"LOOP_PLAIN_STEP must be 0 or 1, not {text!r}")
    return text == "1"


def settle_stop():
    """The settling run's end: settle_cycles() reference edges from edge 4 (the first after the release), and half a
    period for the last DIV edge."""
    return TDEL + (4 + settle_cycles() - 0.5) * TREF


def settle_figures(path, trel, v0=None):
    """lock_figures of the settling run (all settle_cycles() edges paired, the last 32 judged), with the end voltages."""
    wave = pllmeas.read_wrdata(path)
    t = wave["time"]
    if t[-1] < settle_stop() * (1 - 1e-6):
        raise BenchError(f"the settling run ended at {t[-1]:.4e} s, before {settle_stop():.4e} s")
    check_preset(wave[f"v(xfront.xlpf.{LPF_C1_NODE.lower()})"][0], v0)
    vdd = float(np.median(wave["v(vdd)"]))
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    fig = pllmeas.lock_figures(ref[ref > trel], div[div > trel], last=32)
    if fig["paired"] != settle_cycles():
        raise BenchError(f"{fig['paired']} paired reference edges in the settling run where it has {settle_cycles()}")
    fig["vctrl_end"] = float(wave["v(vctrl)"][-1])
    fig["c1_end"] = float(wave[f"v(xfront.xlpf.{LPF_C1_NODE.lower()})"][-1])
    return fig


# ---- C: ten reference cycles on transistors -----------------------------------------------------------------
TEN_RELEASE_EDGE = 1  # the ten-cycle runs release DIVRST after REFCK's edge 1, as lock_tt does: the whole transistor
                      # loop costs about 5 s of CPU a ns, and two more periods before the release in each of the
                      # three runs measured nothing (the tank starts from its kick and the dividers are held)


LEAD_EDGE = TEN_RELEASE_EDGE + 6   # the one ten-cycle run moves the reference again before this edge: five lag
                                   # cycles, then five with DIV leading


def lead_move_time():
    """When the run stops to move the reference for the lead half: a quarter period before LEAD_EDGE, in its low
    half (a move of up to a quarter period keeps it there)."""
    return TDEL + (LEAD_EDGE - 0.25) * TREF


def lead_control(lead_ps):
    """The run stops at lead_move_time(), reads the last REFCK and DIV rises so far (the lag half's last pair) and
    moves the reference so the next DIV edge leads by lead_ps, then resumes. A measure that fails leaves its
    vector unset, and the move's line then fails the run."""
    return (f"stop when time = {lead_move_time()}\n", f"""let half = 0.5*v(vdd)[0]
meas tran ref_last when v(refck)=$&half rise=LAST
meas tran div_last when v(div)=$&half rise=LAST
let lag_last = div_last - ref_last
let move_ns = (lag_last + {lead_ps * 1e-12}) * 1e9
echo "lead move: last lag $&lag_last s, reference moved $&move_ns ns"
alter vmove dc = $&move_ns
resume
""")


def ten_deck(name, cb, vctrl, vc1, latency, ref_delay, vrest, start_ps, tshift=None, tstop=None, lead_ps=None):
    """A whole-loop run from trel's release; tshift, when given, replaces the planned move of the reference, and
    lead_ps, when given, moves it again before LEAD_EDGE so DIV then leads by lead_ps."""
    tdel, trel, tsw, planned = timing(ref_delay, latency, start_ps, TEN_RELEASE_EDGE)
    if tshift is not None:
        tsw = move_time(tshift, TEN_RELEASE_EDGE + 1)
    else:
        tshift = planned
    if tstop is None:
        # the pump idles from about 0.5 ns after the last pair, where the lead half's charge is read
        tstop = trel + 11 * TREF + latency + 1.0e-9
    title = f"start error {start_ps:+.0f} ps" + (f", then {-lead_ps:+.0f} ps" if lead_ps is not None else "")
    text = head(f"loop C: ten reference cycles on transistors, {title}")
    text += stimuli_params(cb, tdel, trel, tsw, tshift, vrest)
    text += f".include {os.path.join(ROOT, 'benches', 'common', 'loop_stimuli.spice')}\n"
    text += f"""xpll vdd 0 refin ena porb lcb4 lcb3 lcb2 lcb1 lcb0 lfb6 lfb5 lfb4 lfb3 lfb2 lfb1 lfb0 licp2 licp1 licp0
+ lvcoen lcpen lpre ldivrst lcmpck
+ ckp ckn refck clksys div cntck inwin above below up dn vctrl pll_core
xlp ckp 0 cparasitic C=50f
xln ckn 0 cparasitic C=50f
xl9 yl9 cntck vddl 0 sg13g2_inv_1
* the tank's start: a 40 fC differential kick (about 40 mV), a stand-in for the noise that starts a real oscillator.
* An initial condition would set the tank's DC level too, which sits below VDD by RCT's drop
IKICK xpll.xosc.outn xpll.xosc.outp pulse(0 1m 10p 10p 10p 30p 1)
.ic v(vctrl)={vctrl} v(xpll.xfront.xlpf.{LPF_C1_NODE})={vc1}
"""
    vectors = ["v(refck)", "v(div)", "v(ckp)", f"v(xpll.xfront.xlpf.{LPF_C1_NODE})", "v(vctrl)", "v(vdd)"]
    deck = control(name, vectors, "4p").replace("%TSTOP%", f"{tstop}")
    if lead_ps is not None:
        before, after = lead_control(lead_ps)
        deck = deck.replace("tran 1p", before + "tran 1p", 1)
        deck = deck.replace(f"wrdata {name}.txt", after + f"wrdata {name}.txt", 1)
    return text + deck, trel


def probe_shift(path, trel, start_ps, tdel=None, edge=TEN_RELEASE_EDGE + 1):
    """The reference move that puts REFCK's first edge after the release start_ps ahead of the first DIV edge.

    The probe run is the ten-cycle run cut just after its first DIV edge, with the reference unmoved: the first
    DIV edge depends on the oscillator's phase at the release (up to a VCO period or two), which no bench before
    it can know, while REFCK's edges before the move give the reference buffer's delay in place. The run is
    deterministic, so the ten-cycle runs that follow have the same first DIV edge.
    """
    tdel = TDEL if tdel is None else tdel
    wave, t, vdd, div = div_rises(path, trel)
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    ref = ref[(ref > tdel) & (ref < trel)]
    if len(div) < 1 or len(ref) < 1:
        raise BenchError(f"{os.path.basename(path)}: no DIV edge after the release, or no REFCK edge before it")
    delay = float(np.median(ref - (tdel + np.round((ref - tdel) / TREF) * TREF)))
    k = int(np.round((div[0] - start_ps * 1e-12 - tdel - delay) / TREF))
    if k != edge:
        raise BenchError(f"the first DIV edge pairs with reference edge {k}, where the bench moves edge {edge}")
    return float(div[0] - start_ps * 1e-12 - delay - (tdel + k * TREF))


def ten_halves(path, trel, c1_f, c2_f, vc1=None):
    """The one ten-cycle run's figures: (VCO cycles between successive DIV edges, the pump's net charge in the lag
    half and in the lead half, the first error of each half).

    The lag half runs from half a period before DIV's first edge to the second move (lead_move_time()), the lead
    half from there to the run's end; the pump idles at all three instants."""
    wave, t, vdd, div = div_rises(path, trel)
    if len(div) < 11:
        raise BenchError(f"{os.path.basename(path)}: {len(div)} DIV edges after release; ten cycles need 11")
    ckp = pllmeas.crossings(t, wave["v(ckp)"], vdd / 2, "rise")
    counts = pllmeas.counts_between(ckp, div[:11])
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    ref_times, errors = pllmeas.pfd_errors(ref[ref > trel], div[:11])
    t_move = lead_move_time()
    lag = errors[ref_times < t_move]
    lead = errors[ref_times > t_move]
    if len(lag) < 4 or len(lead) < 4:
        raise BenchError(f"{os.path.basename(path)}: {len(lag)} lag and {len(lead)} lead pairs; the halves need 4 each")
    c1 = wave[f"v(xpll.xfront.xlpf.{LPF_C1_NODE.lower()})"]
    check_preset(c1[0], vc1)
    t_start = div[0] - TREF / 2
    if t_start <= trel:
        raise BenchError(f"{os.path.basename(path)}: DIV's first edge comes less than half a period after release")
    q_lag = pllmeas.net_charge(t, c1, wave["v(vctrl)"], c1_f, c2_f, t_start, t_move)
    q_lead = pllmeas.net_charge(t, c1, wave["v(vctrl)"], c1_f, c2_f, t_move, t[-1])
    return counts, q_lag, q_lead, float(lag[0]), float(lead[0])


def settle_run(folder, cb, fit, v0, latency, ref_delay, vrest, stage_delay, start=START_PS, preset=0.0):
    """B: the settling run and its figures."""
    settle = settle_deck(cb, fit, v0, latency, ref_delay, vrest, settle_stop(), stage_delay, start, preset)
    # about 330 time points a reference period at about 28 ms each (tt, 532 transistors)
    settle_path = run_deck(folder, "settle", settle, preset=(f"v(xfront.xlpf.{LPF_C1_NODE})", v0 - preset))
    return settle_figures(settle_path, trel=timing(ref_delay, latency, start)[1], v0=v0 - preset)


def ten_run(folder, cb, v0, latency, ref_delay, vrest, probe_path, trel_c, c1_f, c2_f):
    """C: ten cycles from C1 = VCTRL = v0, the reference moved from the probe so DIV lags by SIGN_PS, then moved in
    the run from its own last lag pair so DIV leads by LEAD_PS."""
    shift = probe_shift(probe_path, trel_c, SIGN_PS)
    deck, trel_c = ten_deck("ten", cb, v0, v0, latency, ref_delay, vrest, SIGN_PS, tshift=shift, lead_ps=LEAD_PS)
    return ten_halves(run_deck(folder, "ten", deck, preset=(f"v(xpll.xfront.xlpf.{LPF_C1_NODE})", v0)),
                      trel_c, c1_f, c2_f, v0)


def model_lane(folder, vdd):
    """D's first part: the model's parameters at this corner (model/characterise.py, one ngspice run at a time
    here) and the model's build. Returns (binary, parameter file)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import characterise
    import runmodel
    characterise.WORKERS = 1
    char_folder = os.path.join(folder, "model")
    os.makedirs(char_folder, exist_ok=True)
    characterise.characterise(char_folder, vdd, log=lambda text: print(f"loop: characterise: {text}",
                                                                        file=sys.stderr))
    binary = runmodel.build(os.path.join(folder, "model_build"))
    return binary, os.path.join(char_folder, "model.params")


def read_params(path):
    """The model's parameter file (model/loopcalc.py reads it)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loopcalc
    return loopcalc.read_params(path)


def settle_preset(start_s, params, v0, vdd, r_ohm, c1_f, c2_f, kvco):
    """(the fast-mode preset, the pump's zero at v0) for a start of start_s. The loop settles at the pump's zero
    (the error of no net charge, interpolated at v0 between VLO, VMID and VHI), so the step it works off runs from
    the start to that zero, at the pump's charge per ps on that side of it."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import characterise
    presets = characterise.pfd_cp.PRESETS
    zeros = [params[f"cp_zero_{name}_s"] for name, _ in presets]
    zero = float(np.interp(v0, [share * vdd for _, share in presets], zeros))
    step = start_s - zero
    gain = params["cp_iup_a"] if step > 0 else params["cp_idn_a"]
    return pllmeas.fast_mode_preset(step, gain, r_ohm, c1_f, c2_f, kvco, TREF, FNOM), zero


def model_step(binary, params, start_ps, cycles, preset_mv):
    """D's second part: the model's step scenario from the settling run's start error and preset; its PFD errors
    with the pump on, one a reference edge from the first after the release."""
    import runmodel
    result = runmodel.run(binary, params, "step", start_ps=start_ps, cycles=cycles,
                          icp=4 * ICP[0] + 2 * ICP[1] + ICP[2], preset_mv=preset_mv)
    edges = result["edges"]
    return edges["err"][edges["closed"] == 1]


def model_static(run_errors, model_errors, last=32):
    """(the model's mean error, that less the run's) over the run's last `last` reference edges, the same edges in
    both (index 0: the first after the release); the model must give at least as many edges as the run."""
    run = np.asarray(run_errors, dtype=float)
    model = np.asarray(model_errors, dtype=float)
    if len(run) < last or len(model) < len(run):
        raise pllmeas.MeasureError(f"{len(model)} model edges and {len(run)} of the run for a mean over {last}")
    run_mean = float(np.mean(run[len(run) - last:]))
    model_mean = float(np.mean(model[len(run) - last:len(run)]))
    if not (math.isfinite(run_mean) and math.isfinite(model_mean)):
        raise pllmeas.MeasureError("an error of the run or the model is not finite")
    return model_mean, model_mean - run_mean


def start_ps():
    """The settling run's start error: START_PS, or LOOP_START_PS where set (a number of magnitude 50-200 ps)."""
    text = os.environ.get("LOOP_START_PS")
    if text is None:
        return START_PS
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"LOOP_START_PS is not a number: {text!r}") from None
    if not 50 <= abs(value) <= 200:
        raise BenchError(f"LOOP_START_PS {value} ps lies outside 50-200 ps either side")
    return value


def main():
    # below lock_tt's priority: lock_tt is CI's longest bench, and this bench's runs side by side would otherwise
    # take cores from it (the work and its results are the same)
    os.nice(LOWER_PRIORITY)
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    start = start_ps()
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        ref_future = pool.submit(run_deck, folder, "refdelay", refbuf_deck(vdd))
        lpf_future = pool.submit(run_deck, folder, "lpf_z", lpf_deck())
        chain_future = pool.submit(run_deck, folder, "divchain", chain_deck(vdd))
        cb, fit, v0, latency, points = fit_oscillator(folder, vdd, pool)
        ref_delay, vrest = refbuf_settled(ref_future.result())
        r_ohm, c1_f, c2_f = lpf_from(lpf_future.result())
        kvco = fit[1] + 2 * fit[2] * (v0 - fit[3])
        # C starts in lock from A's fit (C1 = VCTRL = V0), so it needs only its probe; the lag and lead runs wait
        # for it. D's characterisation comes before B, whose preset takes the pump's zero and gain from it
        probe, trel_c = ten_deck("ten_probe", cb, v0, v0, latency, ref_delay, vrest, 0.0,
                                 tstop=timing(ref_delay, latency, 0.0, TEN_RELEASE_EDGE)[1] + TREF + latency + 0.6e-9)
        probe_future = pool.submit(run_deck, folder, "ten_probe", probe,
                                   preset=(f"v(xpll.xfront.xlpf.{LPF_C1_NODE})", v0))
        stage_delay = chain_delay(chain_future.result())

        def model_then_settle():
            built, failure, zero = None, None, 0.0
            try:
                built = model_lane(folder, vdd)
            except Exception as error:       # CharError, ModelError: D fails alone (below)
                if type(error).__name__ not in ("CharError", "ModelError", "MeasureError"):
                    raise
                failure = error
            if plain_step():
                preset = 0.0
            elif built is None:
                # no pump figures: the preset from the code's current and a zero at no error
                preset = pllmeas.fast_mode_preset(start * 1e-12, ICP_A, r_ohm, c1_f, c2_f, kvco, TREF, FNOM)
            else:
                preset, zero = settle_preset(start * 1e-12, read_params(built[1]), v0, vdd, r_ohm, c1_f, c2_f, kvco)
            fig = settle_run(folder, cb, fit, v0, latency, ref_delay, vrest, stage_delay, start, preset)
            return fig, built, failure, preset, zero

        first = pool.submit(model_then_settle)
        ten_future = pool.submit(lambda: ten_run(folder, cb, v0, latency, ref_delay, vrest, probe_future.result(),
                                                 trel_c, c1_f, c2_f))
        settle_fig, built, model_failure, preset, zero = first.result()
        counts, q_lag, q_lead, first_lag, first_lead = ten_future.result()
        # the model's failure leaves agreement_pct unprinted (its row then has no value and fails) and the
        # transistor figures standing; a failed transistor run fails the whole bench
        model_errors = None
        try:
            if built is not None:
                model_errors = model_step(*built, settle_fig["errors"][0] * 1e12, settle_cycles(), preset * 1e3)
                agreement = pllmeas.agreement_pct(settle_fig["errors"], model_errors)
                model_mean, model_diff = model_static(settle_fig["errors"], model_errors)
        except Exception as error:       # CharError, ModelError and the model's measures
            if type(error).__name__ not in ("CharError", "ModelError", "MeasureError"):
                raise
            model_errors, model_failure = None, error
    settle_drift = pllmeas.drift(settle_fig["times"], settle_fig["errors"], r_ohm, c1_f, last=32)
    count = int(counts[np.argmax(np.abs(counts - 32))])
    # DIV lagging (positive error): the oscillator is slow, so the pump must charge the filter up; leading: down.
    # Each half must also have started with its sign, inside the lock window
    lag_ok = 0 < first_lag <= 50e-12 and q_lag > 0
    lead_ok = -50e-12 <= first_lead < 0 and q_lead < 0
    sign_ok = int(lag_ok and lead_ok)
    lines = [
        pllmeas.figure("settle_error_ps", settle_fig["worst_error"] * 1e12),
        pllmeas.figure("settle_drift_ps", settle_drift * 1e12),
        pllmeas.figure("start_error_ps", settle_fig["start_error"] * 1e12),
        pllmeas.figure("count", count),
        pllmeas.figure("sign_ok", sign_ok),
        pllmeas.figure("settle_mean_error_ps", settle_fig["mean_error"] * 1e12),
        pllmeas.figure("q_lag_fc", q_lag * 1e15),
        pllmeas.figure("q_lead_fc", q_lead * 1e15),
        pllmeas.figure("ten_start_lag_ps", first_lag * 1e12),
        pllmeas.figure("ten_start_lead_ps", first_lead * 1e12),
        pllmeas.figure("band_code", cb),
        pllmeas.figure("kvco_mhz_per_v", fit[1] / 1e6),
        pllmeas.figure("vctrl_5ghz_v", v0),
        pllmeas.figure("settle_preset_mv", preset * 1e3),
        pllmeas.figure("settle_zero_ps", zero * 1e12),
        pllmeas.figure("vctrl_settled_v", settle_fig["vctrl_end"]),
        pllmeas.figure("c1_settled_v", settle_fig["c1_end"]),
        pllmeas.figure("divider_latency_ps", latency * 1e12),
        pllmeas.figure("div_stage_delay_ps", stage_delay * 1e12),
        pllmeas.figure("refbuf_delay_ps", ref_delay * 1e12),
        pllmeas.figure("lpf_r_kohm", r_ohm / 1e3),
        pllmeas.figure("lpf_c1_pf", c1_f * 1e12),
    ]
    if model_errors is not None:
        lines += [
            pllmeas.figure("agreement_pct", agreement),
            pllmeas.figure("model_mean_error_ps", model_mean * 1e12),
            pllmeas.figure("model_error_diff_ps", model_diff * 1e12),
            pllmeas.figure("model_start_error_ps", model_errors[0] * 1e12),
            pllmeas.figure("model_settle_error_ps",
                           np.max(np.abs(model_errors[settle_cycles() - 32:settle_cycles()])) * 1e12),
        ]
    else:
        print(f"loop: no agreement_pct: the model failed: {model_failure}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pllmeas.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop: no figures: {error}", file=sys.stderr)
        sys.exit(1)

