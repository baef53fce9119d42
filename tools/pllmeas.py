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


def lock_figures(ref_edges, div_edges, last=32):
    """Figures of a settling run from the REF and DIV edges at the PFD's inputs.

    start_error: magnitude of the PFD error at the first paired reference edge.
    worst_error: largest magnitude over the last `last` paired reference edges.
    mean_error: the mean (signed) error over those edges.
    """
    _, errors = pfd_errors(ref_edges, div_edges)
    if len(errors) < last + 1:
        raise MeasureError(f"{len(errors)} paired reference edges; the run needs more than {last}")
    tail = errors[-last:]
    return {
        "start_error": abs(float(errors[0])),
        "worst_error": float(np.max(np.abs(tail))),
        "mean_error": float(np.mean(tail)),
        "paired": len(errors),
    }
