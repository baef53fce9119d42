"""Bench pfd_margin (command; cells bias refbuf pfd lockdet cp lpf cmpwin vco div16): the phase path as the loop
drives it, its static error at VLO, VMID and VHI and the lock detector's margin at that error. Its measure() also
gives the model's characterisation the pump's offset, gains and the detector's window.

Runs (tools/phasefront.py builds the netlists; one ngspice run at a time):
  probe   three cycles of the edges alone at VMID, which place DIV's source so that the planned offsets are the
          errors at the PFD.
  port    AC run of the disabled oscillator's control input, fitted by an RC network that loads VCTRL in the runs.
  vmid    a block of DIV lagging by LAG_PS, then one leading by LEAD_PS (the error of zero net charge on the line
          through the blocks' last cycles), then one cycle each at +-100 ps for the charge slope.
  window  the edges alone, each side swept outwards from WINDOW_FROM_PS, read cycle by cycle from the detector's own
          flip-flop.
  vlo/vhi one block at VMID's zero, corrected by VMID's charge per ps.
  copy    the pump alone with the bias cell, UP and then DN held on, VCTRL held at VMID: its DC current.
Prints static_error_ps (the value of largest magnitude of the three), static_error_vlo/vmid/vhi_ps, window_up_ps,
window_dn_ps, lockdet_margin_ps (the least over the three presets), gain_ua, slope_ua and slope_err_pct (+-100 ps
against the DC current), pa_step_mv and na_step_mv. Exits non-zero, printing no figure, when a run or a measurement
fails.
"""
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import phasefront, pllmeas, spurmeas  # noqa: E402

PRESETS = (("vlo", 0.35), ("vmid", 0.5), ("vhi", 0.65))
LAG_PS = 10.0          # VMID's two blocks: DIV lagging, then leading; the zero lies between them at every corner
LEAD_PS = -20.0
BLOCK_CYCLES = 3       # a block's last cycle is read: a step of 30 ps leaves under 0.3 fC by then (tt)
WINDOW_FROM_PS = 24.0  # the window sweep outwards, DIV lagging and then leading: 24 to 57 ps in 3 ps steps, each
                       # side in a row as the loop's errors come (the PFD's delay after a cycle of the other sign
                       # differs by up to 12 ps at slow, so alternating signs misplaced the edge)
WINDOW_STEP_PS = 3.0
WINDOW_STEPS = 12
SLOPE_PS = 100.0
SIDE_PS = 50.0         # the charge per ps of UP and of DN apart: a block this far either side of VMID's zero, the
                       # lock definition's span and the model's knee
FAR_PS = 100.0         # and a block this far either side: the charge per ps beyond the knee, which falls with the
                       # pulse's width (at slow about 520 uA near the zero on UP's side, 234 beyond the knee); the
                       # settling run starts 120 ps out
LOWER_PRIORITY = 5     # niceness of this bench's process and its ngspice runs
BASE_GUESS = 0.2e-9    # DIV's source against the reference source before the probe
OPTIONS = ("method=trap klu trtol=7", "300p")   # the static runs: the zero lies within 1.4 ps of trtol = 1's (tt)
FALLBACK_OPTIONS = ("method=trap trtol=1", "100p")
SWEEP_OPTIONS = ("method=trap klu trtol=1", "100p")   # the window sweep: at trtol = 7 the detector's decisions
                       # flipped back and forth over 6-8 ps near an edge; at 1 they change once
PORT_FMIN = 1e6        # the fit of VCTRL's other loads, as bench spur's
PORT_FMAX = 2e9
FIT_POLES = np.logspace(6, 10.5, 19)
FIT_PCT = 1.0
FATAL = ("Timestep too small", "timestep too small", "simulation(s) aborted", "Transient solution failed",
         "Error:", "error:", "Unable to find definition", "unknown subckt")


class BenchError(Exception):
    """A run or a measurement of this bench failed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench from signoff")
    return value


def head(title):
    return f"* {title}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"


def tran_control(name, tstop, vectors, options=None):
    options = options or OPTIONS
    return (f".options {options[0]}\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"tran 1p {tstop:.6e} 0 {options[1]}\n" + ("let qam = integ(i(VAM))\n" if "qam" in vectors else "") +
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")


def run(folder, name, text):
    """One ngspice run; its wrdata table. A logged failure or a short run raises BenchError."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(log)
    for mark in FATAL:
        if mark in log:
            raise BenchError(f"{name}: ngspice reports '{mark}' (see {name}.log)")
    path = os.path.join(folder, f"{name}.txt")
    if not os.path.exists(path):
        raise BenchError(f"{name}: no waveform written (exit {result.returncode})")
    return pllmeas.read_wrdata(path)


VECTORS = ["v(refck)", "v(div)", "qam", "v(vdd)"]


