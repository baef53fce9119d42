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

- **The ten-cycle runs failed their operating point in CI at tt and slow.** ngspice stopped at "Transient op
  failed, timestep too small" at the fine cell's slow node (xpll.xosc.xvco.xf6.s) with the KLU solver, so bench
  loop printed no figure at two corners; the same decks found their operating point with the default sparse
  solver. Fix: `run_deck` (benches/loop.py) runs a deck whose operating point fails again with the sparse solver,
  then with 40 gmin and source steps, changing only the options line (tested), and the bench's log names the
  fallback used.
- **The settling run had not settled after 60 reference cycles** (settle_drift_ps 10.4 ps at tt, the CI run of
  commit 9b41f6d and a development run). Cause: the 120 ps step's charge lifts C1 by about 14 mV (at tt the
  pump's charge per ps near zero error is about 444 uA·ps/ps and its net charge is zero at -10 ps of error, from
  the settling run's C1 and VCTRL at each edge); the undershoot past that static error, about 11 ps, decays with
  about R·C1 = 0.53 us, and the drift measure reads that undershoot's amplitude. The architecture's linear
  estimate of 58 cycles was optimistic by about a factor of 3. Fix: 170 cycles (benches/loop.py, SETTLE_CYCLES):
  2.25 ps at tt (development run); the run takes about 10 minutes more a corner.

- **CI over its budget** (65.6 minutes and 364 CPU-minutes, commit c3026ea, against 45 and 300). Cause: every
  bench read for longer than its measurement needed, and lock_tt, the longest chain, started 17 minutes in behind
  them. Fix (commit 0ee6084): lock_tt's probes in two rounds; bench loop's ten-cycle runs released after reference
  edge 1 (as lock_tt's) and its runs in three lanes; vco_range from an enabled oscillator with preset coil
  currents; spur with VCTRL's load measured in the bench and shorter lock runs; the model's band runs shorter and
  its sweep and divider runs merged; pfd_cp (7 cycles, the pump's copy out of the transient), lockdet (a coarse
  sweep that places a fine one) and refbuf (sources that start settled, 80 ns). CI: 46.0 minutes and 265
  CPU-minutes; the wall time still misses by one minute (pending: ci_time). Tried and dropped: the settling run at
  20 and 40 ps steps (PFD errors moved by up to 3.9 and 14.3 ps against 10 ps) and at 20 and 30 ps with trtol = 1
  (within 0.8 and 1.3 ps, but no faster, from rejected steps).
- **A frequency window that opened too early at slow.** To shorten bench loop's oscillator runs, DIVRST was
  released at 4 and then 6 ns and the frequency read from the moment the tank's amplitude had settled within 2 %
  (4.3 ns at band 15, slow). At slow that read band 6 at 4988.3 MHz at VMID against 5005.0 MHz from the 8 ns
  window (development runs of the bench's oscillator runs with the slow corner's netlist): the frequency still
  rises by about 16 MHz after the amplitude has settled, so band 6 no longer reached 5 GHz and the bench chose band
  5. Fix: the release and window stay at 8 ns; the settled-amplitude check before the release stays.
- **sign_ok 0 at slow in band 5** (bench loop at slow, a development run with that early window). In band 5 the
  5 GHz point lies at VCTRL = 0.432 V, 33 mV above VLO. Both ten-cycle runs moved C1 down: -1.6 mV over ten
  cycles with DIV lagging by 39 ps, -5.6 mV with it leading by 40 ps. The pump's response to the two errors is
  4.0 mV apart, as at tt (6.7 mV), but a common drift of about -3.6 mV in ten cycles (+0.7 mV at tt, band 15)
  outweighs it; the settling run in band 5 still settled (16.0 ps worst, 2.6 ps drift, mean -15.6 ps against
  -11.9 ps in band 6). Not mended: with the 8 ns window the bench chooses band 6 (0.506 V) again, and the whole
  loop near VLO at slow is not examined further in this release.
- **lock_tt's drift** (row lock_tt_drift, 17.5 ps against 5 ps at tt, 60 reference cycles). The whole-transistor
  run, like the settling run, carries the 120 ps step's undershoot, which decays with about R·C1. Attempts:
  1. 60 cycles from presets found by probes in place (the architecture's estimate of 58 cycles): 17.5 ps in CI's
     run of commit 9b41f6d and again in a development run of this release.
  2. The loop's parameters in the model at tt (model/runmodel.py, step scenario, 120 ps): C1 of 30, 45, 60, 90
     and 120 pF with ICP codes 2 and 3. At 60 cycles the drift is 1.0–17.0 ps and falls under 5 ps only where the
     judged window straddles the undershoot's turning point; at 100 cycles 2.5–7.7 ps, at 160 cycles 2.1–3.8 ps for
     every choice. A larger C1 shrinks the undershoot but its R·C1 multiplies the slope that remains, so no filter
     within the bandwidth and peaking rows settles the row by cycle 60.
  3. The same bench run for 170 cycles outside CI (`make lock-long`, 89 minutes on this machine): drift 2.5 ps,
     worst error 15.9 ps over the last 32 cycles, INWIN in 32 of 32, mean error −15.4 ps (the static error). The
     whole transistor loop settles; the run that shows it is about 2.3 times the bench's 40-minute budget, since
     every step sits at the 4 ps cap (103,511 steps for 60 cycles at about 16 ms a step), and a coarser cap
     warps the tank's frequency in the trapezoidal rule by about (ωh)²/12 (0.13 % at 4 ps, 0.53 % at 8 ps).
  4. The start on the loop's fast modes (branch lockstart, commit b3e6e9c). C1 and VCTRL start below the lock
     point by the offset that leaves the loop's slow mode out once the start is worked off, from the loop sampled
     once a period (model/sampled_loop.py there) with R, C1, C2, Kvco and the pump's charge against its error, all
     measured in the same bench. A linear pump at 316 uA put the predicted drift at 13 ps, because the pump gives
     about 410 uA a ps near zero and 325 at 110 ps, so the sampled loop follows the measured curve. With 110 ps
     and 66 cycles, CI's run of that commit gave drift 3.3 ps (4.7 ps predicted), worst error 14.9 ps and INWIN 32
     of 32 (the window ending at cycle 60: 6.5 ps). That CI took about 51 minutes, so the commit is not merged.
     Its pump run first stopped with "timestep too small" at an edge of an ideal DIV source into the PFD. DIV
     through a kit buffer mended it and moved the pump's zero from -1.4 to -5.1 ps.
  The row stays in `signoff/pending` with these figures.

- **CI failed on the filter's rows.** signoff refused the rows of bench lpf because the deck never uses {vdd}: the
  filter has no supply. Fix: each row says so in its reason; the bench also gives the floating filter a 1 TΩ DC path
  so its operating point needs no transient fallback.

- **The spur bench refused the oscillator's control input as a load.** Once the varactor gates were AC-coupled
  and biased through rppd, VCTRL's admittance into the disabled cell had a real part of 0.167 of its imaginary part
  at 156.25 MHz (0.05–0.07 above 600 MHz), and the bench's lumped capacitance no longer stood for it. Fix: the lock
  runs load VCTRL with the disabled vco cell itself at the band of 5.000 GHz (−81.0 dBc at tt, as before).
- **A coarser step in the settling run moved its figures.** The run's points all sit at its step cap, so the cap
  sets its cost. From 10 ps, 20 ps moved the start error by 2.7 ps and the worst error by 1.1 ps, 30 and 50 ps
  more; 15 ps moved the start error by 1.5 ps. 12 ps moved every figure by under 0.5 ps and is kept (tt,
  development runs of this release); it saves about a sixth of the run.
- **Cheaper spur runs that moved its figures.** Every point of the lock runs sits at their 10 ps step cap. At
  20 ps the last secant run's ripple rose by 6 % (0.52 dB of spur) and its offset moved by 0.42 ps (tt, the same
  deck), so the cap stays. The oscillator runs' frequency still fell by about 2 MHz from 5 to 9 ns after the
  amplitude had settled, so a shorter OSC_STOP moved Kvco (60.9 MHz/V read to 7 ns against 61.5 to 9 ns at tt,
  60.2 against 61.4 at slow) and the runs keep their 9 ns. That fall came from the tank's initial condition at VDD
  (the oscillator note on the spur bench's low Kvco), since replaced by a kick. What was kept: an RC network fitted to the disabled
  cell's control input in the same bench stands for the cell in the lock runs, and every run uses KLU.

- **CI's runs passed their own time-outs on a loaded machine.** Each bench gave ngspice a wall-clock time-out
  (lock_tt's lock run 2820 s, bench loop's runs 1800 and 3600 s). With every bench and its lanes started at once
  the machine ran 15–25 processes on 8 cores, each run went 2–3 times slower, and lock_tt and bench loop failed at
  every corner in two CI runs on this machine. Fix: no bench sets a wall-clock time-out. A transient ends at its stop
  time or where ngspice gives up on a step, and signoff's own limit on each bench bounds the rest.
- **The settling run's behavioural DIV edge was typed in.** The behavioural divider drove the PFD with a tanh edge
  of 35 ps at every corner, while the divider's own output stage gives 30–56 ps and the model's characterisation
  drives the PFD through that stage. At slow the model settled 5.8 ps below the settling run. Fix: the behavioural
  divider drives the divider's own output stage (an inverter for the retimer, then div16_out), and a short run of the
  stage behind the behavioural divider gives its delay (147 ps at slow), which comes off the fitted latency. The
  settling run's mean at slow moved from −11.5 to −20.0 ps and the model's difference to +5.2 ps, so the stage was not
  the whole cause (see the pending row model_static_error).

- **The settling run cost 27 CPU-minutes a corner.** Its 170 cycles from the lock voltage took about 57,900
  time points at about 28 ms each. Fix: C1 and VCTRL start below the lock voltage by the fast-mode preset, so the
  step excites no slow tail, and 80 cycles settle. A first cut took the preset for the planned 120 ps step at the
  code's 375 µA and left 5.8 ps of drift at slow, because the loop settles at the pump's zero (−14.2 ps there, so
  the step it works off is 136 ps) and the pump gives about 490 µA a ps on that side. The preset now takes the zero
  and the gain from the model's characterisation in the same bench, which runs before the settling run. With 66
  cycles the fast mode's undershoot still rang in the judged window at slow (5.3 ps of drift), so the run has 80.
- **The oscillator's control input on the settling run's VCTRL did not close the model's gap.** The settling run's
  VCTRL carried no load for the oscillator's control input, while the characterisation's pump runs carry its fitted
  RC network, so that load was the first suspect for the model's +5.6 ps at slow. With the network (fitted from an
  AC run of the cell at the lock voltage) on VCTRL, the settling run's mean at slow moved from −17.7 to −17.3 ps and
  the model's difference from +5.6 to +5.2 ps, while the agreement went from 16.0 to 19.7 % against 20 %, because
  the model's filter carries no such network. Reverted (bench loop at slow, a development run).
- **Two ten-cycle runs a corner cost as much as the settling run.** Each took about 19,600 whole-transistor time
  points. Fix: one run of ten cycles lags by 40 ps for five, then stops, reads its own last lag pair (27.8 ps at tt,
  29.2 ps at slow) and moves the reference so the next DIV edge leads by 35 ps. Each half is judged by the pump's
  net charge, C1 ΔV(C1) + C2 ΔV(VCTRL) between instants where the pump idles, since C2 still hands its charge to
  C1 at the move. With a 40 ps lead the lead half's error grew to −48 ps at slow before the pump turned it, which
  is why the move aims at 35 ps.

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
- **vco_range read bands that had not settled.** Its runs started the tank at VCOEN's edge and read the frequency
  from 6 to 10 ns; the settled-amplitude measure (tools/pllmeas.settled_amplitude) failed on all 64 of its tt
  waveforms (a development run of the bench). Cause: VCOEN's edge pulls the tail's gate from 0.720 to 0.623 V
  through the enable device's gate capacitance, and the gate recovers through its RC filter with about 18 ns, so
  at 10 ns the tail current, the amplitude (0.70 V on its way to 0.86 V) and the frequency were still moving; the
  readings were up to 8 MHz high at VCTRL high (CB 0: 5.3717 GHz at 10 ns, 5.3644 GHz settled). Fix in the bench:
  VCOEN is high from the start, the tank starts from a coil current set at the operating point (the first bands
  from a small one, later bands preset to the swing extrapolated from the two bands measured before them), and a
  band's frequency is read only once its amplitude has settled; a band that has not settled fails and prints no
  figure. The gate's disturbance at VCOEN itself is the oscillator's start-up repair, not built yet (pending:
  vco_repairs).
- **Unit cells silently missing from the netlist.** A bare `vco_coarse.sym` reference was not found and xschem
  wrote only "IS MISSING" comments; a pin direction unlike the schematic's made xschem exit with no log. Fix: the
  symbols are referenced as `cells/vco_coarse.sym`, and every unit-cell pin is `iopin`.
- **`m=` on subcircuit instances** ran in plain ngspice but not under signoff. Fix: 31 equal unit instances.
- **VCOEN's edge pulled the tail's gate down by about 0.1 V.** The enable switch in the tail's source let that
  source float to 0.78 V while disabled, and its charge reached the filtered gate on enable. Fix: the tail always
  conducts, and its current is steered into the pair (MEN) or into a dummy device to VDD (MDUM); the gate's largest
  excursion after the edge is printed by the vco bench (tail_gate_step_mv).
- **The first steering pair broke before it made.** An inverter made MDUM's gate, and it switched at mid-supply
  while MEN turns on only near TM + Vth (~0.85 V), so both were off for a moment; TM fell from 0.41 to 0.08 V and
  the gate dipped 34 mV (scratch run at tt). Fix: MEN's gate is VCOEN OR'ed with a delayed copy and MDUM's is the
  NAND of the same two, so each edge overlaps by the kit's longest delay cell; a buf_8 drives MEN's 200 µm gate
  (a buf_4 took 0.3 ns, as long as the first delay cell). The excursion is now about 8 mV.
- **The steering switch took the tail's headroom at slow.** A 48 µm MEN dropped 236 mV at slow (TAIL 0.49 V, TM
  0.26 V), the tail gave 3.4 mA, and the start-up margin at CB 31 was 1.02. Fix: MEN 200 µm, the tail 184 µm with
  a 4 µm diode (same ratio, lower saturation voltage).
