=================================================
irivco 2 GHz complementary LC VCO, SKY130 macro
=================================================

1. Description
==============

irivco is a 2 GHz complementary LC VCO hard macro for the synthesizer of a
wireless microcontroller on SKY130. A 2.06 nH spiral resonates with MIM band
capacitors and pfet accumulation varactors, and a cross-coupled lvt nfet pair
with a MIM-coupled pfet pair, fed by a PMOS tail, restores the tank loss. Four
bands, selected by BAND[1:0], cover 1.85 to 2.15 GHz with VTUNE from 0.3 to
1.3 V at every process corner, from 1.62 to 1.98 V and from -40 to 125 C,
with no trim. The varactor gates are AC-coupled from the tank and biased at
1.23 V from a bandgap-referenced block of their own, vco_varbias, so the bands
do not follow the supply.

An AC-coupled inverter buffer drives OUTP and OUTN rail to rail. In test mode
a prescaler divides the tank frequency by 16, and a counter on
sky130_fd_sc_hd counts its edges over a window of reference clocks, so that a
production tester can measure the frequency and Kvco. A peak detector brings
the tank amplitude to ATEST.

The block diagram is shown below. Every analog block is drawn and simulated
from its extraction. The spiral is a lumped model beside the core, the wiring
between the blocks is estimated, and the counter is RTL that goes through the
stock OpenROAD flow.

::

   IREF, EN ─► vco_bias vbp┐                 ind_spiral (beside the core)
   EN ───► vco_varbias ─vvar─┐                  ┌────────┐
                        ┌──▼─▼────────────── tankp        tankn ─┐
   VTUNE ─────────────► │ vco_core: PMOS tail, MIM-coupled pfet pair,      │
   BAND[1:0] ─────────► │ lvt nfet pair, AC-coupled varactors, MIM bank    │
                        └──┬──────────────────────────────────────────┬────┘
                           ├──► vco_buffer ──► OUTP, OUTN (50 fF each) │
                           │        └─ psin (TM) ─► prescaler /16 ─► pclk ─► freq_counter ─► COUNT, DONE
                           └──► peak_detector ──► ATEST          REFCLK, START, WSEL ─┘

2. Pins
=======

The macro's pins are listed below.

+-----------------+-----------+-------------------------------------------------------------+
| Pin             | Direction | Function                                                    |
+=================+===========+=============================================================+
| VDD, VSS        | supply    | 1.62 to 1.98 V                                              |
+-----------------+-----------+-------------------------------------------------------------+
| IREF            | input     | 200 uA drawn out of the pin by the bias generator           |
+-----------------+-----------+-------------------------------------------------------------+
| EN              | input     | VCO enable, active high                                     |
+-----------------+-----------+-------------------------------------------------------------+
| VTUNE           | input     | tuning voltage, 0.3 to 1.3 V referred to VSS; frequency     |
|                 |           | rises with VTUNE                                            |
+-----------------+-----------+-------------------------------------------------------------+
| BAND[1:0]       | input     | band 0 (highest frequency) to band 3                        |
+-----------------+-----------+-------------------------------------------------------------+
| OUTP, OUTN      | output    | rail-to-rail outputs for 50 fF each, low while EN is low    |
+-----------------+-----------+-------------------------------------------------------------+
| TM              | input     | test mode: powers the prescaler, releases the counter       |
+-----------------+-----------+-------------------------------------------------------------+
| REFCLK          | input     | tester reference clock, 2.4 to 150 MHz                      |
+-----------------+-----------+-------------------------------------------------------------+
| RST_N           | input     | counter reset, asserted low, asynchronous                   |
+-----------------+-----------+-------------------------------------------------------------+
| START           | input     | starts a count window on its rising edge                    |
+-----------------+-----------+-------------------------------------------------------------+
| WSEL[2:0]       | input     | window N = 16 x 2^min(WSEL, 6) REFCLK periods               |
+-----------------+-----------+-------------------------------------------------------------+
| COUNT[15:0]     | output    | prescaled edges in the window, valid while DONE is high     |
+-----------------+-----------+-------------------------------------------------------------+
| DONE            | output    | window complete                                             |
+-----------------+-----------+-------------------------------------------------------------+
| ATEST           | output    | peak detector voltage: differential tank peak amplitude is  |
|                 |           | 3.721 V(ATEST) - 0.0295 V, within 10% at the sign-off       |
|                 |           | corners' own temperatures but not at ff when cold or at ff, |
|                 |           | 1.62 V when hot (section 4)                                 |
+-----------------+-----------+-------------------------------------------------------------+

