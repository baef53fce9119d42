"""Writes the datasheet's plots from a signoff run's folder (the generator of doc/*.png).

    python3 doc/plots.py build/signoff/horizonclock "LABEL NAMING THE RUN"

lock_tt.png    PFD error at each reference edge and VCTRL against time, from bench lock_tt's waveforms (the whole
               loop on transistors at typical; schematic with wire loads)
vco_bands.png  each coarse band's span (VCTRL 0.3 V to vdd - 0.3 V, fine bank at mid-code) at tt, slow and fast,
               from bench vco_range's printout (schematic with wire loads)
Each plot carries the label that names the run which made it. Fails when an input is missing.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import pllmeas  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
BAND = re.compile(r"band CB\s*(\d+):\s*([\d.]+)\s*\.\.\s*([\d.]+) GHz")


def lock_plot(run, label):
    path = os.path.join(run, "spec", "lock_tt", "tt", "lock.txt")
    wave = pllmeas.read_wrdata(path)
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    ref = pllmeas.crossings(t, wave["v(refck)"], half, "rise")
    div = pllmeas.crossings(t, wave["v(div)"], half, "rise")
    times, errors = pllmeas.pfd_errors(ref, div)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(times * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhspan(-50, 50, color="0.9")
    top.set_ylabel("PFD error, DIV - REF (ps)")
    top.set_title("lock_tt: whole loop on transistors, tt (schematic)")
    bottom.plot(t * 1e9, wave["v(vctrl)"])
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (ns)")
    fig.text(0.01, 0.01, f"run: {label}", fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "lock_tt.png"), dpi=100)


def band_plot(run, label):
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    for offset, corner in enumerate(("tt", "slow", "fast")):
        log = os.path.join(run, "spec", "vco_range", corner, "command.log")
        with open(log) as handle:
            bands = [(int(m[1]), float(m[2]), float(m[3])) for m in BAND.finditer(handle.read())]
        if len(bands) != 32:
            raise pllmeas.MeasureError(f"{log}: {len(bands)} bands where 32 were expected")
        for code, low, high in bands:
            axis.plot([code + 0.25 * (offset - 1)] * 2, [low, high], color=f"C{offset}",
                      label=corner if code == 0 else None)
    axis.axhspan(4.90, 5.10, color="0.9")
    axis.set_xlabel("coarse code CB")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("vco_range: band spans, VCTRL 0.3 V to vdd - 0.3 V (schematic)")
    axis.legend()
    fig.text(0.01, 0.01, f"run: {label}", fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "vco_bands.png"), dpi=100)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 doc/plots.py SIGNOFF_RUN_FOLDER LABEL", file=sys.stderr)
        return 2
    try:
        lock_plot(sys.argv[1], sys.argv[2])
        band_plot(sys.argv[1], sys.argv[2])
    except (OSError, KeyError, pllmeas.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
