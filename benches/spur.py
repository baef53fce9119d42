"""Bench spur (command, once a corner): the reference spur from the control voltage's ripple in lock.

What it runs, at the corner that signoff sets (transistor cells: bias, pfd, lockdet, cp, lpf, vco; the coil model):
  A. the oscillator's gain. The vco cell with its coil, biased by the bias cell, its outputs loaded by the output
     buffer's input budget (30 fF a side), the fine bank at mid-code, VCTRL held by the bench. First at VMID at
     bands 15 and 16 (a first guess; their difference is the coarse step here), which gives the band of
     5.000 GHz; then at that band at VCTRL = V1 and V2, KVCO_DV either side of the 5.000 GHz point, which is first
     placed from the first two runs (their band step and a typical gain, KVCO_GUESS) and, when the interpolated point
     lies outside V1..V2, again around it; when it lies outside the lock window, the same at the next band, a band
     step away through the pair's gain (at most GAIN_PAIRS pairs). Every frequency is read only once the tank's
     amplitude has settled (tools/pllmeas.settled_amplitude), from then to the run's end.
     Kvco = (f2 - f1) / (V2 - V1); the control voltage of 5.000 GHz is interpolated between them and must lie in
     the lock window (the bias cell's VLO..VHI). A static offset beyond +-50 ps (not lock) fails.
  B. the oscillator's control input as the filter sees it: the vco cell at A's band, disabled (its tank resting at
     the supply through the coil), biased by the bias cell, VCTRL held at the 5.000 GHz control voltage of A. One AC
     run gives its admittance from PORT_FMIN to PORT_FMAX, and a passive RC network (a capacitance and series RC
     branches with corners on FIT_POLES) must match it within FIT_PCT there (tools/spurmeas.rc_fit).
  C. the PFD, lock detector (as the PFD's load), pump (code ICP<2:0> = 010, 375 uA) and filter in lock: REF and DIV
     at 156.25 MHz through two kit inverters each, DIV lagging REF by a fixed offset, VCTRL and C1 preset to the 5.000 GHz
     control voltage of A, VCTRL also loaded by the network of B; the PFD held in
     reset by its RST input until RESET_END, so that each run starts as the loop does between edges. Two runs of
     PAIR_CYCLES at offsets of -OFFSET_PS and +OFFSET_PS give the drift of C1's voltage for each; the static offset
     that the loop settles to is where that drift is zero, found by secant steps (a run of LOCK_CYCLES at each, at
     most REFINE) until a run's drift, read as an offset through the last slope, is under RESIDUAL_PS: that run is
     the settled state.
  Ripple: the one-bin DFT of VCTRL at 156.25 MHz over the last DFT_CYCLES whole reference cycles of that run
  (tools/spurmeas.tone), Vm its magnitude; the same over the DFT_CYCLES before must agree within SETTLED_PCT.
  ref_spur_dbc = 20 log10(Kvco Vm / (2 fref)) (narrowband FM; tools/spurmeas.sideband_dbc).
The gain is the schematic oscillator's until the VCO is drawn and extracted.
Prints ref_spur_dbc and the figures it comes from. Exits non-zero, printing no figure, when a run or a measurement
fails.
"""
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOWER_PRIORITY = 5   # niceness of this bench's process and its ngspice runs
sys.path.insert(0, ROOT)
from tools import phasefront, pllmeas, spurmeas  # noqa: E402

FREF = 156.25e6        # reference frequency
TREF = 1 / FREF
FNOM = 5.0e9           # the oscillator's frequency in lock
GUESS_CB = 15          # first guess of the band of 5.000 GHz (mid-range)
FB_MID = "0000111"     # fine bank FB6..FB0 at mid-code
ICP = "010"            # pump code ICP2..ICP0: 2, 375 uA, the default
KVCO_DV = 0.06         # the gain's two runs lie this far either side of the 5.000 GHz point (V)
KVCO_GUESS = 75e6      # places the gain's first pair only (Hz/V); the gain is the pair's own
OSC_STOP = 7e-9        # oscillator runs: the tank grows from a 20 mV start and its amplitude is within 2 % of its
                       # final value by 1.8 ns at tt and 2.1 ns at slow (bands 3 to 24); settled_amplitude needs 16
                       # settled cycles (3.4 ns at slow's 4.8 GHz), so this leaves about 23 at slow. Against runs of
                       # 9 ns the frequency reads within 0.04 MHz