3. Operating conditions
=======================

The macro is specified and signed off over the conditions below.

+------------------------+---------------------------+-----------------------------------+
| Parameter              | Range                     | Note                              |
+========================+===========================+===================================+
| Supply VDD             | 1.62 to 1.98 V            |                                   |
+------------------------+---------------------------+-----------------------------------+
| Junction temperature   | -40 to 125 C              |                                   |
+------------------------+---------------------------+-----------------------------------+
| Process                | tt, ss, ff                | sf and fs and the passive corners |
|                        |                           | crossed with both supply ends     |
|                        |                           | were run once outside sign-off    |
|                        |                           | (section 9)                       |
+------------------------+---------------------------+-----------------------------------+
| IREF                   | 200 uA                    | source impedance 1 MOhm or more   |
+------------------------+---------------------------+-----------------------------------+
| VTUNE                  | 0.3 to 1.3 V              | source impedance 1 kOhm in every  |
|                        |                           | bench                             |
+------------------------+---------------------------+-----------------------------------+
| Output load            | 50 fF on each of OUTP and |                                   |
|                        | OUTN                      |                                   |
+------------------------+---------------------------+-----------------------------------+
| REFCLK                 | 2.4 to 150 MHz            | 2.4 to about 9 MHz for Kvco       |
+------------------------+---------------------------+-----------------------------------+

4. Electrical characteristics
=============================

The table gives every row of the specification and of the project with its
limit and its worst figure at each process corner, over both temperature ends,
the input frequencies and the mismatch samples that the row names. The figures
come from the sign-off runs of .ci/run on a clean clone of commit 680c802 on
2026-12-27, written into the table by tools/datasheet.tcl. Source says what
was simulated: extracted blocks means the whole analog macro with every drawn
block as its extraction (Magic's capacitances to substrate and between nets,
the core as its folded view), only the spiral as a model and estimated wiring
between the blocks; extracted core alone is the core with the spiral and the
bias block's schematic only, and the other "alone" sources and "extraction of
the block" are a drawn block's own configuration; model is the real-number
model of section 11, fitted at each corner and judged against a transistor
transient of the whole macro; RTL is the counter in Icarus; routed counter is
the stock OpenROAD flow's routed block, timed by OpenSTA at its own slow and
fast Liberty corners. A dash marks a corner at which the row is not stated.
Rows marked stretch gate nothing.

.. include:: datasheet_results.rst

The peak detector's stretch row is met at the sign-off corners' own
temperatures only. Read through the ATEST formula of section 2 at other
temperatures, it misses 10% at ff when cold and at ff, 1.62 V when hot.

The phase noise row is Leeson's estimate on the model, from the model's tank
Q, its amplitude and a noise factor from .noise at the operating point, with
the varactor bias term added: the largest product, over the 0.1 V steps of the
model's tuning curve, of the step's gain (scaled to the transistors' at their
steepest step) and the gates' common-mode noise from .noise in the middle of
the step. At 1 MHz the worst band reads -117.2 dBc/Hz at ff, 1.98 V, 125 C, of
which the tank's term is -118.4 dBc/Hz and the bias term -123.6 dBc/Hz (band
0), -120.5 dBc/Hz at ss and -119.7 dBc/Hz at tt. The bias term is about 5 dB
under the tank's at every corner (the model bench of the CI run of commit
680c802). ngspice has no periodic noise analysis, so it is an estimate and not
a simulation of the oscillator's noise. The same holds for bias_noise, which
takes the transistors' settled gain of every 0.1 V step in bands 0 and 1 times
the gates' noise in its middle.

Figures from the crossings of process, passive corner and supply outside the
sign-off corners are in section 9.

5. Tuning
=========

The tank frequency against VTUNE in each band is shown below for the corners
and both temperature ends. The frequency rises monotonically with VTUNE in
every band at every corner (row cv_monotonic and the sweep below).

