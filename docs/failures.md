# Design failures

Each failure met while building horizonclock: what was seen, its cause and the fix. Figures name the run that
showed them; all are schematic runs (no layout exists yet).

## Loop benches

- **An extra reference edge at the phase step.** The settling run's first reference edges came 4.8 ns apart
  where 6.4 ns was meant, so the start error was measured against a spurious edge. Cause: the reference's edges
  were moved (the delayed edge that makes the start error) at a fixed point, three quarters into a period; a move
  of a quarter period or more carried that point into the high half. Fix: the move happens at 0.75 + s/2 periods
  after an edge, for a move of s periods, which is low both before and after (`benches/common/loop_stimuli.spice`,
  `benches/loop.py`); a move of half a period or more is refused.
- **The reference's phase drifted at start-up.** REFCK's edges crept by about 5 ps a cycle over the first 40 ns of
  the first whole-loop run. Cause: the bench's reference started at 0 V, so the receiver's coupling capacitor had to
  recharge to the square wave's mean through the feedback resistor. Fix: the source rests at its mean (vdd/2)
  until a quarter period before its first edge.
- **The dividers' latency read 0.5 ns long.** The loop bench's oscillator runs released DIVRST 3 ns after the
  tank was kicked, before it reached its full swing, so the first divided edge came late (1.73 ns against
  1.18 ns in the whole loop). Fix: DIVRST is released 8 ns after the kick, and the frequency is read after it.
- **The whole loop ran at 25–30 ms a time step.** Five kit flip-flops stood as the logic's loads (170 devices of
  about 800). Fix: each pin that the logic's flip-flops present is an inv_1, which has the sizes of a kit
  flip-flop's clock inverter (0.74/1.12 µm).

- **The imposed lead came out as a lag.** In the first ten-cycle runs at fast the run meant to start 100 ps early
  started 9 ps late, and sign_ok passed on a run that showed nothing. Cause: the dividers' first DIV edge after the
  release depends on the oscillator's phase at that moment (a VCO period or two), so the latency measured in the
  oscillator runs placed it 7–109 ps wrong. Fix: a probe run, cut after the first DIV edge, finds it; the runs that
  follow move the reference from it (the run is deterministic), to ±40 ps inside the lock window; sign_ok also
  requires each start error to have its intended sign. lock_tt's delay was set the same way at tt.
- **lock_tt did not finish in 25 minutes.** About 800 devices at 4 ps steps over 330 ns ran at 25–30 ms a step on
  a loaded machine. Fix: the release two reference cycles earlier, a start error of 120 ps instead of 190, KLU
  (17 % faster here), the logic's loads as inv_1 pins. The run is 308 ns; with every other bench beside it in CI it
  took 30.2 and then 24.5 minutes of wall time, so its limit is 60 minutes.
- **A static offset of +56 ps in a settling run at tt.** The netlist had been written while the pump's schematic was
  being changed. Fix: the loop runs were repeated with the finished cells (tt settles to 29 ps).

- **CI failed on the filter's rows.** signoff refused the rows of bench lpf because the deck never uses {vdd}: the
  filter has no supply. Fix: each row says so in its reason; the bench also gives the floating filter a 1 TΩ DC path
  so its operating point needs no transient fallback.

## Oscillator (vco, coil)

- **First sizing ran at 10 GHz.** The tank's capacitance was only 0.25 pF. Fix: a fixed 0.61 pF MIM across the
  outputs, trimmed so that the coarse range is centred on 5 GHz.
- **No start at the slow corner with the whole coarse bank on (CB 31).** The 4 µm bank switches were too lossy.
  Fix: 12 µm switches and a 30 µm switching pair.
- **The oscillator never started after VCOEN.** Enabling by pulling the filtered tail gate low left the gate to
  recharge from 100 µA for about 20 ns. Fix: the enable switch sits in the tail's source, so the gate stays biased.
