# horizonclock

horizonclock is a 5.000 GHz integer-N PLL on IHP SG13G2: the transmit clock of a 10 Gb/s half-rate serializer.
It takes a 156.25 MHz reference, divides by 32, runs from 1.2 V ± 5 % over −40…125 °C, and its oscillator is
an NMOS cross-coupled LC VCO with feedback-injection current shaping (a second pair, M3/M4, feeds current from
the rising output into the falling one). The coil is a pi model outside the drawn block.

This release makes the first transistor loop a designed loop: the phase path repaired (a PFD with an explicit
reset delay, a pump with complementary make-before-break drivers and an ICP<2:0> trim, an RC lock detector, a
preloaded divider), lock runs that carry on until settled with presets from a probe in place, the logic in
SystemVerilog with its self-checking bench, a real-number model fitted to the block benches at each corner, and a
spur bench. The oscillator's repairs, its noise and layout, the logic's flow and the bring-up code are later
releases: `signoff/pending` lists them and every figure not met.

## Set-up

What the project needs on the machine: the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice,
Verilator, Icarus Verilog, Yosys with `read_slang`, GNU make, a C compiler, Python 3 with `venv`, and `signoff`,
the sign-off command that judges every row. `bash .ci/run` installs what Debian can give and checks the rest. The
two commands below make everything else themselves (the netlists from the xschem cells, and a virtual environment
`build/venv` with NumPy ≥ 2 and pytest from PyPI):

```
make run     # the main job: the whole loop on transistors at typical (bench lock_tt), printing its figures
make test    # the tests: unit tests of the measurement code, then `signoff run` on each configuration
```

Only a `signoff run` whose last line is **SIGNOFF PASS** is signed off. This release ends SIGNOFF OPEN: every row
that fails stands in `signoff/pending` with its figure and reason. Other make targets: `make logic-bench`,
`make logic-reset`, `make logic-lint` (the logic in Verilator, Icarus and Yosys), `make logic-sweep` (cold starts
at every band, recorded, not in CI), `make model-typical` (the model's scenarios on the hand-written typical
parameter set).

Where things are: `cells/` (xschem leaf cells), `spice/` (coil, the levels above the leaves, the behavioural
oscillator of the settling run), `benches/` (decks and command benches), `rtl/` (the logic), `model/` (the
real-number model, its characterisation and the linear loop), `tb/` (the logic's benches), `tools/` (measurement
code), `signoff/` (configuration, locked limits, pending), `tests/` (unit tests, `cases/`, `faults/`), `docs/`
(interfaces, design failures, the design-review table, plots).

## Block diagram

```
 REFIN ─►[refbuf]─REFCK─►[pfd]─UP/DN─►[cp]─VCTRL─┬─[lpf]     ┌─[coil] (pi model, outside the cell)
 156.25 MHz  │               ▲  └►[lockdet]─INWIN  │          │
             └─÷2─CLKSYS     │                     ├─►[vco]───┴─OUTP/N─►[outbuf]─CKP/CKN─► serializer (5 GHz)
               78.125 MHz    │                     │   ▲ CB<4:0> FB<6:0>        └─CKDIV
                             DIV ◄─[div16]◄─D2─[div2]◄──────────────────────────────┘
                         156.25 MHz   └─CNTCK (VCO/16)
   [cmpwin]◄─VCTRL, CMPCK ─► ABOVE/BELOW         [bias] ─► IBCP IBVCO IBBUF, VLO/VMID/VHI   (ENA, PORB: chip pins)
   [logic: pll_ctrl @ CLKSYS] ◄─ ABOVE BELOW INWIN CNTCK ─► CB FB ICP VCOEN CPEN PRE DIVRST CMPCK LOCK, register bus
```

The PFD is held in reset with the dividers by DIVRST, so a relock starts from a reference-aligned divider with no
latched UP pulse.

## Results

Figures from the CI run on a clean clone of this release (`bash .ci/run` with an empty HOME, 2026-12-22, `signoff run
signoff/horizonclock.toml`, verdict SIGNOFF OPEN: every failing row is on the pending list). All are
**schematic** figures (xschem cells with estimated wire loads; nothing is drawn or extracted yet); none comes
from a model, since the model is not built. Corners: tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives,
coil Q 10), fast (ff, 1.26 V, −40 °C, bcs passives, coil Q 12).