OFFSET_PS = 10.0       # the two runs that find the static offset
PAIR_CYCLES = 4        # reference cycles of the two runs at +-OFFSET_PS: their drift (C1's slope over the last 3
                       # cycles) only places the first secant run and scales its residual. Started from reset, the
                       # filter's R C2 settling (about 3 cycles) is still in that slope, 37 % low at tt, but alike at
                       # both offsets: the zero drift they give lies 0.1 ps from the one of runs of 20 cycles, and the
                       # low slope reads the residual larger, never smaller
LOCK_CYCLES = 8        # reference cycles of each secant run: started from reset near the static offset, VCTRL's
                       # ripple per cycle is within 5 % of its settled value from the first cycle and within 0.3 %
                       # from the sixth (tt, slow, fast), so the two DFT windows (cycles 0-4 and 4-8) agree within
                       # about 2 % and the last reads the ripple 0.3 % above a run of 12 cycles (tt); C1's ramp is
                       # straight from the start
DFT_CYCLES = 4         # whole reference cycles of each ripple DFT
SETTLED_PCT = 5.0      # the last two DFT windows must agree this well (settled ripple)
RESIDUAL_PS = 2.0      # the run at the static offset: its drift, as an offset, must be under this
REFINE = 3             # secant runs at most towards the static offset
GAIN_PAIRS = 4         # pairs of oscillator runs at most for the gain (band steps included)
TDEL = 2e-9            # the reference's first rising edge
RESET_END = 0.3e-9     # the PFD's RST input holds it in reset until here: each run starts with UP and DN off, as
                       # between edges in lock (the DC solution can hold both on: a start-up kick whose ripple took
                       # about 8 cycles to decay). Released 1.7 ns before the first edge, twice the 0.8 ns that the
                       # PFD's flip-flops take to precharge after a reset at slow (125 C); released later, the first
                       # pulse comes late and long there, and its charge swamps a short run's drift
LPF_C1_NODE = "nc"     # the lpf cell's node between R and C1
PORT_FMIN = 1e6        # the control input's AC run and fit: 20 points a decade over this band
PORT_FMAX = 2e9
FIT_POLES = np.logspace(6, 10.5, 19)   # the fit's branch corners, 4 a decade from 1 MHz to 32 GHz
FIT_PCT = 1.0          # the network's admittance must lie this close to the cell's over the band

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


def run_ngspice(folder, name, text):
    """Write and run one deck with ngspice (one thread), checking its exit and its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text_log = open(log, errors="replace").read() if os.path.exists(log) else ""
    fatal = [mark for mark in FATAL if mark in text_log]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}{', ' + fatal[0] if fatal else ''}); see {log}")


def run_deck(folder, name, text, tstop):
    """Run one transient deck; return its waveforms, checked to reach tstop."""
    run_ngspice(folder, name, text)
    wave = pllmeas.read_wrdata(os.path.join(folder, f"{name}.txt"))
    if wave["time"][-1] < tstop * (1 - 1e-6):
        raise BenchError(f"{name} ended at {wave['time'][-1]:.4e} s, before {tstop:.4e} s")
    return wave


def head(title):
    return f"* spur: {title}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"


def control(name, vectors, tstop, step):
    return (f".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"tran 1p {tstop} 0 {step}\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")


def code_levels(cb):
    """CB4..CB0 and FB6..FB0 as supply or ground, as the logic's buffers give them."""
    if not 0 <= cb <= 31:
        raise BenchError(f"band code {cb} outside 0..31")
    bits = [(cb >> k) & 1 for k in (4, 3, 2, 1, 0)] + [int(b) for b in FB_MID]
    return " ".join("vdd" if b else "0" for b in bits)


# ---- A: the oscillator's gain ----------------------------------------------------------------------------------
def osc_deck(name, cb, vctrl):
    text = head(f"oscillator at band {cb}, VCTRL {vctrl:.4f} V")
    text += f"""VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
* the control voltage is this characterisation's input, held by the bench
VCTRL vctrl 0 {vctrl}
xvco vdd 0 outp outn vctrl {code_levels(cb)} ibvco vdd ct vco
xcoil outp outn ct 0 coil
* next stage: the output buffer's input, its budget of 30 fF a side
xlp outp 0 cparasitic C=30f
xln outn 0 cparasitic C=30f
* the mirror outputs that the oscillator does not use, into the diodes that their own blocks present
xmb ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
xmc ibcp ibcp 0 0 sg13_lv_nmos w=2u l=0.26u
* the tank's start: a 40 fC differential kick (about 40 mV), a stand-in for the noise that starts a real oscillator.
* An initial condition would set the tank's DC level too, which sits below VDD by RCT's drop
IKICK outn outp pulse(0 1m 10p 10p 10p 30p 1)
"""
    return text + control(name, ["v(outp)", "v(outn)", "v(vmid)", "v(vlo)", "v(vhi)"], OSC_STOP, "4p")


