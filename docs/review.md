# Design review: findings and the tests or runs that cover them

Two reviews of the plan were held by reading. The first ("horizonclock: design review of the architecture",
findings R1–R8) has its fixes in the architecture; the second ("Cases from a second review of the plan", cases
C1–C5) was taken along with the first transistor loop. Each row names the test or run in this project that shows
the finding, or says "not built yet" and the part that will build it (those parts stand in `signoff/pending`).

| # | finding (in short) | covered by | status |
|---|---|---|---|
| R1 | one enable stopped the logic's own clock | refbuf and bias run from ENA and PORB (cells/refbuf.sch, cells/bias.sch; pll_core wires them from the chip pins, never from the logic). The logic-bench cases (power-up, HOLD entry and exit, reference stopped while LOCKED) and the model's cold start from ENA | built: logic-bench cases power-up, HOLD and RELOCK, reference lost while LOCKED pass; the model's cold start from ENA in bench model |
| R2 | lock times ignored the filter's slow pole | bench lpf prints R, C1, C2 and the zero at every corner (17.9 kΩ, 29.5 pF, 0.80 pF, 301 kHz at tt); DIVRST aligning the divider: bench div16 prints the VCO cycles from DIVRST's release to the first DIV rise (rows div16_first_div_*: a full count of 32 plus the latency, never at the release), and lock_tt and bench loop release DIVRST just after a reference edge. Rows cold_lock, relock and the relock cases after VCTRL held at VLO and VHI | model rows cold_lock and relock in bench model at every corner; relock cases at VLO and VHI with DIV 200 ps early and late after a 10 µs hold with the measured leakage |
| R3 | the loop-gain spread did not close | bench cp prints Icp·R against 9.0 V at every corner (row cp_icpr, ±6 %); bench pfd_cp_window prints the pump's charge slope at VLO, VMID and VHI; bench vco prints Kvco over the lock window and its spread (row vco_kvco_spread, ±12 %). Model bench bandwidth/peaking at VLO, VMID, VHI and both fine-bank ends | block benches and bench model built; Kvco 73.8–77.8 MHz/V at CB 15, within ±8 % over the lock window at every corner (row vco_kvco, CI's run of commit 288b4f6) |
| R4 | the 5-bit coarse bank could not give both overlap and coverage | bench vco_range at every corner: rows vco_fmin, vco_fmax, vco_overlap, printing the smallest overlap with its code | run in CI |
| R5 | a fine step broke lock; drift could exhaust the bank | bench vco_fine prints the fine cells' slew time (row vco_fine_slew, ≥ 5 µs) and the fine step (row vco_fine_step, 5–9 MHz); the drift sweep in the model and the recentring cases in the logic bench | slew and step shown; the logic bench's drift case (typical parameter set, fine cells slewing over the measured time) keeps lock with recentring steps both ways; the temperature sweep of a locked loop in the model is not built yet |
| R6 | the search's resolution and exits | logic bench cases CB = 0 and 31, no bracketing band (CALFAIL), reset mid-search | built: logic-bench cases pass |
| R7 | simulation time broke the 30-minute aim | lock_tt and the settling run start from preset C1 and VCTRL with the start error made by the reference's delayed edge; CI's wall time and each bench's time are in the README | run in CI |
| R8 | the lock window could sit inside the static phase error | bench lockdet prints the window for each sign of the error at every corner; rows static_phase_error (every corner) and static_phase_error_mismatch (20 samples) | run in CI; the window misses 35–50 ps and the mismatch row misses ±30 ps (both pending) |
| C1 | SETTLE could hop between two usable bands until CALFAIL | rule for SETTLE (keep the band when ABOVE and BELOW alternate after a coarse step) and the logic-bench case | built: the hop case of the logic bench (a narrow-window parameter set) keeps the band with the HOP flag |
| C2 | with no PFD reset, relock could start almost a cycle out | the PFD has a reset input RST, driven by DIVRST: held through HOLD with the dividers and released on a reference edge; bench pfd shows RST clearing a latched UP and the first pair after release giving a normal pulse. The relock bench with DIV early and late waits for the model | PFD fixed; bench model's relock cases run DIV 200 ps early and late |
| C3 | the logic could step several fine cells before the first had slewed | rule for LOCKED (ignore ABOVE/BELOW until the slowest slew and the loop have settled) and a drift case with slewed cells | built: LOCKED waits TWAIT (10.65 µs) after each fine step; the logic bench's drift case with slewed cells passes |
| C4 | a fine step within budget could trip the lock detector | the fine cells slew over 5.4–8.2 µs (bench vco_fine), ten times the filter's slow pole (R·C1 ≈ 0.54 µs), so a 7.5 MHz step (96 mV of VCTRL at 78 MHz/V, 68 ps of error if it were abrupt: ΔV·Tref/(Icp·R)) leaves about 68 × 0.54 / (0.54 + 5.4) ≈ 6 ps on a linear estimate, not simulated; the budget of static error, step and ripple below the narrowest window is to be shown by the model | the logic bench's drift case on the typical parameter set keeps LOCK only while the PFD error is within ±50 ps through recentring steps; not shown at each corner |
| C5 | the divider's retiming flip-flop could sample DIV as it changed | div16 retimes DIV first with the 1.25 GHz stage's output, then with the divide-by-2 clock; bench div16 prints the setup margin at 6.0 GHz and the hold margin at 4.2 GHz of both transfers at every corner (rows div16_retime*, at least 30 ps; the least is 54 ps, the second transfer's setup at slow) | fixed |

The review of the first transistor loop ("horizonclock: design review of the architecture", section "Review of
the first transistor loop", findings T1–T16) is covered as follows.

| # | finding (in short) | covered by | status |
|---|---|---|---|
| T1 | the pump's switch drivers broke before they made | cells/cp.sch: complementary drivers, the same cells on UP and DN, make-before-break; benches cp and pfd_cp print the PA and NA excursions at a switch edge and the charge per ps of PFD error at every corner; the spur bench | built; PA/NA steps met in pfd_cp (≤ 42 mV) and at tt and fast in cp, 51.4 mV at slow in cp (pending); charge slope missed (pending: cp_charge_slope, pump_charge_slope); spur −80/−77/−84 dBc |
| T2 | the PFD's reset pulse was the kit flip-flop's own reset path | cells/pfd.sch: an explicit matched delay in the reset; pfd bench rows pfd_reset_up/dn (120–250 ps), static_phase_error and static_phase_error_mismatch; the fault "PFD reset without its delay" | reset pulse 177/226/139 ps (tt/slow/fast), skew within ±2 ps: met; fault caught (pfd_reset_up falls to 83 ps); static error met, its mismatch row missed after three attempts (pending) |
| T3 | the lock detector's window came from gate delays | cells/lockdet.sch: an RC delay compared with an undelayed copy through matched gates, latched; lockdet bench sweep ±120 ps, both signs at every corner; row lock_tt_inwin | built; the two signs' mean is centred (41.7/46.9/38.7 ps) but they differ by twice the PFD-and-pump skew: up 56.5 ps at slow, dn 34.3/33.7 ps at tt/fast (pending); lock_tt_inwin in CI |
| T4 | the loop gain was above plan | ICP default code 2 (375 µA); bench model prints bandwidth and peaking at VLO, VMID, VHI and both fine-bank ends at every corner, with the pump's charge per ps of PFD error near lock (measured by the model's characterisation from the PFD, pump and filter), not its DC current | bench model at every corner in CI (figures in the README); the small-signal pump gain is 14–39 % above the DC current, which puts slow's widest bandwidth 1 % inside 5.5 MHz |
| T5 | the lock runs stopped before they settled, on typed-in presets | lock_tt is a command bench with a pump-off probe in place that sets its presets and the reference's delay; rows lock_tt_drift and lock_settle_drift; lock_tt and lock_settle judged on the last 32 cycles of the run | the settling run (bench loop) runs 170 reference cycles and meets lock_settle_drift at every corner; lock_tt runs the 60 cycles its 40 minutes allow and misses lock_tt_drift (pending, three attempts: 60 cycles; the filter and ICP code in the model; the long run of 170 cycles outside CI, `make lock-long`) |
| T6 | the tail's bias was disturbed by VCOEN; low bands at slow did not start | the tail always conducts and VCOEN steers its current into the pair or a dummy branch, make-before-break (cells/vco.sch); a pair of 180 µm; vco bench rows vco_start_margin (≥ 2 at CB 31, VCTRL 0.3 V), vco_start_cb0 and vco_start_cb31 (≤ 50 ns), its tail gate's step at the enable printed; vco_range reads each band only once its amplitude has settled | fixed: start margin 2.96 / 2.10 / 3.90 (tt / slow / fast; CI's run of commit 288b4f6), 2.45–3.36 at the crossings; the tail's gate moves about 8 mV at the enable (0.1 V before). The oscillation's own start lifts the gate about 3 mV, which now settles within about 5 ns (a 1.1 kohm RF in place of 21 kohm) |
| T7 | varactor gate oxide above the budget | every varactor gate (slices and fine cells) AC-coupled through cap_cmim and biased through rppd; off coarse switches held at 0.75 vdd; vco bench row vco_device_voltage over every lv device of the cell | the varactors, fine cells and switches stay at 1.29–1.43 V. A tank node against the substrate reached 1.52–1.72 V while the coil's centre tap sat at VDD; the cell now feeds the centre tap through RCT (about 55 ohm), so the tank sits about 0.26 V lower and the row reads 1.361 / 1.277 / 1.455 V (CI's run of commit 288b4f6), 1.28–1.42 V at the crossings |
| T8 | the divider path stopped just above the slow corner's top band | outbuf and dividers to 6.0 GHz (row outbuf_ckdiv_div2_6g0 at every corner, rows on CKDIV's swing); the logic treats an implausibly low count as a fault: logic-bench case "dropped count" | fixed with a CML divide-by-2 (T18): div2 divides by 2 from CKDIV at 4.2–6.0 GHz at every corner and at the four crossings; dropped-count case passes in the logic bench |
| T9 | M3/M4 not shown to be the reference's network | the noise bench with and without M3/M4 (row pn_gain) | not built yet: the oscillator's release (pending: noise_budget) |
| T10 | the measurement tests missed wrong picks | tests/: largest error negative and mid-window in both orders, start, tail and signed mean all different, band sets with extremes in the middle, known answers for the script measurements and drift_ps | tests/test_pllmeas.py, tests/test_loop_bench.py, tests/test_lock_tt.py, tests/test_vco_range.py, tests/test_lockmeas.py, tests/test_spur.py, tests/test_characterise.py, tests/test_loopcalc.py, tests/test_runmodel.py; run in CI |
| T11 | set-up facts and install incomplete | README set-up section (make run, make test; signoff needed, only SIGNOFF PASS signed off); .ci/run and the Makefile make a virtual environment with NumPy ≥ 2 and check Verilator, Icarus and Yosys | .ci/run on a clean clone with an empty HOME |
| T12 | a drift test of two 16-cycle means passed at a turning point | drift_ps: the least-squares slope over the last 32 cycles times R·C1 (tools/pllmeas.py, with known-answer tests); the presets come from the probe in place, and every preset run checks that ngspice kept its presets (a transient start drops them) | built; run in CI (bench loop at every corner, lock_tt at tt) |
| T13 | lock_tt with a behavioural settling run for its presets could not finish in 30 minutes | no behavioural run in lock_tt: the pump-off probe gives the presets; lock_tt ≤ 40 min, CI ≤ 45 min | README times from CI's run; ci_time in pending where the budget or the aim is missed |
| T14 | relock missed 1 µs because DIV started a latency late | div16 starts preloaded: row div16_first_div_error (first DIV edge within ±200 ps of its reference edge at every corner); the model's relock cases with DIV early and late | preload built (first DIV 25 cycles after the release); the ±200 ps row misses at every corner (pending: div16_first_div_error); the model's relock cases with DIV 200 ps early and late meet the relock row |
| T15 | one ICP code step could not recentre the loop after extraction | ICP<2:0>, 250–687.5 µA in 62.5 µA steps (cells/cp.sch); charge per ps ±5 % (rows in cp/pfd_cp), Kvco ±8 % over the window; bench model's bandwidth at every corner, window end and fine-bank end | ICP<2:0> built, Icp·R within ±6 % at every corner; charge per ps missed (pending); bandwidth at every corner in bench model |
| T16 | the CI budget was spent before the new benches | measured bench times; CI's wall and CPU time in the README | CI on a clean clone (commit 0ee6084): 46.0 minutes and 265 CPU-minutes against 45 and 300 (commit c3026ea: 65.6 and 364); pending: ci_time, with each bench's time in the README; loop, model, spur and vco_range run below lock_tt's priority, lock_tt above the rest where it may |