def drive_run(folder, name, vdd, offsets, base, vpre, load=None, vectors=VECTORS, pump=True, options=None):
    text = head(f"pfd_cp {name}: the phase path with the loop's edges")
    text += phasefront.drive_deck(vdd, offsets, base, vpre, load, pump)
    stop = phasefront.stop_time(offsets)
    try:
        wave = run(folder, name, text + tran_control(name, stop, vectors, options))
    except BenchError as err:
        # KLU lost one mismatch sample's starting point in 20 (tt, "trouble with node refin"): such a run is made
        # again with the default sparse solver at trtol = 1; any other failure stands
        if "imestep too small" not in str(err):
            raise
        print(f"info: {name}: the time step stalled; run again at {FALLBACK_OPTIONS[0]}")
        wave = run(folder, name, text + tran_control(name, stop, vectors, FALLBACK_OPTIONS))
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the run ended at {wave['time'][-1]:.4e} s")
    return wave


PROBE_VECTORS = ["v(refck)", "v(div)", "v(vdd)"]


def probe_base(folder, vdd):
    """DIV's source delay that puts DIV's edge on REFCK's at the PFD (the probe's cycles 1 and 2), at the window
    sweep's tolerances: the static runs' coarser steps move the edges by up to 8 ps, which they measure, while the
    sweep must start inside the window."""
    offsets = [0.0] * 3
    wave = drive_run(folder, "probe", vdd, offsets, BASE_GUESS, 0.5 * vdd, vectors=PROBE_VECTORS, pump=False,
                     options=SWEEP_OPTIONS)
    t = wave["time"]
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    _, errors = pllmeas.pfd_errors(ref[ref > phasefront.TDEL - 0.5e-9], div)
    if len(errors) < 3:
        raise BenchError(f"the probe paired {len(errors)} edges where it has 3")
    return BASE_GUESS - float(np.mean(errors[1:3]))


def port_load(folder, vdd, vctrl):
    """The RC network that stands for the disabled oscillator's control input."""
    text = head("pfd_cp port: VCTRL's other loads") + phasefront.port_deck(vdd, vctrl)
    text += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
             f"ac dec 20 {PORT_FMIN} {PORT_FMAX}\nlet yre = real(-i(vctrl))\nlet yim = imag(-i(vctrl))\n"
             "wrdata port.txt yre yim\n.endc\n.end\n")
    ac = run(folder, "port", text)
    freq = ac["frequency"] if "frequency" in ac else None
    if freq is None or len(freq) < 2 or freq[0] > PORT_FMIN * 1.001 or freq[-1] < PORT_FMAX * 0.999:
        raise BenchError(f"port: the sweep does not span {PORT_FMIN:.3g}..{PORT_FMAX:.3g} Hz")
    return spurmeas.rc_fit(freq, ac["yre"] + 1j * ac["yim"], FIT_POLES, FIT_PCT)


def cycle_figures(wave, vdd, offsets):
    return phasefront.cycles(wave["time"], wave["v(refck)"], wave["v(div)"], wave["qam"], vdd, offsets)


def vmid_blocks():
    blocks = [(LAG_PS * 1e-12, BLOCK_CYCLES), (LEAD_PS * 1e-12, BLOCK_CYCLES)]
    return blocks + [(SLOPE_PS * 1e-12, 1), (-SLOPE_PS * 1e-12, 1), (0.0, 1)]


def window_blocks():
    """Two cycles in step, then each side outwards in a row, DIV lagging first, and a last cycle in step."""
    steps = [(WINDOW_FROM_PS + k * WINDOW_STEP_PS) * 1e-12 for k in range(WINDOW_STEPS)]
    return [(0.0, 2)] + [(w, 1) for w in steps] + [(-w, 1) for w in steps] + [(0.0, 1)]


def window_edges(folder, vdd, base):
    """(window_up, window_dn) from a sweep of the edges alone: the pump's switch latches load UP and DN, and the
    detector's flip-flop gives each cycle's result."""
    blocks = window_blocks()
    offsets = phasefront.schedule(blocks)
    wave = drive_run(folder, "window", vdd, offsets, base, 0.5 * vdd, vectors=PROBE_VECTORS + ["v(xld.q2)"],
                     pump=False, options=SWEEP_OPTIONS)
    t = wave["time"]
    ref = pllmeas.crossings(t, wave["v(refck)"], vdd / 2, "rise")
    div = pllmeas.crossings(t, wave["v(div)"], vdd / 2, "rise")
    _, errors = pllmeas.pfd_errors(ref[ref > phasefront.TDEL - 0.5e-9], div)
    if len(errors) < len(offsets):
        raise BenchError(f"window: {len(errors)} paired edges where the sweep has {len(offsets)}")
    # the last cycle, in step, only closes the sweep: the run ends before its own decision
    inside = phasefront.decisions(t, wave["v(refck)"], wave["v(xld.q2)"], vdd, len(offsets) - 1)
    sweep = slice(2, 2 + 2 * WINDOW_STEPS)
    errors, inside = errors[:len(offsets)][sweep], inside[sweep]
    return (phasefront.window_edge(errors[errors > 0], inside[errors > 0]),
            phasefront.window_edge(errors[errors < 0], inside[errors < 0]))


