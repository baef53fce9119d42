#!/usr/bin/env python3
"""vco_range: the coarse bank's bands at one corner (command bench, cell vco).

For every coarse code CB = 0..31 (fine bank at mid-code 0000111) one deck runs the VCO with its coil and an
output-buffer stand-in at VCTRL = 0.3 V and then at VCTRL = vdd - 0.3 V, and writes v(outp), v(outn) of each run.
The frequency of each run is measured with tools/pllmeas over the last ~20 cycles (4 ns) of v(outp) - v(outn).
Prints fmin_ghz, fmax_ghz, overlap_min_pct (locked rows) and overlap_min_code, coarse_step_max_mhz,
span_min_mhz, step_span_ratio. Exits non-zero when a run or a measurement fails.
The tank starts from a 100 ps, 5 mA kick into OUTP at VCOEN's edge (a bench stimulus that stands in for noise).
"""
import concurrent.futures
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import pllmeas  # noqa: E402

CODES = range(32)
FB_MID = 0b0000111
T_STOP = 10e-9          # the oscillator has settled to ~1 MHz by ~6 ns after VCOEN
T_WINDOW = 4e-9         # measured over the last 4 ns: ~20 cycles at 5 GHz
MAX_PARALLEL = 2
LOWER_PRIORITY = 5   # niceness of this bench's process and its ngspice runs


def deck(code, vdd, dat_low, dat_high):
    cb = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (4, 3, 2, 1, 0))
    fb = " ".join("vdd" if (FB_MID >> bit) & 1 else "0" for bit in range(6, -1, -1))
    low, high = 0.3, vdd - 0.3
    return f"""* vco_range: CB = {code}, FB = 0000111, VCTRL = {low:.3f} V then {high:.3f} V
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
VDD vdd 0 {{vdd}}
* bias stand-in: a PMOS mirror fed from a bench current source sources IBVCO = 100 uA
IREF nref 0 100u
XMPD nref nref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1
XMPO ibvco nref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1
* VCOEN from a kit inverter (real edge; the kit cell that the VCO's netlist carries), high at 0.5 ns
VENI enin 0 PULSE({{vdd}} 0 0.5n 50p 50p 1 2)
XIEN vcoen enin vdd 0 sg13g2_inv_1
IKICK 0 outp PULSE(0 5m 0.6n 20p 20p 100p 1)
VC vctrl 0 {low}
XVCO vdd 0 outp outn vctrl {cb} {fb} ibvco vcoen vco
XL outp outn vdd 0 coil
* next stage: the output buffer's input, <= 30 fF a side
XLP outp 0 cparasitic C=30f
XLN outn 0 cparasitic C=30f
.options method=trap
.save v(outp) v(outn)
* max step 4 ps: 1/50 of a 5 GHz cycle
.tran 4p {T_STOP} 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {dat_low} v(outp) v(outn)
alter vc dc = {high}
run
wrdata {dat_high} v(outp) v(outn)
.endc
.end
"""


def measure(path):
    data = pllmeas.read_wrdata(path)
    if "v(outp)" not in data or "v(outn)" not in data:
        raise pllmeas.MeasureError(f"{path}: v(outp) or v(outn) missing")
    time = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    return pllmeas.frequency(time, diff, 0.0, time[-1] - T_WINDOW, time[-1])


def run_code(code, vdd, folder):
    base = os.path.join(folder, f"cb{code:02d}")
    low, high = base + "_low.dat", base + "_high.dat"
    for path in (low, high):
        if os.path.exists(path):
            os.remove(path)
    with open(base + ".sp", "w") as handle:
        handle.write(deck(code, vdd, low, high))
    result = subprocess.run(["ngspice", "-b", base + ".sp"], capture_output=True, text=True)
    with open(base + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for CB {code} (exit {result.returncode}); see {base}.log")
    return measure(low), measure(high)


def band_figures(fmin, fmax):
    """Figures of the coarse bands. fmin[k], fmax[k]: band k's frequency (Hz) at VCTRL = 0.3 V and vdd - 0.3 V;
    CB = 0 is the highest band, so band k + 1 lies below band k.
    overlap(k) = (fmax[k+1] - fmin[k]) / span(k), span(k) = fmax[k] - fmin[k]; the step between k and k + 1 is the
    larger of fmin[k] - fmin[k+1] and fmax[k] - fmax[k+1]."""
    if len(fmin) != len(fmax) or len(fmin) < 2:
        raise ValueError("need at least two bands with both ends")
    spans = [hi - lo for lo, hi in zip(fmin, fmax)]
    if min(spans) <= 0:
        raise ValueError(f"band {spans.index(min(spans))}: VCTRL up does not raise the frequency")
    overlaps = [(fmax[k + 1] - fmin[k]) / spans[k] * 100 for k in range(len(fmin) - 1)]
    steps = [max(fmin[k] - fmin[k + 1], fmax[k] - fmax[k + 1]) for k in range(len(fmin) - 1)]
    worst = min(range(len(overlaps)), key=lambda k: overlaps[k])
    return {
        "fmin_ghz": min(fmin) / 1e9,
        "fmax_ghz": max(fmax) / 1e9,
        "overlap_min_pct": overlaps[worst],
        "overlap_min_code": worst,
        "coarse_step_max_mhz": max(steps) / 1e6,
        "span_min_mhz": min(spans) / 1e6,
        "step_span_ratio": max(steps) / min(spans),
    }


def main():
    # below lock_tt's priority: lock_tt is CI's longest bench, and these benches' two runs at a time would
    # otherwise take cores from it (the work and its results are the same)
    os.nice(LOWER_PRIORITY)
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    failed = False
    with concurrent.futures.ThreadPoolExecutor(MAX_PARALLEL) as pool:
        futures = {pool.submit(run_code, code, vdd, folder): code for code in CODES}
        for future in concurrent.futures.as_completed(futures):
            code = futures[future]
            try:
                results[code] = future.result()
            except (RuntimeError, pllmeas.MeasureError) as error:
                print(f"vco_range: CB {code}: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1
    fmin = [results[code][0] for code in CODES]
    fmax = [results[code][1] for code in CODES]
    for code in CODES:
        print(f"band CB {code:2d}: {fmin[code] / 1e9:.4f} .. {fmax[code] / 1e9:.4f} GHz")
    try:
        figures = band_figures(fmin, fmax)
    except ValueError as error:
        print(f"vco_range: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(pllmeas.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
