"""Figures of the whole-transistor lock run (bench lock_tt), from the waveforms its deck wrote.

Reads $SIGNOFF_DIR/lock_tt.txt (ngspice wrdata: time, REFCK and DIV at the PFD's inputs, the VCO's buffered
output CKP, VCTRL and the supply's current and voltage) and prints:
  start_error_ps   magnitude of the PFD error at the first reference edge after the dividers start
  worst_error_ps   largest PFD error magnitude over the last 32 reference cycles
  mean_error_ps    mean signed PFD error (DIV minus REF) over those cycles
  power_mw         supply power averaged over those cycles
  count_min/max    VCO cycles (CKP rising edges) per reference cycle over those cycles
  vctrl_end_v      the control voltage at the end
Exits non-zero when the file is missing or a measurement fails; prints no figure then.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import pllmeas  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = pllmeas.read_wrdata(os.path.join(folder, "lock_tt.txt"))
        t = wave["time"]
        vdd = float(np.median(wave["v(vdd)"]))
        half = vdd / 2
        ref = pllmeas.crossings(t, wave["v(refck)"], half, "rise")
        div = pllmeas.crossings(t, wave["v(div)"], half, "rise")
        ckp = pllmeas.crossings(t, wave["v(ckp)"], half, "rise")
        figures = pllmeas.lock_figures(ref, div, last=32)
        window = ref[-33:]
        counts = pllmeas.counts_between(ckp, window)
        inside = (t >= window[0]) & (t <= window[-1])
        power = -np.trapezoid(wave["i(vdd)"][inside] * wave["v(vdd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        lines = [
            pllmeas.figure("start_error_ps", figures["start_error"] * 1e12),
            pllmeas.figure("worst_error_ps", figures["worst_error"] * 1e12),
            pllmeas.figure("mean_error_ps", figures["mean_error"] * 1e12),
            pllmeas.figure("power_mw", power * 1e3),
            pllmeas.figure("count_min", counts.min()),
            pllmeas.figure("count_max", counts.max()),
            pllmeas.figure("vctrl_end_v", wave["v(vctrl)"][-1]),
        ]
    except (pllmeas.MeasureError, KeyError) as error:
        print(f"lock_post: no figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
