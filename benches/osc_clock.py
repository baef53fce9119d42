#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import pllmeas  # noqa: E402

# the loop benches' ngspice runs (operating-point fallbacks), deck head and code bits
_SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop)
BenchError = loop.BenchError

FNOM = loop.FNOM
BRACKET = (6, 23)       # 5.000 GHz lies near band 6 at slow, 14 at tt and 24 at fast (vco_range)
MAX_RUNS = 3            # full runs: the chosen band and at most two neighbours
TSTOP = 14e-9           # a full run. At ss_cold_q10 the output buffer's self-biased stages move CKP and CKN for about
                        # 12 ns, and a 40 ns development run's swings from 14 ns on lay within 0.5 % of vdd of these
PROBE_STOP = 8e-9       # a bracket run, read only for its frequency: the tanks settled by 4 ns in development runs
                        # at every corner, and the frequency read at 8 ns lay within 1 MHz of 14 ns's
STEP = "4p"
T_RELEASE = 0.5e-9      # DIVRST falls after the operating point, so the dividers start from their reset state
JUDGED = 16             # the last tank cycles, all inside the settled amplitude, that every figure reads
SWING_TOL = 2.0         # CKP's and CKN's swings over the two halves of those cycles agree within this, in % of vdd
LOWER_PRIORITY = 5      # below lock_tt's priority, as the loop benches
TANK = ("v(xosc.outp)", "v(xosc.outn)")
VECTORS = TANK + ("v(ckp)", "v(ckn)", "i(vibvco)", "i(vibbuf)", "v(div)", "v(vctrl)", "v(vmid)", "v(vdd)")


def code_levels():
    return "".join(f"V{bit.upper()} {bit} 0 {{{bit}*vdd}}\n" for bit in loop.CODE_BITS)


def deck(name, cb, tstop):
    text = loop.head(f"osc_clock: band {cb}, VCTRL at VMID through the loop filter")
    text += f""".param {loop.code_params(cb)}
VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
* IBCP into a copy of the pump's input device
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
* ammeters on the bias cell's oscillator and buffer currents
VIBVCO ibvco ibvco_osc 0
VIBBUF ibbuf ibbuf_osc 0

* VCTRL held at VMID
EVC vhold 0 vmid 0 1
RVC vhold vctrl 50
xlpf vctrl 0 lpf

* the codes and VCOEN held by sources: the logic's buffers only hold static levels on them, and their kit cell
* (buf_1) comes with none of this bench's cells
{code_levels()}VVCOEN vcoen 0 {{vdd}}
VDIVRST ldivrst 0 pulse({{vdd}} 0 {T_RELEASE} 50p 50p 1 2)
xbdivrst divrst ldivrst vdd 0 sg13g2_buf_2

xosc vdd 0 vctrl cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0 ibvco_osc vcoen ibbuf_osc divrst
+ ckp ckn div cntck pll_osc

* loads
xlp ckp 0 cparasitic C=50f
xln ckn 0 cparasitic C=50f
xl1 yl1 div vdd 0 sg13g2_inv_1
xl2 yl2 cntck vdd 0 sg13g2_inv_1

* a 40 fC differential kick, a stand-in for the noise that starts a real oscillator
IKICK xosc.outn xosc.outp pulse(0 1m 10p 10p 10p 30p 1)
"""
    return text + loop.control(name, list(VECTORS), STEP).replace("%TSTOP%", f"{tstop}")


