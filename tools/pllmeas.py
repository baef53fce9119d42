"""Waveform measurements of horizonclock's benches: edges, frequency, PFD error, cycle counts.

Product code: every bench that turns a waveform into a figure goes through these functions, and
tests/test_pllmeas.py holds them to signals with known answers. Each function raises MeasureError
on an input it cannot measure (missing file, no vectors, too few edges, non-monotonic time) rather
than returning a zero or a default.

Sign of the PFD error: error = t(DIV edge) - t(REF edge). A positive error means DIV lags REF, so the
oscillator is slow and the PFD raises UP.
"""
import math
import os

import numpy as np


class MeasureError(Exception):
    """An input that cannot be measured."""


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict {vector name: numpy array}; the first column is the scale ('time' or 'frequency').
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file, no vector names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header names {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number ({error})") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional arrays of one length")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _check_wave(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    share = (level - v0) / (v1 - v0)
    return t0 + share * (t1 - t0)


def frequency(t, v, level, t0=None, t1=None):
    """Mean frequency from the rising crossings of level inside [t0, t1]: (edges - 1) / (last - first)."""
    edges = crossings(t, v, level, "rise")
    if t0 is not None:
        edges = edges[edges >= t0]
    if t1 is not None:
        edges = edges[edges <= t1]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges in the window; at least 3 are needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pfd_errors(ref_edges, div_edges):
    """PFD error for each reference edge: the nearest DIV edge's time less the REF edge's time.

    Returns (ref times, errors). A REF edge is paired only with a DIV edge within half of the
    median reference period; an unpaired REF edge before the first or after the last DIV edge is
    dropped, and one in between is an error (a missing DIV edge).
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(ref) < 2 or len(div) < 1:
        raise MeasureError(f"{len(ref)} REF and {len(div)} DIV edges: too few to pair")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(div) <= 0):
        raise MeasureError("edge times are not increasing")
    half = 0.5 * float(np.median(np.diff(ref)))
    times, errors = [], []
    for r in ref:
        nearest = div[np.argmin(np.abs(div - r))]
        if abs(nearest - r) <= half:
            times.append(r)
            errors.append(nearest - r)
        elif div[0] < r < div[-1]:
            raise MeasureError(f"REF edge at {r:.4e} s has no DIV edge within half a period")
    if not errors:
        raise MeasureError("no REF edge has a DIV edge within half a period")
    return np.array(times), np.array(errors)


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_k, slow_k+1) between successive slow edges."""
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if len(slow) < 2:
        raise MeasureError(f"{len(slow)} slow edges: at least 2 are needed for an interval")
    if np.any(np.diff(slow) <= 0):
        raise MeasureError("slow edge times are not increasing")
    if len(fast) == 0:
        raise MeasureError("no fast edges")
    left = np.searchsorted(fast, slow[:-1], side="left")
    right = np.searchsorted(fast, slow[1:], side="left")
    return right - left


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def figure(name, value):
    """One figure line as signoff reads it: 'name = number'. A value that is not finite is an error."""
    if value is None or not math.isfinite(float(value)):
        raise MeasureError(f"figure {name} has no finite value")
    return f"{name} = {float(value):.6g}"


def lock_figures(ref_edges, div_edges, last=32, before=None):
    """Figures of a settling run from the REF and DIV edges at the PFD's inputs.

    Only paired reference edges before `before` count (all when it is None); the last `last` of them are the
    judged window.
    start_error: magnitude of the PFD error at the first paired reference edge.
    worst_error: largest magnitude over the judged window.
    mean_error: the mean (signed) error over the judged window.
    times, errors: every paired reference edge counted, and its error.
    """
    times, errors = pfd_errors(ref_edges, div_edges)
    if before is not None:
        keep = times < before
        times, errors = times[keep], errors[keep]
    if len(errors) < last + 1:
        raise MeasureError(f"{len(errors)} paired reference edges; the run needs more than {last}")
    tail = errors[-last:]
    return {
        "start_error": abs(float(errors[0])),
        "worst_error": float(np.max(np.abs(tail))),
        "mean_error": float(np.mean(tail)),
        "paired": len(errors),
        "times": times,
        "errors": errors,
    }


def lsq_slope(x, y):
    """Least-squares slope of y against x (at least three points, x not all equal)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasureError("a slope needs at least three (x, y) points of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point of the slope is not finite")
    dx = x - x.mean()
    spread = float(np.sum(dx * dx))
    if spread <= 0:
        raise MeasureError("the x values of a slope are all equal")
    return float(np.sum(dx * (y - y.mean())) / spread)


def drift(ref_times, errors, r_ohm, c1_f, last=32):
    """PFD error still to decay at the end of a run: |least-squares slope of the error against time over the last
    `last` reference edges| x R x C1 (seconds). The slow closed-loop pole's time constant is close to R C1, so an
    error that still falls at that slope has about slope x R C1 left to go."""
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last or len(ref_times) != len(errors):
        raise MeasureError(f"{len(errors)} errors for a drift over the last {last}")
    if not (r_ohm > 0 and c1_f > 0):
        raise MeasureError(f"R = {r_ohm} and C1 = {c1_f} must both be positive")
    return abs(lsq_slope(ref_times[-last:], errors[-last:])) * r_ohm * c1_f


def _expm(a):
    """Matrix exponential of a small matrix: a Taylor series after scaling, then squaring."""
    a = np.asarray(a, dtype=float)
    norm = float(np.max(np.sum(np.abs(a), axis=1)))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = a / 2.0 ** squarings
    term = np.eye(len(a))
    total = np.eye(len(a))
    for k in range(1, 24):
        term = term @ scaled / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def sampled_loop_matrix(icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, tref, fnom):
    """The linear loop sampled at each reference edge, as the matrix that takes (VCTRL, C1, error) at one edge to the
    next. The edge's error e (DIV lagging positive) puts the charge icp * e on C2 at once; the filter (C2 at VCTRL, R
    in series with C1) and the oscillator's phase then run exactly for a period, and the next error is
    e - kvco * integral(VCTRL) / fnom. Voltages are deviations from the lock voltage."""
    values = (icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, tref, fnom)
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise MeasureError(f"the sampled loop needs positive values: {values}")
    a = np.array([[-1 / (r_ohm * c2_f), 1 / (r_ohm * c2_f), 0.0],
                  [1 / (r_ohm * c1_f), -1 / (r_ohm * c1_f), 0.0],
                  [1.0, 0.0, 0.0]])
    step = _expm(a * tref)
    pump = np.array([[1.0, 0.0, icp_a / c2_f], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0]])
    period = np.array([[step[0, 0], step[0, 1], 0.0], [step[1, 0], step[1, 1], 0.0],
                       [-kvco_hz_v / fnom * step[2, 0], -kvco_hz_v / fnom * step[2, 1], 1.0]])
    cycle = period @ pump
    if np.max(np.abs(np.linalg.eigvals(cycle))) >= 1.0:
        raise MeasureError("the sampled loop is not stable with these values")
    return cycle


def sampled_loop(start_s, preset_v, cycles, *values):
    """PFD errors of the sampled loop (sampled_loop_matrix(*values)) from a start error and C1 and VCTRL preset_v
    below the lock voltage, with C1's and VCTRL's deviations at the end."""
    cycle = sampled_loop_matrix(*values)
    state = np.array([-preset_v, -preset_v, start_s])
    errors = []
    for _ in range(int(cycles)):
        errors.append(state[2])
        state = cycle @ state
    return np.array(errors), float(state[1]), float(state[0])


def fast_mode_preset(start_s, *values):
    """How far below the lock voltage C1 and VCTRL start so that a step of start_s excites none of the loop's slow
    mode. A step from the lock voltage leaves C1 holding the charge of its own correction, which the loop then
    removes through an undershoot that decays with about R C1. The slow mode is the sampled loop's real eigenvalue
    nearest 1; the preset makes the start's component along it zero."""
    cycle = sampled_loop_matrix(*values)
    roots, vectors = np.linalg.eig(cycle.T)
    slow = int(np.argmin(np.abs(roots - 1.0)))
    if abs(roots[slow].imag) > 0 or not 0 < roots[slow].real < 1:
        raise MeasureError(f"the sampled loop has no real slow mode: {roots}")
    left = vectors[:, slow].real
    if left[0] + left[1] == 0:
        raise MeasureError("the preset cannot reach the slow mode")
    return float(left[2] * start_s / (left[0] + left[1]))


