"""Bench loop (command, every block; once a corner): the settling run and ten reference cycles on transistors.

What it runs, at the corner that signoff sets (all from transistor cells unless said):
  A. the reference buffer's delay (refbuf alone) and the oscillator at the corner: pll_osc (vco, coil, outbuf,
     div2, div16) with the bias cell, at two bands around mid-range to find the band of 5.000 GHz, then at that
     band at VCTRL = 0.35, 0.5 and 0.65 vdd. A quadratic f(VCTRL) is fitted, and the dividers' latency (DIVRST
     release to the first DIV rise, less 32 VCO periods) is measured in the same runs.
  B. the settling run: pll_front (bias, refbuf, pfd, lockdet, cp, lpf, cmpwin on transistors) with the
     behavioural oscillator and dividers of spice/vcodiv_behav.spice fitted in A, from C1 and VCTRL preset at the
     fit's 5.000 GHz, with the reference edge delayed so the first DIV edge lags by START_PS.
  C. ten reference cycles on transistors alone (pll_core), started in lock from B's final C1 and VCTRL. A short
     probe run finds the first DIV edge after the release (it depends on the oscillator's phase then); the two runs
     that follow move the reference so that DIV lags by SIGN_PS, and then leads by SIGN_PS, inside the lock window:
     the count of VCO cycles between successive DIV edges, and the sign of the pump's net charge (C1's voltage
     change), which must oppose each imposed error.
Prints: settle_error_ps start_error_ps (B), count sign_ok (C), and band, fit and latency figures.
Exits non-zero, printing no figure, when a run or a measurement fails.
"""
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import pllmeas  # noqa: E402

FNOM = 5.0e9          # target oscillator frequency
TREF = 6.4e-9         # reference period, 156.25 MHz
TDEL = 1e-9           # the reference's first rising edge
START_PS = 120.0      # start error of the settling run (DIV lagging), >= 100 ps as the row asks, as in lock_tt
SIGN_PS = 40.0        # imposed lead and lag of the ten-cycle runs, inside the +-50 ps of lock
MID_CODE = 15         # first guess of the 5.000 GHz band
FB_MID = (0, 0, 0, 0, 1, 1, 1)   # FB6..FB0 at mid-code
ICP = (0, 1, 0)       # ICP2..ICP0: code 2, 375 uA (the default)
LPF_C1_NODE = "nc"   # the lpf cell's node between R and C1
OSC_TREL = 8e-9       # DIVRST release in the oscillator runs, once the tank has its full swing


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


def run_deck(folder, name, text):
    """Write and run one deck with ngspice (one thread); return the path of its wrdata file."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=1800)
    text_log = open(log, errors="replace").read() if os.path.exists(log) else ""
    fatal = [mark for mark in FATAL if mark in text_log]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}{', ' + fatal[0] if fatal else ''}); see {log}")
    data = os.path.join(folder, f"{name}.txt")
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


def control(name, vectors, step):
    return (f".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"tran 1p {{tstop}} 0 {step}\n".replace("{tstop}", "%TSTOP%") +
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")


# ---- A: reference buffer delay and oscillator fit ------------------------------------------------------
def refbuf_deck(vdd):
    tstop = 6 * TREF
    text = head("loop A: reference buffer delay")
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
    return text + control("refdelay", ["v(refck)", "v(vdd)"], "10p").replace("%TSTOP%", f"{tstop}")


def refbuf_delay(path):
    wave = pllmeas.read_wrdata(path)
    vdd = float(np.median(wave["v(vdd)"]))
    edges = pllmeas.crossings(wave["time"], wave["v(refck)"], vdd / 2, "rise")
    edges = edges[edges > TDEL + 1.5 * TREF]
    if len(edges) < 2:
        raise BenchError("the reference buffer gave fewer than two REFCK edges after start-up")
    grid = TDEL + np.round((edges - TDEL) / TREF) * TREF
    return float(np.median(edges - grid))


def osc_deck(name, cb, vctrl, trel=OSC_TREL):
    tstop = trel + 2 * TREF + 1e-9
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
.ic v(xosc.outp)={{vdd+0.01}} v(xosc.outn)={{vdd-0.01}}
"""
    return text + control(name, ["v(ckp)", "v(div)", "v(vdd)"], "4p").replace("%TSTOP%", f"{tstop}")


def osc_figures(path, trel=OSC_TREL):
    """(frequency, divider latency) from one oscillator run."""
    wave = pllmeas.read_wrdata(path)
    vdd = float(np.median(wave["v(vdd)"]))
    t = wave["time"]
    freq = pllmeas.frequency(t, wave["v(ckp)"], vdd / 2, t0=trel)
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    div = div[div > trel]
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
def move_time(tshift):
    """When the reference's edges move by tshift (after edge 3, before edge 4): at 3.75 + s/2 periods for a move of
    s periods, so the reference is in its low half both before and after the move. A move of half a period or more
    would add or drop an edge and is refused."""
    share = tshift / TREF
    if not -0.5 < share < 0.5:
        raise BenchError(f"the reference would move by {tshift:.3e} s, half a period or more")
    return TDEL + (3.75 + share / 2) * TREF