def osc_run(folder, name, cb, vctrl):
    """(frequency, settled amplitude, VMID, VLO, VHI) of one oscillator run."""
    wave = run_deck(folder, name, osc_deck(name, cb, vctrl), OSC_STOP)
    t = wave["time"]
    t_settled, amp = pllmeas.settled_amplitude(t, wave["v(outp)"], wave["v(outn)"])
    freq = pllmeas.frequency(t, wave["v(outp)"] - wave["v(outn)"], 0.0, t0=t_settled)
    levels = [float(np.median(wave[k][t > t_settled])) for k in ("v(vmid)", "v(vlo)", "v(vhi)")]
    return (freq, amp, *levels)


def oscillator(folder, vdd, pool):
    """The band of 5.000 GHz and the gain there: (cb, kvco, v0, runs), runs being (vctrl, f, amplitude) rows."""
    vmid_guess = 0.5 * vdd
    first = {cb: pool.submit(osc_run, folder, f"osc_cb{cb}_mid", cb, vmid_guess) for cb in (GUESS_CB, GUESS_CB + 1)}
    f_a, amp_a, vmid, vlo, vhi = first[GUESS_CB].result()
    f_b, amp_b, *_ = first[GUESS_CB + 1].result()
    step = f_a - f_b
    if step <= 0:
        raise BenchError(f"band {GUESS_CB + 1} is not below band {GUESS_CB}: {f_a:.5e} Hz, {f_b:.5e} Hz")
    cb = int(min(31, max(0, GUESS_CB + round((f_a - FNOM) / step))))
    runs = [(vmid_guess, f_a, amp_a), (vmid_guess, f_b, amp_b)]
    # the band's frequency at the guess, from the band step, brought to 5.000 GHz by a typical gain; a pair that does
    # not bracket the point is placed again from its own gain
    f_guess = f_a - (cb - GUESS_CB) * step
    centre, seen = min(vhi, max(vlo, vmid_guess - (f_guess - FNOM) / KVCO_GUESS)), set()
    for attempt in range(GAIN_PAIRS):
        volts = (centre - KVCO_DV, centre + KVCO_DV)
        futures = [pool.submit(osc_run, folder, f"osc_cb{cb}_{attempt}{k}", cb, v) for k, v in enumerate(volts)]
        (f1, a1, *_), (f2, a2, *_) = (f.result() for f in futures)
        runs += [(volts[0], f1, a1), (volts[1], f2, a2)]
        kvco = spurmeas.gain(f1, volts[0], f2, volts[1])
        v0 = volts[0] + (FNOM - f1) / kvco
        seen.add(cb)
        if not vlo <= v0 <= vhi:
            # 5 GHz lies outside this band's lock window: the next band (a larger code is slower), as the logic's
            # settling step does, its pair placed a band step away through this pair's gain
            slower = v0 < vlo
            cb = cb + 1 if slower else cb - 1
            if cb in seen or not 0 <= cb <= 31:
                raise BenchError(f"no band reaches 5 GHz inside the lock window {vlo:.3f}..{vhi:.3f} V "
                                 f"(last: {v0:.3f} V)")
            centre = min(vhi, max(vlo, v0 + (step if slower else -step) / kvco))
        elif volts[0] - 0.02 <= v0 <= volts[1] + 0.02:
            break
        else:
            centre = v0
    else:
        raise BenchError(f"the gain's runs did not bracket the 5 GHz point in {GAIN_PAIRS} pairs (last {v0:.3f} V)")
    return cb, kvco, v0, (vlo, vmid, vhi), runs


# ---- B: the oscillator's control input, as VCTRL's load ----------------------------------------------------------
def port_deck(name, v0, cb):
    text = head(f"the disabled oscillator's control input at band {cb}, VCTRL {v0:.4f} V")
    text += f"""VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
VCTRL vctrl 0 dc {v0} ac 1
* the vco cell as in lock: disabled at the band of 5.000 GHz, its tank resting at the supply through the coil
xvco vdd 0 outp outn vctrl {code_levels(cb)} ibvco 0 ct vco
xcoil outp outn ct 0 coil
xmb ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
xmc ibcp ibcp 0 0 sg13_lv_nmos w=2u l=0.26u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 {PORT_FMIN} {PORT_FMAX}
let yre = real(-i(vctrl))
let yim = imag(-i(vctrl))
wrdata {name}.txt yre yim
.endc
.end
"""
    return text


