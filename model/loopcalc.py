"""The linear loop of horizonclock from the model's measured parameters: closed-loop bandwidth and peaking.

Phase domain, in the PFD's units (seconds of error, or radians: the 2 pi of the PFD and the VCO cancel):

    open loop   G(s) = Icp(V) * Kvco * Z(s) * exp(-s Tref / 2) / (N s)
    filter      Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    pump        Icp(V) = (Iup + Idn) / 2 * (1 + slope (V - VMID))
    oscillator  f = 1 / (2 pi sqrt(L C)),  C = C(CB, FB, V)  (interfaces, section 5)
                Kvco = df/dV = -f / (2 C) * dC/dV
    closed loop H(s) = G(s) / (1 + G(s))   (output phase over reference phase, divided by N)

The judged points take Kvco from the band's tuning curve as measured at the corner (fine bank at mid-code, levels
in pairs about VLO, VMID and VHI), not from the quadratic C(V) of the model's parameters: where the tank swings hard
the varactors' slope falls towards VLO in a way that a quadratic through three levels follows only roughly. The
local slope is the secants of neighbouring levels, each taken at its pair's middle and interpolated in VCTRL.
Another fine code adds a capacitance that does not move with VCTRL, so dC/dV stays and its Kvco is the measured
slope times (f / f_mid)^3, f from the tank equation.

The PFD samples once a reference period: that is taken as a delay of half a period. The bandwidth is the
lowest frequency above the peak where |H| falls to 1/sqrt(2) of |H(0)| = 1; the peaking is the largest |H| in dB.
"""
import math

import numpy as np

NDIV = 32
MID_CELLS = 3   # fine cells on at mid-code, where the tuning curve is measured


class LoopError(Exception):
    """Parameters or a point that give no loop to judge."""


def tank_cap(p, cb, cells, v):
    """The tank's capacitance at band cb, fine cells on, VCTRL v (interfaces, section 5)."""
    if not 0 <= cb <= 31 or not 0 <= cells <= 7:
        raise LoopError(f"codes outside their range: CB {cb}, {cells} fine cells")
    x = v - 0.5 * p["vdd_v"]
    cap = (p["vco_c0_f"] + p["vco_ccb_lsb_f"] * (cb & 7) + p["vco_ccb_msb_f"] * (cb >> 3)
           + p["vco_cfb_f"] * cells + p["vco_cv1_f_per_v"] * x + p["vco_cv2_f_per_v2"] * x * x)
    if cap <= 0:
        raise LoopError("the tank's capacitance is not positive")
    return cap


def vco_freq(p, cb, cells, v):
    return 1.0 / (2 * math.pi * math.sqrt(p["vco_l_h"] * tank_cap(p, cb, cells, v)))


def kvco(p, cb, cells, v):
    """df/dVCTRL in Hz/V from the tank equation's slope."""
    x = v - 0.5 * p["vdd_v"]
    dcdv = p["vco_cv1_f_per_v"] + 2 * p["vco_cv2_f_per_v2"] * x
    k = -vco_freq(p, cb, cells, v) / (2 * tank_cap(p, cb, cells, v)) * dcdv
    if k <= 0:
        raise LoopError(f"Kvco {k:.3e} Hz/V at {v:.3f} V: the frequency does not rise with VCTRL")
    return k


def icp(p, v):
    """The pump's current at VCTRL v: the mean of UP and DN at VMID, with the measured slope."""
    i = 0.5 * (p["cp_iup_a"] + p["cp_idn_a"]) * (1 + p["cp_slope_per_v"] * (v - 0.5 * p["vdd_v"]))
    if i <= 0:
        raise LoopError("the pump's current is not positive")
    return i


def open_loop(freq, i_cp, k_vco, r, c1, c2, tref, n=NDIV):
    """G(j 2 pi f) of the loop."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    if min(r, c1, c2) <= 0 or i_cp <= 0 or k_vco <= 0 or n <= 0 or tref < 0:
        raise LoopError("a loop parameter is not positive")
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return i_cp * k_vco * z * np.exp(-s * tref / 2) / (n * s)


def closed_loop(freq, *args, **kwargs):
    g = open_loop(freq, *args, **kwargs)
    return g / (1 + g)


def response(i_cp, k_vco, r, c1, c2, tref, n=NDIV, f_lo=1e3, f_hi=1e9):
    """(bandwidth in Hz, peaking in dB) of the closed loop."""
    freqs = np.logspace(math.log10(f_lo), math.log10(f_hi), 4001)
    mag = np.abs(closed_loop(freqs, i_cp, k_vco, r, c1, c2, tref, n))
    if abs(mag[0] - 1) > 1e-3:
        raise LoopError(f"|H| = {mag[0]:.4f} at {f_lo:.0f} Hz: the loop does not track there")
    top = int(np.argmax(mag))
    below = np.nonzero(mag[top:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise LoopError(f"|H| never falls 3 dB below {f_hi:.3e} Hz")
    k = top + int(below[0])
    lo, hi = freqs[k - 1], freqs[k]
    for _ in range(60):   # bisection on the crossing, in log frequency
        mid = math.sqrt(lo * hi)
        if abs(closed_loop(mid, i_cp, k_vco, r, c1, c2, tref, n)) >= 1 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    if any(abs(closed_loop(f, i_cp, k_vco, r, c1, c2, tref, n)) > 1.01 * mag[top] for f in (lo, hi)):
        raise LoopError("the grid missed the peak")
    return math.sqrt(lo * hi), 20 * math.log10(mag[top])


def tuning_slopes(volts, freqs):
    """The secants of a measured tuning curve in order of VCTRL: (middle of each pair of neighbouring levels, df/dV,
    the levels sorted). Needs three or more distinct levels, each with one positive frequency, and a frequency that
    rises with VCTRL."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape:
        raise LoopError("the tuning curve needs one frequency for each level")
    if len(volts) < 3:
        raise LoopError(f"{len(volts)} levels: a local slope needs at least three")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise LoopError("a level or a frequency of the tuning curve is not a finite, positive number")
    order = np.argsort(volts, kind="stable")
    volts, freqs = volts[order], freqs[order]
    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise LoopError(f"the level {volts[1:][steps <= 0][0]:.4f} V is given twice")
    slopes = np.diff(freqs) / steps
    if np.any(slopes <= 0):
        k = int(np.nonzero(slopes <= 0)[0][0])
        raise LoopError(f"the frequency does not rise from {volts[k]:.3f} to {volts[k + 1]:.3f} V")
    return 0.5 * (volts[1:] + volts[:-1]), slopes, volts