.. image:: plot_tuning.png

With the gates biased at 1.23 V the steep part of the varactor's C-V lies
near the middle of the VTUNE window, so Kvco varies less than 3:1 inside a
band (row kvco_spread). The table below gives Kvco in MHz/V over three VTUNE steps and
the ratio of the steepest to the flattest 0.1 V step, from the sweep bench
(0.1 V steps of the whole macro on the six drawn blocks, read once the bias
nodes settle). The plots name their runs in their titles.

.. include:: datasheet_kvco.rst

.. image:: plot_kvco.png

6. Tuning port
==============

The figures of this section and the next are from the CI run of commit 680c802
on the extracted blocks, as in section 4. VTUNE drives the varactor wells
only, so it draws no DC current. Its input capacitance at 100 kHz is at most
9.66 pF at VTUNE 0.8 V (row vtune_cin, band 1) and larger toward VTUNE 0.3 V.
The loop filter's last capacitor must include the capacitance at the lowest
VTUNE of the loop's range. After a 0.1 V step the frequency reaches 99.9% of
its final step within 200 ns at the worst corner (row tune_settle), so the
varactor bias adds no pole-zero doublet within a decade of a 100 kHz loop, and
a tester that waits 1 us after a VTUNE step reads the settled frequency.

The varactor gates are fed through 700 Ohm each from vco_varbias, whose
output sits at 1.227 to 1.233 V over the corners with 2.35 nV/rtHz of noise
at 1 MHz at the worst (its own configuration). The gates' common-mode noise
times the gain of each settled 0.1 V step gives at most -121.0 dBc/Hz at 1
MHz (row bias_noise, ss, 125 C, band 0), and the largest gain of a step at
ss and tt, -40 C is 219 MHz/V (row peak_gain).

7. Power and start-up
=====================

The supply power with the VCO running in band 3 and the test mode off is
15.72 mW at tt, 1.8 V, 27 C (row power, limit 16 mW). The tail current grows
with the band from 6.4 mA (band 0) to 7.6 mA (band 3). With EN low the tail is
off, the outputs are held low, and IREF flows into a dummy diode so that the
pin stays near its working voltage.

The VCO reaches 90% of its final amplitude within 19.8 ns of EN rising at the
sign-off corners (row startup, limit 150 ns). The slow process is slower when
hot than at its sign-off corner's -40 C: 24.8 ns at ss, 1.62 V, 125 C (signoff
sim of the start-up bench on the extracted blocks of commit 680c802). Its
frequency settles later, with the varactor bias. With VDD settled, vco_varbias
holds vvar within 5 mV of its level while EN is low and brings it within 0.15
mV of its final value 7.2 us after EN at the worst corner (its row
varbias_settle, limit 10 us), so the frequency should be read 10 us or more
after EN. After power-up with EN high, vvar comes within 0.15 mV 24.0 us after
VDD reaches its level at the worst corner (row varbias_startup, with a 10 us
supply ramp), so the frequency should be read 50 us or more after VDD has
settled. The plot shows the two start-up cases of the start-up bench at tt.

.. image:: plot_startup.png

8. Test mode
============

8.1 Counter
-----------

In test mode the prescaler divides the tank frequency by 16 into pclk, from
1.7 to 2.3 GHz at every corner and both temperature ends with a 0.5 V tank
swing (rows prescaler and prescaler_ends). START is synchronised into REFCLK,
a window counter runs N = 16 x 2^min(WSEL, 6) REFCLK periods and asserts a
gate, and a two-flop synchroniser carries the gate into pclk, where COUNT is
cleared at the gate's rise and counts pclk edges while it is high. The gate's
fall, synchronised back, raises DONE. Both ends of the gate see the same
synchroniser latency, so COUNT is the prescaled edges in the window within one
count. COUNT saturates at 65535. TM low holds the counter in reset and pclk
low.

8.2 Tester's procedure
----------------------

A frequency reading is taken as follows.

1. Apply VDD, IREF and EN, set BAND and VTUNE, and wait for the varactor
   bias: 10 us after EN rises with VDD settled, or 50 us after VDD settles
   when EN is already high at power-up (section 7).
