# irivco

irivco is a 2 GHz complementary LC VCO hard macro for the synthesizer of a
wireless microcontroller on SKY130. Four bands, selected by two pins, cover
1.85 to 2.15 GHz with VTUNE from 0.3 to 1.3 V, from 1.62 to 1.98 V and -40 to
125 C, with no trim. A test mode divides the tank by 16 and counts the edges
over a window of reference clocks, so that a production tester can read the
frequency and Kvco. A peak detector brings the tank amplitude to an analog test
pin.

## 1 Block diagram

```
 IREF ─► vco_bias ──vbp──┐                 ind_spiral (pi model, off the core)
 EN ───►                 │                    ┌────────┐
                      ┌──▼──────────────── tankp        tankn ─┐
 VTUNE ─────────────► │ vco_core: PMOS tail, MIM-coupled pfet pair,      │
 BAND[1:0] ─────────► │ lvt nfet pair, AC-coupled varactors, MIM bank    │
                      └──┬──────────────────────────────────────────┬────┘
                         ├──► vco_buffer ──► OUTP, OUTN (50 fF each) │
                         │        └─ psin (TM) ─► prescaler /16 ─► pclk ─► freq_counter ─► COUNT, DONE
                         └──► peak_detector ──► ATEST          REFCLK, START, WSEL ─┘
```

| Block | File | Contents |
|---|---|---|
| ind_spiral | spice/ind_spiral.sp | 2.06 nH, Q 7.11 at 2 GHz, 9.99 GHz self-resonance, loss in the top metal |
| vco_core | spice/vco_core.sp | lvt nfet pair, MIM-coupled pfet pair, 5.6 to 7.2 mA tail set by the band, AC-coupled varactors, 2-bit bank |
| vco_bias | spice/vco_bias.sp | tail mirror diode, IREF steering, tail parking |
| vco_buffer | spice/vco_buffer.sp | AC-coupled inverter buffers, test-mode tap |
| prescaler | spice/prescaler.sp | two TSPC divide-by-4 stages on a TM-gated rail |
| peak_detector | spice/peak_detector.sp | source-follower rectifier and filter to ATEST |
| freq_counter | rtl/freq_counter.sv | window and edge counter on sky130_fd_sc_hd |
| irivco_analog | spice/irivco_analog.sp | analog top level with estimated wire loads |

## 2 Results

The table below gives the rows of the specification and of the project. Every
figure is from a schematic simulation (transistors, with estimated wire
loads; no layout is drawn yet) in the run `signoff run signoff/irivco.toml`
of .ci/run on 2026-12-25, taking the worst case over the corners, the two
temperature ends and the mismatch samples that each row names. The core is
not yet drawn, so the rows that the specification states on the extracted
core are shown on the schematic.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| band_low | at most 1.85 GHz | 1.834 GHz (ff, 1.98 V, 125 C) | met |
| band_high | at least 2.15 GHz | 2.165 GHz (ss, 1.62 V, -40 C) | met |
| band_overlap | at least 1 MHz | 26.8 MHz (ff, 1.98 V, -40 C) | met |
| amplitude | at least 0.5 V | 0.521 V (ss, 1.62 V, 125 C, worst of 10 mismatch samples) | met |
| startup | at most 150 ns | 15.6 ns (ff, 1.98 V, 125 C) | met |
| pushing | at most 150 MHz/V | 29.8 MHz/V (tt) | met |
| power | at most 16 mW | 14.42 mW (tt, 1.8 V, 27 C) | met |
| prescaler | 15.95 to 16.05 | 16 at 1.7, 2.0 and 2.3 GHz, every corner | met |
| function_tt, function | at most 1 count | 0.67 count (tt); COUNT 41 against 40.3 | met |
| model_agreement | at most 1.5% | not built | pending |
| peak_detector (stretch) | at most 10% | 6.3% (ff, 1.98 V, 125 C) | met |
| phase_noise (stretch) | at most -110 dBc/Hz | not built | pending |
| logic and flow rows | | not built | pending |
| oxide_stress (project) | at most 1.98 V | 1.63 V (ff, 1.98 V, -40 C) | met |
| output_swing (project) | at least 0.9 of VDD | 0.984 of VDD (ss, 1.62 V, -40 C) | met |
| startup_seed (project) | at most 10 ns | 0.11 ns (ss, 1.62 V, -40 C) | met |
| tail_headroom (project) | at least 0.1 V | 0.197 V (ss, 1.62 V, -40 C) | met |
| cv_monotonic (project) | no rising step | 0 steps (every corner, -40 and 125 C) | met |