| row (specification) | limit | tt | slow | fast | bench (run) | status |
|---|---|---|---|---|---|---|
| whole loop on transistors: worst PFD error, last 32 cycles | ≤ 50 ps | 35.4 ps | – | – | lock_tt | met |
| whole loop: start error | ≥ 100 ps | 120.1 ps | – | – | lock_tt | met |
| power of the whole loop in lock | ≤ 30 mW | 16.9 mW | – | – | lock_tt | met |
| settling run (behavioural VCO and dividers fitted at the corner): worst error, last 32 cycles | ≤ 50 ps | 28.6 ps | 55.2 ps | 7.0 ps | loop | **missed at slow** (pending) |
| settling run: start error | ≥ 100 ps | 118.1 ps | 117.6 ps | 118.6 ps | loop | met |
| ten cycles on transistors: VCO cycles per reference cycle | 32 | 32 | 32 | 32 | loop | met |
| ten cycles on transistors: pump opposes a lead and a lag of 40 ps | 1 | 1 | 1 | 1 | loop | met |
| oscillator range, lowest (fine bank mid-code, VCTRL 0.3 V) | ≤ 4.90 GHz | 4.645 | 4.443 | 4.866 | vco_range | met |
| oscillator range, highest (VCTRL vdd − 0.3 V) | ≥ 5.10 GHz | 5.372 | 5.163 | 5.598 | vco_range | met |
| least overlap of adjacent coarse codes | ≥ 30 % | 46.5 % | 37.6 % | 54.9 % | vco_range | met |
| static phase error | ±30 ps | −4.0 ps | −12.7 ps | +21.8 ps | pfd_cp | met |
| static phase error with mismatch, mean ± 3σ of 20 samples at tt | ±30 ps | −34.6…+25.7 ps | – | – | pfd_cp | **missed** (pending) |
| closed-loop bandwidth, peaking, cold-start lock, relock | see specification | | | | model | not built (pending) |
| integrated jitter, reference spur, model agreement | see specification | | | | noise, spur, loop | not built (pending) |
| logic bench, reset test, flow slack and routing, bring-up | see specification | | | | logic, flow, bringup | not built (pending) |

Block figures from the same run (schematic, tt / slow / fast): VCO tail 4.03 / 3.63 / 4.29 mA, power 4.98 mW at
tt, Kvco 78 / 73 / 82 MHz/V (planned 60: pending), Kvco spread over the lock window 7.3 / 3.8 / 7.4 %, start-up
13 / 20 / 12 ns, fine step 7.5 / 6.3 / 8.5 MHz with controls slewing over 6.7 / 8.2 / 5.4 µs; band of 5.000 GHz
at the loop's fit: CB 15 at VCTRL 0.615 V (tt), CB 6 at 0.505 V (slow), CB 25 at 0.464 V (fast). Pump Icp·R
−0.3 / −5.2 / +5.1 % of 9.0 V, leakage 0.04 / 4.7 / 0.08 nA, power 0.79 / 0.65 / 0.97 mW. Output buffer duty
51.4 / 49.3 / 51.1 %, edges 26 / 39 / 18 ps, power over budget (pending). Reference buffer edges 28 / 39 / 24 ps.
Bias start-up 335 / 412 / 272 ns, 0.25 mW. Dividers' latency from DIVRST to the first DIV edge, past 32 VCO
cycles: 1245 / 1483 / 1106 ps (bench loop). Every block budget that is not met stands in `signoff/pending` with
its figures.

Plots (made by `docs/plots.py` from the same run): `docs/lock_tt.png` (PFD error and VCTRL of the whole
transistor loop at tt) and `docs/vco_bands.png` (the 32 bands at each corner).

Times in that run, on 8 cores with every bench in parallel: CI as a whole 1694 s; `signoff run` 1689 s (aim:
30 minutes, met). Wall time a corner, under that load: lock_tt 24.5 min (plan 25), loop 19.2–20.6 min (plan 12,
**over**), vco_range 7.1–7.3 min (plan 6, **over**), refbuf 3.4–5.0, vco 4.0–4.8, div16 2.8–3.1, lockdet 2.2–2.6,
cmpwin, div2, vco_fine, pfd and pfd_cp_window about 1, pfd_cp 0.3–0.4 a sample (20 samples at tt), the rest under
0.5. An earlier CI run of the same circuits, before the lpf and window rows, took 2113 s.