2. Pulse RST_N low. It clears the counter at once and is released through a
   synchroniser in each clock domain.
3. Raise TM and wait 1 us for the prescaler rail.
4. Set WSEL and run REFCLK. WSEL must be held while a window runs.
5. Raise START. DONE rises after N REFCLK periods plus the synchroniser
   latency (within N + 16 periods).
6. Read COUNT while DONE is high, then lower START. DONE falls within a few
   REFCLK periods. The next window starts only on a new rising START after
   DONE has fallen.
7. The tank frequency is f = 16 x COUNT x f_REF / N.

Kvco is measured with WSEL 6 (N = 1024) and REFCLK from 2.4 to about 9 MHz,
from two readings at VTUNE V and V + 0.1 V: Kvco = (f2 - f1) / 0.1 V. After
each VTUNE step the tester waits 1 us, five times the 200 ns in which the
frequency step is 99.9% complete. One count is 16 x f_REF / N, which is
37.5 kHz at 2.4 MHz and 141 kHz at 9 MHz, and each reading is within one
count, so Kvco is within two counts a step. The flattest 0.1 V step in the
sweep (52 MHz/V, band 3 at 0.3 to 0.4 V, ss, -40 C, the sweep runs of
section 5) is 5.2 MHz, which is 139 counts at 2.4 MHz and 37 counts at 9
MHz, so Kvco is within 1.4% and 5.4% respectively. A window of 1024 periods takes 427 us at 2.4 MHz. The highest
tank frequency in the CI run of commit 9eedb7b (extracted blocks), 2.30 GHz
(band 0, ff, 125 C), counts
61,200 at 2.4 MHz, under saturation. A REFCLK much below 2.4 MHz can saturate
COUNT.

The counter's bench (section 12) checks every WSEL code, two consecutive
windows at two frequencies with the full handshake, WSEL 6 at REFCLK 2.4 MHz
with pclk at 147 MHz, and a Kvco step read within 5%.

8.3 Special cases
-----------------

If pclk stops during a window (EN low, or no oscillation), DONE stays low. The
tester must then time out after the window and pulse RST_N before the next
reading, because a pclk that restarts without a reset may complete the old
window. START is level-sensitive after reset, so a START held high through
the release of RST_N or TM starts a window at once, with a full count.

9. Crossings and open checks
============================

The sign-off corners pair the fast process with 1.98 V and low passives, and
the slow process with 1.62 V and high passives. The crossings of tt, ss and
ff with both passive corners and both supply ends were run outside sign-off
for the bands and the amplitude on the six drawn blocks with the new tuning
network (design note 9 in the project's design notes, the circuit of commit
9eedb7b). The bottom edge holds at every crossing with 13.6 MHz to spare,
the overlap is 8.90 MHz at the least and the output swing at least 0.913 of
VDD. Two figures miss there and stand open in the project's pending list:
the top band edge reaches only 2.1467 GHz at ff with high resistance and
capacitance, 1.98 V, -40 C, 3.3 MHz under the range, and the tank amplitude
falls to 0.468 V at ff with high resistance and capacitance, 1.62 V, 125 C,
in band 3 at VTUNE 0.3 V. The specification states the amplitude at the slow
corner, where the crossings give 0.521 V at the least. The other blocks'
benches were run at the crossings only on an earlier design with the core
alone drawn.

At tt and ff below about -36 C, the operating points of bands 1 to 3 are found
by gmin stepping rather than by Newton's method, because it cycles on the
core's bank switches. No bench falls back to a transient operating point.

The counter's routed layout is timed and its routing and antenna violations
are counted, but its GDS is not checked for DRC or LVS by the sign-off. A
Magic DRC of that GDS (commit 5d0d6bb), run once outside CI, gives 46
licon.8a markers, all inside the kit's sky130_fd_sc_hd__clkdlybuf4s15_1
cells that the flow placed for hold repair, and none in the routing. The
wiring between the drawn blocks is an estimate until the macro is
assembled.

10. Layout
==========

