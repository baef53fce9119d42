"""The phase path as the loop drives it: decks and measurements shared by bench pfd_cp and the model's
characterisation.

REF reaches the PFD through the reference buffer from a 50 ohm source, DIV through the divide-by-16's own output
stage (cell div16_out); the lock detector and the logic's pin loads load their nodes as in pll_core, and the bias
cell feeds the pump. The window comparators load VCTRL as cells, and the disabled oscillator's control input as an RC
network fitted to its admittance from an AC run in the same bench: in the transient the idle tank rang at every kick
and the oscillator cell alone doubled a run's cost. An ammeter between the pump and VCTRL reads the pump's charge. DIV's edge sits at a planned offset from REFCK's that changes cycle by cycle (a schedule); every
figure is read from the edges measured at the PFD's inputs, never from the plan.

The pump's charge in one cycle depends on the cycles before it: a change of offset kicks VCTRL through C2, and the
idle branch's buffer follows it over about 1.5 reference periods, so the pump's source nodes share charge with VCTRL
for a few cycles. The static error is therefore read from blocks of cycles at one offset each, at each block's last
cycle, where that memory has run out.
"""
import numpy as np

from tools import pllmeas

TREF = 6.4e-9          # reference period
TDEL = 2e-9            # the reference source's first rising edge
UNSURE_S = 4e-12       # the widest band of errors near a window edge that the detector decides either way
DECISION = 0.8         # the lock detector's result of a cycle is read this share of a period after its REF edge
REF_EDGE = 75e-12      # the reference source's edges (0-100 %), as the loop benches' source gives
DIV_EDGE = 30e-12      # the retimer's drive
END_S = 1.5e-9         # a run's end after its last edges at the sources: REF reaches the PFD about 0.27 ns later (tt)
CODE_BAND = (0, 1, 1, 1, 1)        # CB4..CB0 of the oscillator's load: band 15, mid-range
CODE_FINE = (0, 0, 0, 0, 1, 1, 1)  # FB6..FB0 at mid-code


class PhaseError(Exception):
    """A run of the phase path or its measurement failed."""


def schedule(blocks):
    """Offsets a cycle from a list of (offset, cycles)."""
    offsets = []
    for offset, cycles in blocks:
        if cycles < 1:
            raise PhaseError("a block of the schedule has no cycle")
        offsets += [float(offset)] * int(cycles)
    return offsets


def square_pwl(rises, high, edge, level0, t_first):
    """PWL points of a square wave rising at the given times, high for `high`, with `edge` ramps; it holds level0
    from time 0 until t_first, then stays low until that rise. Each corner is a
    breakpoint, so every edge gets its own time points."""
    points = [(0.0, level0), (t_first, level0), (t_first + edge, 0.0)]
    for r in rises:
        points += [(r - edge / 2, 0.0), (r + edge / 2, 1.0), (r + high - edge / 2, 1.0), (r + high + edge / 2, 0.0)]
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PhaseError("the square wave's corners are not in order")
    return points


def pwl_text(points, scale):
    pairs = [f"{t:.6e} {v * scale:.6g}" for t, v in points]
    return "".join(f"+ {' '.join(pairs[k:k + 6])}\n" for k in range(0, len(pairs), 6))