def local_slope(volts, freqs, v):
    """df/dVCTRL at v from the measured levels nearest it: the secants interpolated linearly between their middles,
    the outermost secant held between the outermost level and its middle. At a level midway between two neighbours
    this is the central difference. Returns (slope, (lowest, highest) level used); v outside the levels fails."""
    middles, slopes, levels = tuning_slopes(volts, freqs)
    if not levels[0] <= v <= levels[-1]:
        raise LoopError(f"VCTRL {v:.4f} V lies outside the measured levels {levels[0]:.4f}..{levels[-1]:.4f} V")
    k = int(np.searchsorted(middles, v))
    used = levels[max(k - 1, 0):min(k + 2, len(levels))]
    return float(np.interp(v, middles, slopes)), (float(used[0]), float(used[-1]))


def tuned_kvco(p, tuning, cb, cells, v):
    """Kvco at band cb, fine cells on, VCTRL v from tuning = (band, levels, frequencies), that band's curve measured
    at mid-code: the local slope there, times (f / f_mid)^3 for another fine code. Returns (Kvco, levels used)."""
    band, volts, freqs = tuning
    if band != cb:
        raise LoopError(f"the tuning curve was measured on band {band}, the point is on band {cb}")
    slope, used = local_slope(volts, freqs, v)
    return slope * (vco_freq(p, cb, cells, v) / vco_freq(p, cb, MID_CELLS, v)) ** 3, used


def point(p, cb, cells, v, k_vco=None):
    """(bandwidth Hz, peaking dB, Kvco Hz/V, Icp A) of the loop at band cb, fine cells on, VCTRL v; Kvco from the
    tank equation's quadratic unless k_vco is given."""
    i_cp = icp(p, v)
    k = kvco(p, cb, cells, v) if k_vco is None else k_vco
    bw, pk = response(i_cp, k, p["lpf_r_ohm"], p["lpf_c1_f"], p["lpf_c2_f"], p["tref_s"])
    return bw, pk, k, i_cp


def lock_voltage(p, cb, cells, f_target, v_lo, v_hi):
    """VCTRL at which band cb with the given fine cells runs at f_target, held to [v_lo, v_hi] (bisection)."""
    lo, hi = v_lo, v_hi
    if vco_freq(p, cb, cells, lo) >= f_target:
        return lo
    if vco_freq(p, cb, cells, hi) <= f_target:
        return hi
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if vco_freq(p, cb, cells, mid) < f_target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def lock_band(p, f_target, cells=MID_CELLS):
    """The band whose frequency at VMID (fine bank at mid-code) is nearest f_target."""
    vmid = 0.5 * p["vdd_v"]
    return min(range(32), key=lambda cb: abs(vco_freq(p, cb, cells, vmid) - f_target))


def judged_points(p, f_target=5.0e9):
    """The five points that the model bench judges, at the band nearest f_target: fine bank at mid-code with
    VCTRL at VLO, VMID and VHI (the comparators' thresholds as measured), and each end of the fine bank (no cell,
    all seven) at the VCTRL where that band runs at f_target, held inside the window. [(label, cb, cells, v)]"""
    cb = lock_band(p, f_target)
    vlo, vhi = p["cmp_vlo_v"], p["cmp_vhi_v"]
    pts = [("vlo", cb, MID_CELLS, vlo), ("vmid", cb, MID_CELLS, 0.5 * p["vdd_v"]), ("vhi", cb, MID_CELLS, vhi)]
    for label, cells in (("fine_none", 0), ("fine_all", 7)):
        pts.append((label, cb, cells, lock_voltage(p, cb, cells, f_target, vlo, vhi)))
    return pts


def read_params(path):
    """The model's parameter file as a dict; every line 'key value', '#' comments."""
    out = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise LoopError(f"{path}:{number}: expected 'key value'")
            if words[0] in out:
                raise LoopError(f"{path}:{number}: {words[0]} given twice")
            try:
                out[words[0]] = float(words[1])
            except ValueError:
                raise LoopError(f"{path}:{number}: {words[1]!r} is not a number") from None
            if not math.isfinite(out[words[0]]):
                raise LoopError(f"{path}:{number}: {words[0]} is not finite")
    return out