- **Start-up margin 1.0 at slow and 1.6 at tt with the 30 µm pair.** At 2 mA a device a minimum-length 30 µm
  device is in strong inversion (gm/Id ≈ 6 /V). Scratch ac runs at slow (CB 31, VCTRL 0.3 V) gave 1.02, 1.36 and
  1.58 with 30, 60 and 100 µm, then 1.92 and 2.02 with 140 and 180 µm once MEN and the tail were widened, each at
  the resonance that the added capacitance lowered. Fix: 180 µm a side, and CFIX cut from 0.61 to 0.28 pF to bring
  the range back (2.12 at slow with the range re-centred).
- **Off coarse switches saw VDD plus the swing against their gate.** A and B of an off cell were biased at VDD, so
  they peaked near 1.6 V against the grounded gate. Fix: a divider (RA to CN, RA2 three times as long to VSS)
  holds an off cell at 0.75 VDD; at VDD/2 the larger junction capacitance had cut the coarse step by 30 %.
- **The bank's range fell short after these repairs.** With the off cells' larger capacitance and the wider pair
  the tt bands spanned only 4.805–5.200 GHz (steps of 11–13 MHz), which would have left fast's lowest band above
  4.90 GHz and slow's highest below 5.10 GHz. Fix: the unit MIM from 26 to 34 fF a side (steps of 15–20 MHz at
  tt) with CFIX re-centring; the worst adjacent pair's step is 0.52 of its span at slow.
- **Kvco fell at the top of the lock window once slice 0 was AC-coupled.** The slice's gate bias had to come down
  to 0.9 vdd to keep its gate under 1.5 V to the substrate, and the four segments read 72.9 / 75.7 / 68.0 /
  56.8 MHz/V at tt (17 % spread, scratch runs). Fix: a small coupling MIM (about half the slice's largest
  capacitance) so that the gate swings about half the tank (0.23 V of 0.40 V at tt), a 2.8× wider slice and VB3 at 0.95 vdd; the
  spread is about 2 %.
- **VCTRL's current read tens of nA just after the amplitude settled.** The slices' gate bias settles over about
  5 ns after the swing does, and its displacement current averaged +55 nA over cycles from 8 ns and +3 nA from
  24 ns (scratch run at tt). The DC current itself is below 1 nA. The bench reads the last 24 whole cycles.
- **meas's average of VCTRL's current was tens of nA wrong.** `meas avg` snapped the window's end to a time point
  (3.5 ps off), and with about 0.14 mA of ripple at twice the oscillation frequency it read −14.6 nA where the
  charge's integral gave +0.8 nA (scratch run at fast). Fix: the bench divides the difference of `integ(i(vc))`,
  interpolated at the window's two zero crossings, by the window's length.
- **vco_fine took about 20 minutes at tt.** With the fine and slice gates on tens of kΩ, the idle oscillator's
  varactors held the truncation-error step at 0.2 ns through the 42 µs slew run. Fix: that run only relaxes
  trtol, so its step reaches the 20 ns cap; the fine-step runs keep the default.
- **The fine step halved once the fine cells' gates were AC-coupled.** At VG = VDD/2 and 1 µm the step was
  3.5 MHz at tt. Fix: VG at 0.7 VDD and 1.8 µm varactors.