def drive_deck(vdd, offsets, base, vpre, load=None, pump=True):
    """The netlist of a run (no analysis): DIV's source edge lies at TDEL + base + k TREF + offsets[k] (DIV stays at
    its base after the schedule's last cycle); C1 and VCTRL start at vpre. load: the netlist lines of the network that
    stands for VCTRL's other loads (port_deck, load_lines). pump False leaves out the bias cell, the pump and the
    filter (a probe of the edges alone). The including deck gives the header, the cells and the control block."""
    count = len(offsets) + 1
    ref_rises = [TDEL + k * TREF for k in range(count)]
    div_rises = [TDEL + base + k * TREF + (offsets[k] if k < len(offsets) else 0.0) for k in range(count)]
    ref_pwl = pwl_text(square_pwl(ref_rises, TREF / 2, REF_EDGE, 0.5, TDEL - 1e-9), vdd)
    # the retimer's output node is driven by an inverter, so its source is the complement of DIV
    div_points = [(t, 1.0 - v) for t, v in square_pwl(div_rises, TREF / 2, DIV_EDGE, 0.5, div_rises[0] - 1e-9)]
    div_pwl = pwl_text(div_points, vdd)
    text = f"""VDD vdd 0 {{vdd}}
VDDL vddl 0 {{vdd}}
* reference from 50 ohm, at its mean for the operating point so the buffer's coupling capacitor starts charged
VREF refsrc 0 pwl(
{ref_pwl}+ )
RREF refsrc refin 50
VENA ena 0 {{vdd}}
VPORB porb 0 {{vdd}}
xrefbuf vdd 0 refin refck clksys ena porb refbuf
* DIV: the retimer's output node from a kit inverter, then the divider's own output stage
VDS divs 0 pwl(
{div_pwl}+ )
xdr r1 divs vdd 0 sg13g2_inv_1
xdo vdd 0 r1 div div16_out
VRS rst 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xpfd vdd 0 refck div up upb dn dnb rst pfd
xld vdd 0 up dn refck inwin lockdet
* logic pins
xl1 yl1 clksys vddl 0 sg13g2_inv_1
xl2 yl2 clksys vddl 0 sg13g2_inv_1
xl3 yl3 clksys vddl 0 sg13g2_inv_1
xl4 yl4 refck vddl 0 sg13g2_inv_1
xl5 yl5 inwin vddl 0 sg13g2_inv_1
"""
    if not pump:
        return text + "* the pump's switch latches as UP's and DN's loads\n" + PUMP_INPUTS
    if load is None:
        raise PhaseError("a run with the pump needs VCTRL's load network")
    return text + f"""xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
xmb ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.26u
xmo ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
* ICP 010, CPEN 1, PRE 0; the ammeter reads the pump's charge
xcp vdd 0 up upb dn dnb ibcp vmid 0 vdd 0 vdd 0 vctrl cp
VAM vctrl vf 0
xlpf vf 0 lpf
VCMPCK cmpck 0 0
xcmp vdd 0 vf cmpck vlo vhi above below cmpwin
* the disabled oscillator's control input
{load}
.ic v(vctrl)={vpre:.6g} v(vf)={vpre:.6g} v(xlpf.nc)={vpre:.6g}
"""


# the first stage of the pump's UP and DN paths (its switch latches), as the probe's loads on UP, UPB, DN, DNB
PUMP_INPUTS = """XMNL1UA l1u up 0 0 sg13_lv_nmos w=4u l=0.13u
XMPL1UA sl1u up vdd vdd sg13_lv_pmos w=10u l=0.13u
XMNL2UA l2u upb 0 0 sg13_lv_nmos w=4u l=0.13u
XMPL2UA sl2u upb vdd vdd sg13_lv_pmos w=10u l=0.13u
XMNL1DA l1d dn 0 0 sg13_lv_nmos w=4u l=0.13u
XMPL1DA sl1d dn vdd vdd sg13_lv_pmos w=10u l=0.13u
XMNL2DA l2d dnb 0 0 sg13_lv_nmos w=4u l=0.13u
XMPL2DA sl2d dnb vdd vdd sg13_lv_pmos w=10u l=0.13u
"""


def port_deck(vdd, vctrl):
    """AC run of the disabled oscillator's control input (band 15, fine bank at mid-code, its coil) from a source at
    vctrl. The window comparators stay cells in the runs: their input has a conductance that no RC network fits."""
    names = ("cb4", "cb3", "cb2", "cb1", "cb0", "fb6", "fb5", "fb4", "fb3", "fb2", "fb1", "fb0")
    codes = "".join(f"VC{n.upper()} {n} 0 {bit * vdd:.4g}\n" for n, bit in zip(names, CODE_BAND + CODE_FINE))
    return f"""VDD vdd 0 {{vdd}}
VENA ena 0 {{vdd}}
xbias vdd 0 ena ibcp ibvco ibbuf vdd vlo vmid vhi bias
xmo ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.26u
xmc ibcp ibcp 0 0 sg13_lv_nmos w=2u l=0.26u
VCTRL vctrl 0 dc {vctrl:.6g} ac 1
{codes}xvco vdd 0 outp outn vctrl cb4 cb3 cb2 cb1 cb0 fb6 fb5 fb4 fb3 fb2 fb1 fb0 ibvco 0 ct vco
xcoil outp outn ct 0 coil
"""


def load_lines(network, node="vf"):
    """Netlist lines of a fitted RC network (spurmeas.rc_fit's result) on a node, by default VCTRL's filter side."""
    c_inf, branches, _ = network
    lines = [f"CLOAD {node} 0 {c_inf:.9e}"]
    for k, (r, c) in enumerate(branches):
        lines += [f"RLOAD{k} {node} nload{k} {r:.9e}", f"CLOAD{k} nload{k} 0 {c:.9e}"]
    return "\n".join(lines)


