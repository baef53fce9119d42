* lock_tt: the whole horizonclock loop on transistors at typical, from preset codes and voltages
*
* Every analog block is its transistor cell (spice/pll_core.spice); the logic is not simulated: its outputs stand
* as preset levels at the kit buffers of pll_core (codes for the 5.000 GHz band, pump on, no precharge) and as
* DIVRST, released on a reference edge as the logic releases it. C1 and VCTRL are preset near lock; the start error
* of at least 100 ps is made by delaying the reference edges against the dividers' start. The run goes on until
* the error has settled and 32 more reference cycles have passed; benches/lock_post.py measures.
.include ../spice/pll_core.spice

* presets at tt: band CB = 15 (01111) holds 5.000 GHz at VCTRL = 0.615 V (bench loop's oscillator fit at tt);
* FB at mid-code 0000111; ICP = 010 (375 uA)
.param vpre = 0.615
.param tref = 6.4n
* The reference's first edge is at tdel; DIVRST falls at trel, 100 ps after REFCK's third edge (the reference
* buffer's delay at tt, 229 ps, included), so the PFD and the dividers leave reset between reference edges. The
* dividers' first DIV edge then comes one reference period plus their latency (1245 ps at tt, from DIVRST at the
* logic's buffer; bench loop) after trel, give or take a VCO period or two: the dividers start from the
* oscillator's phase at the release. At tsw, in the low half of the reference, the reference edges are delayed by
* tshift, so that the first DIV edge lags REFCK by 120 ps: the start error. tshift was set from this deck's first
* DIV edge (at 21.845 ns; the run is deterministic and nothing before that edge depends on tshift): a plan of
* 0.1 + 1.245 - 0.12 ns gave 193.6 ps, so 73.6 ps were added. The run then lasts about 13 reference cycles of
* settling and the 32 cycles that the rows judge.
.param tdel = 1n
.param trel = {tdel + 2*tref + 0.229n + 0.1n}
.param tshift = {0.1n + 1.245n - 0.12n + 0.0736n}
.param tsw = {tdel + (2.75 + tshift/(2*tref))*tref}
.param tstop = {trel + 46*tref}

.param cb4=0 cb3=1 cb2=1 cb1=1 cb0=1 fb6=0 fb5=0 fb4=0 fb3=0 fb2=1 fb1=1 fb0=1 icp2=0 icp1=1 icp0=0
.include common/loop_stimuli.spice

xpll vdd 0 refin ena porb lcb4 lcb3 lcb2 lcb1 lcb0 lfb6 lfb5 lfb4 lfb3 lfb2 lfb1 lfb0 licp2 licp1 licp0
+ lvcoen lcpen lpre ldivrst lcmpck
+ ckp ckn refck clksys div cntck inwin above below up dn vctrl pll_core

* loads: the serializer's clock pins (50 fF each) and the clock pin of the logic's band-search counter on CNTCK
xlp ckp 0 cparasitic C=50f
xln ckn 0 cparasitic C=50f
xl9 yl9 cntck vddl 0 sg13g2_inv_1

* start near lock: C1 and VCTRL preset; the tank starts from a 20 mV differential initial condition (a bench kick) so it starts at once
.ic v(vctrl)={vpre} v(xpll.xfront.xlpf.nc)={vpre} v(xpll.xosc.outp)={vdd+0.01} v(xpll.xosc.outn)={vdd-0.01}

.options method=trap klu
.tran 1p {tstop} 0 4p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata lock_tt.txt v(refck) v(div) v(ckp) v(vctrl) v(vdd) i(vdd)
.endc
.end