- **An initial condition across the tank stalled the run.** The DC solution put 70 mA through the coil and the
  run stopped with "timestep too small". Fix: the vco benches start the tank with a 100 ps current kick into OUTP;
  the loop benches use a 20 mV differential initial condition.
- **Unit cells silently missing from the netlist.** A bare `vco_coarse.sym` reference was not found and xschem
  wrote only "IS MISSING" comments; a pin direction unlike the schematic's made xschem exit with no log. Fix: the
  symbols are referenced as `cells/vco_coarse.sym`, and every unit-cell pin is `iopin`.
- **`m=` on subcircuit instances** ran in plain ngspice but not under signoff. Fix: 31 equal unit instances.

## Dividers and output buffer (div2, div16, outbuf)

- **Plain TSPC too slow at the slow corner.** div2 stopped dividing above about 5.5 GHz. Fix: a ratioed second
  stage (no clocked foot), which divides from 4.2 to 6.0 GHz at every corner.
- **A reset that needed a running clock.** Pulling one node low does not reset a TSPC stage whose clock has
  stopped, and div16's clocks stop while div2 is held in reset. Fix: a static reset of all three nodes.
- **DIV's first edge at half the count.** A plain ripple counter's last stage rises after 16 VCO cycles. Fix: an
  arming flip-flop keeps the retimers in reset through the first half count, so the first rise comes after 32
  cycles plus the latency.
- **outbuf did not toggle at the slow corner.** An lv inverter at its threshold has a gain of only 1.2–1.7 at
  5 GHz, so the first cut's chain (growing by 2 a stage, single wide fingers) never reached full swing and drifted
  in duty. Fix: 1 µm fingers everywhere (a single 16/40 µm finger rose in 57 ps against 25 ps), growth of at most
  1.5 a stage, and cross-coupled inverters on full-swing nodes that hold the two sides complementary.
- **CKDIV at 57 % duty made div2 divide by 3.** Fix: CKDIV taps a cross-coupled node through stronger inverters.

## Phase detector, lock detector, pump (pfd, lockdet, cp)

- **A 100 µm single finger carried a tenth of its current.** Fix: devices wider than 5 µm are split into fingers.
- **One shared cascode for all pump segments** ran at another current density than the reference (6–8 %
  mismatch). Fix: one cascode a segment.
- **The kit XOR swallowed error pulses under about 80 ps**, so INWIN was always 1. Fix: one NAND2 detector for
  each sign of the error.
- **The pump failed away from VMID.** At VCTRL = 0.77 V the charge per picosecond of offset fell to 221 µA and the
  static error to −46 ps (the UP source and cascode ran out of headroom, the idle-branch buffer's loads pushed its
  pair into triode above 0.8 V, and 40 µm cascodes charged a 1 pF node at every turn-on). In a settling run this
  left a −60 ps tail. Fix: buffer loads 20u/1u, smaller buffer inputs (less capacitance on VCTRL), 20u/8u cascode
  units; at tt the static error is now within ±11 ps and the charge slope within 10 % over VLO…VHI.
- **Mismatch of the static error (σ 22.9 ps).** Fix: mirror units at L = 1 µm with twice the width (4× area);
  σ 10.1 ps. Still just outside ±30 ps at 3σ: pending.

## Reference buffer, comparators, bias (refbuf, cmpwin, bias)

- **Comparator hysteresis.** ABOVE held 1 at VHI − 8 mV: the SR latch loaded the two comparator outputs unequally.
  Fix: identical kit inverters on both outputs before the latch, and weaker tails.
- **ABOVE inverted.** The NOR latch's set and reset were swapped. Fixed.
- **Kickback near its limit** (0.45 mV at fast). Fix: a 500 kΩ + 2 pF section before each comparator input.
- **60 ps REFCK edges.** The class-A receiver's output edge was 280 ps. Fix: a four-stage taper (28 ps at tt).
- **A wrong net in the bias cell** (the K = 4 device's drain), found by reading the netlist. Fixed.