def stop_time(offsets):
    """The run's end: END_S after the last scheduled cycle's source edges (later by its offset when DIV lags), so
    both its edges have reached the PFD; that cycle only closes the charge of the one before it."""
    return TDEL + (len(offsets) - 1) * TREF + max(float(offsets[-1]), 0.0) + END_S


# ---- measurements -------------------------------------------------------------------------------------------
def cycles(t, ref_node, div_node, charge, vdd, offsets):
    """(PFD error, the pump's charge) of each scheduled cycle: REFCK's rising edges from TDEL on, each paired with
    the nearest DIV edge; a cycle's charge runs from 1 ns before the earlier of its two edges to the same point of
    the next cycle. The last scheduled cycle has no next one and is not returned; a cycle whose edges are missing
    raises PhaseError."""
    ref = pllmeas.crossings(t, ref_node, vdd / 2, "rise")
    div = pllmeas.crossings(t, div_node, vdd / 2, "rise")
    ref = ref[ref > TDEL - 0.5e-9]
    if len(ref) < len(offsets):
        raise PhaseError(f"{len(ref)} REFCK edges where the schedule has {len(offsets)} cycles")
    ref = ref[:len(offsets)]
    if np.max(np.abs(np.diff(ref) - TREF)) > 0.1 * TREF:
        raise PhaseError("REFCK's edges are not a period apart")
    errors = []
    for r in ref:
        nearest = div[np.argmin(np.abs(div - r))] if len(div) else np.inf
        if abs(nearest - r) > 0.25 * TREF:
            raise PhaseError(f"REFCK's edge at {r:.4e} s has no DIV edge within a quarter period")
        errors.append(nearest - r)
    errors = np.array(errors)
    marks = np.minimum(ref, ref + errors) - 1e-9
    if marks[0] < t[0] or marks[-1] > t[-1]:
        raise PhaseError("the run does not span its cycles")
    q = np.interp(marks, t, charge)
    return errors[:-1], np.diff(q)


def block_ends(blocks):
    """Index of each block's last cycle in the schedule."""
    ends, k = [], 0
    for _, n in blocks:
        k += int(n)
        ends.append(k - 1)
    return ends


def zero_charge(e_a, q_a, e_b, q_b):
    """(charge per second of error, the error of zero net charge) on the line through two settled blocks."""
    if e_b == e_a:
        raise PhaseError("the two blocks have the same error")
    gain = (q_b - q_a) / (e_b - e_a)
    if gain <= 0:
        raise PhaseError(f"the pump's charge falls as DIV lags more ({gain:.3e} A)")
    return float(gain), float(e_a - q_a / gain)


def decisions(t, ref_node, inside, vdd, count):
    """The lock detector's result of each of the first count cycles (its flip-flop Q2, read DECISION of a period
    after the cycle's REF edge): True where it found the error inside its window."""
    ref = pllmeas.crossings(t, ref_node, vdd / 2, "rise")
    ref = ref[ref > TDEL - 0.5e-9][:count]
    if len(ref) < count:
        raise PhaseError(f"{len(ref)} REFCK edges where {count} decisions are read")
    when = ref + DECISION * TREF
    if when[-1] > t[-1]:
        raise PhaseError("the run ends before the last decision")
    return np.interp(when, t, inside) > vdd / 2


def window_edge(errors, accepted, overlap=UNSURE_S):
    """One side of the window from a sweep outwards: mid-way between the largest |error| accepted and the smallest
    refused. Near the edge the detector's latch can decide either way (by up to UNSURE_S at slow), so the two may
    overlap by that much; the sweep must start inside and end outside the window."""
    errors = np.abs(np.asarray(errors, dtype=float))
    accepted = np.asarray(accepted, dtype=bool)
    if len(errors) < 2 or len(errors) != len(accepted):
        raise PhaseError("the window sweep has fewer than two cycles on a side, or no result for each")
    order = np.argsort(errors)
    errors, accepted = errors[order], accepted[order]
    if not accepted[0] or accepted[-1]:
        raise PhaseError("the window sweep does not start inside and end outside the window")
    inside = float(np.max(errors[accepted]))
    outside = float(np.min(errors[~accepted]))
    if inside - outside > overlap:
        raise PhaseError(f"the lock detector accepted {inside:.3e} s beyond a refused {outside:.3e} s")
    return 0.5 * (inside + outside)


def margin(static_error, window_up, window_dn):
    """The detector's margin at the settled point: the distance from the static error to the nearer window edge
    (window_up: DIV lagging, window_dn: DIV leading, both as magnitudes)."""
    return float(min(window_up - static_error, window_dn + static_error))
