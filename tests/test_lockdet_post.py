"""Bench lockdet's post script on a synthetic sweep with a known window, and on a garbled file."""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("lockdet_post", os.path.join(ROOT, "benches", "lockdet_post.py"))
POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(POST)

TREF = 6.4e-9
VDD = 1.2
RAMP = 20e-12


def corners(edges, n_end):
    """Piecewise-linear square wave (corner points only): rises at each edge, falls half a period later."""
    t, v = [0.0], [0.0]
    for e in edges:
        t += [e - RAMP / 2, e + RAMP / 2, e + TREF / 2 - RAMP / 2, e + TREF / 2 + RAMP / 2]
        v += [0.0, VDD, VDD, 0.0]
    t.append(n_end)
    v.append(0.0)
    return np.array(t), np.array(v)


def uniform_offsets():
    """One step of 1.5 ps a cycle from -135 ps."""
    return -135e-12 + 1.5e-12 * np.arange(175)


def deck_offsets(fine):
    """The deck's measured sweep: three start cycles, then 40 ps steps with 1.5 ps steps over the (lo, hi) spans.

    Offsets as measured at the PFD's inputs, about 9 ps below the deck's designed ones (-118 to +136 ps) at tt.
    """
    points = [-145e-12, -139e-12, -133e-12, -127e-12]
    x = -127e-12
    for (lo, hi) in fine:
        points += list(np.linspace(x, lo, int(np.ceil((lo - x) / 40e-12)) + 1)[1:])
        points += list(np.linspace(lo, hi, int(np.ceil((hi - lo) / 1.5e-12)) + 1)[1:])
        x = hi
    points += list(np.linspace(x, 127e-12, int(np.ceil((127e-12 - x) / 40e-12)) + 1)[1:])
    return np.array(points)


def write_sweep(path, lo, hi, offsets=None):
    offsets = uniform_offsets() if offsets is None else offsets
    n = len(offsets)
    ref = 2e-9 + TREF * np.arange(n)
    div = ref + offsets
    t_end = ref[-1] + TREF
    ok = (offsets >= -lo) & (offsets <= hi)
    inwin = ok & np.concatenate(([False], ok[:-1]))
    # the union of all corner times, each waveform interpolated on it
    tr, vr = corners(ref, t_end)
    td, vd = corners(div, t_end)
    ti = np.sort(np.concatenate([ref + TREF / 2 + d for d in (0.0, 10e-12)]))
    vi = np.repeat(inwin.astype(float) * VDD, 2)
    t = np.unique(np.concatenate((tr, td, ti, [0.0, t_end])))
    cols = [t, np.interp(t, tr, vr), np.interp(t, td, vd), np.interp(t, np.concatenate(([0.0], ti)),
                                                                      np.concatenate(([0.0], vi))), np.full_like(t, VDD)]
    with open(path, "w") as handle:
        handle.write("time v(ref) v(div) v(inwin) v(vdd)\n")
        for row in zip(*cols):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = POST.main()
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_post_known_window_unequal_signs(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "lockdet.txt", 37e-12, 46e-12)
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["window_up_ps"]) == pytest.approx(46.0, abs=0.76)
    assert float(figures["window_dn_ps"]) == pytest.approx(37.0, abs=0.76)


def test_post_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    (tmp_path / "lockdet.txt").write_text("time v(ref) v(div) v(inwin) v(vdd)\n0 0 0 0 1.2\n1e-9 0 x 0 1.2\n")
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures


def test_post_fails_when_the_window_reaches_the_sweep_end(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "lockdet.txt", 37e-12, 200e-12)
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures


def test_post_known_window_on_the_decks_sweep(tmp_path, monkeypatch, capsys):
    # fine spans around both edges, 40 ps steps elsewhere; the signs' widths in the other order than above
    write_sweep(tmp_path / "lockdet.txt", 44e-12, 31e-12,
                deck_offsets([(-50e-12, -38e-12), (25e-12, 37e-12)]))
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["window_up_ps"]) == pytest.approx(31.0, abs=0.76)
    assert float(figures["window_dn_ps"]) == pytest.approx(44.0, abs=0.76)


def test_post_fails_when_an_edge_lies_in_a_coarse_step(tmp_path, monkeypatch, capsys):
    # the positive edge (31 ps) lies outside the fine span 40..52 ps, so it falls in a 40 ps step
    write_sweep(tmp_path / "lockdet.txt", 44e-12, 31e-12,
                deck_offsets([(-50e-12, -38e-12), (40e-12, 52e-12)]))
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
