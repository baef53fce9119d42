# horizonclock

horizonclock is a 5.000 GHz integer-N PLL on IHP SG13G2: the transmit clock of a 10 Gb/s half-rate serializer.
It takes a 156.25 MHz reference, divides by 32, runs from 1.2 V ± 5 % over −40…125 °C, and its oscillator is
an NMOS cross-coupled LC VCO with feedback-injection current shaping (a second pair, M3/M4, feeds current from
the rising output into the falling one). The coil is a pi model outside the drawn block.

This release is the first transistor loop: every analog block is a first-cut transistor circuit (an xschem leaf
cell) with its own bench, and the whole loop locks on transistors at typical in CI. The logic, the real-number
model, the noise budget, the layout and the bring-up code are not built yet: `signoff/pending` lists them.

## Block diagram

```
 REFIN ─►[refbuf]─REFCK─►[pfd]─UP/DN─►[cp]─VCTRL─┬─[lpf]     ┌─[coil] (pi model, outside the cell)
 156.25 MHz  │               ▲  └►[lockdet]─INWIN  │          │
             └─÷2─CLKSYS     │                     ├─►[vco]───┴─OUTP/N─►[outbuf]─CKP/CKN─► serializer (5 GHz)
               78.125 MHz    │                     │   ▲ CB<4:0> FB<6:0>        └─CKDIV
                             DIV ◄─[div16]◄─D2─[div2]◄──────────────────────────────┘
                         156.25 MHz   └─CNTCK (VCO/16)
   [cmpwin]◄─VCTRL, CMPCK ─► ABOVE/BELOW         [bias] ─► IBCP IBVCO IBBUF, VLO/VMID/VHI   (ENA, PORB: chip pins)
   [logic: not built yet] ◄─ ABOVE BELOW INWIN CNTCK ─► CB FB ICP VCOEN CPEN PRE DIVRST CMPCK LOCK
```

The PFD is held in reset with the dividers by DIVRST, so a relock starts from a reference-aligned divider with no
latched UP pulse.

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up and work, from a clone, on a machine with the tools below:

    bash .ci/run     # installs what is missing, builds the netlists, runs the unit tests and signoff run whole
    make run         # the main job: the whole transistor loop at typical (bench lock_tt), printing its figures

`make test` runs the unit tests of the measurement code and then `signoff run` on each configuration in
`signoff/`. `make netlist` writes the cells' SPICE netlists into `build/cells/` with xschem.

Tools the project needs: xschem, ngspice (with the kit's OSDI models), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy and pytest, GNU make, and **`signoff`**, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that fails is on the
pending list, and is not a sign-off.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | the eleven xschem leaf cells (refbuf, pfd, lockdet, cp, lpf, vco with its coarse and fine unit cells, outbuf, div2, div16, cmpwin, bias), each size with its reason beside the device |
| `spice/` | `coil.spice` (the coil's pi model), `pll_core.spice` (the levels above the leaves), `vcodiv_behav.spice` (behavioural oscillator and dividers of the settling run) |
| `benches/` | ngspice decks, one or more a block; `lock_tt.sp` (the whole loop), `loop.py` (settling run and ten cycles, every corner), `vco_range.py` |
| `tools/` | `pllmeas.py`, the waveform measurements (edges, frequency, PFD error, counts) that the benches use |
| `tests/` | unit tests of the measurement code; `cases/` (inputs written here), `fixtures/`, `faults/` |
| `signoff/` | `horizonclock.toml` (kind models), `horizonclock.limits.toml` (the locked limits, an equal copy), `parts/` (each block's cells, benches and budget rows), `pending` |
| `docs/` | `review.md` (design-review findings and what covers them), `failures.md` (design failures, cause and fix) |