def net_charge(t, c1, vctrl, c1_f, c2_f, t0, t1):
    """Charge the pump put into the filter between t0 and t1, both times with the pump idle.

    C2 hands charge to C1 through R while the pump is idle, so C1's voltage alone misreads the charge until they
    meet; C1 dV(C1) + C2 dV(VCTRL) holds at any idle instant."""
    t, c1 = _check_wave(t, c1)
    _, vctrl = _check_wave(t, vctrl)
    if not (c1_f > 0 and c2_f > 0):
        raise MeasureError("C1 and C2 must be positive")
    if not t0 < t1:
        raise MeasureError(f"the interval {t0:.4e}..{t1:.4e} s is empty")
    c1_ends = sample_at(t, c1, [t0, t1])
    vctrl_ends = sample_at(t, vctrl, [t0, t1])
    return float(c1_f * (c1_ends[1] - c1_ends[0]) + c2_f * (vctrl_ends[1] - vctrl_ends[0]))


def sample_at(t, v, times):
    """Values of the waveform v(t) at the given times, by linear interpolation; a time outside the run fails."""
    t, v = _check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def inwin_cycles(cycle_edges, clk_edges, t, inwin, level, tref):
    """Reference cycles, of those whose REF edges are given, that the lock detector reports in its window, read as
    the logic reads it.

    The logic samples INWIN on each rising CLKSYS edge (one every two reference cycles); a high sample says that the
    two reference cycles latched last were both inside the window. A cycle's result is latched half a reference
    period after its REF edge, so the sample at CLKSYS edge c covers the two latest REF edges at or before
    c - tref/2: each cycle is covered by the first CLKSYS edge at or after its REF edge + tref/2, which must come
    within two periods. A cycle counts when its covering sample is high; a low sample counts neither of its two.
    """
    cycles = np.asarray(cycle_edges, dtype=float)
    clk = np.asarray(clk_edges, dtype=float)
    if len(cycles) == 0 or len(clk) == 0:
        raise MeasureError("no reference cycles or no CLKSYS edges to read INWIN with")
    if np.any(np.diff(clk) <= 0):
        raise MeasureError("CLKSYS edge times are not increasing")
    index = np.searchsorted(clk, cycles + tref / 2, side="left")
    if np.any(index >= len(clk)):
        raise MeasureError("a reference cycle has no CLKSYS edge after it to read INWIN")
    cover = clk[index]
    if np.any(cover >= cycles + 2.5 * tref):
        raise MeasureError("a reference cycle's INWIN sample is missing (no CLKSYS edge within two periods)")
    high = sample_at(t, inwin, cover) > level
    return int(np.count_nonzero(high))


