"""The lock detector's window from a sweep of the REF-to-DIV offset (bench lockdet).

Product code, held to known answers by tests/test_lockmeas.py. The sweep moves the offset (DIV edge minus REF edge at
the PFD's inputs, positive when REF leads) by a small step each reference cycle. INWIN, sampled late in cycle k, is
the AND of the detector's results for cycles k-1 and k, each 1 when that cycle's error was inside the window. So
along a rising sweep INWIN is 0, then 1 over the window, then 0 again:
  - at the first 1 (cycle k1), cycles k1-1 and k1 are inside and cycle k1-2 is not: the window's negative edge lies
    between the offsets of cycles k1-2 and k1-1;
  - at the last 1 (cycle k2), cycle k2 is inside and cycle k2+1 is not: the positive edge lies between the offsets
    of cycles k2 and k2+1.
Each edge is the midpoint of its pair. A sweep that does not reach both edges, is not one run of 1s between 0s, or
does not span the range asked for, is an error: no window is given from it.
"""
import numpy as np

from tools.pllmeas import MeasureError


def window_edges(offsets, inwin, span=120e-12):
    """(positive edge, negative edge magnitude) of the window, in the offsets' unit, from a rising sweep.

    offsets: each cycle's offset, strictly increasing, reaching -span and +span; inwin: INWIN sampled in each cycle
    (true or false).
    """
    offsets = np.asarray(offsets, dtype=float)
    inwin = np.asarray(inwin)
    if offsets.ndim != 1 or offsets.shape != inwin.shape:
        raise MeasureError("offsets and INWIN samples must be one-dimensional and of one length")
    if len(offsets) < 4 or not np.all(np.isfinite(offsets)):
        raise MeasureError("a sweep needs at least four finite offsets")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets do not rise from cycle to cycle")
    if offsets[0] > -span or offsets[-1] < span:
        raise MeasureError(f"the sweep spans {offsets[0]:.4g} to {offsets[-1]:.4g}, not -{span:.4g} to +{span:.4g}")
    if inwin.dtype != bool:
        raise MeasureError("INWIN samples must be booleans (compare the voltage with a threshold first)")
    ones = np.nonzero(inwin)[0]
    if len(ones) == 0:
        raise MeasureError("INWIN never rose in the sweep: no window")
    k1, k2 = int(ones[0]), int(ones[-1])
    if k2 - k1 + 1 != len(ones):
        raise MeasureError("INWIN is not one run of 1s: the window is not one interval")
    if k1 < 2 or k2 + 1 >= len(offsets):
        raise MeasureError("the sweep did not reach both of the window's edges")
    negative = 0.5 * (offsets[k1 - 2] + offsets[k1 - 1])
    positive = 0.5 * (offsets[k2] + offsets[k2 + 1])
    if not negative < 0 < positive:
        raise MeasureError(f"the window {negative:.4g} .. {positive:.4g} does not contain zero offset")
    return float(positive), float(-negative)