def measure(path, tstop=TSTOP, pins=True):
    """Figures of one run over its last JUDGED tank cycles, all inside the settled amplitude; pins: with CKP's and
    CKN's swings, which must agree over the two halves of those cycles."""
    wave = pllmeas.read_wrdata(path)
    missing = [name for name in ("time",) + VECTORS if name not in wave]
    if missing:
        raise pllmeas.MeasureError(f"{os.path.basename(path)}: {', '.join(missing)} missing")
    t = wave["time"]
    if t[-1] < tstop * (1 - 1e-6):
        raise pllmeas.MeasureError(f"{os.path.basename(path)}: the run ended at {t[-1]:.4e} s, before {tstop:.4e} s")
    outp, outn = wave[TANK[0]], wave[TANK[1]]
    t_settled, amplitude = pllmeas.settled_amplitude(t, outp, outn)
    t0, t1 = pllmeas.cycle_window(t, outp - outn, JUDGED)
    if t0 < t_settled:
        raise pllmeas.MeasureError(f"{os.path.basename(path)}: the judged cycles start at {t0 * 1e9:.3f} ns, before "
                                   f"the amplitude settled at {t_settled * 1e9:.3f} ns")
    fig = {
        "freq_ghz": pllmeas.frequency(t, outp - outn, 0.0, t0=t0, t1=t1) / 1e9,
        "tank_v": amplitude,
        "ibvco_ua": pllmeas.time_average(t, wave["i(vibvco)"], t0, t1) * 1e6,
        "ibbuf_ua": pllmeas.time_average(t, wave["i(vibbuf)"], t0, t1) * 1e6,
        "vctrl_v": pllmeas.time_average(t, wave["v(vctrl)"], t0, t1),
        "vmid_v": pllmeas.time_average(t, wave["v(vmid)"], t0, t1),
        "settled_ns": t_settled * 1e9,
    }
    if not pins:
        return fig

    vdd = float(np.median(wave["v(vdd)"]))
    half = pllmeas.cycle_window(t, outp - outn, JUDGED // 2)[0]
    for pin in ("ckp", "ckn"):
        early, late = (pllmeas.swing_pct(t, wave[f"v({pin})"], vdd, a, b) for a, b in ((t0, half), (half, t1)))
        if abs(late - early) > SWING_TOL:
            raise pllmeas.MeasureError(f"{os.path.basename(path)}: {pin.upper()}'s swing is still moving "
                                       f"({early:.1f} % then {late:.1f} % of the supply)")
        fig[f"{pin}_swing_pct"] = pllmeas.swing_pct(t, wave[f"v({pin})"], vdd, t0, t1)
    fig["swing_pct"] = min(fig["ckp_swing_pct"], fig["ckn_swing_pct"])
    return fig


def run_band(folder, cb, probe=False):
    name, tstop = (f"probe_cb{cb}", PROBE_STOP) if probe else (f"osc_cb{cb}", TSTOP)
    return measure(loop.run_deck(folder, name, deck(name, cb, tstop)), tstop, pins=not probe)


def report(label, fig):
    pins = f", CKP {fig['ckp_swing_pct']:.1f} %, CKN {fig['ckn_swing_pct']:.1f} %" if "swing_pct" in fig else ""
    print(f"{label}: {fig['freq_ghz']:.4f} GHz, tank {fig['tank_v']:.3f} V settled at {fig['settled_ns']:.2f} ns, "
          f"IBVCO {fig['ibvco_ua']:.1f} uA, IBBUF {fig['ibbuf_ua']:.1f} uA{pins}, VCTRL {fig['vctrl_v']:.4f} V, "
          f"VMID {fig['vmid_v']:.4f} V", flush=True)


def main():
    os.nice(LOWER_PRIORITY)
    folder = loop.env("SIGNOFF_DIR")
    freqs, runs = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(BRACKET)) as pool:
        for cb, future in [(cb, pool.submit(run_band, folder, cb, True)) for cb in BRACKET]:
            freqs[cb] = future.result()["freq_ghz"] * 1e9
            report(f"probe {cb}", future.result())

    # full runs until the nearest band is one of them; a full run's frequency replaces its probe's
    band, _ = pllmeas.nearest_band(freqs, FNOM)
    while band not in runs:
        if len(runs) >= MAX_RUNS:
            raise BenchError(f"no band settled as the nearest to 5 GHz in {MAX_RUNS} full runs")
        runs[band] = run_band(folder, band)
        freqs[band] = runs[band]["freq_ghz"] * 1e9
        report(f"band {band}", runs[band])
        band, _ = pllmeas.nearest_band(freqs, FNOM)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    full = f"{len(runs)} full run{'s' if len(runs) > 1 else ''}"
    print(f"{len(BRACKET)} probes and {full}, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s", flush=True)

    fig = runs[band]
    print(pllmeas.figure("band", band))
    for name in ("freq_ghz", "tank_v", "ibvco_ua", "ibbuf_ua", "ckp_swing_pct", "ckn_swing_pct", "swing_pct"):
        print(pllmeas.figure(name, fig[name]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"osc_clock: {error}", file=sys.stderr)
        sys.exit(1)