vco_core is drawn by layout/vco_core.tcl in Magic from the kit's device
generators and measures 265.7 x 256.6 um, with the origin at the middle of
its bottom edge. The pairs are split into common-centroid fingers with
dummies, the tail is an array with dummies, and the varactors, blocks and
bank are mirrored about the vertical axis between tankp and tankn. Each
side's varactor tiles sit at the foot of two columns of seven block MIM
units, and the coupling, bank and fixed MIM units stand between the two
columns above the switch row. The spiral
is placed above the core, where the tank leaves on met5. The core's pins are
labelled on metal in the top cell as listed below.

+--------+-------+--------------------------+
| Pin    | Layer | Place (x, y in um)       |
+========+=======+==========================+
| tankp  | met5  | -11.55, 255.75 (top)     |
+--------+-------+--------------------------+
| tankn  | met5  | 11.55, 255.75 (top)      |
+--------+-------+--------------------------+
| vtune  | met5  | 0.0, 4.5 (bottom)        |
+--------+-------+--------------------------+
| vvar   | met4  | 0.0, 3.25 (bottom)       |
+--------+-------+--------------------------+
| vss    | met4  | 0.0, 1.5 (bottom)        |
+--------+-------+--------------------------+
| vdd    | met3  | -20.75, 0.25 (bottom)    |
+--------+-------+--------------------------+
| vbp    | met3  | -30.21, 0.25 (bottom)    |
+--------+-------+--------------------------+
| b0     | met3  | -35.1, 0.25 (bottom)     |
+--------+-------+--------------------------+
| b1     | met3  | 35.1, 0.25 (bottom)      |
+--------+-------+--------------------------+

The tail mirror's diode is drawn as the two slots beside the axis in the
middle row of the tail array, on the tail's own row buses, and a met4 plate
over the array with two 12.5 um legs of met3 and met4 brings VDD from the
bottom edge. The picture below is drawn by ``make layout-image`` from the GDS
that ``make layout`` builds. The sign-off of the core alone passes DRC and
LVS and holds its row core_amplitude on the extracted view.

.. image:: vco_core_layout.png

The other analog blocks are drawn in the same way, each by its own script,
and each is signed off alone with DRC, LVS, extraction and one row, as the
table below lists. Tank inputs enter at the top edge on met5, and supplies run
as met4 rails along the edges.

+---------------+--------------+-----------------------------------------------------------+
| Block         | Size (um)    | Drawing and own row                                       |
+===============+==============+===========================================================+
| vco_bias      | 40.0 x 40.0  | IREF steering and dummy diode in two rings under a 1000   |
|               |              | um snake of res_high_po; tail gate settling after EN      |
+---------------+--------------+-----------------------------------------------------------+
| vco_varbias   | 186.8 x      | device rows, a row of resistor snakes and PNPs, the       |
|               | 212.4        | filter capacitor array and the followers; level, noise,   |
|               |              | drive, settling after EN, start-up and loop margins       |
+---------------+--------------+-----------------------------------------------------------+
| vco_buffer    | 52.0 x 40.0  | P and N halves mirrored about the axis, tap and dummy     |
|               |              | alike; output swing at 2.3 GHz and tank load              |
+---------------+--------------+-----------------------------------------------------------+
| peak_detector | 50.0 x 40.0  | followers, MIMs and gate resistors mirrored, replica on   |
|               |              | the axis; ATEST reading against known sines and tank load |
+---------------+--------------+-----------------------------------------------------------+
| prescaler     | 37.8 x 24.4  | header beside the stages, stages in signal order; ratio   |
|               |              | at 1.7, 2.0 and 2.3 GHz                                   |
+---------------+--------------+-----------------------------------------------------------+

.. image:: vco_bias_layout.png

.. image:: vco_varbias_layout.png

.. image:: vco_buffer_layout.png

.. image:: peak_detector_layout.png

.. image:: prescaler_layout.png

The counter is placed and routed by the stock OpenROAD flow on a 100 x 100 um
die (flow/config.mk).

11. Real-number model
=====================

model/irivco_vco.sv is a real-number SystemVerilog model of the VCO for the
synthesizer's system simulations. Its ports are listed below.

