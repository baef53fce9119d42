"""Characterisation of horizonclock's blocks for the real-number model (interfaces, section 5).

At the corner that signoff sets ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD), short ngspice runs of the
transistor cells (at most two at a time, one thread each) give every key of the model's parameter file, which is
written to $SIGNOFF_DIR/model.params. Nothing is cached: every figure comes from a run made here, now.

What is run (all transistor cells; kit buffers stand for the logic's outputs, bench sources only at the edges):
  refbuf  the reference buffer alone, a 156.25 MHz square wave from 50 ohm: REFIN edge to REFCK edge.
  pfd_cp  bench pfd_cp's measure (benches/pfd_margin.py, tools/phasefront.py) in the folder pfd_cp, its runs one at a
          time: the PFD, lock detector, pump with the bias cell and filter driven by the loop's own edges (REF
          through the reference buffer, DIV through the divider's output stage). The error of zero net charge at
          VCTRL = VLO, VMID and VHI (cp_zero_vlo_s, cp_zero_vmid_s, cp_zero_vhi_s), the charge per second of error
          50 ps above and below VMID's zero (cp_iup_a: DIV lagging more, UP alone in the model's pump; cp_idn_a:
          leading more, DN alone; that 50 ps is the model's knee, cp_knee_s), the charge per second beyond the
          knee that reaches the charge of blocks 100 ps out (cp_iup_far_a, cp_idn_far_a), and the lock detector's
          window read cycle by cycle from its own flip-flop (lockdet_win_lag_s: DIV lagging, lockdet_win_lead_s:
          leading). All are errors at the PFD's inputs.
  pfd     PFD with the lock detector and the pump's switch latches as its loads, REF and DIV through kit buffers,
          DIV lagging and leading in turn: the reset pulse is the later output's pulse (both high), the mean of
          DN's with DIV lagging and UP's with DIV leading, in the third and fourth cycles.
  cp      the pump with the bias cell at code 010, VCTRL held by a source, operating points: UP and DN currents at
          VMID (in the file's notes only), at VLO and VHI (the charge's relative slope per volt, from the mean of
          the two), leakage with CPEN low (the value of largest magnitude of VLO, VMID and VHI, with its sign). The
          slope is a DC figure.
  lpf     the filter alone, an AC run: C1 + C2 at 1 kHz, C2 at 10 GHz, R at 1 MHz.
  bias    the bias cell into diode loads, ENA rising: the time until IBVCO stays within 2 % of its final value.
  fine    one fine cell alone, oscillator off, its FB from a kit buffer stepped up and down: the 10-90 % time of
          its varactors' control node, the faster of the two edges.
  cmpwin  two window comparators with the bias cell's VLO and VHI, VCTRL ramped across each threshold at 1 mV a
          decision (CMPCK at 78 MHz): the VCTRL-referred threshold is VHI (VLO) plus the comparator's own input
          difference (after its RC section) mid-way between the decision that flips and the one before.
  vco     oscillator, coil (pi model), output buffer and div2 (held in reset) with the bias cell; a differential
          current kick starts the tank. Bands CB 0, 7, 24 and 31 at VMID with the fine bank at mid-code are
          fitted to the tank equation f = 1 / (2 pi sqrt(L C)) with the coil's inductance L (read from the
          coil's model), C linear in CB<2:0> and CB<4:3>. The band nearest 5.000 GHz is then run at VCTRL = VMID,
          VLO and VHI (a run each from its operating point, 8.5 ns from the kick, measured over its last 1.5 ns),
          which gives C(VCTRL) to second order over the lock window. For the model bench the same band also runs a
          step (SLOPE_STEP) either side of each of those levels: the tuning curve whose local slope is the loop's
          Kvco (model/loopcalc.py). That band is held back from the band fit: its frequency at VMID before the
          dividers' release, against the fit's, is printed (vco_fit_err_mhz). The same band with
          all seven fine cells on, and with none (the start-up run), gives one fine cell's capacitance. The
          start-up run enables VCOEN with a small kick (a stand-in for noise): VCOEN to the last cycle whose
          amplitude is more than 5 % from its final value.
  div     the held-back band at VMID with the dividers (pll_osc) released 9 ns after the kick, once the tank
          swings fully: div_first_cycles is the number of CKDIV rises from the release (DIVRST at the dividers) to
          the first DIV rise, and div_latency_s the time from the last of them to that rise. Measured at the band
          of 5 GHz, where the loop uses it. The held-back band is the band nearest 5 GHz unless that band is a
          fitted one; then this run's VMID reading is that band's too, and the run ends at the first DIV rise.
A frequency is read only once the amplitude has settled (the two halves of its window within 2 %), and every
run's log is checked for ngspice's failures and its end time. Any failure raises CharError: no file is written.

Used by benches/model.py and benches/loop.py through characterise(); run alone: python3 model/characterise.py.
"""
import concurrent.futures
import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import phasefront, pllmeas  # noqa: E402

# bench pfd_cp's measure of the phase path with the loop's own edges
_SPEC = importlib.util.spec_from_file_location("pfd_cp_bench", os.path.join(ROOT, "benches", "pfd_margin.py"))
pfd_cp = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(pfd_cp)

TREF = 6.4e-9          # reference period, 156.25 MHz
FNOM = 5.0e9           # the oscillator's target
NDIV = 32              # the loop's division ratio
ICP_BITS = (0, 1, 0)   # ICP2..ICP0: the default code 2, 375 uA (interfaces, section 2)
FB_CELLS = 7           # fine cells, thermometer
FB_MID = 3             # fine cells on at mid-code (FB = 0000111)
FIT_BANDS = (0, 7, 24, 31)     # bands fitted at VMID: CB<2:0> 0 and 7 against CB<4:3> 0 and 3
KICK_BIG = "6m"        # the band runs' kick: the tank starts near its final swing (settled in 3 ns at tt)
KICK_SMALL = "2m"      # the start-up run's kick, as the vco bench's (a stand-in for the noise of a real start)
STEP = "4p"            # 50 steps a cycle at 5 GHz
WORKERS = 2            # ngspice processes at a time
FATAL = ("Timestep too small", "timestep too small", "simulation(s) aborted", "Transient solution failed",
         "Error: no such vector", "could not find a valid modelname", "Unable to find definition", "Error:",
         "unknown subckt")
KEYS = ("tref_s", "vdd_v", "refbuf_delay_s", "pfd_reset_s", "cp_iup_a", "cp_idn_a", "cp_zero_vlo_s",
        "cp_zero_vmid_s", "cp_zero_vhi_s", "cp_slope_per_v", "cp_leak_a", "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f",
        "vco_l_h", "vco_c0_f", "vco_ccb_lsb_f", "vco_ccb_msb_f", "vco_cfb_f", "vco_cv1_f_per_v",
        "vco_cv2_f_per_v2", "vco_start_s", "div_first_cycles", "div_latency_s", "cmp_vlo_v", "cmp_vhi_v",
        "lockdet_win_lead_s", "lockdet_win_lag_s", "bias_start_s", "vco_fb_slew_s", "cp_knee_s", "cp_iup_far_a",
        "cp_idn_far_a")


class CharError(Exception):
    """A run or a measurement of the characterisation failed."""