Findings T17–T30 come from the review of the third release. The oscillator and its load were repaired first; those
findings are covered as follows (the others are covered with the loop's repairs). Figures are schematic, from
development runs of this release's benches.

| # | finding (in short) | covered by | status |
|---|---|---|---|
| T18 | the divider path failed at a legal corner (divide by 3 at ss/125 °C with bcs passives, no operating point at ss/−40 °C) | CKDIV taken from the output buffer's first converter node; div2 as a static CML divider whose clock pairs take CKDIV through an AC coupling (the TSPC stage needed 15 ps clock edges at 6 GHz at slow and divided by 3 at ss/−40 °C even with them); benches outbuf and outbuf_6g driven at the least swing the oscillator's amplitude row allows (0.32 V a side); rows on CKDIV's swing | met at tt, slow and fast and at the four crossings (`make crossings`); the departure from the specification's TSPC divide-by-2 is recorded as D3 below |
| T23 | the running oscillator pushed current into VCTRL | every varactor gate AC-coupled (T7); vco bench prints VCTRL's current with the oscillator running and settled, from the charge over 24 whole cycles (row vco_vctrl_current, ≤ 20 nA); the spur bench loads VCTRL with the disabled cell itself | 5.7 / 7.0 / 5.7 nA (tt / slow / fast; CI's run of commit 288b4f6), 2.8–8.3 nA at the crossings |
| T27 | Kvco of about 60 MHz/V could not cover the range, and the step/span row mixed bands | row vco_kvco restated as Kvco within ±8 % over the lock window (its spread); vco_step_span judged on each adjacent pair, its step over the smaller of its two spans (benches/vco_range.py, with tests) | Kvco 74.3 / 73.4 / 76.4 MHz/V with 1.1 / 1.8 / 2.2 % spread at CB 15; step/span 0.43 / 0.52 / 0.35 at its worst pair; the ICP default stays code 2 (bench model's bandwidth 4.17–4.35 / 4.96–5.22 / 3.58–3.99 MHz); at the crossing ss_cold the spread is 11.5 % (pending: crossing_vco) |
| T19 | the output buffer spent 10.5 mW of a 4 mW budget | bench outbuf, row outbuf_power at every corner | missed: 10.93 / 8.56 / 12.81 mW; the smallest driver pair that gives 40 ps at slow takes 3.4–3.9 mW with its loads and inputs, so the row is out of reach with these loads and edges (pending, four recorded attempts) |

The revision of the clock path (the CML divide-by-2 and the CKDIV branch) was read by one reviewer who had no part
in it, with the specification and the revised plan only, before it was adopted.

| # | finding | failing case | severity | fix, or the reason for none | test or run |
|---|---|---|---|---|---|
| D1 | with no clock the CML divider runs at its own frequency, so a dead oscillator could read as a band | a clock at rest leaves both clock gates at one bias and the latch ring oscillates; the band search counts it | medium | an offset between the clock gates stops it only at 300 mV, which stops the division at slow with the real CKDIV (180 mV slows it below the plausible window but leaves 6 GHz at slow at the row's edge); kept without an offset, since the free run reads 5.41–6.62 GHz at every corner and crossing, at least 8 % above the target, so a dead oscillator reads fast at every band, the search clamps at CB 31 and ends in CALFAIL (the logic bench's case of a target below every band) | div2 bench's copy without a clock, row div2_dead_read (at least 5 % from the target) at every corner; crossings recorded in the README |
| D2 | the divider's own rppd reference does not follow ENA | with ENA low the divider draws 0.8–1.4 mA | low | none in this release: no row limits standby current, and gating the tails with DIVRST would delay D2's first edge after the release, which div16's preload depends on | none |
| D3 | the revision departs from the specification | the specification lists a TSPC divide-by-2 and one bias (a beta-multiplier); div2 is a CML divider with its own reference | low | recorded here and in the README; the TSPC stage cannot divide at 6.0 GHz at the slow corners with the edges the tank's swing allows | the div2, outbuf and outbuf_6g benches driven by the output buffer's real CKDIV |
