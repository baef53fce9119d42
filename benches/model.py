"""Bench model (command, every block; once a corner): the loop's bandwidth and peaking, cold-start lock and relock.

1. model/characterise.py measures every block on transistors at the corner that signoff sets and writes the
   model's parameter file (interfaces, section 5) into $SIGNOFF_DIR; meanwhile the real-number model is compiled
   with Verilator (model/runmodel.py).
2. model/loopcalc.py gives the linear loop's closed-loop -3 dB bandwidth and peaking at the band nearest
   5.000 GHz: fine bank at mid-code with VCTRL at VLO, VMID and VHI (the comparators' measured thresholds), and
   each end of the fine bank (no cell, all seven) at the VCTRL where that band runs at 5.000 GHz, held to the
   window. Kvco at each point is the local slope of that band's tuning curve, measured in the characterisation
   with levels in pairs about VLO, VMID and VHI, not the model's quadratic. Five lines each of bw_mhz and
   peaking_db, each judged, and a comment line a point with its Kvco, the levels it came from and the quadratic's.
3. The model, with those parameters: cold_lock_us from ENA (bias, band search, settling, lock), and relock_us
   after a 10 us hold with the pump's measured leakage, for VCTRL held near VLO and near VHI and for HOLD written
   1 us after a fine step (the logic holds once the wait after the step has run out), each with DIV's first edge
   early and late by RELOCK_DIV_OFFSET_S; the worst (longest) relock is printed.
Exits non-zero, printing no figure of a part that failed, when a run or a measurement fails.
"""
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import characterise, loopcalc  # noqa: E402
from tools import pllmeas  # noqa: E402

F_TARGET = 5.0e9
LOWER_PRIORITY = 5   # niceness of this bench's process and its ngspice runs
RELOCK_DIV_OFFSET_S = 200e-12    # the dividers' first DIV edge within +-200 ps of the reference (architecture, 2)
RELOCK_CASES = [(side, sign * RELOCK_DIV_OFFSET_S) for side in ("vlo", "vhi", "fine") for sign in (-1, 1)]


def case_name(case):
    """vlo_early, vhi_late, ... for (side, DIV offset)."""
    return f"{case[0]}_{'late' if case[1] > 0 else 'early'}"


def worst_relock(results):
    """The longest relock of {case: relock_us} and its case."""
    if not results:
        raise characterise.CharError("no relock case ran")
    case = max(results, key=lambda key: results[key])
    return results[case], case


def loop_lines(params, tuning):
    """The judged points' figures, Kvco from tuning = (band, levels, frequencies) as measured at mid-code."""
    lines = []
    for label, cb, cells, volts in loopcalc.judged_points(params, F_TARGET):
        kvco, (low, high) = loopcalc.tuned_kvco(params, tuning, cb, cells, volts)
        bw, peak, _, icp = loopcalc.point(params, cb, cells, volts, kvco)
        source = f"slope of the levels {low:.3f}..{high:.3f} V"
        if cells != loopcalc.MID_CELLS:
            source += f" at mid-code, scaled to {cells} fine cells"
        try:
            quadratic = f"{loopcalc.kvco(params, cb, cells, volts) / 1e6:.2f}"
        except loopcalc.LoopError:
            quadratic = "not rising"
        lines.append(pllmeas.figure("bw_mhz", bw / 1e6))
        lines.append(pllmeas.figure("peaking_db", peak))
        lines.append(f"# {label}: CB {cb}, {cells} fine cells, VCTRL {volts:.3f} V, Kvco {kvco / 1e6:.2f} MHz/V "
                     f"({source}; quadratic {quadratic}), Icp {icp * 1e6:.1f} uA")
    return lines


def model_lines(binary, params_path, folder):
    from model import runmodel
    lines = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        cold = pool.submit(runmodel.run, binary, params_path, "cold", os.path.join(folder, "edges_cold.txt"))
        relock = {case: pool.submit(runmodel.run, binary, params_path, "relock",
                                    os.path.join(folder, f"edges_relock_{case_name(case)}.txt"),
                                    relock_case=case[0], div_offset_s=case[1], hold_us=10)
                  for case in RELOCK_CASES}
        cold_fig = cold.result()["figures"]
        relock_us = {case: job.result()["figures"]["relock_us"] for case, job in relock.items()}
    worst, worst_case = worst_relock(relock_us)
    lines.append(pllmeas.figure("cold_lock_us", cold_fig["cold_lock_us"]))
    lines.append(pllmeas.figure("relock_us", worst))
    for case, value in relock_us.items():
        lines.append(pllmeas.figure(f"relock_{case_name(case)}_us", value))
    side, offset = worst_case
    where = "HOLD 1 us after a fine step" if side == "fine" else f"VCTRL near {side.upper()}"
    lines.append(f"# worst relock: {where}, DIV {'late' if offset > 0 else 'early'} by {abs(offset) * 1e12:.0f} ps")
    for name in ("band_code", "fb_cells", "icp_code", "calfail"):
        if name in cold_fig:
            lines.append(pllmeas.figure(f"cold_{name}", cold_fig[name]))
    return lines


def main():
    # below lock_tt's priority: lock_tt is CI's longest bench, and these benches' two runs at a time would
    # otherwise take cores from it (the work and its results are the same)
    os.nice(LOWER_PRIORITY)
    folder = characterise.env("SIGNOFF_DIR")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as builder:
        build = None
        try:
            from model import runmodel
            # unoptimised: 13 s of CPU for the build and 5 s for the five scenarios, against 20 s and 1 s
            build = builder.submit(runmodel.build, os.path.join(folder, "model_build"), jobs=1, optimise=False)
        except ImportError as error:
            print(f"model: the real-number model cannot be built: {error}", file=sys.stderr)
        params, extra = characterise.characterise(folder, slopes=True)
        params = loopcalc.read_params(os.path.join(folder, "model.params"))
        lines = loop_lines(params, extra["vco_tuning"])
        for name in ("vco_fit_err_mhz", "vco_fit_resid_mhz", "vco_kvco_mid_mhz_per_v", "vco_band"):
            lines.append(pllmeas.figure(name, extra[name]))
        print("\n".join(lines), flush=True)
        if build is None:
            return 1
        binary = build.result()
    print("\n".join(model_lines(binary, os.path.join(folder, "model.params"), folder)))
    return 0


if __name__ == "__main__":
    errors = (characterise.CharError, loopcalc.LoopError, pllmeas.MeasureError, subprocess.TimeoutExpired, KeyError)
    try:
        from model.runmodel import ModelError
        errors += (ModelError,)
    except ImportError:
        pass
    try:
        sys.exit(main())
    except errors as error:
        print(f"model: no further figures: {error}", file=sys.stderr)
        sys.exit(1)
