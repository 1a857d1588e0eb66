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
| vco_core | spice/vco_core.sp, layout/vco_core.tcl | lvt nfet pair, MIM-coupled pfet pair, 6.4 to 7.6 mA tail set by the band, AC-coupled varactors biased from an lvt replica, 2-bit bank; drawn in Magic, 265.7 x 191.8 um |
| vco_bias | spice/vco_bias.sp | tail mirror diode, IREF steering, tail parking |
| vco_buffer | spice/vco_buffer.sp | AC-coupled inverter buffers, test-mode tap |
| prescaler | spice/prescaler.sp | two TSPC divide-by-4 stages on a TM-gated rail |
| peak_detector | spice/peak_detector.sp | source-follower rectifier and filter to ATEST |
| freq_counter | rtl/freq_counter.sv | window and edge counter on sky130_fd_sc_hd |
| irivco_analog | spice/irivco_analog.sp | analog top level with estimated wire loads |

## 2 Results

The table below gives the rows of the specification and of the project, each
with its worst figure over the corners, the two temperature ends and the
mismatch samples that the row names, from the run `signoff run
signoff/irivco.toml` of .ci/run on 2026-12-25 (commit cb06e87) and, for
core_amplitude, `signoff run signoff/irivco_core.toml` of the same run. The
column Source says what was simulated: extracted means that vco_core is its
folded extracted view (layout/vco_core.tcl, Magic's capacitance to substrate
and between nets), with the other blocks on the schematic and the feed to the
spiral as an estimated wire load; schematic means that the row's bench does
not include the core (the prescaler row, driven through the buffer).

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| band_low | at most 1.85 GHz | 1.8401 GHz (ff, 1.98 V, 125 C) | extracted | met |
| band_high | at least 2.15 GHz | 2.1635 GHz (ff, 1.98 V, -40 C) | extracted | met |
| band_overlap | at least 1 MHz | 8.75 MHz (ff, 1.98 V, -40 C) | extracted | met |
| amplitude | at least 0.5 V | 0.5122 V (ss, 1.62 V, 125 C, worst of 10 mismatch samples) | extracted | met |
| core_amplitude | at least 0.5 V | 0.5253 V (ss, 1.62 V, 125 C, core with the spiral and bias only) | extracted | met |
| startup | at most 150 ns | 16.0 ns (ff, 1.98 V, 125 C) | extracted | met |
| pushing | at most 150 MHz/V | 9.9 MHz/V (tt) | extracted | met |
| power | at most 16 mW | 15.45 mW (tt, 1.8 V, 27 C) | extracted | met |
| prescaler | 15.95 to 16.05 | 16 at 1.7, 2.0 and 2.3 GHz, every corner | schematic | met |
| function_tt, function | at most 1 count | 0.606 count (tt) | extracted | met |
| model_agreement | at most 1.5% | not built | | pending |
| peak_detector (stretch) | at most 10% | 6.76% (ff, 1.98 V, 125 C) | extracted | met |
| phase_noise (stretch) | at most -110 dBc/Hz | not built | | pending |
| logic and flow rows | | not built | | pending |
| oxide_stress (project) | at most 1.98 V | 1.649 V (ff, 1.98 V, -40 C) | extracted | met |
| output_swing (project) | at least 0.9 of VDD | 0.983 of VDD (ss, 1.62 V, -40 C) | extracted | met |
| startup_seed (project) | at most 10 ns | 0.066 ns (ss, 1.62 V) | extracted | met |
| tail_headroom (project) | at least 0.1 V | 0.190 V (ss, 1.62 V, -40 C) | extracted | met |
| cv_monotonic (project) | no rising step | 0 steps (every corner, -40 and 125 C) | extracted | met |
| tune_settle (project) | at least 95% | 98.19% (ss, 1.62 V, -40 C) | extracted | met |
| vtune_cin (project) | at most 25 pF | 16.12 pF (ss, 1.62 V, -40 C) | extracted | met |
| bias_noise (project) | at most -120 dBc/Hz | -122.61 dBc/Hz (ss, 1.62 V, 125 C), an estimate from .noise | extracted | met |

On the extracted core the band edges clear the specification by 9.9 MHz at
the bottom (ff, 125 C) and 13.5 MHz at the top (ff, -40 C), the least overlap
is 7.75 MHz above its limit, and the amplitude 12 mV above its limit with
mismatch. The crossings of every process with the other passive corner and
the other supply end were run outside CI (design note 9): the bands hold at
every one, and the two misses there are listed in signoff/pending.