- **A unit cell's change did not reach the netlist.** The Makefile rebuilds `build/cells/vco.spice`, which holds
  the unit cells, only when `cells/vco.sch` or a symbol changes, so a bench ran with the old fine cell. Fix for
  now: `touch cells/vco.sch` after editing a unit cell.
- **A tank node against the substrate stays above 1.5 V.** The coil's centre tap holds the tank at VDD, so the
  pair's and M3/M4's drains and gates reach VDD plus half the differential swing against their body: 1.52 / 1.62 /
  1.72 V at slow / tt / fast with 0.70 / 0.81 / 0.88 V of amplitude, and even the amplitude row's floor (0.64 V)
  gives 1.52 V at tt and 1.58 V at fast. Every other terminal pair of the cell stays at or under 1.43 V. Fix (third
  attempt): the cell feeds the coil's centre tap itself, from VDD through RCT (rppd, about 55 ohm, decoupled by a
  3.7 pF MIM), so the tank sits about 0.26 V below VDD; the tail is 5 % wider to keep the slow corner's amplitude.
  Scratch runs with an ideal resistor at 0 / 40 / 60 / 80 ohm gave 1.62 / 1.42 / 1.35 / 1.35 V at tt and 1.72 / 1.50
  / 1.42 / 1.41 V at fast, with the slow corner's amplitude falling to 0.66 V at 60 ohm and its Kvco spread rising
  to 6.8 %; 5 % more tail current brought the spread back. Bench vco then gave 1.361 / 1.278 / 1.455 V, amplitude
  0.793 / 0.679 / 0.865 V (development runs).
- **The model's relock cases at the window edges failed at slow** ("VCTRL 0.362 V did not settle at 0.427 V before
  the hold", bench model at slow, a development run with the centre tap fed through RCT). The cold start locked at
  band 7 with VCTRL at 0.743 V, just above VHI, so a fine step followed, and the fine cell's 8 µs slew pulled VCTRL
  about 50 mV further while the scenario ramped towards its target. Fix: the scenario waits until VCTRL is inside
  the window and at rest (under 0.5 mV in 100 reference cycles) before it works out the ramp. All five relock cases
  then ran at every corner (0.37-0.48 µs at slow).
- **The spur bench read Kvco 17 % low once the centre tap was fed through RCT** (61.5 against 74 MHz/V at tt). Its
  oscillator runs, like the loop bench's and lock_tt's, started the tank from an initial condition at VDD ± 10 mV,
  which is 0.26 V above the tank's new DC level. The varactor gates' couplings took that step and recovered over
  tens of ns, so the frequency still fell by about 0.6 MHz a ns at the end of the run. Fix: a 40 fC differential
  kick at the bench's edge in place of the initial condition: 75.6 MHz/V (bench spur at tt, a development run).
- **VCTRL's current rose to 72-121 nA with the centre tap fed through RCT.** While VCOEN was low the dummy branch
  drew the tail current from VDD, so the tank's DC level fell by 0.26 V at the enable and the varactor gates'
  couplings took longer than the bench's wait to recover. Fix: the dummy branch's drain on CT, so RCT carries the
  tail current in both states: 8.6 / 8.7 / 4.7 nA (bench vco, development runs).
- **Kvco's top segment falls at ss_cold.** Cold, slow transistors lift the top slice's threshold, so its C-V step
  leaves the top of the lock window: 73.7 / 79.4 / 75.0 / 64.8 MHz/V, 11.5 % against the ±8 % budget (the
  crossing run; 1.1–2.2 % at tt, slow and fast). Not fixed: a higher VB3 would tilt fast the other way and bring
  slice 0's gate closer to 1.5 V. A fourth slice biased at VDD through a 2.5 µm MIM (2.5 µm wide) brought ss_cold
  to about 6 % but tt to about 6 % and fast to 7 % (scratch runs, five VCTRL points each); a narrower one is the
  next thing to try (pending: crossing_vco).
- **Shorter vco_range runs moved the least overlap.** A preset band's first three or four cycles run up to 6 MHz
  slower than the rest, and its frequency is read from the first settled edge, so these cycles weigh more in a
  shorter run. The least overlap sits at CB 1 to 2, where CB 1's long first-round run meets CB 2's preset, and it
  moves most. With the tt, slow and fast waveforms cut short after the run, 13 preset cycles and a 12-cycle settled
  check moved it by -0.56 / -0.29 / -0.33 percentage points, and a 6 ns first round by +0.40 at fast, where the
  settled edge moved (a cheaper bench must agree with the full runs within 0.3 points). A 20 ps release of ISTART in
  place of 10 ps moved CB 5 by +0.18 MHz at tt and a 40 ps one by +0.95 MHz, because the first edge moves. A 4.5 ps
  and a 5 ps step lowered CB 5 by 1.85 and 3.9 MHz, the trapezoidal warp (w h)^2/12 within 2 %. Solver settings gave
  little: reltol = 2e-2 saved 8.5 % of the iterations, trtol = 20 or 50 and itl4 = 20 nothing, and noopiter or
  gminsteps = 0 doubled or tripled the operating point's 92 iterations. Fix: preset runs of 16.75 periods (17 rising
  edges, 16 settled cycles, the first one within 2 % at every corner), a 7 ns first round (-0.15 / -0.17 / -0.06
  points), and one ngspice session a lane, which parses the kit twice in place of 32 times.