def port_load(folder, v0, cb):
    """(C, [(R, C) branches], worst error in %) of the RC network that matches the disabled cell's control input.

    It stands for the cell in the lock runs, where the cell's idle banks and core took about half of each run's time.
    With the network in place of the cell, ref_spur_dbc moved by at most 0.11 dB and the static offset by at most
    0.08 ps (tt, slow and fast). The port's DC current (under 0.1 nA of leakage) is left out because it moves C1 by
    a few V/s, about 0.002 ps of offset."""
    name = "vco_port"
    run_ngspice(folder, name, port_deck(name, v0, cb))
    ac = pllmeas.read_wrdata(os.path.join(folder, f"{name}.txt"))
    freq = ac["frequency"]
    if len(freq) < 2 or freq[0] > PORT_FMIN * 1.001 or freq[-1] < PORT_FMAX * 0.999:
        raise BenchError(f"{name}: the sweep does not span {PORT_FMIN:.3g}..{PORT_FMAX:.3g} Hz")
    return spurmeas.rc_fit(freq, ac["yre"] + 1j * ac["yim"], FIT_POLES, FIT_PCT)


# ---- C: pump and filter in lock --------------------------------------------------------------------------------
def lock_stop(cycles):
    return TDEL + (cycles + 0.5) * TREF


def lock_deck(name, v0, offset_ps, cycles, load):
    text = head(f"PFD, pump and filter in lock, DIV lagging REF by {offset_ps:+.3f} ps, VCTRL and C1 at {v0:.4f} V")
    text += f""".param tref={TREF} tdel={TDEL} toff={offset_ps * 1e-12}
VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
* REF and DIV: 156.25 MHz square waves (tanh edges) through two kit inverters each, DIV later by toff
BRF ref_s 0 v = 0.5*{{vdd}}*(1 + tanh(30*sin(6.283185307179586*(time - {{tdel}})/{{tref}})))
BDV div_s 0 v = 0.5*{{vdd}}*(1 + tanh(30*sin(6.283185307179586*(time - {{tdel}} - {{toff}})/{{tref}})))
xbr1 refb ref_s vdd 0 sg13g2_inv_1
xbr2 ref refb vdd 0 sg13g2_inv_4
xbd1 divb div_s vdd 0 sg13g2_inv_1
xbd2 div divb vdd 0 sg13g2_inv_4
* the PFD's reset, held until RESET_END: the run starts with UP and DN off, as between edges in lock
VRS rst 0 PWL(0 {{vdd}} {RESET_END} {{vdd}} {RESET_END + 50e-12} 0)
xpfd vdd 0 ref div up upb dn dnb rst pfd
xld vdd 0 up dn ref inwin lockdet
xcp vdd 0 up upb dn dnb ibcp vmid {' '.join('vdd' if b == '1' else '0' for b in ICP)} vdd 0 vctrl cp
xlpf vctrl 0 lpf
* VCTRL's other load: the disabled oscillator's control input as fitted in this bench (worst {load[2]:.3f} %)
{phasefront.load_lines(load, "vctrl")}
* the mirror outputs that this bench does not use, into the diodes that their own blocks present (the oscillator's MD)
xvb ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xmb ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
xsy q qn ref inwin vdd vdd 0 sg13g2_dfrbp_1
.ic v(vctrl)={v0} v(xlpf.{LPF_C1_NODE})={v0}
"""
    vectors = ["v(ref)", "v(div)", "v(vctrl)", f"v(xlpf.{LPF_C1_NODE})", "v(vdd)"]
    return text + control(name, vectors, lock_stop(cycles), "10p")


