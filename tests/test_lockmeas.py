"""Tests of the lock window's measurement (tools/lockmeas.py) against sweeps with known answers."""
import numpy as np
import pytest

from tools import lockmeas
from tools.pllmeas import MeasureError


def sweep(lo, hi, start=-125e-12, step=1.5e-12, n=168):
    """A rising sweep of offsets and the INWIN that a detector with window [-lo, +hi] gives: the AND of each cycle's
    result with the previous one's."""
    offsets = start + step * np.arange(n)
    ok = (offsets >= -lo) & (offsets <= hi)
    inwin = ok & np.concatenate(([False], ok[:-1]))
    return offsets, inwin


@pytest.mark.parametrize("lo,hi", [(38e-12, 46e-12), (46e-12, 38e-12)])
def test_window_known_answer_both_signs_unequal(lo, hi):
    offsets, inwin = sweep(lo, hi)
    up, dn = lockmeas.window_edges(offsets, inwin)
    assert up == pytest.approx(hi, abs=0.76e-12)
    assert dn == pytest.approx(lo, abs=0.76e-12)


def test_window_edges_are_not_the_two_cycle_lag():
    # a sample taken as this cycle's own result would put the negative edge one step (1.5 ps) too far out
    offsets, inwin = sweep(40e-12, 40e-12, start=-125.25e-12)
    up, dn = lockmeas.window_edges(offsets, inwin)
    assert abs(up - 40e-12) <= 0.75e-12 and abs(dn - 40e-12) <= 0.75e-12


def test_window_needs_both_edges_and_the_span():
    offsets, inwin = sweep(38e-12, 46e-12)
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets[:100], inwin[:100])           # stops short of +120 ps
    wide, wide_in = sweep(200e-12, 46e-12)                           # INWIN high from the sweep's start
    with pytest.raises(MeasureError):
        lockmeas.window_edges(wide, wide_in)
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets, np.zeros_like(inwin))        # never in the window


def test_window_refuses_two_runs_and_garbled_input():
    offsets, inwin = sweep(38e-12, 46e-12)
    broken = inwin.copy()
    broken[np.nonzero(inwin)[0][5]] = False
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets, broken)
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets[::-1], inwin[::-1])
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets, inwin.astype(float))
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets, inwin[:-1])
    bad = offsets.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        lockmeas.window_edges(bad, inwin)


def test_window_must_contain_zero():
    offsets = -125e-12 + 1.5e-12 * np.arange(168)
    ok = (offsets >= 10e-12) & (offsets <= 50e-12)
    inwin = ok & np.concatenate(([False], ok[:-1]))
    with pytest.raises(MeasureError):
        lockmeas.window_edges(offsets, inwin)