+-------------+-----------+-------------------------------------------------+
| Port        | Direction | Function                                        |
+=============+===========+=================================================+
| vtune       | real in   | tuning voltage, V                               |
+-------------+-----------+-------------------------------------------------+
| band        | in [1:0]  | band select                                     |
+-------------+-----------+-------------------------------------------------+
| vdd, temp   | real in   | supply (V) and temperature (C)                  |
+-------------+-----------+-------------------------------------------------+
| en, tm      | in        | enable and test mode                            |
+-------------+-----------+-------------------------------------------------+
| freq_hz     | real out  | tank frequency                                  |
+-------------+-----------+-------------------------------------------------+
| amplitude_v | real out  | differential peak tank amplitude                |
+-------------+-----------+-------------------------------------------------+
| q_tank      | real out  | loaded tank Q                                   |
+-------------+-----------+-------------------------------------------------+
| rp_ohm      | real out  | differential parallel tank resistance           |
+-------------+-----------+-------------------------------------------------+
| pclk        | out       | tank frequency divided by 16, low unless en and |
|             |           | tm are high                                     |
+-------------+-----------+-------------------------------------------------+

The model computes w^2 = 1/(L C) - (Rs/L)^2, with the two sides' capacitance
in series across the spiral. C a side is the fixed capacitance, the bank
units that BAND selects, and the varactor branch: the MIM block in series with
the gate node, whose capacitance is a tanh of the gate-to-well voltage (the
gate bias less VTUNE) and whose loss follows a Q that is a straight line in
the same voltage. Both are averaged over the sine at the gate, weighted by
cos^2 as the fundamental of the charge. The gates take some 90% of the
tank's swing, and the transistors' tuning curve under it is flatter than
this averaging gives, so a factor on the gate's swing (K_SWING, 2.1 to 3.3
in the model bench of the CI run of commit 9eedb7b)
and a capacitance a side (C_SWING_F) are fitted at each corner from the
settled transients at VTUNE 0.3 and 1.3 V in bands 0 and 3. They are fits
and not measured quantities. The gate bias moves with the supply
and the temperature by its characterised slopes. The amplitude is
K (4/pi) I_tail Rp, with the tail current scaled by the band and Rp from the
spiral's loss and the varactor branches, limited by the headroom (the tail
node's voltage). The factor K carries what the small-signal fit cannot part
from the pairs (the tail node's capacitance lets them carry more than the DC
tail current at the swing's peaks, and the other blocks' loss), and is fitted
at each corner from settled transients at VTUNE 0.3 and 1.3 V in bands 0 and
3. The model's Q does not include the losses of the pairs, the bank switches
and the other blocks, so it is an upper estimate.

The model bench fits the parameters at each corner from .op, .ac and .noise
of the whole analog macro with the extracted core, at VTUNE from -0.2 to 1.8 V
without the 0.8 V point, and from the spiral alone. It runs the model in
Icarus and compares its pclk-based frequency and its amplitude at VTUNE 0.8 V
in each band with a settled transistor transient of the whole macro (rows
model_agreement, at most 1.5%, and model_amplitude, at most 10%), points that
no fit uses.
The parameters of a corner are written to model_parameters.txt in the bench's
run folder, and as defparams in model_parameters.sv, which sets them on the
model's instance in the bench. Its default
parameters are the fit at tt, 1.8 V, 27 C of the CI run of commit 9eedb7b.

12. Design review
=================

The plan was reviewed before design work, and the landed design was reviewed
again against the stages to come. Each case and the row, bench or run that
covers it is listed in the project's design review. The cases that ask for
this datasheet's content are the model's varactor term (covered by the row
model_agreement at every corner), the Kvco resolution of the count (the logic
bench's case at WSEL 6 and REFCLK 2.4 MHz and the procedure of section 8.2),
and the Kvco spread inside a band (section 5).

The logic bench of the counter (benches/logic/freq_counter_tb.sv) runs around
the real-number model against a reference that shares no code with the RTL.
A reset test in Icarus fails on any output left unknown after reset. Four
planted faults are run by the sign-off and each must be caught: a prescaler
rail header too narrow for 2.3 GHz at ss, in both the schematic and the
drawing (row prescaler_alone of the prescaler's own configuration), the
core's tail arrays
drawn and netlisted at 28 units instead of 32, which lowers the model's tail
current (row core_amplitude), an nfet pair segment whose drains are joined
to the other tank bus in the layout (LVS of the core), and a count window one
REFCLK period short (row logic_bench).