def timing(ref_delay, latency, start_ps):
    """Reference and release times: DIVRST falls 100 ps after REFCK's edge 3; at tsw (in the low half before the
    next edge) the reference edges move by tshift so that the first DIV edge lags REFCK by start_ps."""
    trel = TDEL + 3 * TREF + ref_delay + 100e-12
    # first DIV rise: trel + TREF + latency; REFCK edge 4 after the shift: TDEL + 4 TREF + tshift + ref_delay
    tshift = (trel + TREF + latency) - (TDEL + 4 * TREF + ref_delay) - start_ps * 1e-12
    return TDEL, trel, move_time(tshift), tshift


def stimuli_params(cb, tdel, trel, tsw, tshift):
    return f".param tref={TREF} tdel={tdel} trel={trel} tsw={tsw} tshift={tshift}\n.param {code_params(cb)}\n"


def settle_deck(cb, fit, v0, latency, ref_delay, tstop):
    f0, k1, k2, vfit = fit
    tdel, trel, tsw, tshift = timing(ref_delay, latency, START_PS)
    text = head("loop B: settling run, pll_front on transistors, behavioural oscillator and dividers")
    text += f".include {os.path.join(ROOT, 'spice', 'vcodiv_behav.spice')}\n"
    text += stimuli_params(cb, tdel, trel, tsw, tshift)
    text += f".include {os.path.join(ROOT, 'benches', 'common', 'loop_stimuli.spice')}\n"
    text += f"""xfront vdd 0 refin ena porb lcb4 lcb3 lcb2 lcb1 lcb0 lfb6 lfb5 lfb4 lfb3 lfb2 lfb1 lfb0 licp2 licp1 licp0
+ lvcoen lcpen lpre ldivrst lcmpck
+ cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0 vcoen divrst ibvco ibbuf
+ div refck clksys inwin above below up dn vctrl pll_front
xosc vctrl div vdd 0 vcodiv_behav f0={f0} k1={k1} k2={k2} v0={vfit} fnom={FNOM} trel={trel} tlat={latency}
* the oscillator's bias input, as the vco cell loads it: a diode-connected NMOS
xmb ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.26u
xmo ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
.ic v(vctrl)={v0} v(xfront.xlpf.{LPF_C1_NODE})={v0}
"""
    vectors = ["v(refck)", "v(div)", "v(up)", "v(dn)", "v(vctrl)", f"v(xfront.xlpf.{LPF_C1_NODE})", "v(vdd)"]
    return text + control("settle", vectors, "10p").replace("%TSTOP%", f"{tstop}")


# ---- C: ten reference cycles on transistors -----------------------------------------------------------------
def ten_deck(name, cb, vctrl, vc1, latency, ref_delay, start_ps, tshift=None, tstop=None):
    """A whole-loop run from trel's release; tshift, when given, replaces the planned move of the reference."""
    tdel, trel, tsw, planned = timing(ref_delay, latency, start_ps)
    if tshift is not None:
        tsw = move_time(tshift)
    else:
        tshift = planned
    if tstop is None:
        tstop = trel + 11 * TREF + latency + 0.5e-9
    text = head(f"loop C: ten reference cycles on transistors, start error {start_ps:+.0f} ps")
    text += stimuli_params(cb, tdel, trel, tsw, tshift)
    text += f".include {os.path.join(ROOT, 'benches', 'common', 'loop_stimuli.spice')}\n"
    text += f"""xpll vdd 0 refin ena porb lcb4 lcb3 lcb2 lcb1 lcb0 lfb6 lfb5 lfb4 lfb3 lfb2 lfb1 lfb0 licp2 licp1 licp0
+ lvcoen lcpen lpre ldivrst lcmpck
+ ckp ckn refck clksys div cntck inwin above below up dn vctrl pll_core
xlp ckp 0 cparasitic C=50f
xln ckn 0 cparasitic C=50f
xl9 yl9 cntck vddl 0 sg13g2_inv_1
.ic v(vctrl)={vctrl} v(xpll.xfront.xlpf.{LPF_C1_NODE})={vc1} v(xpll.xosc.outp)={{vdd+0.01}} v(xpll.xosc.outn)={{vdd-0.01}}
"""
    vectors = ["v(refck)", "v(div)", "v(ckp)", f"v(xpll.xfront.xlpf.{LPF_C1_NODE})", "v(vdd)"]
    return text + control(name, vectors, "4p").replace("%TSTOP%", f"{tstop}"), trel