The drawn core is shown below, as `make layout-image` draws it from
build/layout/vco_core.gds of the same commit. It measures 265.7 x 191.8 um,
and the tank leaves on met5 at the top edge toward the spiral.

![vco_core layout](doc/vco_core_layout.png)

Every row not yet met, and every part not built yet, is listed in
signoff/pending with its reason and best figure. The design failures met so far
are in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.

## 3 Use

Two commands set up a fresh Debian machine that already carries the EDA tools
listed below. The first installs make, and the second installs the Debian
packages that the project's scripts use (tcl, tcllib, patch, util-linux,
gnuplot-nox),
builds the counter for co-simulation and draws and extracts the core:

```
apt-get update && apt-get install -y make
make setup
```

`make layout` draws the core in Magic (layout/vco_core.tcl, into
build/layout/vco_core.gds), extracts it with `signoff extract` and folds
Magic's one device a gate stripe back into nf instances
(build/extracted/vco_core_folded.spice), the core's extracted view in both
configurations. `make layout-image` redraws doc/vco_core_layout.png from the
built GDS.

`make` installs what is missing in the same way, builds the counter and the
core's extracted view, and runs the typical whole-circuit benches (test mode
with the counter co-simulated, bands, power and start-up) at tt, 1.8 V, 27 C,
printing their figures. `make check` runs the Tcl tests and
ends with a line `N passed, N failed`. `make signoff` runs the sign-off of
signoff/irivco.toml, and `make crossings` runs each block's bench at the
crossings of process, passives and supply outside CI (section 4).

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | the counter, co-simulated in ngspice |
| tclsh 8.6 with tcllib | the sizing and measurement tools and their tests |
| Magic 8.3 | the core's layout and extraction |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD 26Q2, Yosys 0.69 and KLayout 0.30 | the counter's stock flow (`make flow`) |
| sky130A under $PDK_ROOT | device models, Magic's technology |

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
| `make logic` | the counter's self-checking bench on the real-number model and its reset test, in Icarus (tools/logic_bench.tcl); prints failures and unknown_outputs |
| `tclsh tools/crossings.tcl -processes "sf fs" -folder DIR` | the same for sf and fs, in DIR |
| `make flow` | the stock ORFS flow of freq_counter on sky130hd at 150 MHz, into build/flow in about two minutes. It prints the worst setup and hold slack of the routed design over the slow and fast Liberty with a 5% derate, and its routing and antenna violations |
| `signoff sim signoff/irivco.toml model --corner NAME` | the model bench (tools/model.tcl): .op, .ac and .noise of the whole macro with the extracted core, the model's fit, Icarus run and the mid-tune transients; the fitted parameters are left in the run folder as model_parameters.txt |
| `make datasheet RUN="..."` | doc/datasheet_results.rst, doc/datasheet_kvco.rst and the README's results table (tools/datasheet.tcl), from the values of the last sign-off runs in build/signoff (SIGNOFF_OUT) and the sweeps kept by make plots; RUN names the run in the tables |
| `make plots` | the datasheet plots: the sweep bench at tt 27 C and at ss and ff, -40 and 125 C, then the start-up bench at tt, one run after another; gnuplot draws doc/plot_tuning.png, doc/plot_kvco.png and doc/plot_startup.png, each titled with its runs' corners, commit and date, and the tables build/plots/tuning.csv and kvco.csv are written. PLOT_RUNS="CORNER:TEMP ..." chooses the sweep's runs, and PLOT_REUSE=1 redraws from the logs kept in build/plots without simulating |

## 5 Continuous integration

`.ci/run` installs make and the Debian packages that the project's scripts
use, checks the EDA tools and the PDK, builds the counter, draws and extracts
the core (`make layout`), runs `make check`, runs `signoff run` whole on every
configuration in signoff/ (signoff/irivco.toml and signoff/irivco_core.toml),
prints signoff/pending and ends with `N passed, N failed`. On a clean clone of
commit cb06e87 on 2026-12-25 its wall time on this machine (8 cores) was
19 minutes 32 seconds: 17 minutes 20 seconds for the rows of
signoff/irivco.toml and 54 seconds for its planted fault, and 1 minute 40
seconds for signoff/irivco_core.toml (DRC, LVS, extraction, the core row and
the layout fault). For its first seven minutes another run of three
simulations shared the machine. The two-core timing that the design review's
DR-8 asks for was last measured before the core was drawn (16 minutes 18
seconds) and was not repeated for this version.