# ---- pure functions (tests/test_characterise.py) -------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix ('0.5n' -> 5e-10, '2meg' -> 2e6)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*\s*",
                         text.lower()) if text else None
    if not match:
        raise CharError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def coil_inductance(text):
    """The coil's differential inductance from its pi model: the two halves' inductors in series."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*L(\w+)\s+\S+\s+\S+\s+(\S+)", line, re.IGNORECASE)
        if match:
            values[match.group(1)] = match.group(2)
    params = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE))
    if len(values) != 2:
        raise CharError(f"the coil's model has {len(values)} inductors where two halves are expected")
    total = 0.0
    for value in values.values():
        value = value.strip("{}'")
        total += spice_number(params[value]) if value in params else spice_number(value)
    if not 1e-11 < total < 1e-7:
        raise CharError(f"the coil's inductance {total:.3e} H is implausible")
    return total


def tank_cap(freq, ind):
    """C of a tank of inductance ind that resonates at freq: f = 1 / (2 pi sqrt(L C))."""
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0) or ind <= 0:
        raise CharError("a frequency or the inductance is not positive")
    return 1.0 / ((2 * math.pi * freq) ** 2 * ind)


def tank_freq(cap, ind):
    cap = np.asarray(cap, dtype=float)
    if np.any(cap <= 0) or ind <= 0:
        raise CharError("a capacitance or the inductance is not positive")
    return 1.0 / (2 * math.pi * np.sqrt(ind * cap))


def band_bits(cb):
    """(CB<2:0>, CB<4:3>) of a band code."""
    if not 0 <= int(cb) <= 31 or int(cb) != cb:
        raise CharError(f"band code {cb} outside 0..31")
    return int(cb) & 7, int(cb) >> 3


def fit_bands(points, ind):
    """Least-squares fit of C = c + lsb * CB<2:0> + msb * CB<4:3> to [(cb, f)] at one VCTRL and fine code.

    Returns (c, lsb, msb, largest residual in Hz). Needs both fields varied and more points than unknowns.
    """
    if len(points) < 4:
        raise CharError(f"{len(points)} bands: the band fit needs at least 4")
    rows = np.array([[1.0, *band_bits(cb)] for cb, _ in points])
    if np.linalg.matrix_rank(rows) < 3:
        raise CharError("the fitted bands do not vary CB<2:0> and CB<4:3> independently")
    freqs = np.array([f for _, f in points], dtype=float)
    caps = tank_cap(freqs, ind)
    coef, *_ = np.linalg.lstsq(rows, caps, rcond=None)
    if coef[1] <= 0 or coef[2] <= 0:
        raise CharError(f"a coarse step came out with no capacitance (lsb {coef[1]:.3e} F, msb {coef[2]:.3e} F)")
    residual = float(np.max(np.abs(tank_freq(rows @ coef, ind) - freqs)))
    return float(coef[0]), float(coef[1]), float(coef[2]), residual


def fit_cv(volts, freqs, vmid, ind):
    """C(V) = c_mid + cv1 (V - VMID) + cv2 (V - VMID)^2 fitted to one band's VCTRL levels; returns (c_mid, cv1, cv2)."""
    volts = np.asarray(volts, dtype=float)
    if len(volts) < 3 or len(np.unique(volts)) != len(volts) or len(volts) != len(freqs):
        raise CharError("C(VCTRL) needs at least three distinct levels, each with a frequency")
    caps = tank_cap(freqs, ind)
    cv2, cv1, c_mid = np.polyfit(volts - vmid, caps, 2)
    if cv1 >= 0:
        raise CharError(f"the capacitance does not fall with VCTRL (cv1 {cv1:.3e} F/V): frequency must rise")
    fitted = tank_freq(c_mid + cv1 * (volts - vmid) + cv2 * (volts - vmid) ** 2, ind)
    return float(c_mid), float(cv1), float(cv2), float(np.max(np.abs(fitted - np.asarray(freqs))))


def zero_rises(t, v):
    """Rising zero crossings of a differential signal."""
    return pllmeas.crossings(t, v, 0.0, "rise")


