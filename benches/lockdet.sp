* lockdet bench: the lock window from a sweep of the REF-to-DIV offset, with the PFD driving the detector.
* REF and DIV are 156.25 MHz square waves (tanh edges) through kit buffers. DIV's edges are moved from REF's by an
* offset that changes from cycle to cycle (VOFF, in ps as volts, one point a reference cycle). The offset that
* counts is measured at the PFD's inputs (DIV edge minus REF edge, positive when REF leads). The PFD's outputs are
* loaded by the pump (code ICP<2:0> = 010, the default; VCTRL held by a bench source) and the detector, as in the
* loop; INWIN by a kit flip-flop of the logic's synchroniser.
* Two runs of the same circuit, each sweeping from -118 ps (after three start cycles from -136 ps) to +136 ps:
*   1. a coarse sweep that places the second: 24 offsets 11 ps apart, run with time steps of at most 30 ps. Its
*      INWIN, read here, brackets each edge of the window between two of its offsets; its coarse time steps move
*      the REF and DIV edges at the PFD's inputs, and its decisions with them, by up to 4 ps against a run with
*      10 ps steps (at tt): hence the margins of the second run.
*   2. the measured sweep: 1.5 ps a cycle from 6 ps below to 6 ps above each bracket, and steps of at most 40 ps
*      between them and out to the sweep's ends (where INWIN only shows low, high and low again); time steps of
*      at most 10 ps, as the edges of REF and DIV at the PFD's inputs take about 30 ps and their crossings on
*      that grid give each offset to about 0.2 ps.
* One sweep of 1.5 ps a cycle over all of the range where an edge could lie took 112 cycles; the two runs take
* 27 and about 43. benches/lockdet_post.py reads the second run's waveforms and prints the window for each sign,
* only from a sweep that found both of its edges between two of its 1.5 ps steps. A first run that does not find
* one window inside its sweep ends the bench with no figure.
.param tref=6.4n td=2n
VDD vdd 0 {vdd}
BRF ref_s 0 v = 0.5*{vdd}*(1 + tanh(30*sin(6.283185307179586*(time - {td})/{tref})))
* the control block gives VOFF its points for each run
VOFF off 0 pwl(0 -136 {td} -136)
BDV div_s 0 v = 0.5*{vdd}*(1 + tanh(30*sin(6.283185307179586*(time - {td} - 1e-12*v(off))/{tref})))
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
VRS rst 0 0
xpfd vdd 0 ref div up upb dn dnb rst pfd
xdut vdd 0 up dn ref inwin lockdet
* the pump as the PFD's load: bias stand-ins as in the pump bench
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
VCT vctrl 0 0.6
xcp vdd 0 up upb dn dnb ibcp vmid 0 vdd 0 vdd 0 vctrl cp
* INWIN's load: a kit flip-flop input of the logic's synchroniser
xsy q qn ref inwin vdd vdd 0 sg13g2_dfrbp_1
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let tref = 6.4e-9
let td = 2e-9
* ---- run 1: the coarse sweep. Cycles 0-3 at -136, -130, -124 and -118 ps; cycles 4-26 step to +136 ps.
let n1 = 27
let o1 = vector(n1)
let k = 0
while k < n1
  let o1[k] = -136 + 6*k
  if k > 3
    let o1[k] = -118 + 254*(k - 3)/23
  end
  let k = k + 1
end
* VOFF's points: each cycle's offset at its REF edge, linear between them
let p1 = vector(2*n1 + 2)
let p1[0] = 0
let p1[1] = o1[0]
let k = 0
while k < n1
  let p1[2*k + 2] = td + k*tref
  let p1[2*k + 3] = o1[k]
  let k = k + 1
end
alter @voff[pwl] = p1
let tend1 = td + (n1 - 0.05)*tref
tran 1p $&tend1 0 30p
* INWIN 0.9 of a period after each REF edge (after the falling REF edge has clocked that cycle's result)
set found
if length(time) > 1
  let nt = length(time)
  let tlast = time[nt - 1]
  if tlast < tend1 - 1e-12
    unset found
  end
else
  unset found
end
if $?found
  let half = v(vdd)[0]/2
  let k1 = -1
  let k2 = -1
  let ones = 0
  let k = 3
  while k < n1
    let ts = td + (k + 0.9)*tref
    let ix = nt - mean(time ge ts)*nt
    let w = v(inwin)[ix]
    if w > half
      if k1 < 0
        let k1 = k
      end
      let k2 = k
      let ones = ones + 1
    end
    let k = k + 1
  end
* one run of 1s with a 0 on each side: the negative edge lies between the offsets of cycles k1-2 and k1-1, the
* positive edge between those of cycles k2 and k2+1
  if k1 < 5 or k2 > n1 - 2 or ones < k2 - k1 + 1
    unset found
  end
end
if $?found = 0
  echo "error: the coarse sweep did not find one window inside -136..+136 ps (or the run ended early)"
  quit 1
end
let a1 = o1[k1 - 2] - 6
let b1 = o1[k1 - 1] + 6
let a2 = o1[k2] - 6
let b2 = o1[k2 + 1] + 6
let e1 = o1[k1 - 2]
let e2 = o1[k1 - 1]
let e3 = o1[k2]
let e4 = o1[k2 + 1]
echo "info: coarse sweep: negative edge between $&e1 and $&e2 ps, positive edge between $&e3 and $&e4 ps"
* ---- run 2: the measured sweep. Segments: coarse to a1, fine to b1, coarse to a2, fine to b2, coarse to +136
* (one fine segment a1..b2 when the two overlap).
let ends = vector(5)
let stp = vector(5)
let ends[0] = a1
let ends[1] = b1
let ends[2] = a2
let ends[3] = b2
let ends[4] = 136
let stp[0] = 40
let stp[1] = 1.5
let stp[2] = 40
let stp[3] = 1.5
let stp[4] = 40
let ns = 5
if b1 > a2 - 1.5
  let ends[1] = b2
  let ends[2] = 136
  let stp[2] = 40
  let ns = 3
end
let o2 = vector(200)
let n2 = 0
while n2 < 4
  let o2[n2] = -136 + 6*n2
  let n2 = n2 + 1
end
let x = -118
let j = 0
while j < ns
  let e = ends[j]
  if e > x
    let s = stp[j]
    let m = ceil((e - x)/s)
    let i = 1
    while i < m + 1
      let o2[n2] = x + (e - x)*i/m
      let n2 = n2 + 1
      let i = i + 1
    end
    let x = e
  end
  let j = j + 1
end
let p2 = vector(2*n2 + 2)
let p2[0] = 0
let p2[1] = o2[0]
let k = 0
while k < n2
  let p2[2*k + 2] = td + k*tref
  let p2[2*k + 3] = o2[k]
  let k = k + 1
end
alter @voff[pwl] = p2
let tend2 = td + (n2 - 0.05)*tref
echo "info: measured sweep of $&n2 cycles"
tran 1p $&tend2 0 10p
wrdata lockdet.txt v(ref) v(div) v(inwin) v(vdd)
.endc
.end