def probe_shift(path, trel, start_ps, tdel=None):
    """The reference move that puts REFCK's first edge after the release start_ps ahead of the first DIV edge.

    The probe run is the ten-cycle run cut just after its first DIV edge, with the reference unmoved: the first
    DIV edge depends on the oscillator's phase at the release (up to a VCO period or two), which no bench before
    it can know, while REFCK's edges before the move give the reference buffer's delay in place. The run is
    deterministic, so the ten-cycle runs that follow have the same first DIV edge.
    """
    tdel = TDEL if tdel is None else tdel
    wave = pllmeas.read_wrdata(path)
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    div = div[div > trel]
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    ref = ref[(ref > tdel) & (ref < trel)]
    if len(div) < 1 or len(ref) < 1:
        raise BenchError(f"{os.path.basename(path)}: no DIV edge after the release, or no REFCK edge before it")
    delay = float(np.median(ref - (tdel + np.round((ref - tdel) / TREF) * TREF)))
    k = int(np.round((div[0] - start_ps * 1e-12 - tdel - delay) / TREF))
    if k != 4:
        raise BenchError(f"the first DIV edge pairs with reference edge {k}, where the bench moves edge 4")
    return float(div[0] - start_ps * 1e-12 - delay - (tdel + k * TREF))


def ten_figures(path, trel):
    """(VCO cycles between successive DIV edges, C1's voltage change over those ten cycles, first error)."""
    wave = pllmeas.read_wrdata(path)
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    div = div[div > trel]
    if len(div) < 11:
        raise BenchError(f"{os.path.basename(path)}: {len(div)} DIV edges after release; ten cycles need 11")
    ckp = pllmeas.crossings(t, wave["v(ckp)"], vdd / 2, "rise")
    counts = pllmeas.counts_between(ckp, div[:11])
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    _, errors = pllmeas.pfd_errors(ref[ref > trel], div)
    c1 = wave[f"v(xpll.xfront.xlpf.{LPF_C1_NODE.lower()})"]
    dv = float(np.interp(div[10], t, c1) - np.interp(div[0], t, c1))
    return counts, dv, float(errors[0])


def main():
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ref_future = pool.submit(run_deck, folder, "refdelay", refbuf_deck(vdd))
        cb, fit, v0, latency, points = fit_oscillator(folder, vdd, pool)
        ref_delay = refbuf_delay(ref_future.result())
        settle_stop = TDEL + 3 * TREF + 52 * TREF
        settle = settle_deck(cb, fit, v0, latency, ref_delay, settle_stop)
        wave = pllmeas.read_wrdata(run_deck(folder, "settle", settle))
        t = wave["time"]
        ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
        div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
        trel = timing(ref_delay, latency, START_PS)[1]
        settle_fig = pllmeas.lock_figures(ref[ref > trel], div[div > trel], last=32)
        vctrl_end = float(wave["v(vctrl)"][-1])
        vc1_end = float(wave[f"v(xfront.xlpf.{LPF_C1_NODE.lower()})"][-1])
        probe, trel_c = ten_deck("ten_probe", cb, vctrl_end, vc1_end, latency, ref_delay, 0.0,
                                 tstop=timing(ref_delay, latency, 0.0)[1] + TREF + latency + 0.6e-9)
        probe_path = run_deck(folder, "ten_probe", probe)
        runs = {}
        for label, start in (("lag", SIGN_PS), ("lead", -SIGN_PS)):
            shift = probe_shift(probe_path, trel_c, start)
            deck, trel_c = ten_deck(f"ten_{label}", cb, vctrl_end, vc1_end, latency, ref_delay, start, tshift=shift)
            runs[label] = (pool.submit(run_deck, folder, f"ten_{label}", deck), trel_c)
        results = {label: ten_figures(future.result(), trel_c) for label, (future, trel_c) in runs.items()}
    counts = np.concatenate([results[label][0] for label in results])
    count = int(counts[np.argmax(np.abs(counts - 32))])
    # DIV lagging (positive error): the oscillator is slow, so the pump must charge C1 up; leading: down. Each
    # imposed error must also have come out with its sign, or the run shows nothing.
    sign_ok = int(results["lag"][2] > 0 and results["lag"][1] > 0 and results["lead"][2] < 0 and results["lead"][1] < 0)
    lines = [
        pllmeas.figure("settle_error_ps", settle_fig["worst_error"] * 1e12),
        pllmeas.figure("start_error_ps", settle_fig["start_error"] * 1e12),
        pllmeas.figure("settle_mean_error_ps", settle_fig["mean_error"] * 1e12),
        pllmeas.figure("count", count),
        pllmeas.figure("sign_ok", sign_ok),
        pllmeas.figure("dv_c1_lag_mv", results["lag"][1] * 1e3),
        pllmeas.figure("dv_c1_lead_mv", results["lead"][1] * 1e3),
        pllmeas.figure("ten_start_lag_ps", results["lag"][2] * 1e12),
        pllmeas.figure("ten_start_lead_ps", results["lead"][2] * 1e12),
        pllmeas.figure("band_code", cb),
        pllmeas.figure("kvco_mhz_per_v", fit[1] / 1e6),
        pllmeas.figure("vctrl_5ghz_v", v0),
        pllmeas.figure("vctrl_settled_v", vctrl_end),
        pllmeas.figure("divider_latency_ps", latency * 1e12),
        pllmeas.figure("refbuf_delay_ps", ref_delay * 1e12),
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pllmeas.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"loop: no figures: {error}", file=sys.stderr)
        sys.exit(1)
