"""Measurements of bench spur: the control voltage's ripple at the reference frequency, the oscillator's gain, the
RC network that stands for the oscillator's control input, the static phase offset at which the pump's net charge is
zero, and the reference spur that they give.

Product code, held to known answers by tests/test_spur.py. Every function raises MeasureError on an input that
it cannot measure, never returning a zero or a default.

Narrowband FM: a ripple Vm cos(2 pi fref t) on VCTRL moves the oscillator's frequency by Kvco Vm, a phase
modulation of index beta = Kvco Vm / fref; each sideband at fref from the carrier is beta / 2 of it:
    spur (dBc) = 20 log10(Kvco Vm / (2 fref)).
"""
import math

import numpy as np

from tools.pllmeas import MeasureError


def tone(t, v, freq, t0, cycles):
    """Complex amplitude of v's component at freq over `cycles` whole periods from t0: one bin of a DFT.

    c = (2 / T) * integral over [t0, t0 + T] of v(t) exp(-j 2 pi freq t) dt, T = cycles / freq, by the trapezoid rule
    on the waveform's own (possibly uneven) time points, with the window's ends interpolated. |c| is the amplitude
    of a sine at freq; the mean and every other harmonic of freq integrate to zero over whole periods.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a tone needs one-dimensional time and value arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise from sample to sample")
    if not (freq > 0 and int(cycles) == cycles and cycles >= 1):
        raise MeasureError(f"a tone needs a positive frequency and a whole number of cycles, not {freq}, {cycles}")
    t1 = t0 + cycles / freq
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the window {t0:.4e}..{t1:.4e} s lies outside the waveform {t[0]:.4e}..{t[-1]:.4e} s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    if len(ts) < 8 * cycles:
        raise MeasureError(f"{len(ts)} samples over {cycles} cycles: fewer than eight a cycle")
    y = vs * np.exp(-2j * math.pi * freq * ts)
    return complex(2.0 * np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(ts)) / (t1 - t0))


def cycle_means(t, v, edges):
    """Mean of v over each interval between successive edges (trapezoid rule); each needs eight samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(edges) < 2:
        raise MeasureError("cycle means need one-dimensional time and value arrays and at least two edges")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(v)):
        raise MeasureError("time or edges do not rise, or a value is not finite")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("an edge lies outside the waveform")
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t > a) & (t < b)
        if np.count_nonzero(inside) < 8:
            raise MeasureError("an interval between edges has fewer than eight samples")
        ts = np.concatenate(([a], t[inside], [b]))
        vs = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        means.append(float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (b - a)))
    return np.array(means)


def gain(f_a, v_a, f_b, v_b):
    """The oscillator's gain (Hz/V) from two runs: (f_b - f_a) / (v_b - v_a); it must be positive (frequency rises
    with VCTRL)."""
    values = (f_a, v_a, f_b, v_b)
    if not all(math.isfinite(float(x)) for x in values):
        raise MeasureError("a frequency or voltage of the gain is not finite")
    if v_b == v_a:
        raise MeasureError("the two runs of the gain are at one voltage")
    k = (f_b - f_a) / (v_b - v_a)
    if not k > 0:
        raise MeasureError(f"the oscillator's gain {k:.4g} Hz/V is not positive")
    return float(k)


def crossing(x_a, y_a, x_b, y_b):
    """x where the straight line through (x_a, y_a) and (x_b, y_b) crosses y = 0 (x_a != x_b, y_a != y_b)."""
    values = (x_a, y_a, x_b, y_b)
    if not all(math.isfinite(float(x)) for x in values):
        raise MeasureError("a point of the interpolation is not finite")
    if x_a == x_b or y_a == y_b:
        raise MeasureError("the two points of the interpolation do not define a crossing")
    return float(x_a - y_a * (x_b - x_a) / (y_b - y_a))


def sideband_dbc(kvco_hz_per_v, vm_v, fref_hz):
    """Reference spur (dBc) of a ripple of amplitude vm_v at fref_hz on a control input of gain kvco_hz_per_v."""
    values = (kvco_hz_per_v, vm_v, fref_hz)
    if not all(math.isfinite(float(x)) and float(x) > 0 for x in values):
        raise MeasureError(f"gain, ripple and reference frequency must be positive and finite, not {values}")
    return 20.0 * math.log10(kvco_hz_per_v * vm_v / (2.0 * fref_hz))


def _nnls(a, b):
    """Least squares with x >= 0 (Lawson and Hanson's active set)."""
    n = a.shape[1]
    x = np.zeros(n)
    passive = np.zeros(n, dtype=bool)
    tol = 10 * np.finfo(float).eps * np.abs(a).sum(axis=0).max() * max(a.shape)
    for _ in range(3 * n + 3):
        w = a.T @ (b - a @ x)
        if passive.all() or w[~passive].max() <= tol:
            return x
        passive[np.argmax(np.where(passive, -np.inf, w))] = True
        for _ in range(n + 1):
            z = np.zeros(n)
            z[passive] = np.linalg.lstsq(a[:, passive], b, rcond=None)[0]
            if z[passive].min() > 0:
                x = z
                break
            low = passive & (z <= 0)
            x = x + np.min(x[low] / (x[low] - z[low])) * (z - x)
            passive &= x > tol
            x[~passive] = 0.0
        else:
            raise MeasureError("the non-negative least squares did not converge")
    raise MeasureError("the non-negative least squares did not converge")


def rc_admittance(freq, c_inf, branches):
    """Admittance of a capacitance c_inf in parallel with series (R, C) branches, at freq (Hz)."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y = s * c_inf
    for r, c in branches:
        y = y + s * c / (1 + s * r * c)
    return y


def rc_fit(freq, y, poles, tol_pct):
    """A passive RC network that matches the admittance y (S) at freq (Hz): (C, [(R, C) of each series branch],
    worst relative error in percent).

    Each branch has its corner at one of the frequencies in `poles` (Hz), and every capacitance is fitted
    non-negative, so the network is passive whatever the data; a branch fitted at zero is left out. The error is
    |fit - y| / |y|, and a fit worse than tol_pct anywhere fails.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    poles = np.asarray(poles, dtype=float)
    if freq.ndim != 1 or freq.shape != y.shape or poles.ndim != 1 or len(poles) < 1:
        raise MeasureError("a fit needs one-dimensional frequency and admittance arrays of one length and poles")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y)) and np.all(np.isfinite(poles))):
        raise MeasureError("a frequency, admittance or pole is not finite")
    if np.any(freq <= 0) or np.any(poles <= 0) or np.any(y == 0):
        raise MeasureError("frequencies and poles must be positive and the admittance non-zero")
    if len(freq) < len(poles) + 1:
        raise MeasureError(f"{len(freq)} frequencies are too few for {len(poles) + 1} values")
    s = 2j * math.pi * freq
    tau = 1 / (2 * math.pi * poles)
    columns = np.column_stack([s] + [s / (1 + s * t) for t in tau])
    weight = 1 / np.abs(y)
    a = columns * weight[:, None]
    a = np.vstack([a.real, a.imag])
    scale = np.linalg.norm(a, axis=0)
    b = np.concatenate([(y * weight).real, (y * weight).imag])
    x = _nnls(a / scale, b) / scale
    branches = [(float(t / c), float(c)) for t, c in zip(tau, x[1:]) if c > 0]
    error = 100 * float(np.max(np.abs(columns @ x - y) * weight))
    if not error <= tol_pct:
        raise MeasureError(f"no passive RC network matches the admittance within {tol_pct} % (worst {error:.3g} %)")
    return float(x[0]), branches, error