Every row not yet met, and every part not built yet, is listed in
signoff/pending with its reason and best figure. The design failures met so far
are in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.

## 3 Use

Two commands set up a fresh Debian machine that already carries the EDA tools
listed below:

```
apt-get update && apt-get install -y tcl tcllib make patch util-linux
make rtl
```

`make layout` draws the core in Magic (layout/vco_core.tcl, into
build/layout/vco_core.gds), extracts it with `signoff extract` and folds
Magic's one device a gate stripe back into nf instances
(build/extracted/vco_core_folded.spice), the core's extracted view in
signoff/irivco_core.toml. `make layout-image` redraws doc/vco_core_layout.png
from the built GDS.

`make` builds the counter for co-simulation and runs the typical whole-circuit
benches (test mode with the counter co-simulated, bands, power and start-up) at
tt, 1.8 V, 27 C, printing their figures. `make check` runs the Tcl tests and
ends with a line `N passed, N failed`. `make signoff` runs the whole sign-off,
as CI does.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | the counter, co-simulated in ngspice |
| tclsh 8.6 with tcllib | the sizing and measurement tools and their tests |
| sky130A under $PDK_ROOT | device models |

## 4 Tools

| Command | Purpose |
|---|---|
| `tclsh tools/inductance.tcl -turns 3.5 -dout 200 -width 19 -spacing 1` | modified Wheeler, current-sheet and monomial inductance; for this spiral it prints 1.927, 1.920 and 1.937 nH |
| `tclsh tools/spiral_check.tcl` | ngspice .ac of ind_spiral against 2.06 nH, Q 7.11 and 9.99 GHz; `-process ss -res high -temp 125 -rp 1.72,1.85` prints Rp |
| tools/waveform.tcl | frequency, amplitude and start-up time from ngspice wrdata files |
| `tclsh tools/fold_fingers.tcl IN OUT ?-wmax 1000?` | merges the parallel fingers of a flat Magic netlist into nf instances, keeping every capacitor; groups wider than -wmax um are split, since the kit's models are binned on total width |
| `tclsh tools/figures.tcl BENCH FOLDER` | the figures of a bench, run by signoff after each deck |
| `signoff sim signoff/irivco.toml sweep --corner NAME --at temp=T` | VTUNE in 0.1 V steps in every band (the design review's fine sweep, run outside CI; no row reads it) |
| `make crossings` | each block's shortest bench at tt, ss and ff with res and cap high and low at 1.62 and 1.98 V, outside CI, three simulations at once; figures and rows' verdicts in build/crossings/crossings.md |
| `tclsh tools/crossings.tcl -processes "sf fs" -folder DIR` | the same for sf and fs, in DIR |

## 5 Continuous integration

`.ci/run` installs the Debian packages it uses, checks the EDA tools and the
PDK, builds the counter, runs `make check`, runs `signoff run` whole on every
configuration in signoff/ (so far signoff/irivco.toml), prints signoff/pending
and ends with
`N passed, N failed`. Its wall time on this machine (8 cores) was 5 minutes
27 seconds on 2026-12-25 (the sign-off 5 minutes 3 seconds for the rows and
20 seconds for the planted fault). Pinned to two cores (`taskset -c 0,1`, the
size of machine that the design review's DR-8 budgets for), the same .ci/run
took 16 minutes 18 seconds on 2026-12-25 (the sign-off 15 minutes 24 seconds
for the rows and 50 seconds for the planted fault), so it uses at most about
33 CPU minutes, against the 180 allowed.
