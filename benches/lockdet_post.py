"""Figures of bench lockdet from the waveforms its deck wrote ($SIGNOFF_DIR/lockdet.txt).

For each REF rising edge at the PFD's input (skipping the first three cycles, while the PFD and the detector's
flip-flops start), the offset is the nearest DIV edge less the REF edge; INWIN is sampled 0.9 of a reference period
later (after the falling REF edge has clocked that cycle's result). tools/lockmeas.window_edges gives the window's
edges. The sweep steps by 1.5 ps a cycle only around the edges that the deck's coarse first run found, and by up
to 40 ps elsewhere: each edge must lie between two offsets at most FINE apart, or the edge was not resolved.
Prints window_up_ps (REF leading, positive offsets) and window_dn_ps (DIV leading), and the sweep's range.
Exits non-zero, printing no figure, when the file is missing, the sweep did not find both edges, or an edge lies
in a coarse step.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import lockmeas, pllmeas  # noqa: E402

TREF = 6.4e-9
SKIP = 3
# the deck's fine step is 1.5 ps of designed offset; the measured offsets' steps spread by about 0.2 ps around it
FINE = 2e-12


def edge_pairs(offsets, inwin):
    """Offsets on each side of the negative and the positive edge, as window_edges pairs them."""
    ones = np.nonzero(inwin)[0]
    k1, k2 = int(ones[0]), int(ones[-1])
    return (offsets[k1 - 2], offsets[k1 - 1]), (offsets[k2], offsets[k2 + 1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = pllmeas.read_wrdata(os.path.join(folder, "lockdet.txt"))
        t = wave["time"]
        half = float(np.median(wave["v(vdd)"])) / 2
        ref = pllmeas.crossings(t, wave["v(ref)"], half, "rise")
        div = pllmeas.crossings(t, wave["v(div)"], half, "rise")
        times, offsets = pllmeas.pfd_errors(ref, div)
        keep = (times > times[0] + (SKIP - 0.5) * TREF) & (times + 0.9 * TREF < t[-1])
        times, offsets = times[keep], offsets[keep]
        inwin = pllmeas.sample_at(t, wave["v(inwin)"], times + 0.9 * TREF) > half
        up, dn = lockmeas.window_edges(offsets, inwin)
        for name, (below, above) in zip(("negative", "positive"), edge_pairs(offsets, inwin)):
            if above - below > FINE:
                raise pllmeas.MeasureError(
                    f"the {name} edge lies between offsets {below * 1e12:.4g} and {above * 1e12:.4g} ps, "
                    f"more than {FINE * 1e12:.3g} ps apart: outside the sweep's fine steps")
        lines = [
            pllmeas.figure("window_up_ps", up * 1e12),
            pllmeas.figure("window_dn_ps", dn * 1e12),
            pllmeas.figure("sweep_from_ps", offsets[0] * 1e12),
            pllmeas.figure("sweep_to_ps", offsets[-1] * 1e12),
        ]
    except (pllmeas.MeasureError, KeyError) as error:
        print(f"lockdet_post: no figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