- **lock_tt missed once the centre tap was fed through RCT** (worst error 59.3 ps, INWIN 9 of 32, mean error
  -50.8 ps; CI's run of commit afa9f8f). In lock the oscillator ran about 3.2 MHz faster than the probes' line gave
  at VCTRL's mean, an offset that grew over the first 10 reference cycles and then stayed. Cause: the oscillation's
  start lifts the tail's filtered gate TG by about 3 mV (the tail node's DC level moves as the oscillation grows,
  and MT's gate-drain capacitance carries the step into TG). With RF at 21 kohm the gate took about 25 ns to come
  back, and the frequency follows TG at about 1 MHz a mV, since the tail current sets RCT's drop and with it the
  tank's DC level and amplitude. An oscillator-alone run at CB 13 and VCTRL 0.6 V rose from 4.9996 GHz at 7 ns to
  5.0031 GHz at 140 ns. The probes read the frequency between 2 and 14 ns, so C1's preset came out 41 mV high and
  the slow pole carried that through the judged window. The benches that read a frequency in the first 20 ns
  (vco_range, the loop bench's and the model's oscillator runs) read the oscillator up to 3.5 MHz slow as well.
  Fix: RF of about 1.1 kohm (rppd 0.5 x 2 um) with the same CF, a corner of about 80 MHz and still 40 dB down at
  2 f0. The same run then settles within about 5 ns (5.0030 GHz at 7 ns, 5.0032 GHz from 13 ns on); a 2.1 kohm RF
  took about 13 ns, and a larger CF slowed it. lock_tt then gave 28.2 ps, INWIN 32 of 32 and a mean error of
  -24.1 ps with V0 at 0.560 V in place of 0.601 V. The probes now read the frequency from DIVRST's release on,
  where the dividers run as in lock: 26.8 ps, mean error -23.0 ps, V0 0.558 V (development runs at tt).
  vco_range's least overlap moved from 56.7 / 47.5 / 64.8 % to 54.0 / 45.6 / 61.8 % (tt / slow / fast),
  because its early cycles no longer run slow.
- **A lock_tt probe lost its presets.** With the pump tri-stated and C1 preset to 0.48 V, the operating point ran
  out of its 100 direct iterations, gmin and source stepping failed, and ngspice's transient start dropped the
  initial conditions (C1 at 0.275 V). Fix: itl1 = 500 on the whole-loop decks of lock_tt, which then converge
  directly, and every probe checks its preset through the fallbacks of the loop benches' runner.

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

- **A runt DIV pulse at slow near 5.1 GHz.** The second retiming flip-flop (TSPC on D2) got its data 0.30 ns after
  a D2 rise, 0.09 ns before the next; its output sat at mid-level and DIV rose twice, 167 ps apart, every period
  (scratch run at slow). The row on that flip-flop's setup margin still passed at 6.0 GHz (54 ps), so it could not
  see this. Fix: DIV comes from the retimer on the VCO/4 node, which has 250–450 ps of margin; the second retimer
  and its rows are gone.
- **The first DIV edge came one D2 cycle late at some release phases** (5.0 GHz at slow; at tt after a reset
  change): div16 had not left reset when D2 first rose. Fix: div2 holds D2 high in reset, so its first rise comes a
  VCO cycle after the release; div16's reset inverter is four times larger.
- **The preloaded first DIV edge cannot stay within ±200 ps of its reference edge at every corner** (bench
  div16_first, 4.9–5.1 GHz and three release phases: −202…+148 ps at tt, +120…+479 at slow, −490…−150 at fast).
  Cause: the release through CLKSYS's and the logic's flip-flops differs by 319 ps between fast and slow, the
  ripple's latency by about 300 ps, 4.9–5.1 GHz moves the edge by ±130 ps and the release phase by a VCO period,
  while the preload moves in whole VCO cycles. Not fixed (pending: div16_first_div_error); the model's relock
  cases run with the measured first edge and with DIV 200 ps early and late.
- **The divider path stops short of 6.0 GHz at slow** (second attempt; row outbuf_ckdiv_div2_6g0). Scratch runs:
  at ss, 125 °C an lv inverter driving its own copy has unity gain at 5.4 GHz, div2's TSPC stage needs clock edges
  under about 15 ps at 6 GHz (it fails with 24 ps), and more than about 5 fF on the CML outputs moves CKP's duty at
  slow from 49 % to 36–44 %. A CML divide-by-2 fed from CKDIV divided at 6 GHz at slow but failed at 4.2 GHz
  (slow) and 4.2–5 GHz (fast), so it was not kept. The CML stage, the CKDIV branch and the divider's input must
  be designed again together (pending).
- **A fan-out 3–4 taper did not run at slow** (third attempt on the 6 GHz divider path and on outbuf_power; scratch
  runs on schematics, not kept). An lv inverter at fan-out 3 has 54 ps of delay at slow (38 ps and 62–65 ps edges
  at tt). A 1–3–8–24 µm NMOS chain (P/N 1.5 to 2.2) driven by 40 ps edges at 5 GHz did not reach full swing at slow:
  its third node stayed between 0.43 and 1.13 V. With the tank at 0.32 V a side the CML outputs swung 0.60–0.76 V
  at slow (0.6 mA and 2 kΩ, 0.9 mA and 1.2 kΩ, or a pair without a tail), and an AC-coupled self-biased 1/2 µm
  converter at fan-out 2–3 passed only 27–48 % of the supply at 5–6 GHz, so the chain behind it collapsed. Weak
  cross-coupled inverters on the converter outputs (0.8 µm) latched instead (two CKP rises in 4 ns). Not fixed.
- **The 40 ps edges at slow and 4 mW at fast do not fit together with an inverter driver.** An inverter into
  2 × 50 fF + 10 fF with 40 ps input edges rose in 55 / 44 / 37 ps at slow for 12/24, 16/32 and 20/40 µm. The
  20/40 µm driver alone (load and its own drain) drew 1.21 mW a side at fast, and a fan-out 3.5 chain to a 16/32 µm
  driver drew 5.6 mW at fast and 4.1 mW at tt. Not fixed (pending: outbuf_power).
- **CKP's duty fell to 35 % at slow at the low end of the tank's swing.** With 0.32 V a side instead of 0.34 V the
  CML stage's tail of 16 diode copies left CKP and CKN at 35 / 36 % duty with 48 ps rises. 22 copies gave 52.5 % at
  slow but 46.6 % at ss, 1.14 V, −40 °C. Fix: 34 copies (the tail then sits in triode near 0.1 V and the pair draws
  about 0.9 mA at tt), which brings the hot and cold slow corners within 2 points of each other, and a 32 µm driver NMOS (26 µm before), which moves every corner down by about 1.5
  points: 52.0 / 51.5 % at slow, 50.2 % at ss −40 °C, 49.0 % at ss with bcs passives, 50.2 % at tt and fast.
- **No operating point at ss, 1.14 V, −40 °C.** ngspice ran out of DC iterations (gmin and source stepping failed
  as well), not the circuit. Fix: the outbuf benches raise the limit (itl1 and itl6 of 1000), and the operating
  point is found at every corner.
- **The TSPC div2 needed clock edges the output buffer cannot give at 6 GHz at slow.** Driven from an ideal pulse
  (no inverter), it divided by 1.98 with 15 ps edges and by 3.0–3.4 with 25–45 ps edges at slow, and by 3 with
  15 ps edges at ss −40 °C; three times wider devices only moved the limit to 25 ps at ss −40 °C. Fix: a static
  CML divider (master and slave latches) whose clock pairs take CKDIV through an AC coupling, so a partial swing
  still steers them.
- **The CML divider's latches sat at their symmetric point.** The clock pairs' bias (0.6 vdd) left the tail
  mirrors at 0.05–0.15 V, in triode; the outputs moved by 0.08 V and the state decayed within 0.3 ns of the
  release. Fix: the clock pairs at 0.75 vdd and four times the reference in each tail.
- **D2 started 2 ns late after the release.** An AC-coupled self-biased inverter after the slave took the reset's
  DC shift on its coupling capacitor and stayed off for about 2 ns. Fix: a DC-coupled differential pair with a
  PMOS mirror load turns the slave's outputs into CMOS.
- **With a weak clock the CML divider ran free.** At fast (and at ss with bcs passives) a CKDIV of 20–55 % of the
  supply at 4.2–5 GHz left D2 at 1.4–1.8 VCO cycles a period, since the latches' own frequency is near 3 GHz there
  (div2's resistor-set bias gives more current at fast). Fix: the CKDIV branch swings at least 50 % of the supply
  up to 5 GHz at every corner (86–99 % at tt and fast); the partial swing at 6 GHz at slow lies near the latches'
  own frequency, where it divides (each D2 period holds exactly two VCO cycles over 29 periods at slow, ss −40 °C
  and ss with bcs passives).
- **The first DIV edge came 177 ps early** (bench div16_first at tt: −348…−7 ps) with the CML divider's reset
  holding mp and sp low, so D2 first rose at the first CK fall. Fix: the reset holds mn and sn low instead, so D2
  first rises at the second CK fall, a VCO cycle later: −152…+198 ps at tt.
- **CKDIV taps that failed.** A CKDIV inverter on stage 2 moved CKP's duty at slow to 63 %; on stage 4 or 3 it
  left CKDIV at 7–22 % at 6 GHz at ss −40 °C, where div2 divided by 2.1–2.2; a second AC-coupled inverter on the
  CML outputs loaded them and took CKP's duty at ss −40 °C to 45 / 43 %; a single inverter on ap passed div2's
  clock kickback back into ap, and CKP and CKN drifted 1.7–2.8 points apart. Fix: two inverters on ap (0.75 then
  1.5 µm NMOS) and a dummy branch on an loaded like div2's clock input.
- **A duty loop through the chain oscillated.** Taking the self-biased inverter's feedback from the pre-driver
  (seven inversions) instead of its own output made a ring oscillator with the RC at the slow corners. Not kept.
- **Power cuts that broke the duty.** Without the stage-6 cross-coupled inverters the buffer took 0.4–0.5 mW less,
  but CKP's duty fell to 47.0 % at ss with bcs passives. A tail of 24 copies with 2.15 kΩ loads (the same swing for
  less current) left CKP's duty at 57 % at slow and CKP stopped at ss −40 °C. Neither was kept (pending:
  outbuf_power).
- **A shorter taper lost the swing at slow, even from a full-swing node** (fourth attempt on outbuf_power; scratch
  runs on schematics; power given at slow / tt / fast). Behind stage 3, whose node swings 92–95 % of the supply at
  slow, a pre-driver at fan-out 2.6–3.3 (8/17 or 10/21 µm NMOS/PMOS) into a 19/38 µm driver left its node at 74–82 %
  and sine-shaped, and CKP never swung from 10 to 90 % of the supply at slow (duty 59–67 %; 5.1 / 7.0–7.2 / 8.3–8.6
  mW). A fan-out 2 taper (7/15, 14/30, 27/54 µm) switched, but rose in 42 ps at slow, with CKP's duty at 46.5 % at
  slow and 55.7 % at ss with bcs passives (7.09 / 9.29 / 10.92 mW). With stage 2 removed as well (six stages) CKP
  did not toggle at slow. Not kept.
- **A larger CML swing from larger loads.** With the same tail, 2.4 and 3.2 kΩ loads (1.6 kΩ before) lowered op's
  swing at slow from 66 % of the supply to 57 and 47 %, because the pair's drains fall into triode, and CKP stopped
  at slow (10.62 and 10.37 mW at tt, 12.47 and 12.19 at fast). A tail of 14 or 16 copies gave CKP 38–45 % duty at
  slow and stopped it at ss with bcs passives (7.96–8.20 / 10.52–10.62 / 12.21–12.32 mW). A second CML stage was not
  tried: the first draws 0.78 / 1.04 / 1.38 mW, more than stages 1–3 that it could replace (0.51 mW at slow, 0.92 at
  fast). Not kept.