def lock_run(folder, name, v0, offset_ps, cycles, load):
    """(measured offset, drift of C1's voltage in V/s over the last half (at least 3 cycles), waveform, REF edges) of
    one lock run of `cycles` reference cycles."""
    wave = run_deck(folder, name, lock_deck(name, v0, offset_ps, cycles, load), lock_stop(cycles))
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    ref = pllmeas.crossings(t, wave["v(ref)"], half, "rise")
    div = pllmeas.crossings(t, wave["v(div)"], half, "rise")
    times, errors = pllmeas.pfd_errors(ref, div)
    if len(times) < cycles:
        raise BenchError(f"{name}: {len(times)} reference edges paired with DIV where the run has {cycles}")
    edges = ref[ref >= times[0]]
    c1 = spurmeas.cycle_means(wave["time"], wave[f"v(xlpf.{LPF_C1_NODE})"], edges)
    tail = max(3, len(c1) // 2)   # a slope needs three cycle means
    drift = pllmeas.lsq_slope(edges[-tail - 1:-1], c1[-tail:])
    return float(np.median(errors)), drift, wave, edges


def ripple(wave, edges):
    """(Vm over the last DFT_CYCLES cycles, Vm over the DFT_CYCLES before) of VCTRL at FREF, from REF edges."""
    if len(edges) < 2 * DFT_CYCLES + 1:
        raise BenchError(f"{len(edges)} reference edges: too few for two ripple windows")
    t, v = wave["time"], wave["v(vctrl)"]
    last = abs(spurmeas.tone(t, v, FREF, edges[-1 - DFT_CYCLES], DFT_CYCLES))
    before = abs(spurmeas.tone(t, v, FREF, edges[-1 - 2 * DFT_CYCLES], DFT_CYCLES))
    return last, before


def main():
    # below lock_tt's priority: lock_tt is CI's longest bench, and these benches' two runs at a time would
    # otherwise take cores from it (the work and its results are the same)
    os.nice(LOWER_PRIORITY)
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        cb, kvco, v0, (vlo, vmid, vhi), runs = oscillator(folder, vdd, pool)
        load = port_load(folder, v0, cb)
        pair = [pool.submit(lock_run, folder, f"lock_{k}", v0, o, PAIR_CYCLES, load)
                for k, o in (("a", -OFFSET_PS), ("b", OFFSET_PS))]
        (o_a, d_a, _, _), (o_b, d_b, _, _) = (f.result() for f in pair)
        if not d_b > d_a:
            raise BenchError(f"C1's drift does not rise with DIV's lag ({d_a:.4g} V/s at {o_a * 1e12:+.2f} ps, "
                             f"{d_b:.4g} V/s at {o_b * 1e12:+.2f} ps): the pump's sign is wrong")
        # the bench's sources and the PFD's inputs differ by the buffers' skew (REF carries more load)
        skew = 0.5 * ((o_a + OFFSET_PS * 1e-12) + (o_b - OFFSET_PS * 1e-12))
        # secant steps towards zero drift (the pump's charge is not quite linear in the offset): at most REFINE runs
        points = sorted([(o_a, d_a), (o_b, d_b)], key=lambda p: abs(p[1]))
        for step in range(REFINE):
            static = spurmeas.crossing(points[0][0], points[0][1], points[1][0], points[1][1])
            if abs(static) > 50e-12:
                raise BenchError(f"the static offset {static * 1e12:+.1f} ps lies beyond the lock definition "
                                 f"(+-50 ps): the pump's net charge is not zero near lock")
            o_c, d_c, wave, edges = lock_run(folder, f"lock_c{step}", v0, (static - skew) * 1e12, LOCK_CYCLES, load)
            slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
            residual = d_c / slope
            if abs(residual) <= RESIDUAL_PS * 1e-12:
                break
            points = [(o_c, d_c), points[0]]
        else:
            raise BenchError(f"after {REFINE} runs the drift at the static offset is still {residual * 1e12:+.2f} ps "
                             f"of offset")
    vm, vm_before = ripple(wave, edges)
    if abs(vm - vm_before) > SETTLED_PCT / 100 * vm:
        raise BenchError(f"the ripple has not settled: {vm_before * 1e3:.4f} mV then {vm * 1e3:.4f} mV")
    spur = spurmeas.sideband_dbc(kvco, vm, FREF)
    lines = [
        pllmeas.figure("ref_spur_dbc", spur),
        pllmeas.figure("vctrl_ripple_mv", vm * 1e3),
        pllmeas.figure("kvco_mhz_per_v", kvco / 1e6),
        pllmeas.figure("band_code", cb),
        pllmeas.figure("vctrl_5ghz_v", v0),
        pllmeas.figure("port_fit_pct", load[2]),
        pllmeas.figure("static_offset_ps", o_c * 1e12),
        pllmeas.figure("residual_offset_ps", residual * 1e12),
        pllmeas.figure("window_vlo_v", vlo),
        pllmeas.figure("window_vhi_v", vhi),
    ]
    for k, (v, f, amp) in enumerate(runs):
        lines.append(pllmeas.figure(f"osc{k}_vctrl_v", v))
        lines.append(pllmeas.figure(f"osc{k}_ghz", f / 1e9))
        lines.append(pllmeas.figure(f"osc{k}_amp_v", amp))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pllmeas.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"spur: no figures: {error}", file=sys.stderr)
        sys.exit(1)