def cycle_peaks(t, v):
    """(time, peak |v|) for each half cycle between successive zero crossings."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sign = v > 0
    cuts = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    if len(cuts) < 3:
        raise CharError("fewer than two half cycles: the oscillator does not oscillate")
    times, peaks = [], []
    for a, b in zip(cuts[:-1], cuts[1:]):
        k = a + int(np.argmax(np.abs(v[a:b])))
        times.append(t[k])
        peaks.append(abs(v[k]))
    return np.array(times), np.array(peaks)


def settled_frequency(t, v, t0, t1, tol=0.02):
    """Frequency of a differential oscillation over [t0, t1], only once its amplitude has settled.

    The window's two halves must have mean amplitudes within tol of each other, and the amplitude must exceed
    50 mV; otherwise the run has not settled (or does not oscillate) and no frequency is given.
    """
    times, peaks = cycle_peaks(t, v)
    mid = 0.5 * (t0 + t1)
    first = peaks[(times >= t0) & (times < mid)]
    second = peaks[(times >= mid) & (times <= t1)]
    if len(first) < 4 or len(second) < 4:
        raise CharError(f"too few cycles in {t0:.3e}..{t1:.3e} s to judge the amplitude")
    a1, a2 = float(np.mean(first)), float(np.mean(second))
    if a2 < 0.05:
        raise CharError(f"amplitude {a2:.3f} V: the oscillator has not started")
    if abs(a2 - a1) > tol * a2:
        raise CharError(f"amplitude {a1:.4f} -> {a2:.4f} V over {t0:.3e}..{t1:.3e} s: not settled")
    edges = zero_rises(t, v)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 3:
        raise CharError("fewer than three rising crossings in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0]), a2


def start_time(t, v, t_enable, t_final, tol=0.05):
    """From t_enable until the amplitude stays within tol of its final value (mean of the peaks after t_final)."""
    times, peaks = cycle_peaks(t, v)
    final = peaks[times >= t_final]
    if len(final) < 4:
        raise CharError("too few cycles after the start-up window to know the final amplitude")
    amp = float(np.mean(final))
    if amp < 0.05:
        raise CharError(f"final amplitude {amp:.3f} V: the oscillator did not start")
    if np.ptp(final) > tol * amp:
        raise CharError("the amplitude still moves at the end of the start-up run")
    outside = np.nonzero((np.abs(peaks - amp) > tol * amp) & (times >= t_enable))[0]
    if len(outside) == 0:
        raise CharError("the amplitude was within its band from the enable: no start-up seen")
    last = times[outside[-1]]
    if last >= t_final:
        raise CharError("the amplitude left its band inside the final window")
    return float(last - t_enable)


def div_count(ck_rises, t_release, div_rises):
    """The dividers' first DIV edge after a release: (VCO cycles, latency). The cycles are the clock's rises from
    the release up to the first DIV rise; the latency is the time from the last of them to that DIV rise."""
    ck = np.asarray(ck_rises, dtype=float)
    div = np.asarray(div_rises, dtype=float)
    div = div[div > t_release]
    if len(div) == 0:
        raise CharError("DIV never rose after the release")
    counted = ck[(ck > t_release) & (ck < div[0])]
    if len(counted) == 0:
        raise CharError("DIV rose before the clock's first rise after the release")
    return len(counted), float(div[0] - counted[-1])


def pump_figures(ops, vlo, vmid, vhi):
    """From {(side, level): current into VCTRL}: Iup, Idn at VMID, relative slope per volt, signed leakage."""
    try:
        iup, idn = ops[("up", "mid")], -ops[("dn", "mid")]
        mean_lo = 0.5 * (ops[("up", "lo")] - ops[("dn", "lo")])
        mean_hi = 0.5 * (ops[("up", "hi")] - ops[("dn", "hi")])
        leaks = [ops[("off", level)] for level in ("lo", "mid", "hi")]
    except KeyError as error:
        raise CharError(f"a pump operating point is missing: {error}") from None
    if iup <= 0 or idn <= 0:
        raise CharError(f"the pump's UP or DN current has the wrong sign ({iup:.3e}, {idn:.3e} A)")
    if not vlo < vmid < vhi:
        raise CharError("VLO, VMID and VHI are not in order")
    slope = (mean_hi - mean_lo) / ((vhi - vlo) * 0.5 * (iup + idn))
    leak = float(leaks[int(np.argmax(np.abs(leaks)))])
    return iup, idn, float(slope), leak


ZERO_LEVELS = (("vlo", 0.35), ("vmid", 0.5), ("vhi", 0.65))   # VCTRL of the pump's zeros, shares of vdd, as
                                                              # bench pfd_cp presets them and pll_cp reads them
PUMP_FIGURES = ("static_vlo", "static_vmid", "static_vhi", "gain_up", "gain_dn", "gain_up_far", "gain_dn_far",
                "window_up", "window_dn")
ZERO_LIMIT = 100e-12   # the model's plausible range of a zero (pll_params)


def pump_params(figures):
    """The model's pump and lock-detector keys from bench pfd_cp's figures (its measure with window and sides):
    the zero at VLO, VMID and VHI, the charge per second of error above the zero (DIV lagging more: UP alone) and
    below it (DN alone), near the zero and beyond the knee (bench pfd_cp's SIDE_PS), and the window's edges with
    DIV leading (window_dn) and lagging (window_up)."""
    missing = [name for name in PUMP_FIGURES if name not in figures]
    if missing:
        raise CharError(f"pfd_cp gave no {', '.join(missing)}")
    values = {}
    for name in PUMP_FIGURES:
        try:
            values[name] = float(figures[name])
        except (TypeError, ValueError):
            raise CharError(f"pfd_cp: {name} = {figures[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise CharError(f"pfd_cp: {name} is not finite")
    for name in ("gain_up", "gain_dn", "gain_up_far", "gain_dn_far", "window_up", "window_dn"):
        if values[name] <= 0:
            raise CharError(f"pfd_cp: {name} = {values[name]:.3e} is not positive")
    for name, _ in ZERO_LEVELS:
        if abs(values[f"static_{name}"]) >= ZERO_LIMIT:
            raise CharError(f"pfd_cp: the zero at {name.upper()} {values[f'static_{name}']:.3e} s is implausible")
    return {"cp_iup_a": values["gain_up"], "cp_idn_a": values["gain_dn"], "cp_knee_s": pfd_cp.SIDE_PS * 1e-12,
            "cp_iup_far_a": values["gain_up_far"], "cp_idn_far_a": values["gain_dn_far"],
            "cp_zero_vlo_s": values["static_vlo"], "cp_zero_vmid_s": values["static_vmid"],
            "cp_zero_vhi_s": values["static_vhi"],
            "lockdet_win_lead_s": values["window_dn"], "lockdet_win_lag_s": values["window_up"]}


def bias_start(t, i, t_enable, tol=0.02):
    """ENA to the last time the current is outside tol of its final value (mean of the last tenth)."""
    t = np.asarray(t, dtype=float)
    i = np.abs(np.asarray(i, dtype=float))
    tail = i[t >= t[-1] - 0.1 * (t[-1] - t_enable)]
    final = float(np.mean(tail))
    if final <= 0 or np.ptp(tail) > tol * final:
        raise CharError("the bias current has not settled by the end of the run")
    outside = np.nonzero((np.abs(i - final) > tol * final) & (t >= t_enable))[0]
    if len(outside) == 0:
        raise CharError("the bias current was settled before ENA rose")
    return float(t[outside[-1]] - t_enable)


def slew_10_90(t, v, vdd, edge, t0=0.0):
    """10-90 % time of the first edge after t0 ('fall': from 90 % to 10 % of vdd; 'rise': 10 % to 90 %)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= t0
    first, second = (0.9, 0.1) if edge == "fall" else (0.1, 0.9)
    a = pllmeas.crossings(t[keep], v[keep], first * vdd, edge)
    if len(a) == 0:
        raise CharError(f"no {edge}ing edge through {first * 100:.0f} % after {t0:.3e} s")
    b = pllmeas.crossings(t[keep], v[keep], second * vdd, edge)
    b = b[b > a[0]]
    if len(b) == 0:
        raise CharError(f"the {edge}ing edge never reached {second * 100:.0f} %")
    return float(b[0] - a[0])


def write_params(path, params, notes):
    """The parameter file: every key once, SI units, comments first."""
    missing = [k for k in KEYS if k not in params]
    extra = [k for k in params if k not in KEYS]
    if missing or extra:
        raise CharError(f"parameter keys missing {missing} or unknown {extra}")
    for key in KEYS:
        if not math.isfinite(float(params[key])):
            raise CharError(f"{key} is not finite")
    lines = [f"# {note}" for note in notes]
    lines += [f"{key} {float(params[key]):.9g}" for key in KEYS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ---- running ngspice -----------------------------------------------------------------------------------
def env(name):
    value = os.environ.get(name)
    if not value:
        raise CharError(f"{name} is not set: run from signoff")
    return value


def head(title, header=None):
    """A deck's title and includes; header: a copy of signoff's header in its place (another temperature)."""
    return (f"* {title}\n.include {header or env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
            f".include {os.path.join(ROOT, 'spice', 'pll_core.spice')}\n")


STOPPED = "condition met: stop"   # ngspice's log line when a run's own stop condition ends it


def tran(name, tstop, vectors, step=STEP, stop=None):
    """The transient to tstop; stop: [(vector, '<' or '>', level)], all met at one time point end the run there
    (ngspice's `stop when`, which places no breakpoint on a node's value: the time points until then are the same)."""
    when = "".join(f" when {vector} {op} {level:.6g}" for vector, op, level in stop) if stop else ""
    return (f".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            + (f"stop{when}\n" if when else "")
            + f"tran 1p {tstop:.12g} 0 {step}\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")


def run_deck(folder, name, text, tstop=None):
    """Run one deck; returns the wrdata table (a transient, checked to have reached tstop) or the log's text."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text_log = open(log, errors="replace").read() if os.path.exists(log) else ""
    fatal = [mark for mark in FATAL if mark in text_log]
    if result.returncode != 0 or fatal:
        raise CharError(f"ngspice failed on {name} (exit {result.returncode}"
                        f"{', ' + fatal[0] if fatal else ''}); see {log}")
    if tstop is None:
        return text_log
    wave = pllmeas.read_wrdata(os.path.join(folder, f"{name}.txt"))
    check_end(name, float(wave["time"][-1]), tstop, text_log)
    return wave


def check_end(name, t_end, tstop, text_log):
    """A transient must reach tstop, unless its own stop condition ended it (ngspice logs that it was met)."""
    if t_end < tstop * (1 - 1e-6) and STOPPED not in text_log:
        raise CharError(f"{name} stopped at {t_end:.4e} s before its end {tstop:.4e} s")


def echoed(text, keys, name):
    """'key = value' lines that a deck echoed; each key must be there once, finite."""
    out = {}
    for key in keys:
        found = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CharError(f"{name}: {key} echoed {len(found)} times")
        try:
            out[key] = float(found[0])
        except ValueError:
            raise CharError(f"{name}: {key} = {found[0]!r} is not a number") from None
        if not math.isfinite(out[key]):
            raise CharError(f"{name}: {key} is not finite")
    return out


def levels(prefix, bits):
    """Logic levels at the inputs of the logic's kit buffers, one source each."""
    return "".join(f"V{prefix}{name} l{name} 0 {{{bit}*vdd}}\nxb{name} {name} l{name} vdd 0 sg13g2_buf_1\n"
                   for name, bit in bits)


def code_bits(cb, cells):
    if not 0 <= cells <= FB_CELLS:
        raise CharError(f"{cells} fine cells on: outside 0..{FB_CELLS}")
    bits = [(f"cb{k}", (cb >> k) & 1) for k in (4, 3, 2, 1, 0)]
    bits += [(f"fb{k}", int(k < cells)) for k in (6, 5, 4, 3, 2, 1, 0)]
    return bits


CODE_PINS = "cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0"


# ---- the decks ----------------------------------------------------------------------------------------
def refbuf_deck():
    tstop = 6 * TREF
    text = head("characterise: reference buffer delay")
    text += f"""VDD vdd 0 {{vdd}}
* a 156.25 MHz square wave from 50 ohm, resting at its mean until a quarter period before its first edge at 1 ns
BREF refsrc 0 v = 0.5*{{vdd}}*(1 + ((time > {1e-9 - TREF / 4}) ? tanh(30*sin(6.283185307179586*(time - 1e-9)/{TREF})) : 0))
RREF refsrc refin 50
VENA ena 0 {{vdd}}
VPORB porb 0 pulse(0 {{vdd}} 2n 50p 50p 1 2)
xref vdd 0 refin refck clksys ena porb refbuf
* loads: the PFD's and the lock detector's REF flip-flops and the logic's clock (inv_1: a flip-flop's clock pin)
xl1 yl1 refck vdd 0 sg13g2_inv_1
xl2 yl2 refck vdd 0 sg13g2_inv_1
xl3 yl3 clksys vdd 0 sg13g2_inv_1
"""
    return text + tran("refbuf", tstop, ["v(refck)", "v(vdd)"], "10p"), tstop


def refbuf_delay(wave):
    vdd = float(np.median(wave["v(vdd)"]))
    edges = pllmeas.crossings(wave["time"], wave["v(refck)"], vdd / 2, "rise")
    edges = edges[edges > 1e-9 + 1.5 * TREF]
    if len(edges) < 2:
        raise CharError("the reference buffer gave fewer than two REFCK edges after start-up")
    grid = 1e-9 + np.round((edges - 1e-9) / TREF) * TREF
    return float(np.median(edges - grid))


BIAS = """VENA ena 0 {vdd}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
"""
PUMP_AND_BIAS = BIAS + """* the bias cell's other outputs into the diode loads of the oscillator and the output buffer
xmb ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.26u
xmo ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
"""


# The PFD's reset pulse: DIV's offset from REF at the sources, lagging and leading in turn. At the PFD's inputs the
# two buffers' delays (their loads differ) move it by -8 (lag) and -10 ps (lead) at tt, to +14 and -14 ps, and by
# about -11 and -21 ps at slow. The later output's pulse shortens by about 0.4 ps per ps of offset.
PFD_OFFSETS = (22e-12, -4e-12) * 2
PFD_FIRST_READ = 2   # the cycles before start the PFD and lock detector from their operating point
PFD_EDGE = 30e-12    # REF's and DIV's source edges


def pfd_deck(vdd, offsets):
    """PFD with its loads (lock detector, the pump's switch latches), DIV offsets[k] from REF in cycle k."""
    tstop = 2e-9 + (len(offsets) - 1) * TREF + 1e-9   # 1 ns after the last cycle's edges
    waves = {}
    for name, shifts in (("ref", [0.0] * len(offsets)), ("div", offsets)):
        rises = [2e-9 + k * TREF + shift for k, shift in enumerate(shifts)]
        points = phasefront.square_pwl(rises, TREF / 2, PFD_EDGE, 0.0, 1e-9)
        waves[name] = phasefront.pwl_text(points, vdd)
    text = head("characterise: PFD with the lock detector and the pump's switch latches as its loads")
    text += f"""VDD vdd 0 {{vdd}}
VRF ref_s 0 pwl(
{waves['ref']}+ )
VDV div_s 0 pwl(
{waves['div']}+ )
* REF and DIV through the buffers that drive them in the loop (the reference buffer's last stage, the DIV retimer)
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
VRS rst 0 0
xpfd vdd 0 ref div up upb dn dnb rst pfd
xld vdd 0 up dn ref inwin lockdet
xsy q qn ref inwin vdd vdd 0 sg13g2_dfrbp_1
* the pump's switch latches: its bias cell and filter do not move the PFD's edges
{phasefront.PUMP_INPUTS}"""
    return text, tstop


def pfd_cycle(wave, cycle):
    """The PFD in one cycle of a run: (DIV less REF at its inputs, the width of the later output's pulse, which is
    the reset pulse: both high). The later output's pulse is its first rise after the later of that cycle's REF
    and DIV edges."""
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    rises = {name: pllmeas.crossings(t, wave[f"v({name})"], half, "rise") for name in ("ref", "div")}
    if len(rises["ref"]) <= cycle or len(rises["div"]) <= cycle:
        raise CharError(f"pfd: fewer than {cycle + 1} REF or DIV edges")
    t_ref, t_div = rises["ref"][cycle], rises["div"][cycle]
    offset = t_div - t_ref
    if abs(offset) > 0.25 * TREF:
        raise CharError(f"pfd: REF and DIV are {offset:.3e} s apart in cycle {cycle}: not paired")
    later = "dn" if offset > 0 else "up"
    node = wave[f"v({later})"]
    rise = pllmeas.crossings(t, node, half, "rise")
    rise = rise[(rise > max(t_ref, t_div)) & (rise < max(t_ref, t_div) + 0.5 * TREF)]
    if len(rise) != 1:
        raise CharError(f"pfd: {later.upper()} rose {len(rise)} times after the later edge of cycle {cycle}")
    fall = pllmeas.crossings(t, node, half, "fall")
    fall = fall[fall > rise[0]]
    if len(fall) == 0:
        raise CharError(f"pfd: {later.upper()} never fell in cycle {cycle}")
    return offset, float(fall[0] - rise[0])


def pfd_reset(wave, offsets, first=PFD_FIRST_READ):
    """The reset pulse from a run of DIV lagging and leading in turn: the mean of DN's pulse over the cycles with
    DIV lagging and UP's over those with DIV leading, from cycle `first` on (a 20 ps time step leaves a few ps of
    scatter on each edge)."""
    resets = {1: [], -1: []}
    for cycle in range(first, len(offsets)):
        offset, pulse = pfd_cycle(wave, cycle)
        if np.sign(offset) != np.sign(offsets[cycle]):
            raise CharError(f"pfd: DIV is {offset:.3e} s from REF in cycle {cycle}, planned {offsets[cycle]:.3e} s")
        resets[int(np.sign(offset))].append(pulse)
    if not (resets[1] and resets[-1]):
        raise CharError("pfd: the cycles read do not hold DIV both lagging and leading")
    return float(0.5 * (np.mean(resets[1]) + np.mean(resets[-1])))


def cp_deck(vdd):
    text = head("characterise: pump currents and leakage at code 010")
    text += f"""VDD vdd 0 {{vdd}}
{PUMP_AND_BIAS}VUPS lup 0 0
VDNS ldn 0 0
VENS lcpen 0 {{vdd}}
xbu up lup vdd 0 sg13g2_buf_1
xbui upb up vdd 0 sg13g2_inv_1
xbd dn ldn vdd 0 sg13g2_buf_1
xbdi dnb dn vdd 0 sg13g2_inv_1
xbe cpen lcpen vdd 0 sg13g2_buf_1
{levels('c', [('icp2', ICP_BITS[0]), ('icp1', ICP_BITS[1]), ('icp0', ICP_BITS[2]), ('pre', 0)])}VCT vctrl 0 {{vdd/2}}
xcp vdd 0 up upb dn dnb ibcp vmid icp2 icp1 icp0 cpen pre vctrl cp
.options gmin=1e-15 klu
.control
op
let vd = v(vdd)
let vl = v(vlo)
let vm = v(vmid)
let vh = v(vhi)
let ib = i(VCT)
echo "vlo = $&vl"
echo "vmid = $&vm"
echo "vhi = $&vh"
set vls = "$&vl"
set vms = "$&vm"
set vhs = "$&vh"
"""
    for side, up, dn, en in (("up", 1, 0, 1), ("dn", 0, 1, 1), ("off", 0, 0, 0)):
        text += f"alter VUPS dc = {up * vdd}\nalter VDNS dc = {dn * vdd}\nalter VENS dc = {en * vdd}\n"
        for level, var in (("lo", "vls"), ("mid", "vms"), ("hi", "vhs")):
            # ngspice's i(VCT) flows from VCTRL through the source to ground: the current into VCTRL
            text += f"alter VCT dc = ${var}\nop\nlet ic = i(VCT)\necho \"i_{side}_{level} = $&ic\"\n"
    return text + ".endc\n.end\n"


def lpf_deck():
    text = head("characterise: loop filter from its impedance")
    text += """IIN 0 vctrl dc 0 ac 1u
* the operating point's DC path (the filter has none), five decades above |Z| at 1 kHz
RDC vctrl 0 1e12
xlpf vctrl 0 lpf
.control
ac dec 10 1k 10g
let z = v(vctrl) / 1e-6
let ctot = -1 / (2*pi*1e3 * imag(z[0]))
let last = length(z) - 1
let c2 = -1 / (2*pi*real(frequency[last]) * imag(z[last]))
let c1 = ctot - c2
* 1 MHz is point 30 of a 10-a-decade sweep from 1 kHz: R = Re(1 / (Y - j w C2))
let ymid = 1 / z[30]
let yr = 1 / (ymid - j(2*pi*real(frequency[30])*c2))
let r = real(yr)
let c1r = real(c1)
let c2r = real(c2)
echo "lpf_r = $&r"
echo "lpf_c1 = $&c1r"
echo "lpf_c2 = $&c2r"
.endc
.end
"""
    return text


FINE_STEP_AT = (0.5e-6, 20.5e-6)   # the fine cell's FB rises, then falls
FINE_RUN = 40.5e-6


def fine_slew_deck():
    text = head("characterise: a fine cell's control slew")
    text += f"""VDD vdd 0 {{vdd}}
* FB from the logic's kit buffer; the varactors' gates at the tank's DC level (the coil's centre tap, VDD), the
* oscillator off (its swing does not set the control's slew)
VFB lfb 0 pulse(0 {{vdd}} {FINE_STEP_AT[0]} 1n 1n {FINE_STEP_AT[1] - FINE_STEP_AT[0]} 1)
xbf fb lfb vdd 0 sg13g2_buf_1
xft vdd 0 vdd vdd fb vco_fine
"""
    return text + tran("fine_slew", FINE_RUN, ["v(xft.s)", "v(vdd)"], "20n"), FINE_RUN


def bias_deck():
    tstop = 1.5e-6
    text = head("characterise: bias start-up from ENA")
    text += """VDD vdd 0 {vdd}
VENA enab 0 pulse({vdd} 0 20n 50p 50p 10u 20u)
xdrv ena enab vdd 0 sg13g2_inv_1
xdut vdd 0 ena ibcp ibvco ibbuf ibcmp vlo vmid vhi bias
* loads: diode-connected NMOS as in the blocks each output feeds; an ammeter on IBVCO
VAVCO ibvco dvco 0
xlcp ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
xlvco dvco dvco 0 0 sg13_lv_nmos w=2u l=1u m=10
xlbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=1u m=5
xlcmp ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
"""
    return text + tran("bias", tstop, ["i(vavco)", "v(ena)", "v(vdd)"], "1n"), tstop


CMP_PERIOD = 12.8e-9   # CMPCK period here: faster than the logic's, so the ramp is crossed in a short run
CMP_RATE = 1e-3 / CMP_PERIOD   # VCTRL ramp: 1 mV a decision


def cmpwin_deck(vdd):
    start = 14e-3        # below VHI (above VLO) at the start: the ladder's +-6 mV and the offsets lie inside
    tstop = 1.1e-6       # the comparator's RC section (about 1 us) lags the ramp; its input reaches +20 mV
    vhi0, vlo0 = 0.65 * vdd, 0.35 * vdd
    text = head("characterise: window comparators' thresholds")
    text += f"""VDD vdd 0 {{vdd}}
{PUMP_AND_BIAS}VCKN ckn 0 pulse({{vdd}} 0 20n 50p 50p {CMP_PERIOD / 2} {CMP_PERIOD})
xckd cmpck ckn vdd 0 sg13g2_inv_1
* VCTRL ramps: upwards across VHI for one window, downwards across VLO for the other, 1 mV a decision
VRH vch 0 pwl(0 {vhi0 - start} 20n {vhi0 - start} {tstop} {vhi0 - start + CMP_RATE * (tstop - 20e-9)})
VRL vcl 0 pwl(0 {vlo0 + start} 20n {vlo0 + start} {tstop} {vlo0 + start - CMP_RATE * (tstop - 20e-9)})
xh vdd 0 vch cmpck vlo vhi ah bh cmpwin
xl vdd 0 vcl cmpck vlo vhi al bl cmpwin
* loads: one kit gate input on each output (the logic's synchronisers)
xl1 nl1 ah vdd 0 sg13g2_inv_1
xl2 nl2 bh vdd 0 sg13g2_inv_1
xl3 nl3 al vdd 0 sg13g2_inv_1
xl4 nl4 bl vdd 0 sg13g2_inv_1
"""
    vectors = ["v(cmpck)", "v(ah)", "v(bl)", "v(xh.vca)", "v(xh.vha)", "v(xl.vcb)", "v(xl.vlb)", "v(vhi)",
               "v(vlo)", "v(vdd)"]
    # nothing after both thresholds is read: the run ends once ABOVE and BELOW are both set (past 90 %, so each
    # crossing is recorded) with the ramp under way (an output may start set before the first decision)
    stop = [("v(vch)", ">", vhi0 - start + 1e-3), ("v(ah)", ">", 0.9 * vdd), ("v(bl)", ">", 0.9 * vdd)]
    return text + tran("cmpwin", tstop, vectors, "0.5n", stop=stop), tstop


def cmp_threshold(wave, out, own, ref):
    """A threshold from one ramp: the reference plus the comparator's own input difference (own - ref), mid-way
    between the decision that flipped the output and the one before, read 0.5 ns before each CMPCK edge."""
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    clocks = pllmeas.crossings(t, wave["v(cmpck)"], half, "rise")
    flips = pllmeas.crossings(t, wave[f"v({out})"], half, "rise")
    if len(flips) < 1:
        raise CharError(f"cmpwin: {out.upper()} never flipped over the ramp")
    if float(np.interp(clocks[0] + 2e-9, t, wave[f"v({out})"])) > half:
        raise CharError(f"cmpwin: {out.upper()} was already set at the first decision")
    made = clocks[clocks < flips[0]]
    if len(made) < 2:
        raise CharError(f"cmpwin: {out.upper()} flipped before two decisions")
    diff = [float(np.interp(c - 0.5e-9, t, wave[f"v({own})"]) - np.interp(c - 0.5e-9, t, wave[f"v({ref})"]))
            for c in made[-2:]]
    level = float(np.interp(made[-1] - 0.5e-9, t, wave[f"v({ref})"]))
    offset = 0.5 * (diff[0] + diff[1])
    # ABOVE once VCTRL > VHI + offset, BELOW once VCTRL < VLO + offset (offset = own - ref at the flip)
    return level + offset


def osc_deck(name, cb, cells, vctrl, kick, tstop, dividers=False, t_enable=None, t_release=None, vdd=None,
             header=None, bias=BIAS, probes="", extra_vectors=()):
    """Oscillator, coil and output buffer with the bias cell. dividers: pll_osc with DIVRST released at
    t_release (the run ends at the first DIV rise after it, or at tstop; vdd, the supply, sets the levels); else div2
    held in reset as CKDIV's load. t_enable: VCOEN rises then (else high from the start). vctrl: a level. The kick is
    a 100 ps current pulse into OUTP at the enable. header: head()'s; bias: the bias cell's lines (BIAS or a copy
    with an ammeter); probes: more lines, whose extra_vectors are written too."""
    t_on = 0.1e-9 if t_enable is None else t_enable
    text = head(f"characterise: oscillator at band {cb}, {cells} fine cells on", header)
    source = f"{vctrl:.6g}"
    en = "{vdd}" if t_enable is None else f"pulse(0 {{vdd}} {t_enable} 20p 20p 1 2)"
    rel = "{vdd}" if t_release is None else f"pulse({{vdd}} 0 {t_release} 50p 50p 1 2)"
    text += f"""VDD vdd 0 {{vdd}}
{bias}* the control voltage is this characterisation's input, held by a bench source
VCTRL vctrl 0 {source}
{levels('c', code_bits(cb, cells))}VEN lvcoen 0 {en}
xbe vcoen lvcoen vdd 0 sg13g2_buf_1
VRS ldivrst 0 {rel}
xbr divrst ldivrst vdd 0 sg13g2_buf_2
* the kick, differential: a stand-in for the noise that starts a real oscillator
IKICK outn outp pulse(0 {kick} {t_on} 20p 20p 100p 1)
"""
    if dividers:
        text += f"""xvco vdd 0 outp outn vctrl {CODE_PINS} ibvco vcoen ct vco
xcoil outp outn ct 0 coil
xoutbuf vdd 0 outp outn ibbuf ckp ckn ckdiv outbuf
xdiv2 vdd 0 ckdiv d2 divrst div2
xdiv16 vdd 0 d2 div cntck divrst div16
* loads: the PFD's DIV flip-flop and the logic's counter on CNTCK (inv_1: a flip-flop's clock pin)
xl1 yl1 div vdd 0 sg13g2_inv_1
xl2 yl2 cntck vdd 0 sg13g2_inv_1
"""
        vectors = ["v(outp)", "v(outn)", "v(ckdiv)", "v(div)", "v(divrst)", "v(vdd)"]
        if vdd is None or t_release is None:
            raise CharError("a divider run needs its release time and the supply")
        # nothing after the first DIV rise from the release is read: the run ends once DIV is past 90 % with DIVRST
        # released (below 10 %)
        stop = [("v(divrst)", "<", 0.1 * vdd), ("v(div)", ">", 0.9 * vdd)]
    else:
        text += f"""xvco vdd 0 outp outn vctrl {CODE_PINS} ibvco vcoen ct vco
xcoil outp outn ct 0 coil
xoutbuf vdd 0 outp outn ibbuf ckp ckn ckdiv outbuf
* CKDIV's load: div2, held in reset
xdiv2 vdd 0 ckdiv d2 divrst div2
"""
        vectors = ["v(outp)", "v(outn)", "v(vdd)"]
        stop = None
    text += """* the serializer's clock pins
xlp ckp 0 cparasitic C=50f
xln ckn 0 cparasitic C=50f
""" + probes
    return text + tran(name, tstop, vectors + list(extra_vectors), stop=stop), tstop


def vdiff(wave):
    return wave["v(outp)"] - wave["v(outn)"]


# ---- the characterisation -----------------------------------------------------------------------------
# A run settles from the big kick in about 3 ns at tt. The bands with CB<4:3> at 2 or 3 (the most capacitance, the
# least start-up margin) are the slowest: at the slow corner they come within 2 % of their amplitude in 4 to 5 ns and
# within 0.5 % in 5.6 to 6.7 ns, while the frequency still moves by 0.1 to 0.3 MHz a ns as the amplitude creeps; the
# bands below come within 0.5 % in 3.5 ns at every corner. Each run is measured over its last BAND_WINDOW, as long
# as a VCTRL level's (against a window 2.5 ns later the frequency differs by 0.05 MHz at most).
BAND_WINDOW = 1.5e-9
SETTLE_LOW = 4.0e-9    # kick to the window, CB<4:3> 0 or 1
SETTLE_HIGH = 6.0e-9   # kick to the window, CB<4:3> 2 or 3
# The three VCTRL levels are run apart, each from its own operating point, and read at one time from the kick:
# C(VCTRL)'s curvature rests on a few hundredths of a MHz at VMID (0.04 MHz there moves vco_cv2_f_per_v2 by 7 %),
# where the amplitude still creeps by about 0.1 % a ns. A step of VCTRL inside one run does not serve: the varactor
# gates are AC-coupled and biased through rppd (about 3 ns), so 2.5 ns after a step to VHI the frequency still read
# Kvco 20 % low at fast.
LEVEL_RUN = 8.5e-9     # each VCTRL level's run from the kick, measured over its last 1.5 ns
DIV_RELEASE = 9.0e-9   # the dividers' release at VMID, once the tank swings fully
# The loop's Kvco is the tuning curve's local slope, not the quadratic's: at ff, 1.26 V and 125 C, with the tank
# swinging hard, the slope at VLO came out 49 MHz/V where the quadratic through the three levels gives 54. Each step
# is its own run of LEVEL_RUN, read at the same time from the kick as the levels. A run's reading scatters by about
# 0.04 MHz, about 2 % of a central difference over two steps of 25 mV.
SLOPE_STEP = 25e-3
# The start-up run (the lock band, no fine cell on) starts in 1.7 to 2.3 ns. Its last 2 ns give the final amplitude
# and its last START_WINDOW the frequency, which still creeps after VCOEN's rise (about 0.02 MHz a ns at slow). Against
# a run of 20 ns, this one gives the same vco_start_s at tt, slow and fast and reads the frequency at most 0.23 MHz
# higher (slow; 0.05 MHz at tt), which moves vco_cfb_f by 0.2 %.
START_RUN = 8e-9
START_WINDOW = 2.5e-9
T_ENABLE = 0.5e-9      # VCOEN's rise in the start-up run
DIV_AFTER = 7.5e-9     # the divider run ends at the first DIV rise after the release, at the latest so long after
                       # it: a reference period and 1.1 ns


def band_run(cb):
    """Length of a run at one VCTRL from the kick: the band's settling (by CB<4:3>) and the measured window."""
    return (SETTLE_HIGH if band_bits(cb)[1] >= 2 else SETTLE_LOW) + BAND_WINDOW


def window_levels(vdd):
    """The VCTRL levels inside the lock window (VLO .. VHI), where the loop runs: VMID, VLO and VHI."""
    return [f * vdd for f in (0.5, 0.35, 0.65)]


def slope_levels(vdd, step=SLOPE_STEP):
    """The levels a step either side of VMID, VLO and VHI, which give the tuning curve's local slope there."""
    return [volt + sign * step for volt in window_levels(vdd) for sign in (-1, 1)]


class Characterisation:
    def __init__(self, folder, vdd, pool, log, slopes=False):
        self.folder, self.vdd, self.pool, self.log, self.slopes = folder, vdd, pool, log, slopes

    def submit(self, name, text, tstop=None):
        return self.pool.submit(run_deck, self.folder, name, text, tstop)

    def pump_line(self):
        """Bench pfd_cp's measure with the lock detector's window and the two sides, in a folder of its own (its
        runs one at a time)."""
        if tuple(pfd_cp.PRESETS) != ZERO_LEVELS:
            raise CharError(f"bench pfd_cp presets VCTRL at {pfd_cp.PRESETS}, the model's zeros lie at {ZERO_LEVELS}")
        folder = os.path.join(self.folder, "pfd_cp")
        os.makedirs(folder, exist_ok=True)
        try:
            return pfd_cp.measure(folder, self.vdd, window=True, sides=True,
                                  log=lambda text: self.log(f"pfd_cp: {text}"))
        except (pfd_cp.BenchError, phasefront.PhaseError) as error:
            raise CharError(f"pfd_cp: {error}") from None

    def run(self):
        vdd = self.vdd
        ind = coil_inductance(open(os.path.join(ROOT, "spice", "coil.spice")).read())
        jobs = {}
        # the oscillator's bands first: the second batch of oscillator runs needs their fit. Bench pfd_cp's measure,
        # the longest chain of runs and one that needs no fit, is queued behind the bands; the other oscillator runs
        # and then the other blocks' runs follow, so the two processes stay busy and the last runs are short ones
        for cb in FIT_BANDS:
            jobs[f"band{cb}"] = self.submit(f"band_cb{cb}", *osc_deck(f"band_cb{cb}", cb, FB_MID, vdd / 2, KICK_BIG,
                                                                      band_run(cb)))
        jobs["pump"] = self.pool.submit(self.pump_line)

        # bands at VMID -> the band fit and the band nearest 5 GHz
        points = {}
        for cb in FIT_BANDS:
            wave = jobs[f"band{cb}"].result()
            f, _ = settled_frequency(wave["time"], vdiff(wave), band_run(cb) - BAND_WINDOW, band_run(cb))
            points[cb] = f
            self.log(f"band {cb}: {f / 1e9:.5f} GHz at VMID, fine bank mid-code")
        c_fit, lsb, msb, resid = fit_bands(sorted(points.items()), ind)
        pred = {cb: float(tank_freq(c_fit + lsb * band_bits(cb)[0] + msb * band_bits(cb)[1], ind))
                for cb in range(32)}
        band = min(range(32), key=lambda cb: abs(pred[cb] - FNOM))
        held = band if band not in FIT_BANDS else (band + 1 if band < 31 else band - 1)
        self.log(f"band fit: largest residual {resid / 1e6:.2f} MHz; band nearest 5 GHz: {band}; held back: {held}")

        # the band nearest 5 GHz at VMID, VLO and VHI, and the held-back band at VMID with the dividers released
        # once it swings fully: its frequency at VMID before the release, and the dividers' first DIV edge near
        # 5 GHz. Where the held-back band is that band (it is not a fitted one), the divider run's VMID reading is
        # that band's VMID level too.
        volts = window_levels(vdd)
        merged = held == band
        div_job = self.submit("div", *osc_deck("div", held, FB_MID, vdd / 2, KICK_BIG, DIV_RELEASE + DIV_AFTER,
                                               dividers=True, t_release=DIV_RELEASE, vdd=vdd))
        # the band with no fine cell on is the start-up run: VCOEN rises with a small kick (a stand-in for noise)
        start = self.submit("start", *osc_deck("start", band, 0, vdd / 2, KICK_SMALL, START_RUN, t_enable=T_ENABLE))
        levels = [div_job if merged else self.submit("level_mid", *osc_deck("level_mid", band, FB_MID, volts[0],
                                                                             KICK_BIG, LEVEL_RUN))]
        levels += [self.submit(f"level_{side}", *osc_deck(f"level_{side}", band, FB_MID, volt, KICK_BIG, LEVEL_RUN))
                   for side, volt in zip(("lo", "hi"), volts[1:])]
        ends = {FB_CELLS: self.submit(f"fine{FB_CELLS}", *osc_deck(f"fine{FB_CELLS}", band, FB_CELLS, vdd / 2,
                                                                   KICK_BIG, band_run(band)))}
        steps = {}
        if self.slopes:
            for number, volt in enumerate(slope_levels(vdd)):
                steps[volt] = self.submit(f"slope_{number}", *osc_deck(f"slope_{number}", band, FB_MID, volt,
                                                                       KICK_BIG, LEVEL_RUN))

        jobs["cmpwin"] = self.submit("cmpwin", *cmpwin_deck(vdd))
        jobs["refbuf"] = self.submit("refbuf", *refbuf_deck())
        jobs["cp"] = self.submit("cp", cp_deck(vdd))
        jobs["lpf"] = self.submit("lpf", lpf_deck())
        jobs["bias"] = self.submit("bias", *bias_deck())
        jobs["fine_slew"] = self.submit("fine_slew", *fine_slew_deck())
        text, tstop = pfd_deck(vdd, PFD_OFFSETS)
        jobs["pfd"] = self.submit("pfd", text + tran("pfd", tstop, ["v(ref)", "v(div)", "v(up)", "v(dn)", "v(vdd)"],
                                                     "20p"), tstop)

        params = {"tref_s": TREF, "vdd_v": vdd, "vco_l_h": ind}
        notes = []
        params["refbuf_delay_s"] = refbuf_delay(jobs["refbuf"].result())
        params["pfd_reset_s"] = pfd_reset(jobs["pfd"].result(), PFD_OFFSETS)
        ops = echoed(jobs["cp"].result(), ["vlo", "vmid", "vhi"] + [f"i_{s}_{l}" for s in ("up", "dn", "off")
                                                                     for l in ("lo", "mid", "hi")], "cp")
        cur = {(s, l): ops[f"i_{s}_{l}"] for s in ("up", "dn", "off") for l in ("lo", "mid", "hi")}
        iup_dc, idn_dc, params["cp_slope_per_v"], params["cp_leak_a"] = pump_figures(cur, ops["vlo"], ops["vmid"],
                                                                                    ops["vhi"])
        lpf = echoed(jobs["lpf"].result(), ["lpf_r", "lpf_c1", "lpf_c2"], "lpf")
        if min(lpf.values()) <= 0:
            raise CharError(f"lpf: a value came out negative: {lpf}")
        params["lpf_r_ohm"], params["lpf_c1_f"], params["lpf_c2_f"] = lpf["lpf_r"], lpf["lpf_c1"], lpf["lpf_c2"]
        line = jobs["pump"].result()
        params.update(pump_params(line))
        notes.append(f"cp_iup_a, cp_idn_a: the charge per ps of PFD error {pfd_cp.SIDE_PS:.0f} ps above and below "
                     f"VMID's zero (the knee, cp_knee_s); cp_iup_far_a, cp_idn_far_a: the charge per ps beyond the "
                     f"knee that reaches the charge of blocks {pfd_cp.FAR_PS:.0f} ps out; cp_zero_*: the error of "
                     f"zero net charge at VLO, VMID and VHI; lockdet_win_*: the "
                     f"detector's window, cycle by cycle; all from bench pfd_cp's runs with the loop's edges, as "
                     f"errors at the PFD's inputs (charge per ps between its VMID blocks {line['gain'] * 1e6:.1f} uA, "
                     f"over +-100 ps {line['slope'] * 1e6:.1f} uA); DC currents at VMID {iup_dc * 1e6:.1f} / "
                     f"{idn_dc * 1e6:.1f} uA")
        wave = jobs["bias"].result()
        t_ena = pllmeas.crossings(wave["time"], wave["v(ena)"], float(np.median(wave["v(vdd)"])) / 2, "rise")
        if len(t_ena) < 1:
            raise CharError("bias: ENA never rose")
        params["bias_start_s"] = bias_start(wave["time"], wave["i(vavco)"], float(t_ena[0]))
        wave = jobs["fine_slew"].result()
        slews = [slew_10_90(wave["time"], wave["v(xft.s)"], float(np.median(wave["v(vdd)"])), edge, t0)
                 for edge, t0 in (("fall", FINE_STEP_AT[0]), ("rise", FINE_STEP_AT[1]))]
        params["vco_fb_slew_s"] = min(slews)
        notes.append(f"vco_fb_slew_s: the faster of the fine cell's control edges (fall {slews[0] * 1e6:.2f} us "
                     f"as FB rises, rise {slews[1] * 1e6:.2f} us as it falls)")
        wave = jobs["cmpwin"].result()
        params["cmp_vhi_v"] = cmp_threshold(wave, "ah", "xh.vca", "xh.vha")
        params["cmp_vlo_v"] = cmp_threshold(wave, "bl", "xl.vcb", "xl.vlb")

        # the oscillator
        wave = start.result()
        params["vco_start_s"] = start_time(wave["time"], vdiff(wave), T_ENABLE, START_RUN - 2e-9)
        freqs = []
        for volt, job in zip(volts, levels):
            wave = job.result()
            f, _ = settled_frequency(wave["time"], vdiff(wave), LEVEL_RUN - BAND_WINDOW, LEVEL_RUN)
            freqs.append(f)
            self.log(f"band {band}: {f / 1e9:.5f} GHz at VCTRL {volt:.3f} V")
        c_mid, cv1, cv2, _ = fit_cv(volts, freqs, vdd / 2, ind)
        tuning = sorted(zip(volts, freqs))
        for volt, job in steps.items():
            wave = job.result()
            f, _ = settled_frequency(wave["time"], vdiff(wave), LEVEL_RUN - BAND_WINDOW, LEVEL_RUN)
            tuning.append((volt, f))
            self.log(f"band {band}: {f / 1e9:.5f} GHz at VCTRL {volt:.3f} V (local slope)")
        tuning.sort()
        w = start.result()
        fine = {0: settled_frequency(w["time"], vdiff(w), START_RUN - START_WINDOW, START_RUN)[0]}
        self.log(f"band {band}: {fine[0] / 1e9:.5f} GHz with no fine cell on, VMID (the start-up run)")
        for cells, job in ends.items():
            w = job.result()
            fine[cells], _ = settled_frequency(w["time"], vdiff(w), band_run(band) - BAND_WINDOW, band_run(band))
            self.log(f"band {band}: {fine[cells] / 1e9:.5f} GHz with {cells} fine cells on, VMID")
        cfb = float((tank_cap(fine[FB_CELLS], ind) - tank_cap(fine[0], ind)) / FB_CELLS)
        if cfb <= 0:
            raise CharError(f"a fine cell came out with no capacitance ({cfb:.3e} F)")
        params["vco_cfb_f"] = cfb
        params["vco_ccb_lsb_f"], params["vco_ccb_msb_f"] = lsb, msb
        params["vco_c0_f"] = c_fit - FB_MID * cfb
        params["vco_cv1_f_per_v"], params["vco_cv2_f_per_v2"] = cv1, cv2
        w = div_job.result()
        f_held, _ = settled_frequency(w["time"], vdiff(w), LEVEL_RUN - BAND_WINDOW, LEVEL_RUN)
        fit_err = f_held - pred[held]
        self.log(f"held-back band {held}: measured {f_held / 1e9:.5f} GHz, fit {pred[held] / 1e9:.5f} GHz")

        # the dividers
        half = float(np.median(w["v(vdd)"])) / 2
        release = pllmeas.crossings(w["time"], w["v(divrst)"], half, "fall")
        if len(release) != 1:
            raise CharError(f"DIVRST fell {len(release)} times in the divider run")
        params["div_first_cycles"], params["div_latency_s"] = div_count(
            pllmeas.crossings(w["time"], w["v(ckdiv)"], half, "rise"), float(release[0]),
            pllmeas.crossings(w["time"], w["v(div)"], half, "rise"))
        self.log(f"dividers at {f_held / 1e9:.4f} GHz: first DIV after {params['div_first_cycles']} CKDIV cycles "
                 f"and {params['div_latency_s'] * 1e12:.1f} ps")
        notes.append(f"tank fit: bands {', '.join(map(str, FIT_BANDS))} at VMID, fine mid-code; held back band "
                     f"{held}: error {fit_err / 1e6:+.2f} MHz; sweep on band {band}")
        notes.append("cp_slope_per_v from DC currents at VLO and VHI (mean of UP and DN), cp_leak_a the largest "
                     "of VLO, VMID, VHI with CPEN low")
        extra = {"vco_fit_err_mhz": fit_err / 1e6, "vco_band": band, "vco_fit_resid_mhz": resid / 1e6,
                 "vco_kvco_mid_mhz_per_v": -freqs[0] / (2 * c_mid) * cv1 / 1e6}
        if steps:
            notes.append(f"tuning of band {band} at mid-code (VCTRL V, GHz): "
                         + ", ".join(f"{volt:.4f} {f / 1e9:.6f}" for volt, f in tuning))
            extra["vco_tuning"] = (band, [volt for volt, _ in tuning], [f for _, f in tuning])
        return params, notes, extra


def characterise(folder=None, vdd=None, log=None, slopes=False):
    """Measure every block at signoff's corner and write FOLDER/model.params. Returns (params, extra figures).
    slopes: the lock band's levels a step either side of VMID, VLO and VHI are run too, and extra's vco_tuning holds
    (band, levels, frequencies) of all its levels at mid-code."""
    folder = folder or env("SIGNOFF_DIR")
    vdd = float(vdd if vdd is not None else env("SIGNOFF_VDD"))
    log = log or (lambda text: print(f"characterise: {text}", file=sys.stderr))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            params, notes, extra = Characterisation(folder, vdd, pool, log, slopes).run()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    head_notes = [f"horizonclock model parameters, corner {corner}, written by model/characterise.py from "
                  f"transistor runs made now ({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd} V, "
                  f"{os.environ.get('SIGNOFF_TEMP', '?')} C)"]
    write_params(os.path.join(folder, "model.params"), params, head_notes + notes)
    return params, extra


def main():
    params, extra = characterise()
    for key in KEYS:
        print(f"{key} {params[key]:.6g}")
    for key, value in extra.items():
        print(pllmeas.figure(key, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharError, pllmeas.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"characterise: no parameters: {error}", file=sys.stderr)
        sys.exit(1)