def settled_amplitude(t, vp, vn, tol=0.02, cycles=8):
    """When an oscillator's amplitude has settled, from its differential output vp - vn.

    The amplitude of each cycle (between rising zero crossings of vp - vn) is half its peak-to-peak. The final
    amplitude is the mean of the last `cycles` cycles, which must agree within tol/2 of it (else the amplitude is
    still moving at the end: fails). Returns (time from which every cycle is within tol of the final amplitude,
    final amplitude). Fails when fewer than 2 x `cycles` cycles are settled.
    """
    t, vp = _check_wave(t, vp)
    _, vn = _check_wave(t, vn)
    d = vp - vn
    edges = crossings(t, d, 0.0, "rise")
    if len(edges) < 2 * cycles + 1:
        raise MeasureError(f"{len(edges)} oscillator cycles: too few to judge the amplitude")
    amps = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("an oscillator cycle has fewer than four samples")
        amps.append(0.5 * (d[inside].max() - d[inside].min()))
    amps = np.array(amps)
    final = float(np.mean(amps[-cycles:]))
    if final <= 0 or np.max(np.abs(amps[-cycles:] - final)) > 0.5 * tol * final:
        raise MeasureError(f"the amplitude is still moving at the end of the run (last cycles {amps[-cycles:].min():.4f}"
                           f"..{amps[-cycles:].max():.4f} V)")
    outside = np.nonzero(np.abs(amps - final) > tol * final)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(amps) - first < 2 * cycles:
        raise MeasureError(f"only {len(amps) - first} cycles with a settled amplitude; {2 * cycles} are needed")
    return float(edges[first]), final


def supply_power(t, v, i, t0, t1):
    """Mean power delivered by a supply source over [t0, t1]: -mean(v i), ngspice's source current being positive
    into its + terminal."""
    t, v = _check_wave(t, v)
    _, i = _check_wave(t, i)
    return -time_average(t, v * i, t0, t1)


