horizonclock: design-review record
==================================

This is the project's design-review record. It holds every finding of the reviews of the plan and of each
release. Each review was held by reading and by working cases by hand on the plan, on a linear model of the loop
and on the waveforms and figures of CI runs. The findings come from these reviews:

- "horizonclock: design review of the architecture", the round on the first plan (R1–R8), and its sections
  "Review of the first transistor loop" (T1–T16), "Review of the third release" (T17–T30) and "Review of the
  fourth release (the oscillator and its load)" (T31–T40).
- "Cases from a second review of the plan" (C1–C5), taken along with the first transistor loop.
- The reading of the clock path's revision (the CML divide-by-2 and the CKDIV branch) against the specification
  and the revised plan before it was adopted (D1–D3).
- Runs of the oscillator and the output buffer with the bias cell in place (B1).

The severities are assigned in this record. A finding is high where the product fails a binding row or cannot
lock or calibrate, medium where a block budget or a test's power to catch a fault fails, and low where it concerns
records, documents or cost. The last column names the bench, the row of the locked limits or of a block budget,
the logic-bench case or the unit test that covers the finding. A row marked pending waits for later work and names
its key in ``signoff/pending`` where one exists.

.. list-table::
   :header-rows: 1
   :widths: 5 17 30 7 24 17

   * - #
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - One enable stops the logic's own clock
     - With EN low in OFF the reference buffer stopped, so CLKSYS never ran, and a lost reference railed VCTRL in
       about 0.1 µs with LOCK still 1.
     - high
     - refbuf, its ÷2 and bias run from ENA and PORB, and a reference monitor tri-states the pump and clears LOCK.
     - logic bench cases start and locked (power-up, HOLD, reference lost), cold_lock
   * - R2
     - Lock times ignore the filter's slow pole
     - With C1 = 80 pF (τ = 1.6 µs) relock took 1.6–2.2 µs against 1 µs.
     - high
     - C1 ≈ 30 pF and R ≈ 18 kΩ (τ = 0.54 µs), HOLD keeps C1's voltage, and DIVRST releases on a reference edge.
     - cold_lock, relock after holds at VLO and VHI (bench model), bench lpf
   * - R3
     - The loop-gain spread does not close
     - Kvco of 40–70 MHz/V with Icp ±15 % puts the bandwidth at 2.1–5.6 MHz, outside both limits.
     - high
     - Icp comes from a V-to-I on an rppd replica of R (Icp·R ±6 %), and the varactor slices have staggered biases.
     - cp_icpr, vco_kvco, vco_kvco_spread, loop_bandwidth, loop_peaking
   * - R4
     - The 5-bit coarse bank cannot give both overlap and coverage
     - At slow the bands overlap by 26 % against 30 %, and 31 steps of 20 MHz cover about 650 MHz.
     - high
     - The coarse step is at most 0.65 of the smallest span, and CB<4:3> are built from unit cells.
     - vco_fmin, vco_fmax, vco_overlap, vco_step_span (bench vco_range)
   * - R5
     - A fine step breaks lock, and drift can exhaust the bank
     - A 5 MHz step gave 58 ps of PFD error for about 1.6 µs, and heating from −40 to 125 °C ran VCTRL to the rail.
     - high
     - The fine cells slew over at least 5 µs with a step of about 7 MHz, and SETTLE recentres FB.
     - vco_fine_slew, vco_fine_step, logic bench cases drift and sat, the model's temperature sweep (not built yet)
   * - R6
     - The search's resolution and exits
     - One count was about one band, and the target count of 256 wrapped an 8-bit counter.
     - high
     - Decisions resolve at least two counts a band with a 10-bit counter, CB is clamped and time limits end in
       CALFAIL.
     - logic bench case start (CB 0 and 31, CALFAIL, reset mid-search)
   * - R7
     - Simulation time breaks the 30-minute aim
     - The planned benches added up to about 260 CPU-minutes.
     - low
     - The lock runs start from preset C1 and VCTRL, and each bench has a time budget.
     - CI times in the README (pending ci_time)
   * - R8
     - The lock window can sit inside the static phase error
     - A 25 ps window at fast below a static error of up to ±30 ps would never report lock.
     - high
     - The window is an RC delay of 35–50 ps, and the static error's target is ±15 ps with 3σ of mismatch.
     - lockdet_window_up, lockdet_window_dn, static_phase_error, static_phase_error_mismatch
   * - C1
     - SETTLE can hop between two usable bands until CALFAIL
     - With a comparator window narrower than a coarse step, as at slow, ABOVE and BELOW alternate after each step.
     - high
     - SETTLE keeps the band and sets the HOP flag when ABOVE and BELOW alternate.
     - logic bench case hop
   * - C2
     - With no PFD reset, relock can start almost a cycle out
     - An UP pulse latched before HOLD meets the first DIV edge after the release, up to a 6.4 ns period of error.
     - high
     - The PFD has a reset input RST, driven by DIVRST and released on a reference edge.
     - pfd_rst (bench pfd), relock with DIV 200 ps early and late (bench model)
   * - C3
     - The logic can step several fine cells before the first has slewed
     - A cell slews over 5.4–8.2 µs while the comparators are read every 205 ns.
     - high
     - LOCKED ignores ABOVE and BELOW for TWAIT (10.65 µs) after each fine step.
     - logic bench case drift
   * - C4
     - A fine step within budget could trip the lock detector
     - A 7.5 MHz step would give 68 ps of error if abrupt, and about 6 ps slewed over 5.4 µs on a linear estimate.
     - high
     - The fine cells slew over ten times the filter's slow pole (R·C1 ≈ 0.54 µs).
     - vco_fine_slew, logic bench case drift (typical set only, not at each corner)
   * - C5
     - The divider's retiming flip-flop could sample DIV as it changes
     - A transfer without setup or hold margin at 6.0 or 4.2 GHz would give a wrong DIV edge.
     - high
     - div16 retimes DIV with the 1.25 GHz stage's output and then with the divide-by-2 clock.
     - div16_retime1_setup, div16_retime1_hold (bench div16)
   * - T1
     - The pump's switch drivers break before they make
     - At tt both UP switches were off for about 180 ps, an 85 mV dip on VCTRL every cycle in lock.
     - medium
     - Complementary make-before-break drivers, with the same cells on UP and DN.
     - cp_pa_step, cp_na_step, pump_pa_step, pump_na_step, ref_spur, cp_charge_slope and pump_charge_slope (pending)
   * - T2
     - The PFD's reset pulse is the kit flip-flop's own reset path
     - The pulse was 336/472/245 ps, and the mismatch row read −34.6…+25.7 ps against ±30 ps.
     - high
     - An explicit matched delay sets a 120–250 ps pulse.
     - pfd_reset_up, pfd_reset_dn, fault pfd_reset_without_delay, static_phase_error_mismatch (pending)
   * - T3
     - The lock detector's window comes from gate delays
     - The window was 57 ps at tt and beyond 73 ps at slow, so INWIN could report lock outside ±50 ps.
     - high
     - An RC delay is compared with an undelayed copy through matched gates and latched.
     - lockdet_window_up, lockdet_window_dn (pending), lock_tt_inwin
   * - T4
     - The loop gain is above plan
     - The bandwidth reached 5.1–5.8 MHz at fast's steep window end against 5.5 MHz.
     - high
     - The ICP default is code 2 (375 µA).
     - loop_bandwidth, loop_peaking at five points a corner (bench model)
   * - T5
     - The lock runs stop before they settle, on typed-in presets
     - lock_tt's 46 cycles were 0.6 of the slow pole, and fits put its end value anywhere from −17 to +20 ps.
     - medium
     - lock_tt is a command bench that takes its presets from a pump-off probe in place.
     - lock_settle_drift, lock_tt_drift (pending lock_tt_drift)
   * - T6
     - The tail's bias is disturbed by VCOEN, and slow's low bands do not start
     - At slow CB 31 decayed from 0.09 to 0.055 V over 10 ns, with a start-up margin of about 1.2.
     - high
     - The tail always conducts and VCOEN steers its current to a dummy branch, with a pair of 180 µm.
     - vco_start_margin, vco_start_cb0, vco_start_cb31, bench vco_range (settled bands only)
   * - T7
     - Varactor gate oxide above the budget
     - A fine cell with FB = 1 saw 1.52–1.65 V against 1.5 V.
     - medium
     - Every varactor gate is AC-coupled and biased, and the centre tap is fed through RCT.
     - vco_device_voltage
   * - T8
     - The divider path stops just above slow's top band
     - CKDIV stopped above about 5.2 GHz at slow, and a dropped count walks the search away.
     - high
     - The dividers reach 6.0 GHz with the CML div2 (T18), and a low count is treated as a fault.
     - outbuf_ckdiv_div2_6g0, div2_divides_6g0, logic bench case start (dropped count)
   * - T9
     - M3/M4 are not shown to be the reference's network
     - Built as 6 µm diodes across the tank, they lowered slow's amplitude from 0.81 to 0.74 V.
     - medium
     - The network is settled by the phase-noise comparison before the core is drawn.
     - pn_gain (not built yet, pending mn_network and noise_budget)
   * - T10
     - The measurement tests miss wrong picks
     - Six mutations of the worst, start, mean and step/span picks passed all 31 tests.
     - medium
     - Known-answer cases with the worst error negative and mid-window, in both orders, and extremes in the middle.
     - tests/test_pllmeas.py, tests/test_vco_range.py, tests/test_characterise.py and the other unit tests
   * - T11
     - The set-up facts and the install are incomplete
     - The README had no set-up commands, and the pip install stopped on a system Python that refuses it.
     - low
     - A set-up section with two commands, and a virtual environment with NumPy ≥ 2.
     - .ci/run on a clean clone with an empty HOME
   * - T12
     - A drift test of two 16-cycle means passes at a turning point
     - The means differed by at most 5 ps at cycles 47–52 while the error was −32 to −38 ps.
     - medium
     - drift_ps is the least-squares slope over the last 32 cycles times R·C1.
     - test_drift_known_answer, test_drift_of_an_exponential_tail, lock_tt_drift, lock_settle_drift
   * - T13
     - lock_tt with a behavioural settling run cannot finish in 30 minutes
     - The fit, the behavioural run, the probe and the transistor run took 40–45 min on one thread.
     - low
     - lock_tt takes its presets from the probe alone, within 40 minutes of a 45-minute CI.
     - CI times in the README (pending ci_time)
   * - T14
     - Relock misses 1 µs because DIV starts a latency late
     - The first DIV edge lagged by 1245/1483/1106 ps, and relock at slow took about 1.1 µs.
     - high
     - div16 starts preloaded, so that the first DIV edge lands within ±200 ps.
     - relock with DIV 200 ps early and late, div16_first_div_error (pending)
   * - T15
     - One ICP step cannot recentre the loop after extraction
     - Block budgets at their edges gave K of 0.68–1.33×, leaving slow at 2.45 MHz or fast at 5.52 MHz.
     - high
     - ICP<2:0> spans 250–687.5 µA in 62.5 µA steps, with charge per ps ±5 % and Kvco ±8 %.
     - cp_icpr, loop_bandwidth, pump_charge_slope (pending), extraction (not built yet, pending layout)
   * - T16
     - The CI budget is spent before the new benches
     - The first loop used about 262 process-minutes, and the plan's own caps added at least 81.
     - low
     - Budgets come from measured times, at most 45 minutes and 300 CPU-minutes.
     - CI times in the README (pending ci_time)
   * - T17
     - lock_tt's start excites the slow mode, so 60 cycles cannot settle
     - At cycle 60 the error was still moving, with a drift of 17.9 ps against 5 ps.
     - medium
     - Planned: a start on the fast mode, with C1 about 16 mV low, a start of about 110 ps and 66 cycles. The
       preset (pllmeas.fast_mode_preset) is built and runs in bench loop's settling run.
     - lock_tt_drift (pending lock_tt_drift, which waits for ci_time)
   * - T18
     - The divider path fails at a legal corner
     - At ss, 1.14 V, 125 °C with bcs passives div2 divided by 3, and the loop would seek 7.5 GHz.
     - high
     - div2 is a static CML divider clocked from CKDIV through an AC coupling.
     - outbuf_ckdiv_div2_6g0, div2_divides_6g0 and their 4g2 and 5g0 rows, make crossings
   * - T19
     - The output buffer spends 10.5 mW of a 4 mW budget
     - Eight inverter stages a side at a fan-out of 1.5 drew 10.5 mW.
     - medium
     - Four tapers were tried, the best at 10.07 mW at tt, and the budget is restated under T32.
     - outbuf_power (pending outbuf_power)
   * - T20
     - The static-error bench reads 5–8 ps less than the loop
     - pfd_cp read −7.3/−9.8/−3.2 ps where the settling run read −12.5/−12.0/−14.8 ps.
     - medium
     - pfd_cp drives the PFD from the reference buffer and the divider's own output stage (unit cell div16_out),
       loads VCTRL as the loop does, and presets VCTRL at VLO, VMID and VHI. It now reads −12.1 ps at VMID (tt)
       against the settling run's −13.6 ps. The PFD's inputs are then buffered alike and DIV's driver is twice as
       strong, which moves the settled error towards zero (−12.6 to +1.8 ps over the window and the corners).
     - static_phase_error, static_phase_error_mismatch, pump_window_static (bench pfd_cp)
   * - T21
     - CI does not fit a small machine
     - At 251 CPU-minutes CI would run past its 120-minute limit on 2 cores.
     - low
     - Planned: at most 180 CPU-minutes, with the settling run's step chosen by measurement.
     - CI's CPU time from .ci/run (pending ci_time)
   * - T22
     - The design-review record is not where the specification puts it
     - The table stood in another folder with no severity column, where the specification asks for
       doc/design_review.rst with one.
     - low
     - This record, with a severity for every finding.
     - this file
   * - T23
     - The running oscillator pushes current into VCTRL
     - VCTRL fell at 0.2 V/µs as the tank grew, about 0.2 µA and 3 ps of static error.
     - medium
     - Every varactor gate is AC-coupled (T7), and the control input is measured with the oscillator running.
     - vco_vctrl_current, bench spur (VCTRL loaded with the disabled cell)
   * - T24
     - The lock window's two signs differ by twice the UP/DN skew
     - lockdet_window_up read 51.5 ps at slow and lockdet_window_dn 28.9–30.3 ps against 35–50 ps.
     - medium
     - The PFD's matched input buffers and DIV's stronger driver leave about 4 ps of skew at every corner, which
       RU = 4.6 µm and RD = 3.8 µm take out. The arbiters are NAND2_2 and the latches NOR2_2, so a late decision is
       still latched at slow. The window is measured with the loop's edges.
     - lockdet_window_up, lockdet_window_dn, lockdet_margin (bench pfd_margin), crossing runs of pfd, cp and
       pfd_margin (crossing_lockdet)
   * - T25
     - The logic bench does not test the wait after a fine step
     - With LOCKED's wait after a fine step removed, all 70 checks still passed.
     - medium
     - A drift case (22 MHz in 8 µs at the TWAIT floor) whose comparators ask 41 times while a cell slews, with the
       ±50 ps bound and LOCK checked every clk cycle. On a copy of the logic without LOCKED's wait it fails three
       checks (worst error 3839 ps, LOCK low on 371 of 1875 cycles).
     - logic bench case slew
   * - T26
     - The model agrees with the transistors for one sign of step only
     - With DIV leading by 122 ps the agreement was 22.0 % at slow against 20 %.
     - high
     - model/characterise.py measures the phase path's offset and the charge per ps of UP and of DN apart with the
       loop's edges.
     - model_static_error, model_agreement (bench loop); make loop-lead (DIV leading: agreement 6.2 / 17.4 / 8.1 %)
   * - T27
     - Kvco ≈ 60 MHz/V cannot cover the range
     - At 60 MHz/V the 31 steps reached only 5.08 GHz at slow, where 5.12 GHz is needed.
     - high
     - Kvco is set by the range and held within ±8 % over the lock window, and step/span is judged per adjacent pair.
     - vco_kvco, vco_kvco_spread, vco_step_span, vco_fmin, vco_fmax
   * - T28
     - 180 CPU-minutes cannot hold the noise bench, the drawn VCO and the flow
     - CI took 251 CPU-minutes, and the noise bench, the flow and the bring-up add about 33–45.
     - low
     - Planned: a CPU budget for each bench, summing to at most 200 at the end.
     - CI's CPU time in the README (pending ci_time)
   * - T29
     - The static error is judged at VMID, while the loop locks anywhere in VLO–VHI
     - With 3σ = 27 ps the far end of the window reached 34–36 ps against ±30 ps.
     - high
     - pfd_cp runs at VLO, VMID and VHI and prints the worst for both static rows.
     - static_phase_error, static_phase_error_mismatch, pump_window_static
   * - T30
     - Relock misses 1 µs when HOLD comes while a fine cell slews
     - Relock started a step off frequency and took about 1.1 µs at tt and 1.3 µs at fast.
     - high
     - LOCKED and LOCKWAIT enter HOLD only once the wait after the last fine step has run out; the wait runs on
       through a loss of lock.
     - relock cases fine_early and fine_late of bench model (row relock), logic bench case slew
   * - T31
     - The frequency moves with nodes that the noise plan does not name
     - At tt and fixed VCTRL, VDD moved the frequency by −70.5 MHz/V.
     - medium
     - Planned: the noise bench measures the frequency gain from VDD, TG, the centre tap and each varactor bias node.
     - the noise bench and a supply-pushing row (not built yet, pending noise_budget and jitter)
   * - T32
     - The output buffer's 4 mW budget cannot hold
     - The smallest inverter that meets 40 ps at slow needs 3.4–3.9 mW before the CML stage.
     - medium
     - Planned: the budget restated as at most 11 mW at tt, judged at tt.
     - outbuf_power (pending outbuf_power)
   * - T33
     - TWAIT accepts a value under the fine cells' slew
     - With TWAIT = 0 the logic steps again every 205 ns while a cell slews for 5.4–8.2 µs, and lock drops.
     - high
     - TWAIT clamps a write below 12 units (9.83 µs: the slowest cell's 8.21 µs slew plus 1.3 µs of settling).
     - logic bench case slew (writes 0 and 11, reads 12), the bring-up's out-of-range write (not built yet,
       pending bringup)
   * - T34
     - The loop bench costs three lock_tt runs
     - Its ten-cycle runs took 118 000 time points over three corners against lock_tt's 103 500.
     - low
     - The settling run starts on the fast mode (80 cycles), its preset from the pump's zero and gain measured in
       the same bench; the plain 170-cycle step is make loop-plain. One ten-cycle run a corner shows both signs:
       it stops after five lag cycles and moves the reference from its own last lag pair.
     - lock_settle_drift, model_agreement, lock_count, lock_sign (pending ci_time)
   * - T35
     - div2 departs from the specification's TSPC divider
     - A TSPC stage divides at 6 GHz at ss/125 °C only with clock edges of about 15 ps.
     - low
     - None to the circuit. The departure is recorded as D3 and waits for the datasheet.
     - div2_divides_6g0, outbuf_ckdiv_div2_6g0, div2_dead_read, the datasheet (pending datasheet)
   * - T36
     - The model has no static phase error, so the agreement row is mostly that offset
     - The model settled at 0.9/0.9/2.1 ps where the settling run's mean was −13.6/−18.1/−13.6 ps.
     - medium
     - As T26, and bench loop prints the model's settled error beside the settling run's mean.
     - model_static_error (bench loop)
   * - T37
     - The lock detector's DIV-leading window is narrower than the loop's static error
     - At ss, 1.14 V, 125 °C with bcs passives that side's window was 14.5 ps, so LOCK could never assert.
     - high
     - As T24. Bench pfd_margin prints the detector's margin at the settled point (the least of VLO, VMID and VHI),
       held at no less than the ripple plus 3σ of the window's fixed-seed mismatch run (make margin-mismatch). The
       window C is an NMOS gate, not the architecture's MIM, so the passive corners move the window less; the
       window is 36.1–48.9 ps at every corner and crossing. A regulated DN cascode holds DN's copy at the hot,
       fast, low-supply crossing, where DN had run 6 % high: the margin is 22.9–35.2 ps at the four crossings.
     - lockdet_margin, lockdet_window_up, lockdet_window_dn, make crossings (pfd_margin), make margin-mismatch
       (20 samples: σ 3.8 / 3.6 ps)
   * - T38
     - One ten-cycle run cannot judge the lead's sign by C1's voltage
     - At slow the lead half's C1 change was +0.02 mV, so sign_ok read 0.
     - medium
     - Each half is judged by the pump's net charge (C1 ΔV(C1) + C2 ΔV(VCTRL) where the pump idles), with a
       known-answer test that carries C2's charge over.
     - lock_sign (bench loop), tests of net_charge and ten_halves
   * - T39
     - The CPU shares do not hold against the measured figures
     - The shares reach about 240–250 CPU-minutes at the end, with CI at 44.8–46.3 minutes against 45.
     - low
     - Planned: shares from measured CPU with every lane counted, at most 220 in all.
     - CI's CPU time in the README (pending ci_time), bench cmpwin_offset's 20 samples (cmpwin_offset_3sigma)
   * - T40
     - The varactors' bias ladder, not the tail, sets the supply pushing
     - The rppd ladder on VDD gave about −60 MHz/V at VMID against the 20 MHz/V budget.
     - medium
     - Planned: VB1–VB3 and the fine cells' VG from a VSS-referenced voltage made in the bias cell.
     - the supply-pushing row and vco rows at 1.14 and 1.26 V (not built yet, pending noise_budget)
   * - D1
     - With no clock the CML divider runs at its own frequency
     - A clock at rest lets the latch ring run at 5.41–6.62 GHz, which the band search would count.
     - medium
     - None. The free run reads at least 8 % above the target, so the search clamps at CB 31 and ends in CALFAIL.
     - div2_dead_read, logic bench case start (no bracketing band)
   * - D2
     - The divider's own rppd reference does not follow ENA
     - With ENA low the divider draws 0.8–1.4 mA.
     - low
     - None. No row limits standby current, and gating the tails with DIVRST would delay D2's first edge.
     - none
   * - D3
     - The revision departs from the specification
     - The specification lists a TSPC divide-by-2 and one beta-multiplier bias, and div2 is a CML divider with its
       own reference.
     - low
     - Recorded here and in the README, since a TSPC stage cannot divide at 6.0 GHz at slow with the tank's edges.
     - benches div2, outbuf and outbuf_6g driven by the real CKDIV
   * - B1
     - IBVCO and IBBUF follow the beta-multiplier's 0.63–1.75 spread
     - ss, wcs, 1.14 V, −40 °C, Q 10: no CKP. A held band drifts 83 MHz at tt, past its reach.
     - high
     - A VGS-over-R loop shares both currents (IBVCO 0.83–1.23 of typical).
     - osc_clock_swing, vco_drift_margin, bias_ibvco, bias_ibbuf