def source_steps(wave, ref_edge):
    """PA's and NA's largest moves from their idle level (the 0.5 ns before 0.1 ns ahead of the edge) in the 1.5 ns
    after it, in mV."""
    t = wave["time"]
    steps = []
    for node in ("v(xcp.pa)", "v(xcp.na)"):
        v = wave[node]
        idle = pllmeas.time_average(t, v, ref_edge - 0.6e-9, ref_edge - 0.1e-9)
        after = (t >= ref_edge - 0.1e-9) & (t <= ref_edge + 1.5e-9)
        if np.sum(after) < 3:
            raise BenchError("too few time points after the edge for the source nodes")
        steps.append(1e3 * float(np.max(np.abs(v[after] - idle))))
    return steps


def side_gains(offsets, charges, up, dn, up_far, dn_far, knee=SIDE_PS * 1e-12):
    """The pump's two lines a side from the sides run's last cycles (offsets: errors less VMID's zero, s; charges,
    C): gain_up and gain_dn, the charge per second of error at the blocks near the zero, and gain_up_far and
    gain_dn_far, the charge per second beyond the knee that takes the line from gain * knee to the far block's
    charge. Each near block must lie on its side within the knee's reach and each far block beyond the knee."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    out = {}
    for name, near, far, sign in (("up", up, up_far, 1.0), ("dn", dn, dn_far, -1.0)):
        d_near, d_far = sign * offsets[near], sign * offsets[far]
        q_near, q_far = sign * charges[near], sign * charges[far]
        if not (0.5 * knee < d_near < 1.5 * knee and d_far > 1.5 * knee):
            raise BenchError(f"sides: the {name} blocks lie {d_near * 1e12:.1f} and {d_far * 1e12:.1f} ps from the "
                             f"zero, not near and beyond the knee {knee * 1e12:.0f} ps")
        gain = q_near / d_near
        gain_far = (q_far - gain * knee) / (d_far - knee)
        if not (gain > 0 and gain_far > 0 and math.isfinite(gain) and math.isfinite(gain_far)):
            raise BenchError(f"sides: the charge on {name.upper()}'s side does not grow with the error "
                             f"({q_near * 1e15:.2f} fC at {d_near * 1e12:.1f} ps, {q_far * 1e15:.2f} fC at "
                             f"{d_far * 1e12:.1f} ps)")
        out[f"gain_{name}"], out[f"gain_{name}_far"] = gain, gain_far
    return out


def measure(folder, vdd, window=False, sides=False, log=print):
    """Every figure of the phase path at this corner (seconds, amperes, coulombs): the static error at VLO, VMID and
    VHI (static_vlo, ...), VMID's charge per second of error between its two blocks (gain), the +-100 ps slope, the
    source-node steps; with window, the lock detector's window edges (window_up for DIV lagging, window_dn for DIV
    leading, both magnitudes); with sides, from a run of its own, the charge per second of error SIDE_PS either side
    of VMID's zero (gain_up with DIV lagging more, gain_dn leading more) and beyond SIDE_PS, from blocks FAR_PS out
    (gain_up_far, gain_dn_far: the charge per second of error that the line from SIDE_PS at gain_up or gain_dn
    needs to reach the far block's charge)."""
    base = probe_base(folder, vdd)
    network = port_load(folder, vdd, 0.5 * vdd)
    load = phasefront.load_lines(network)
    log(f"info: DIV's source {base * 1e12:.1f} ps after the reference's; the oscillator's input {network[0] * 1e15:.1f} fF "
        f"and {len(network[1])} RC branches, fit within {network[2]:.2f} %")

    figures = {}
    blocks = vmid_blocks()
    offsets = phasefront.schedule(blocks)
    wave = drive_run(folder, "vmid", vdd, offsets, base, 0.5 * vdd, load, VECTORS + ["v(xcp.pa)", "v(xcp.na)"])
    errors, charges = cycle_figures(wave, vdd, offsets)
    ends = phasefront.block_ends(blocks)
    lag, lead = ends[0], ends[1]
    gain, zero = phasefront.zero_charge(errors[lead], charges[lead], errors[lag], charges[lag])
    figures.update(static_vmid=zero, gain=gain)
    log(f"info: vmid: {errors[lag] * 1e12:.2f} ps {charges[lag] * 1e15:.3f} fC, "
        f"{errors[lead] * 1e12:.2f} ps {charges[lead] * 1e15:.3f} fC")
    plus, minus = len(offsets) - 3, len(offsets) - 2
    figures["slope"] = (charges[plus] - charges[minus]) / (errors[plus] - errors[minus])
    ref = pllmeas.crossings(wave["time"], wave["v(refck)"], vdd / 2, "rise")
    figures["pa_step"], figures["na_step"] = source_steps(wave, ref[ref > phasefront.TDEL - 0.5e-9][lag])

    if sides:
        blocks = [(zero + SIDE_PS * 1e-12, BLOCK_CYCLES), (zero - SIDE_PS * 1e-12, BLOCK_CYCLES),
                  (zero + FAR_PS * 1e-12, BLOCK_CYCLES), (zero - FAR_PS * 1e-12, BLOCK_CYCLES), (zero, 1)]
        offsets = phasefront.schedule(blocks)
        wave = drive_run(folder, "sides", vdd, offsets, base, 0.5 * vdd, load)
        errors, charges = cycle_figures(wave, vdd, offsets)
        up, dn, up_far, dn_far = phasefront.block_ends(blocks)[:4]
        figures.update(side_gains(errors - zero, charges, up, dn, up_far, dn_far))

    if window:
        figures["window_up"], figures["window_dn"] = window_edges(folder, vdd, base)

    # VLO and VHI: one block at VMID's zero, the zero from its last cycle and VMID's charge per second of error
    for name, share in PRESETS:
        if name == "vmid":
            continue
        offsets = [zero] * (BLOCK_CYCLES + 1)
        wave = drive_run(folder, name, vdd, offsets, base, share * vdd, load)
        errors, charges = cycle_figures(wave, vdd, offsets)
        figures[f"static_{name}"] = float(errors[-1] - charges[-1] / gain)
        log(f"info: {name}: {errors[-1] * 1e12:.2f} ps {charges[-1] * 1e15:.3f} fC")
    return figures


def copy_deck(vdd):
    text = head("pfd_cp copy: the pump's DC current at VMID")
    text += f"""VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
xmb ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.26u
xmo ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
VU u 0 {vdd}
VUB ub 0 0
VD d 0 0
VDB db 0 {vdd}
VC vc 0 {vdd / 2}
xcp vdd 0 u ub d db ibcp vmid 0 vdd 0 vdd 0 vc cp
.options gmin=1e-15
.control
op
alter VC dc = $&v(vmid)
op
let iu = i(VC)
echo "iup = $&iu"
alter VU dc = 0
alter VUB dc = {vdd}
alter VD dc = {vdd}
alter VDB dc = 0
op
let idn = -i(VC)
echo "idn = $&idn"
.endc
.end
"""
    return text


def dc_current(folder, vdd):
    deck = os.path.join(folder, "copy.sp")
    with open(deck, "w") as f:
        f.write(copy_deck(vdd))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        for key in ("iup", "idn"):
            if line.strip().startswith(f"{key} = "):
                values[key] = float(line.split("=")[1])
    if set(values) != {"iup", "idn"} or min(values.values()) <= 0:
        raise BenchError(f"the pump's copy gave no positive UP and DN currents: {values}")
    return values["iup"], values["idn"]


def main():
    # below lock_tt's priority, as bench loop runs: lock_tt is CI's longest bench
    os.nice(LOWER_PRIORITY)
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    f = measure(folder, vdd, window=True)
    iup, idn = dc_current(folder, vdd)
    icp = 0.5 * (iup + idn)
    statics = {name: f[f"static_{name}"] for name, _ in PRESETS}
    print(f"info: DC pump current at VMID: UP {iup * 1e6:.2f} uA, DN {idn * 1e6:.2f} uA")
    figures = {f"static_error_{name}_ps": value * 1e12 for name, value in statics.items()}
    figures["static_error_ps"] = max(statics.values(), key=abs) * 1e12
    figures["gain_ua"] = f["gain"] * 1e6
    figures["slope_ua"] = f["slope"] * 1e6
    figures["icp_ua"] = icp * 1e6
    figures["slope_err_pct"] = 100 * (f["slope"] / icp - 1)
    figures["pa_step_mv"] = f["pa_step"]
    figures["na_step_mv"] = f["na_step"]
    margins = {name: phasefront.margin(value, f["window_up"], f["window_dn"]) for name, value in statics.items()}
    for name, value in margins.items():
        print(f"info: {name}: margin {value * 1e12:.2f} ps")
    figures["window_up_ps"] = f["window_up"] * 1e12
    figures["window_dn_ps"] = f["window_dn"] * 1e12
    figures["lockdet_margin_ps"] = min(margins.values()) * 1e12
    for key, value in figures.items():
        print(pllmeas.figure(key, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phasefront.PhaseError, pllmeas.MeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