- **Smaller drivers behind the fan-out 1.5 chain traded edge margin for a few percent of power.** A 19/38 µm driver
  rose in 45 ps at slow (7.58 / 9.50 / 11.12 mW), and 26/50 µm rose in 40.4 ps (8.15 / 10.31 / 12.06 mW). A 27/54 µm
  driver without the stage-6 cross-coupled inverters met every row of the outbuf bench at six corners, but with 39.3
  ps rises and 52.8 % duty at slow and 48.4 % at ss with bcs passives (7.99 / 10.07 / 11.76 mW). A grid of 24 tapers
  (drivers of 26–30 µm NMOS and 52–55 µm PMOS, fan-out 1.6 or 1.8, pre-driver P/N 2.2 or 2.5) saved at most 3 %
  (8.33 / 10.60 / 12.42 mW, with 39.3 ps rises at slow); those that kept 1 ps of edge margin saved under 0.5 % at
  fast and put the duty at 52.1–52.7 % at slow. P/N 1.8 in stages 5–7 (7.65 / 9.72 / 11.36 mW) moved the duty to 60
  % and the edges to 40.5 ps at slow. 2 or 4 µm fingers in the driver drew the same power as 1 µm fingers. Not kept.
- **4 mW cannot hold at any corner with an inverter driver that meets 40 ps at slow.** The two loads (100 / 111 /
  122 fF a side at fast / tt / slow) take 0.80 mW a side at every corner. Fed by an ideal 15 ps ramp, the smallest
  inverter that meets 40 ps at slow is about 18/37 µm (39.2 ps rise, 38.8 ps fall; 18/36 µm rises in 40.0 ps and
  17.5/37.6 µm falls in 40.0 ps). With its load it draws 1.20 / 1.18 / 1.15 mW a side at fast / tt / slow, and its
  input (93 / 88 / 83 fF) takes 0.74 / 0.63 / 0.54 mW a side to charge, so the two drivers alone need 3.88 / 3.63 /
  3.37 mW. That leaves 0.12 / 0.37 / 0.63 mW for the CML stage, the converter and the pre-drivers, while the CML
  stage alone draws 1.38 / 1.04 / 0.78 mW (its 0.68 mA at slow is what holds the slow corner's duty). In the chain,
  whose pre-driver node swings only 87–92 % of the supply at slow, the driver must be 27/54 µm, and the drivers with
  their inputs then need 4.9 mW at fast. The buffer draws 12.81 / 10.93 / 8.56 mW and 8.34–13.03 mW at the
  crossings. Not fixed (pending: outbuf_power); the row needs a lighter load, a slower edge or another output stage.
  Charge sharing between CKP and CKN at each edge was not tried.

- **With no clock the CML divider ran at its own frequency.** A copy of bench div2 with its clock at rest gave
  48 / 44 / 53 D2 edges in 8 ns at tt / slow / fast: the band search would read 6.0 / 5.5 / 6.6 GHz from a dead
  oscillator. Cause: a clock at rest leaves both gates of each clock pair at one bias, and the two latches form a
  ring. An offset between the clock gates (the AC-coupled gate biased below the other) of 45, 90 and 135 mV did not
  stop it, 180 mV slowed it to a reading of 1.8–2.9 GHz but left the 6 GHz division at slow at 2.01 (the row's
  edge), and 300 mV stopped it but also stopped the division at 5 GHz at slow with the real CKDIV. Kept without an
  offset: the reading lies 8–32 % above the target at every corner and crossing, so the search clamps a dead
  oscillator at CB 31 and ends in CALFAIL. The bench prints that reading (row div2_dead_read).

- **One chain in bench div16 moved its first DIV edge by a VCO cycle.** With one div2 and div16 on the kit buffer
  in place of three, DIVRST's release edge grew steeper and the first DIV edge at 5.0 GHz came one VCO cycle earlier
  (latency 1010 to 840 ps). The bench now hangs two copies of the cells' reset gates on DIVRST, which keeps the
  former three-chain load and its figures. That load is the former bench's, not the loop's (pll_core's buffer also
  drives the PFD's reset), and the copies must follow the cells by hand: the bench's load should come from the
  cells themselves in a later release.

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

Second cut (explicit reset delay, make-before-break drivers, ICP<2:0>):
- **The reset pulse came out at 505 ps.** The first RC was driven through a weak NAND, so the driver and R
  divided. Fix: a detector stack strong against R, the RC straight into the reset gates (the RC sets about 60 ps
  of the 177 ps pulse at tt).
- **False skew from the benches.** REF was loaded by the lock detector and DIV was not: about 5 ps of skew and
  +9 ps of static error. Fix: an equal inv_1 load on DIV in pfd, pfd_cp and pfd_cp_window.
- **Two nets of one name.** A driver net named AD shorted to the V-to-I amplifier's AD, and the V-to-I read 0 µA.
  Fix: the driver's nets renamed.
- **Make-before-break by weak breaking devices.** The idle switch's gate reached only 0.6 V inside a 200 ps
  pulse, so the charge slope was +7…+60 % off. Fix: a cross-coupled NOR pair on each side, so a switch turns off
  only once its partner is on.
- **Weak cross-coupled inverters** that aligned the true and complement drivers fought the transmission-gate
  branch and gave 100 ps edges. Fix: removed.
- **Too many driver stages** (gating, complement, latch, about 50 ps each): at slow the pulse ended before the
  idle switch turned off, and the slope was +50…+200 % off. Fix: the latch fed straight from UP/UPB and DN/DNB.
- **DN one stage off from UP**, about 30 ps, +14…+21 ps of static error. Fix: an always-on transmission gate on
  the DN side in place of UP's first inverter; the static error became −5…−11 ps and the NA step fell from 50 to
  22 mV.
- **Sources and sinks near triode** (PMOS sources at 0.05 V, NMOS sinks at 0.13 V): UP −1.6 %, DN +2 % at VMID.
  Fix: the cascode-bias diodes resized (0.8 % at VMID).
- **A weak VBUF buffer under mismatch** sat 25 mV off in some samples, so PA/NA jumped at each edge (samples at
  +40…+70 ps). Fix: 60 µA tails and larger input pairs.
- **An undefined PFD start state** in 5 of 20 mismatch samples: the PFD started latched at the DC point (DN on for
  2 ns, VCTRL pulled to 0.17 V), −180…−210 ps. Fix: the benches hold RST for the first nanosecond, as DIVRST holds
  the PFD in the loop.

Lock detector, second cut (RC window raced against an undelayed copy):
- **The RC alone cannot hold 35–50 ps over the corners.** The kit's rppd (234/260/286 Ω/sq, +170 ppm/K) and MIM
  (±10 %) spread RC by 0.80–1.23, a ratio of 1.54 against the window's 1.43. Fix: the receiver's gate forms part of
  the node's capacitance, and a 5 fF MIM on each undelayed copy subtracts a gate-tracking 3–7 ps.
- **The arbiter flipped at the reset.** The undelayed copy falls about 45 ps before the delayed one, so an arbiter
  whose undelayed side had won could swing to the error side. Fix: only OK events are recorded.
- **The two signs' windows differ by 10–19 ps** (tt 49.1/34.3 ps, slow 56.5/37.3, fast 43.7/33.7; their mean is
  centred at 38.7–46.9 ps). Cause: the difference is twice the UP/DN path skew of the PFD and pump as the
  detector sees them (8.5 ps at tt, 10–14 at slow in the detector's bench, where the pfd bench prints 2–3.5 ps).
  Not fixed (pending: lockdet_window_up, lockdet_window_dn).
- **Benches:** two pulse sources 1 ps apart in period stopped ngspice with "Timestep too small" (fix: tanh
  B-source edges with a PWL offset); the ±120 ps sweep at 1 ps a cycle took 7.5 minutes (fix: 6 ps steps far from
  the edges, 1.5 ps near them); a command bench's netlist holds only the kit cells its listed cells use, so
  sg13g2_buf_2 was missing from the spur bench (fix: kit inverters drive REF and DIV); the spur bench's ripple had
  not settled at fast after 16 cycles (fix: 20-cycle runs); at fast the first band picked put 5 GHz 3 mV below VLO
  (fix: the next band, as the logic's settling step does).

Static phase error with mismatch (row static_phase_error_mismatch; 20 fixed-seed samples at tt, schematic; the
row's recorded attempts):
1. First cut (first transistor loop): mirror units at L = 1 µm with twice the width; σ 22.9 → 10.1 ps,
   mean ± 3σ −34.6…+25.7 ps.
2. Second cut (explicit 177 ps reset delay, transistor flip-flops, make-before-break drivers, 12.5 µA units):
   −46.6…+21.2 ps (mean −12.7, σ 11.3) with the first way of measuring (attempt 3 shows it overstated).
3. (a) The reset's RC squared by a shared buffer, flip-flop devices twice as wide: −40.2…+20.9 ps, and the reset
   pulse 278 ps at slow (over 250): reverted. (b) as (a) with an inv_8 buffer and UP 24 µm / DN 12 µm switches:
   −47.9…+24.5 ps, the charge slope worse (−21…−36 %): reverted. (c) The bench's fault found and mended: it took
   the static error as −q0 over the slope of the ±100 ps cycles, but the net charge per cycle is about 1.4× steeper
   within ±10 ps (475 µA·ps/ps against 330 at tt), so every figure was 1.4× too large; the error is now the zero of
   the line through q0 and the ±30 ps cycle on its side. Second-cut cells: mean −9.9 ps, σ 9.0 ps,
   −36.8…+16.9 ps. Still missed (pending).
   What sets σ (diagnostic copies of sample decks with mismatch switched off by device, not part of the project):
   the PFD and the bench's REF/DIV buffers σ 9.2 ps (old measure) with the mean pulled 6.5 ps negative; pump and
   lock detector σ 5.9 ps. Inside the PFD the reset path's devices (a 5 % width change moves the error by 1.3–3.0
   ps each): the RC's slow ramp races the flip-flop's internal node, whose slow edges drive its output inverter.
   Inside the pump, the current sources and mirrors (+4.6…+7.9 ps a sample) and the switches (−2.6…−9.5 ps) weigh
   far more than their current mismatch over the pulse predicts. The kit's mismatch model also gives each instance
   a fixed 2 nm L and 4 nm W spread that m and ng do not reduce.

The phase path with the loop's own edges (bench pfd_cp, REF through the reference buffer and DIV through the
divider's output stage):
- **The static-error bench read 5–8 ps less than the loop settles at.** pfd_cp gave −7.3 ps at tt while the
  settling run settled at −13.6 ps. Cause: REF and DIV reached the PFD through matched kit buffers, while in the
  loop REFCK comes from the reference buffer's inv_8 and DIV from the divider's output stage, whose edge was about
  twice as slow; the PFD's flip-flops fire later on the slower DIV edge. Fix: pfd_cp (and the model's
  characterisation) drive the PFD from the reference buffer and the divider's own output stage (now the unit cell
  div16_out). With that drive it read −12.1 ps at VMID (tt), against −13.6 ps in the settling run.
- **The pump's charge in a cycle depends on the cycles before it.** After a 45 ps change of offset the next three
  cycles' charges were 7, 3.6 and 0.8 fC off their settled value: the step kicks VCTRL through C2, and the idle
  branch's buffer follows it over about 1.5 reference periods, so the pump's source nodes share charge with VCTRL.
  Single cycles at alternating offsets therefore misread the zero. Fix: blocks of three cycles at one offset, read
  at each block's last cycle.
- **The disabled oscillator made every static run twice as costly.** Its idle tank rang at each VCTRL kick and
  forced small steps. Fix: an RC network fitted to its control input from an AC run in the same bench (within
  0.15 %), as the spur bench does.
- **The lock detector's decisions flipped back and forth near a window edge.** At trtol = 7 they changed over 6–8
  ps, and with DIV leading and lagging in alternate cycles the PFD's delay after a cycle of the other sign moved by
  up to 12 ps at slow. Fix: the window sweep runs each side outwards in a row, at trtol = 1, in a run of the edges
  alone.
- **The DIV-lagging window closed at 28 ps at slow whatever RU was.** The arbiter's NAND2_1 latch took 180 ps to
  resolve a 14 ps lead at slow, so its OK came after the error pulses had ended and the SR latch was never set.
  Fix: NAND2_2 arbiters and NOR2_2 latches; RU then sets the window again.
- **The two sides of the window spread 14 ps over the corners.** With the loop's edges DN reached the PFD up to
  10 ps late at slow (DIV's edge 3/1.5 µm, REFCK's an inv_8), and the DIV-leading window ran 36 ps (fast) to
  50.5 ps (slow). Fix: matched input buffers in the PFD and a 6/3 µm DIV driver; the skew is then about 4 ps at every
  corner, and RU = 4.8 µm, RD = 3.8 µm centre both sides. The behavioural divider's edge follows (35 ps).
- **The window followed the passives at the crossings.** With rppd for R and a MIM for C, the wcs and bcs
  corners move the RC together by about ±22 %, more than 35–50 ps allows, and the MIM loads on the undelayed copies
  took a share that follows the transistors off the window, so slow transistors and fast passives stacked: the
  DIV-lagging window read 33.1 ps at ss_bcs and 55.3 ps at ff_wcs (window sweep of bench pfd_margin, development
  runs). Fix: the window C is an NMOS gate (2 × 0.8 µm, about 20 fF) in place of the MIM, the delayed copies are
  inv_4 into a 1.3 × 1.3 µm MIM, which adds a share that follows the transistors, and RU/RD are 4.4/4.2 µm. The
  window is 36.1–48.9 ps on both sides over the three corners and the four crossings. This departs from the
  architecture's rppd·cap_cmim delay, because the MIM's corner on top of the rppd's leaves no room in 35–50 ps.
- **Two of 20 mismatch samples gave no margin.** In one, a static run at trtol = 7 stalled on its time step; in the
  other, the window sweep began outside the window, because the probe that places DIV's source ran at trtol = 7,
  whose edges sat 6–8 ps off the sweep's at trtol = 1. Fix: the probe runs at the sweep's tolerances (the static
  runs measure their own errors), and a run whose start KLU cannot find ("trouble with node refin", also at
  trtol = 1) is made again with the default sparse solver at trtol = 1.
- **CI starved lock_tt and bench loop.** With the static rows judged by the loop-edge bench, its 20 mismatch
  samples (about 75 s each, started early because they carry locked rows) ran beside lock_tt and bench loop; the
  load stayed at 14–17 on 8 cores, lock_tt's lock run passed its 2820 s time-out and bench loop's runs theirs, and
  CI ended SIGNOFF FAIL. Fix for now: the static rows are judged on the kit-buffer deck again, and bench pfd_margin
  (the loop's edges, three corners) runs below lock_tt's priority. The static runs must cost about 20 s a sample
  before the samples can use the loop's edges.
- **A lean loop-edge deck for the mismatch samples misread the zero at slow.** One cycle lagging and one leading
  at each preset, the zero on the line through them, cost 30 CPU-s a sample (20 s allowed): the pump's operating
  point alone takes 640–840 iterations (187 without the pump cell) and a cycle about 100 points. It read
  −7.5 / −2.7 / +5.5 ps at slow (VLO / VMID / VHI) where pfd_margin's blocks read −14.6 / −4.0 / −2.4 ps: near the
  zero the charge is far from linear in the error (0.43 fC a ps at the zero, about 1.5 fC a ps 6 ps from it).
  Not used; the static rows stay on the kit-buffer deck, and pfd_margin keeps the loop-edge figures.
- **DN's current copy ran 6–7 % high at the hot, fast, low-supply crossing.** At ff_hot with DN on, the pump sinks'
  shared drain (NS) sat 75 mV above the reference sinks' drain (RN), 0.264 V against 0.189 V, while the reference's
  cascode was in triode: DN 420 µA against UP's 394 at VMID, the static error +19.8 ps at VHI and the detector's
  margin 17.6 ps against 18 (with UP's sources, cascodes and switches already widened for headroom; 15.9 ps
  before). Fix: a regulated DN cascode, a PMOS pair (inputs at 0.12–0.22 V) with a long NMOS mirror load that holds
  NS at RN at every VCTRL: margin 31.3 ps at ff_hot, cp_mismatch 0.63 / 1.56 / 0.48 % at tt / slow / fast (was
  3.24 / 6.61 / 2.88). The old DN's excess of 0.2–1.5 % at tt and slow had cancelled part of the pump's switching
  offset, so the settled error moved from −8.3 to −13.2 ps at tt and from −17.7 to −21.8 ps at slow (bench loop,
  development runs), and bench pfd_cp's 20 samples at tt from −43.2…+23.8 to −54.4…+21.8 ps (mean −16.3 ps, σ 12.7 ps). The pump's slope at VHI in 200 ps pulses also fell (pump_window_slope 13.7 % at tt, was 9.2 %). Kept for the
  detector's margin at every crossing and the DC match; centring the error with DN's current would break
  cp_mismatch, so it waits for the switches.

- **A delay trim in the PFD's UP driver broke the pump.** A weak pull-down on UP's first inverter (0.3–0.42 µm),
  tried to shorten UP's pulse by the static error, removed most of UP's pulse and left 40–80 fC of DN charge a
  cycle. Not used.

## Reference buffer, comparators, bias (refbuf, cmpwin, bias)

- **Comparator hysteresis.** ABOVE held 1 at VHI − 8 mV: the SR latch loaded the two comparator outputs unequally.
  Fix: identical kit inverters on both outputs before the latch, and weaker tails.
- **ABOVE inverted.** The NOR latch's set and reset were swapped. Fixed.
- **Kickback near its limit** (0.45 mV at fast). Fix: a 500 kΩ + 2 pF section before each comparator input.
- **60 ps REFCK edges.** The class-A receiver's output edge was 280 ps. Fix: a four-stage taper (28 ps at tt).
- **The comparators' offset with mismatch is about 5 mV a sigma**, against the Pelgrom estimate of about 3 mV
  (bench cmpwin_offset, 20 fixed-seed samples at tt: mean ± 3σ −18.0…+13.0 mV for ABOVE and −13.5…+15.8 mV for
  BELOW, against ±15 mV). Tried: 1. input pairs 8/2 µm (ABOVE) and 16/2 µm (BELOW) with 4/1 µm latches:
  −10.3…+7.2 and −9.6…+10.7 mV, but the larger gates kicked VCTRL by 0.75 mV at tt (bench cmpwin, 0.5 mV allowed);
  2. the same with 4 pF holding capacitors in place of 2 pF: kickback 0.44 mV at tt but 0.72 mV at fast, and the
  2 µs section lags the ramp by 20 mV. Both reverted; the offset needs a kick that does not grow with the pair
  (an isolating stage before the pair, or offset storage).
- **A wrong net in the bias cell** (the K = 4 device's drain), found by reading the netlist. Fixed.
- **The oscillator and the output buffer followed the beta-multiplier's spread.** IBVCO and IBBUF were copies
  of the beta-multiplier's current, about 1/(µR²), which spans 0.63 to 1.75 of typical over the specification's
  ranges. The tank's amplitude follows IBVCO and the frequency follows the amplitude. The vco, vco_range and
  outbuf benches fed both currents from bench sources, so none of them saw it. New benches with the bias cell in
  place showed three faults on the former cell.
  1. At ss, wcs, 1.14 V, −40 °C with a coil of Q 10 the serializer got no clock. The bias cell gave 63.3 and
     31.7 µA, the tank swung 0.515 V, and CKP and CKN stayed near VDD (3.2 % swing; bench osc_clock at corner
     ss_cold_q10).
  2. A held band's drift over −40…125 °C ran past what the three fine cells and the window can follow. The
     margin was −49.0 / −20.3 / −50.5 MHz at tt / slow / fast, with a drift of 83.2 MHz at tt (bench vco_drift).
  3. At ff, bcs, 1.26 V, 125 °C with Q 12 (IBVCO 176 µA, tank about 1.02 V) the band flattens near VLO. The model
     bench's quadratic read Kvco 53.8 MHz/V there and a bandwidth of 2.95 MHz. The local slope reads 49.1 MHz/V
     and 2.67 MHz, which is met but close to the 2.5 MHz limit. The 45 MHz/V and 2.44 MHz found in an earlier
     reading were not reproduced by the bench's nine points on that band.

  Fix: a VGS-over-R loop in the bias cell (MNA's gate-source voltage across RC, with its own start-up) gives a
  current that falls with heat while the beta-multiplier's rises. IBVCO takes five units of each and IBBUF three
  of the beta-multiplier and two of the loop. IBVCO stays within 0.83 to 1.23 of typical and IBBUF within 0.81
  to 1.28 (bench bias at the specification's corners and the crossings). The share was set by the oscillator's rows. IBVCO must stay
  above about 93 µA at slow, where the amplitude row needs 0.64 V with Q 10, and below about 105 µA at fast, where
  the tail row allows 5 mA. Mixes of four beta units to six loop units and of eight to eleven half units were
  flatter over temperature but put slow's IBVCO at 92.7–93.0 µA. A mix of nine to ten half units put fast's
  at 106.1 µA (DC runs of the cell, with the amplitude and tail read off the vco bench's figures at 97.6 and
  105.3 µA). The chosen mix rises by about 10 % from −40 to 125 °C at tt, which the drift margin absorbs. With RC at
  54 µm the tail reached 5.04 mA at ff_hot and ss_bcs (bench vco at the crossings), so RC is 56 µm and IBVCO
  96 µA at tt. With RC at 56 µm the tail still read 5.01 mA at ff_hot, so the tail device is 192 µm in place of
  194 µm (a ratio of 48): 4.97 mA at ff_hot, with slow's amplitude at 0.654 V and start margin at 2.03. In CI's
  run of that commit the settling run at tt locked at VCTRL 0.70 V, above VMID, where the pump gives less charge
  per ps than the model's blocks at VMID, and model_agreement at tt rose from 6.6 to 13.6 % (met). The
  vco, vco_fine, vco_range, outbuf and outbuf_6g benches now take their currents from the bias cell, and bench
  model takes Kvco at each judged point from the band's local slope (runs 25 mV either side of VLO, VMID and
  VHI) in place of the quadratic's derivative.

## Logic (rtl/pll_ctrl.sv)

- **Reset without a clock.** CLKSYS is held while PORB is low, so synchronous resets never acted and the outputs
  kept their values through a reset mid-search. Fix: every clk-domain flip-flop is reset asynchronously (assert),
  released in step with the clock; the reset test stops the clock while PORB is low.
- **The search counter stayed unknown after power-up** (Icarus): the cnt_clk-domain registers saw no edge while
  PORB started low and CNTCK was not running, so the first search waited for ever and ended in CALFAIL at
  4.55 µs. Fix: those registers also clear synchronously while the reference monitor is off.
- **A stale count could carry over.** A counter whose clock stopped mid-window added its old count to the next
  window. Fix: a window starts only once the counter has acknowledged the last one, with a time-out counted as a
  fault.
- **The reference monitor was too slow.** At 32 CNTCK cycles (≈ 100 ns) the PFD's DN moved VCTRL by 119 mV after
  the reference stopped. Fix: 9 cycles (24–34 ns), which leaves 42 mV.
- **An unbounded wait in the logic bench** hung a run for 10 minutes under the planted fault. Fix: every wait is
  bounded (2 µs for CMPCK).
- **The wait after a fine step was untested, and TWAIT = 0 removed it.** With LOCKED's wait removed, all 70
  checks passed: case drift's 1.8 MHz/µs let all three cells go (3 → 0), yet VCTRL came back inside the window
  before the saturated bank's eight samples ran out, and the error peaked at 34 ps. TWAIT took any
  value, 0 included. Fix: case slew drifts 22 MHz in 8 µs, faster than a cell slews (7.5 MHz over 6.7 µs), and
  checks LOCK and the ±50 ps bound on every clk cycle through it. With the wait removed (a copy of the logic) it
  steps every 0.41 µs, saturates, starts a new search and fails three checks: LOCK low on 371 of 1875 cycles,
  error to 3839 ps. TWAIT now clamps writes below 12 (9.83 µs) to 12, and the case runs at that floor.
- **HOLD during the wait after a fine step stopped the pump while the cell still slewed.** Relock then started
  a step off frequency: with HOLD 1 µs after the step, 0.86 µs on the typical set (0.99 µs with DIV 200 ps late),
  against 0.33 µs (0.40 µs) once the logic holds after the wait. Fix: HOLD is entered from LOCKED or LOCKWAIT only
  once the wait has run out, and the wait is no longer cleared when LOCKWAIT locks again after a loss of lock.

## Model (model/)

- **The characterisation read Kvco falling from 74 to 50 MHz/V across the window at fast**, which put the model's
  bandwidth at 2.43 MHz (bench model, development run of the oscillator repairs), while the vco bench at the same
  band (CB 22) read 72.5 MHz/V with a 2.0 % spread. Cause: one run stepped VCTRL from VMID to VLO and then to VHI,
  reading each level 1 to 2.5 ns after its step; the AC-coupled varactor gates, biased through about 20 kΩ
  (τ ≈ 3 ns), had not recovered, so each step moved the frequency less than it does once settled. Fix: VLO and VHI
  run apart from their own operating points, read at the same time from the kick as VMID; the bandwidth is then
  4.17–4.35 / 4.96–5.22 / 3.58–3.99 MHz (tt / slow / fast) with the ICP default unchanged.
- **Events fired late.** Verilator evaluates `$realtime * 1e-12` to 0.1 ps only; counts overshot by about 34 fs
  and the time solver stopped. Fix: `$realtime` is read into a variable first.
- **Run time grew as the square of the run.** `disable fork` slows with every process ever forked (4000 cycles
  took 2.9 s against 0.3 s for 1000; the logic bench 8.5 min). Fix: timers tagged with a generation number;
  4000 cycles take 0.40 s.
- **The time solver failed 244 µs into the logic bench**: its tolerance was finer than a double's time resolution
  that late. Fix: it stops on a step below 1e-17 s and the solver's own timer sets the count exactly.
- **Stale values.** Variables declared with a starting value inside processes are set only once in Verilator, so
  a PFD record and a comparator sample used time-0 values. Fix: declared, then assigned.
- **C1 over-charged at the rails.** The first version clamped VCTRL and C1 separately. Fix: rail segments that
  start at the exact crossing time; C1 then charges through R from the rail.
- **The settling run's step cap set its cost and shortened its start error.** Every step sat at the 12 ps cap
  (about 92,700 points, 15 to 20 CPU-minutes a corner in CI). Against a 6 ps cap at tt (45 cycles, development
  runs) REFCK came out 1.1 ps late, each stage of the reference buffer about 0.2 ps slow, so the start error read
  1.3 ps short; the loop then tracked the late REFCK and the errors in lock agreed within 0.3 ps. Cause: the default
  chgtol (1e-14 C) lies above the charge on a kit gate's nodes, so the truncation error did not see the logic's
  edges and only the cap kept the steps short. Fix (benches/loop.py): chgtol 1e-16 and trtol 3 with a 300 ps
  longest step, a time point 50 ps before and after each reference edge, and KLU. Every PFD error over 45 cycles
  lies within 0.4 ps of the 6 ps cap's at tt, slow and fast, and over the whole run the bench's settling figures
  lie within 0.3 ps of it (agreement_pct within 0.2 points). The run is only 6 % cheaper: 585 against 621
  CPU-seconds at tt, the two run side by side, with 53,000 points and 19,000 rejected steps, so the settling run
  stays near 10 CPU-minutes a corner, twice its budget. What did not hold:
  - the truncation error alone (tmax 200 ps): the reference is a B-source with no breakpoints, long steps ran into
    its edges and REFCK's edges came out tens of ps off;
  - looser tolerances (trtol 5, or chgtol 1e-15): errors up to 0.8 and 1.4 ps within 20 cycles, with 13 % and
    30 % fewer Newton iterations than the 12 ps cap;
  - a time grid of PWL corners (every 20 ps from each rising reference edge to REFCK's, every 40 ps over the next
    0.5 ns, every 60 ps across the falling edges) with a 300 ps longest step: 41 % fewer iterations, but ngspice
    restarts at first order from a tenth of the gap after each corner, the PFD's UP and DN widths came out 0.9 and
    0.4 ps long, and the error in lock moved by +0.6 ps by cycle 42 and was still rising (agreement_pct 0.42
    points low); a finer grid over the PFD's reset moved it by +1.2 ps;
  - a 16 ps cap with the 20 ps grid on the reference buffer's edges: 8 % fewer iterations, the error in lock
    rising by 0.3 ps by cycle 42;
  - KLU alone at the 12 ps cap: about 16 % less CPU, the same waveforms and so the same short start error (1.1 ps
    short over the whole run at tt).
- **The fine cells stepped.** Each recentring step was a 7.5 MHz frequency step: 70–76 ps of PFD error while LOCK
  was high and a loss of lock (4 of 70 logic-bench checks failed). Fix: the parameter vco_fb_slew_s (the cell's
  measured 10–90 % slew, 6.7 µs at tt) moves each cell's capacitance over that time; the cells start at the
  logic's reset code (mid-code), which PORB drives before ENA.
- **The relock cases' DIV offsets never reached the PFD.** They were made by changing the dividers' latency: a
  negative latency scheduled DIV edges in the past (UP and DN both high for 0.29 ns, stopping the PFD's
  assertion), and RELOCK's second release of the dividers undid the offset. Fix: the reference moves by the offset
  once the logic has released the dividers with the pump on.
- **A figure disagreed with its own edges.** relock_us and release_us were printed to six digits, and the runner's
  check against the edge file (1e-5 µs) failed. Fix: figures printed to ten digits.
- **Characterisation:** the pump's current into VCTRL is +i(VCT) in ngspice (it was negated); "singular matrix"
  during gmin stepping is a warning, not a failed run; the stop time was written to 6 digits and a good run ended
  just short of it (now 12); splitting the first DIV edge into cycles and latency from two bands gave 36 cycles at
  tt and 22 cycles plus 3.5 ns at slow (the retimed ripple's latency moves with frequency), so it is measured at
  the 5 GHz band; slow's lowest bands take about 8 ns to settle, so band runs last 8.5 ns with a 2 % amplitude
  check; the REF and DIV buffers shift the lock detector's sweep by −7 to −21 ps, so offsets are taken as the
  planned sweep plus the median shift; the PFD's outputs start high, so pulses are paired by time; the comparators'
  1 µs input RC lags a ramp, so the threshold is read at the comparator's own inputs.
- **The model's loop was slower than the transistors' at slow** (agreement_pct 27.0 % against 20 %, bench loop at
  slow, a development run of this release; the transistor error crossed zero at reference edge 14, the model's at
  26). Cause: the model's pump ran at the pump's DC currents at VMID (319 / 325 µA at slow), while the pump's
  charge per ps of PFD error near lock, from the settling run's C1 and VCTRL at each edge, was about 480 µA: the
  pump's switching within short pulses (the row pump_charge_slope) adds charge that a DC current does not show.
  Fix: model/characterise.py takes the pump's UP and DN currents from the charge the PFD, pump and filter deliver
  in its lock-detector sweeps (the least-squares line within ±40 ps: 429 / 447 / 449 µA at tt / slow / fast
  against DC currents of 375 / 322 / 443 µA), split over the reset pulse so that the line's zero is kept; slow's
  agreement became 15.4 %. The model's bandwidth rose with it (bench model, development runs: 3.8–4.5 / 4.5–5.4 /
  3.7–3.9 MHz at tt / slow / fast), 1 % inside the 5.5 MHz row at slow. The settling run's static error (−10 to −12
  ps at the REFCK and DIV nodes) is not in the sweeps' zero (+2.6 to +3.4 ps with buffered REF and DIV): it comes
  from the reference buffer's and the divider's edges in the loop, which the model does not carry.
- **Shorter lock-detector sweeps moved the window and the pump's currents.** Ending each sweep once INWIN had
  fallen and the charge line's ±40 ps were covered (16 to 18 of 22 cycles) was evaluated on the sweeps' waveforms
  at tt, slow and fast, using only their first cycles. The buffers' shift of DIV less REF is the median over the
  judged cycles, and with fewer cycles it moved: lockdet_win_lead_s by up to 2.2 % and cp_iup_a and cp_idn_a by up
  to 1.8 % at fast, where one cycle fewer already moved them by 0.6 to 1.5 %. The sweeps keep their 22 cycles.
- **A start-up run of 10 ns moved the fine cell's capacitance by 1.3 % at fast.** The oscillator starts in 1.7 to
  2.4 ns, but its frequency with no fine cell on still rises after VCOEN (by 0.73 MHz from 10 to 32 ns at fast,
  0.2 to 0.3 MHz at tt and slow), and vco_cfb_f rests on the 55 MHz between no and seven fine cells. Fix: the run
  lasts 20 ns, which moves vco_cfb_f by −0.33 / +0.11 / −0.72 % (tt / slow / fast) against the 32 ns run.
- **The VCTRL levels read earlier moved C(VCTRL)'s curvature.** Windows ending between 4.5 and 8 ns instead of
  8.5 ns (which would let the divider run release sooner) moved vco_cv2_f_per_v2 by +4 to +23 % at tt and by +84
  to +263 % at slow: the curvature rests on a few kHz at VMID. The levels keep their read time.
- **The upper bands read at 5.5 ns**, as the lower ones are, kept the band fit within 0.06 % at every corner but
  moved vco_fit_err_mhz by +8 % (0.13 MHz) at fast, where their frequency still creeps. They keep their 7.5 ns.
- **No gain:** saving only the vectors that are read (`.save`) and, as a measure only, the code bits' kit buffers
  replaced by resistors changed an oscillator run's CPU time by less than the machine's noise (10 to 40 % between
  equal runs while another bench shares the cores). Every step of those runs sits at its cap, and the cost is the
  oscillator's and the pump's devices at each step.
- **The model's loop was faster than the transistors' at slow after the bias cell's change** (agreement_pct
  28.7 % against 20 %, CI's run of commit 6dfe6ac, bench loop; 19.4 % before). With IBVCO at 94 µA the slow
  corner's band runs at 5 GHz near VMID, and its settling run's error crossed zero at reference edge 17, the
  model's at 13 (largest difference 35.1 ps at edge 9 of a 122.5 ps start). Cause: the model's pump was one line a
  side, its charge per ps from blocks 50 ps out (UP 518 µA at slow), while the pump's charge per ps falls with the
  pulse's width: a block 114 ps out gave 42.5 fC where that line gives 59 fC. Fix: the model's pump has a knee at
  50 ps of a branch on alone and a second charge per ps beyond it (cp_iup_far_a, cp_idn_far_a), which takes the
  line to the charge of a block 100 ps out (bench pfd_cp's sides run). CI's run of commit 5a09612: 6.6 / 8.6 /
  5.3 % at tt / slow / fast (12.3 / 28.7 / 10.1 % with one line; UP's charge per ps beyond the knee 282 / 234 /
  308 µA against 440 / 518 / 409 µA near the zero). Relock at ff_hot_hv became 0.95 µs (0.86 µs with one line).
  Still not in the model: after a run of long UP pulses the pump gives 6 to 10 fC more a cycle near its zero than
  the blocks show (the settling run's edges 16 to 20, and a drive run of the same errors), a memory of about five
  cycles.
