* Stimuli shared by the loop benches (lock_tt and the runs of benches/loop.py): the supply, the reference from a
* 50 ohm source, the chip pins, the logic's outputs as levels at pll_core's kit buffers, DIVRST released on a
* reference edge, CMPCK every 16 CLKSYS cycles, and the logic's flip-flops as loads on the signals that it reads.
* The including deck sets these parameters:
*   tref    reference period              tdel    time of the reference's first rising edge
*   trel    DIVRST release time (just after a reference edge, so the PFD leaves reset between edges)
*   tsw     when the reference edges move: in a low half of the reference both before and after the move, so
*           no edge is added or lost (at phase 0.75 + tshift/(2 tref) periods after an edge)
*   tshift  how far the reference edges move at tsw (the delayed reference edge that sets the start error)
*   (and VMOVE's node refmove, in ns, moves them further: 0 V unless a run alters it while stopped)
*   cb4..cb0, fb6..fb0, icp2..icp0   code bits (0 or 1)
*   cpen    the pump's enable (1: on; 0: tri-stated, C1 holds VCTRL: the probes of lock_tt)
*   vrest   the reference source's level at the operating point (time 0): it sets the charge on the reference
*           buffer's coupling capacitor, which the including bench takes from a run of the reference buffer alone
*           until settled, so that the buffer starts as it runs and REFCK's delay does not creep (by about 50 ps over
*           40 cycles at tt from a wrong charge)
VDD vdd 0 {vdd}
* reference: a square wave of about 75 ps edges (tanh of a sine) from a 50 ohm source; its rising edges lie at
* tdel + k tref, and at tdel + tshift + k tref after tsw. At the operating point it stands at vrest (above), and
* from time 0 until a quarter period before tdel (when tdel is that late) at its own mean, vdd/2.
BREF refsrc 0 v = (time > 0) ? 0.5*{vdd}*(1 + ((time > {tdel - tref/4}) ? tanh(30*sin(6.283185307179586*(time - {tdel} - ((time > {tsw}) ? {tshift} : 0) - 1e-9*v(refmove))/{tref})) : 0)) : {vrest}
RREF refsrc refin 50
VMOVE refmove 0 0
VENA ena 0 {vdd}
VPORB porb 0 pulse(0 {vdd} 2n 50p 50p 1 2)
VCB4 lcb4 0 {cb4*vdd}
VCB3 lcb3 0 {cb3*vdd}
VCB2 lcb2 0 {cb2*vdd}
VCB1 lcb1 0 {cb1*vdd}
VCB0 lcb0 0 {cb0*vdd}
VFB6 lfb6 0 {fb6*vdd}
VFB5 lfb5 0 {fb5*vdd}
VFB4 lfb4 0 {fb4*vdd}
VFB3 lfb3 0 {fb3*vdd}
VFB2 lfb2 0 {fb2*vdd}
VFB1 lfb1 0 {fb1*vdd}
VFB0 lfb0 0 {fb0*vdd}
VICP2 licp2 0 {icp2*vdd}
VICP1 licp1 0 {icp1*vdd}
VICP0 licp0 0 {icp0*vdd}
VVCOEN lvcoen 0 {vdd}
VCPEN lcpen 0 {cpen*vdd}
VPRE lpre 0 0
VDIVRST ldivrst 0 pulse({vdd} 0 {trel} 50p 50p 1 2)
VCMPCK lcmpck 0 pulse(0 {vdd} 100n 50p 50p 6.4n 204.8n)
* the logic's flip-flop pins on what it reads: CLKSYS and REFCK (clock pins), INWIN, ABOVE, BELOW and DIV (data
* pins). A kit flip-flop's clock pin is one inverter of inv_1's sizes (0.74/1.12 um) and its data pin a smaller
* pair, so an inv_1 stands for each pin (an upper bound for data pins) at a tenth of the flip-flop's devices.
* They are on their own supply so that VDD's power is the PLL's alone.
VDDL vddl 0 {vdd}
xl1 yl1 clksys vddl 0 sg13g2_inv_1
xl2 yl2 clksys vddl 0 sg13g2_inv_1
xl3 yl3 clksys vddl 0 sg13g2_inv_1
xl4 yl4 refck vddl 0 sg13g2_inv_1
xl5 yl5 inwin vddl 0 sg13g2_inv_1
xl6 yl6 above vddl 0 sg13g2_inv_1
xl7 yl7 below vddl 0 sg13g2_inv_1
xl8 yl8 div vddl 0 sg13g2_inv_1