def lpf_values(freq, z):
    """R, C1 and C2 of the loop filter (R in series with C1, C2 across both) from its impedance Z(f).

    C2 from the highest frequency (R isolates C1 there): C2 = -1 / (w Im Z). At the point nearest 1 MHz, C2's
    admittance is removed and what is left is R + 1/(j w C1): R its real part, C1 = -1 / (w Im). Returns
    (r_ohm, c1_f, c2_f); fails on a value that is not positive.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or freq.shape != z.shape or len(freq) < 3:
        raise MeasureError("an impedance needs at least three points of one length")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(z)):
        raise MeasureError("frequencies are not increasing, or an impedance is not finite")
    if not (freq[0] <= 1e6 <= freq[-1] and freq[-1] >= 1e9):
        raise MeasureError("the sweep must span 1 MHz and reach 1 GHz")
    w_hi = 2 * np.pi * freq[-1]
    c2 = -1.0 / (w_hi * z[-1].imag)
    k = int(np.argmin(np.abs(np.log(freq / 1e6))))
    w = 2 * np.pi * freq[k]
    series = 1.0 / (1.0 / z[k] - 1j * w * c2)
    r = series.real
    c1 = -1.0 / (w * series.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the filter's values are not all positive: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return float(r), float(c1), float(c2)


def agreement_pct(run_errors, model_errors):
    """Largest difference between a model's and a run's PFD errors at the same reference edges (index 0: the first
    after the release in both), as a percentage of the run's start error. The model must give at least as many
    edges as the run."""
    run = np.asarray(run_errors, dtype=float)
    model = np.asarray(model_errors, dtype=float)
    if len(run) < 2 or len(model) < len(run):
        raise MeasureError(f"{len(model)} model edges for {len(run)} edges of the run")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model[:len(run)]))):
        raise MeasureError("an error of the run or the model is not finite")
    start = abs(float(run[0]))
    if start <= 0:
        raise MeasureError("the run's start error is zero")
    return float(np.max(np.abs(model[:len(run)] - run)) / start * 100)


def time_average(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule (a simulator's steps are not uniform, so the plain mean
    of the samples is not the average)."""
    t, v = _check_wave(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the averaging window")
    ts = t[inside]
    return float(np.trapezoid(v[inside], ts) / (ts[-1] - ts[0]))


def cycle_window(t, v, cycles, level=0.0):
    """(start, end) of the last `cycles` whole cycles of v, from one rising crossing of level to another."""
    if cycles < 1:
        raise MeasureError(f"a window of {cycles} cycles")
    edges = crossings(t, v, level, "rise")
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges: too few for a window of {cycles} cycles")
    return float(edges[-cycles - 1]), float(edges[-1])


def swing_pct(t, v, vdd, t0, t1):
    """Peak-to-peak of v over [t0, t1] as a percentage of the supply vdd."""
    t, v = _check_wave(t, v)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"a supply of {vdd} V")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("the swing's window lies outside the waveform")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four samples in the swing's window")
    return float((v[inside].max() - v[inside].min()) / vdd * 100)


def nearest_band(points, target, codes=range(32)):
    """(band, its frequency) nearest target, from bands measured at one VCTRL: points {code: frequency}.

    The tank's capacitance, 1 / f^2 up to a constant, is near-linear in the coarse code: it is interpolated between
    the measured bands around a code and extrapolated from the two nearest beyond them. A measured band reads its
    own frequency. The frequency must fall as the code rises."""
    if len(points) < 2:
        raise MeasureError(f"{len(points)} measured bands: two are needed")
    known = sorted(points.items())
    xs = np.array([code for code, _ in known], dtype=float)
    freqs = np.array([freq for _, freq in known], dtype=float)
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise MeasureError(f"a measured frequency is not positive: {points}")
    if np.any(np.diff(freqs) >= 0):
        raise MeasureError(f"the frequency does not fall as the band code rises: {points}")
    ys = 1.0 / freqs ** 2
    best = None
    for code in codes:
        if code in points:
            freq = float(points[code])
        else:
            k = int(np.clip(np.searchsorted(xs, code), 1, len(xs) - 1))
            y = ys[k - 1] + (code - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
            if y <= 0:
                continue
            freq = float(1.0 / math.sqrt(y))
        if best is None or abs(freq - target) < abs(best[1] - target):
            best = (code, freq)
    if best is None:
        raise MeasureError("no band has a frequency")
    return best
