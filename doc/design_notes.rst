=============================
irivco design notes
=============================

Each entry is a design failure met while building the macro, with its cause
and the fix that was taken. Figures are from schematic simulations with the
kit's models unless an entry says otherwise.

1. Varactor loss in accumulation
================================

The first core tied the varactor gates straight to the tank, as planned. At
tt, 27 C the oscillator did not start in any band with VTUNE at 0.3 V, and
after a kick it settled at 0.17 V peak differential.

Cause. The first explanation given here, that the kit's pfet_01v8 conducts
from gate to source and drain, was wrong: its figures were those of a
forward-biased p+ to n-well junction, as a test deck with swapped terminals
gives. The device was checked again alone, in the netlist's own terminal
order (drain, gate, source, well), with the deck below, at tt, 27 C and at
ff, 125 C. The gate current is zero at every point. The loss is real, but it
is the model's channel loss in accumulation: Q at 2 GHz is 24 with the gate
at the well's potential and falls to 8 to 10 once the gate is 0.4 to 0.9 V
above the well. It does not change with the finger width (nf 10 to 100 give
Q 8.7 to 8.8 at 1.0 V on a 0.3 V well) and scales with the inverse square of
L (Q 55, 22, 8.7, 4.3 and 2.1 at L 0.15, 0.25, 0.5, 1 and 2 um).

::

    Xv  0 g 0 w  sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=33
    Vw  w 0 0.3
    Vg  g 0 dc 0.3 ac 1
    * gate 0 to 1.2 V, well 0 and 0.3 V: op for -i(vg), ac at 2 GHz for C, Q

Fix. The varactors stay AC-coupled, so that they take only part of the tank
swing into accumulation, behind four 30 um MIM units a side. A connection
straight to the tank was tried again on the corrected reading, with the
varactor bias network removed (whole analog macro on the schematic, outside
CI, bands 0 and 3 at VTUNE 0.3 and 1.3 V, ss, 1.62 V, 125 C). With enough
varactor for the bands' overlap the least amplitude was 0.14 V (two 1000/0.5
a side), 0.21 V (four 1000/0.35), 0.47 V (three 1000/0.3) and 0.62 V (three
1000/0.25, whose 2.3 to 1 C ratio leaves a band 163 MHz wide at tt, too
narrow to cover the range with four bands). The tank common mode of 0.5 to
0.6 V also places the steep part of the C-V near VTUNE 0.3 V, so half of each
device is out of the window. The AC coupling was therefore kept, and its bias
was made stiff and independent of the supply (note 7).

2. Amplitude at the slow corner
===============================

With the first sizing (tail 1:29, lvt pair 100/0.15) the amplitude in band 3 at
VTUNE 0.3 V, ss, 1.62 V, 125 C was 0.01 V, and 0.27 V at VTUNE 1.3 V.

Cause. The small-signal loop gain was near 1: gm of the lvt pair is 25 mS at
2.9 mA and 125 C, the pfet pair passes only 0.65 of its gm through the coupling
divider, and the tank Rp at that corner is under 90 ohm before the varactor and
bank losses. The varactor's loss in accumulation (note 1) is the largest of the
extra losses, and it grows with temperature.

Attempt 1. The lvt pair was widened to 240/0.15, the pfet coupling capacitor
raised to 1.57 pF (0.78 of the swing), the bank switches widened to 140 and
280 um, the tail raised to 1:33 (6.6 mA), and the varactor bias made to fall
with temperature (an lvt diode). The sign-off run of .ci/run gave 0.37 V at
ss, 125 C and 0.44 V at -40 C, band 3 at VTUNE 0.3 V, with mismatch.

Attempt 2. Schematic sweeps of the core alone at the four corners that bound
the rows (ss at both temperatures for the amplitude, ff at -40 C for the top
and at 125 C for the bottom and the overlap) showed that the coupling of the
varactor mattered most: a 7.2 pF block in place of 12.8 pF raised the
amplitude at ss, 125 C from 0.36 to 0.51 V, because the varactor gates swing
less into accumulation, at the cost of tuning range. The tail current was made
to follow the band (27 units in band 0, 36 in band 3), which gives band 3 the
current it needs and keeps band 0's large swing, and with it the varactor's
swing-dependent C, down. The varactor bias became VDD/5 from a poly divider,
flat over temperature and rising with VDD, which adds C at the fast corner's
1.98 V and removes it at the slow corner's 1.62 V. Seven varactors a side,
0.65 pF bank units and 0.45 pF of fixed MIM a side place the bands. Raising the
varactors' source and drain to 0.2 V with the gate bias at 0.55 V was tried
and gave more tuning per area but less amplitude, so it was not kept. The
sign-off schematic runs give 0.495 V at ss, 125 C, band 0, VTUNE 0.3 V in the
worst of the row's 20 runs (10 mismatch samples at each temperature end; 19
meet 0.5 V), 0.70 V at -40 C, and 14.4 mW at tt. The band edges are met with 4.5 MHz to spare at the top (ss) and 10 MHz at
the bottom (ff, 125 C), so any further gain must come from less loss rather
than from a trade against tuning range.

Attempt 3. Band 0 was then the weaker band at ss, 125 C, VTUNE 0.3 V, so one
tail unit moved from the B0 segment to the fixed part (28, 30, 34 and 36 units
in bands 0 to 3). The top frequency that band 0's larger swing costs was won
back by widening the bank units to 18.5 um, which lowers band 3, and by
trimming the fixed MIM to 14 um a side, which raises every band. Schematic
runs with signoff sim give 0.5205 V at ss, 125 C in the worst of 10 mismatch
samples and 0.72 V at -40 C, with the band edges met by 15 MHz at the top (ss,
-40 C) and 16 MHz at the bottom (ff, 125 C), and 27 MHz of overlap at the
least. The margins are small, so these rows must be checked again on the
extracted core.

3. Bins of the kit's models
===========================

A 1450 um tail in one instance gave "could not find a valid modelname".

Cause. The pfet_01v8 bins end at 1010 um of total width, whatever nf is.

Fix. The tail and the varactors are split into instances of 1000 um or less.

4. Operating point of a transient started with uic
==================================================

The first oscillator decks started with `uic`, so the tail gate started at
0 V, swung to 1.2 V and took 20 ns to settle, during which the kick decayed and
the oscillator stayed off at VTUNE 0.3 V.

Fix. Every bench starts from the operating point with `.ic` on the tank nodes
and without `uic`. Note that the operating point then carries the inductor
current that the forced tank voltage drives through the spiral's 3.6 ohm, so
the start-up bench's 1 mV seed acts as a larger kick, of about 7 mV. Its
seeded noise current starts the growth in any case.

5. Control-block comparisons in ngspice
=======================================

In an ngspice control block, `>` and `<` redirect output and input, even in
`if` and `let`. A condition written with them is always true and creates a
file. The decks use `gt`, `ge`, `lt` and `le`.

6. Operating points found by gmin stepping
==========================================

In every whole-macro bench Newton's method failed on the operating point,
which ngspice then found by gmin or source stepping, and in one amplitude
sample of the sign-off run only by its transient fallback. The test-mode bench
at tt failed all three and converged only with the prescaler's gated rail held
at the supply by .ic. The causes were found by running the operating point of
the whole macro with gmin stepping, source stepping and the transient fallback
turned off (optran 1 0 0 0 0 0), so that ngspice lists the nodes that did not
settle, and by replacing one block at a time with a stub. There were three.

Cause 1, prescaler. With TM low the header is off, so the gated rail floated
(0.55 V at tt, 27 C, set by leakage), and with the clock static the TSPC nodes
had no DC path. Newton's iterates on them reached 138 V at tt, 27 C. With TM
high the header holds the rail, but the clock is still static at the operating
point, so in each flip-flop some node floats whichever level the clock has.

Cause 2, buffer. Each enable footer (lvt, 3/0.15) is a switch that carries the
input stage's current at a VDS of about 16 mV. Below about -36 C Newton's
method cycles on such a switch between two iterates. At tt, -40 C the buffer's
input node alternated between 1.13 and 0.24 V and the footer's drain between
0.38 and -0.91 V. A single nfet_01v8 of 3/0.15 with its gate at 1.8 V, fed from
1.8 V through 30 kOhm, does the same at tt below -36 C, and converges at -35 C
or at L 0.18. This alone made every whole-macro operating point at -40 C need
gmin stepping.

Cause 3, core. In bands 1 to 3 the bank switches and their pull-downs (L 0.15)
are on at VDS = 0, and at tt and ff, -40 C Newton's method cycles on them in
the same way. In the core alone at tt, -40 C, band 3, bank0p alternated between
0.42 and -1.69 V. This is why the cv bench needs source stepping there.

Fix. While TM is low a minimum nfet empties the gated rail, and minimum nfets
hold at VSS the three nodes of each flip-flop that drive gates (a, b and qb)
and both inverter outputs, so that every prescaler device has VGS = 0. They
leak under 0.1 nA each with TM high. The prescaler bench still reads 16 at
1.7, 2.0, 2.3 and 2.4 GHz at ss, 1.62 V, -40 C, and fails between 3.0 and
3.3 GHz as before. The buffer's footers are 3.6/0.18. The test-mode bench
raises TM at t = 0, as the tester does, so its operating point is the cleared
prescaler, from which the rings start once the rail is up. It gives COUNT 41
against 40.3 at tt, 39 against 39.4 at ss and 42 against 41.8 at ff. No
operating point is taken with TM high and a static clock, since a dynamic
divider has no defined state there. Weak keepers on the TSPC nodes made
Newton's method fail more often, and the leak to VSS that helps it (10 MOhm to
1 GOhm on each node) cannot be drawn small. With the clamps the planted
narrow-header fault reads 20 and 26 at 2.0 and 2.3 GHz at ss, -40 C (17 and 22
before), so the prescaler bench's window now measures ratios up to 32.

Every whole-macro bench now converges by Newton's method alone at tt, 27 and
125 C, at ss at both temperature ends and at ff, 125 C, and so does the
prescaler bench at every corner. At tt and ff, -40 C every operating point in bands 1 to 3
still needs dynamic gmin stepping because of cause 3 (9 of 12 in the bands
bench, band 3 in dcop, 33 of 44 in the sweep at ff), and the core alone in the
cv bench needs source stepping in band 3. The bank switches were not
changed. The operating-point item was closed instead, once every log of the
sign-off run had been read and none fell back to a transient operating point,
because gmin or source stepping completes wherever Newton's method alone
does not.

7. Varactor bias: settling, noise and the supply
================================================

The varactor gates were biased at VDD/5 from a 457 kOhm divider (73 kOhm
Thevenin, 0.8 pF) through 19 kOhm a side. After a 0.1 V VTUNE step in band 1
at tt the frequency moved 7.8 MHz at once and another 1.2 MHz over the next
1.3 us, because the VTUNE step pulls the gate nodes and the shared bias node
through the varactors. The 19 kOhm resistors, with the 12 pF of each gate node
a pole near 700 kHz, left about 10 nV/rtHz on each gate at 1 MHz. Since the
bias followed VDD, the band edges moved with the supply, and crossings of a
fast corner at 1.62 V or a slow one at 1.98 V lost the margin that the locked
corners' pairing gave (the slow corner at 1.98 V, -40 C read 2.1489 GHz at
the top of band 0).

Fix. The bias is now half the VGS of an nfet_01v8_lvt replica fed with one
tail unit, at about the pair's current density, through a 2.7 and 2.9 kOhm
res_high_po divider (3.4 kOhm and a ratio of 0.55 after note 8), and
reaches each gate through 1 kOhm. It gave 0.355 V at tt, 27 C, follows the tank common mode over process and temperature, and
does not follow the supply. The tuneport bench measures the settling, the
VTUNE pin capacitance and the gate noise as a phase-noise contribution.
With this bias, the band edges at 1.62 and 1.98 V differ by under 3 MHz at
the slow corner at -40 C and at the fast corner at 125 C (whole analog macro
on the schematic, bands 0 to 3 at VTUNE 0.3 and 1.3 V, outside CI), and
supply pushing at tt fell from 29.8 to 6.5 MHz/V (pushing bench on the
schematic).

The tail and the tank were then re-sized twice more for the drawn core
(note 8). The replica and the larger tail raise the power at tt, 1.8 V, 27 C
in band 3 from 14.4 to 15.4 mW.

8. Bands and amplitude on the extracted core
============================================

The first drawing of the core, with the sizes of note 7 (seven varactors and
four block units a side, 11.5 um fixed MIM, 19 um bank units), moved every
band down by about 8%: bands at tt, -40 C read 1.6309 to 2.0135 GHz
extracted against 1.7093 to 2.1947 GHz on the schematic. Magic's extraction
put 0.88 pF of wiring on each tank node (155 fF to VSS, 67 fF to the tail,
46 fF to the other tank node and 380 fF beside the block MIMs to the
varactor gate) and 1.18 pF more on each varactor gate node (534 fF to VSS
and 262 fF to VTUNE, from the finger array and the MIM bottom plates over
it), against the 72 fF a side that the plan allowed. The fixed MIM alone
could not take it back, and the parasitic C on the gate nodes cost tuning
range, so that the bands no longer overlapped at the fast corner.

Attempt 1. The first folded view was simulated with device sizes edited in
its netlist (whole analog macro, outside CI, bands at ss, 1.62 V, -40 C and
ff, 1.98 V, 125 C, amplitude at ss, 125 C). Fewer varactors barely change the
tuning range, because the block in series limits it, but remove C: from
seven to five a side raised band 0 by 98 MHz. Each further 30 um block unit
a side bought about 19 MHz of overlap at ff, 125 C and cost about 66 mV of
amplitude at ss, 125 C; a bias ratio of 0.6 in place of 0.55 bought 5.6 MHz
for 17 mV; varactors of L 0.35 in place of 0.5 gave 60 mV more amplitude and
20 MHz less overlap. So the amplitude at ss, 125 C and the overlap at the
fast corner trade against each other at nearly the same rate whichever knob
is turned.

Attempt 2. Four varactors and five block units a side, a bias ratio of 0.55,
a 6 um fixed MIM, 19.25 um bank units, bank switches of 175 and 350 um and a
tail of 32, 34, 36 and 38 units were drawn and extracted (each varactor gate
node now carries 390 fF to VSS and 168 fF to VTUNE). The bands bench on the
extracted core gave 1.8506 GHz at the bottom at ff, 1.98 V, 125 C, 0.6 MHz
over the band_low limit, with the top at 2.1695 GHz at ff, -40 C.

Attempt 3. The bank units were widened to 19.5 um and the fixed MIM to 7 um.
On the extracted core the bands bench gives 1.8401 GHz at the bottom (ff,
125 C), 2.1635 GHz at the top (ff, -40 C; 2.1735 GHz at ss, -40 C) and
8.75 MHz of overlap at the least (ff, -40 C), and the amplitude bench
0.5122 V in the worst of its 20 runs (ss, 1.62 V, 125 C, ten mismatch
samples). The margins are 10 MHz, 14 MHz, 8 MHz and 12 mV.

9. Crossings of the specification's ranges
==========================================

The specification's ranges allow every process with either passive corner and
either supply end, while the locked corners pair the slow process with res
and cap high at 1.62 V and the fast one with res and cap low at 1.98 V.
``make crossings`` (tools/crossings.tcl) runs each block's bench at tt, ss
and ff, each with res and cap high and with res and cap low, at 1.62 and 1.98
V and at -40 and 125 C, and writes every figure and every row's verdict into
build/crossings/crossings.md. It was run once, outside CI, on the core of
attempt 3 of note 8 (extracted view), as 74 runs of ``signoff sim``: bands at
all 24 crossings and both temperature ends, amplitude (no mismatch samples)
at tt, ss and ff with both passive corners, and at ff, 1.62 V, 125 C with
both passive corners the prescaler, peakdet, startup, dcop, cv, stress,
tuneport and testmode benches, with pushing at 27 C. Every run gave its
figures. The sf and fs processes were run after it with ``tclsh
tools/crossings.tcl -processes "sf fs" -folder build/crossings/sf_fs``, as 20
runs (bands at their 16 crossings and both temperature ends, pushing at 27
C). Every row is met there, with 1.8331 GHz at the bottom (fs, low, 1.62 V,
125 C), 2.1613 GHz at the top (fs, high, 1.98 V, -40 C), 9.48 MHz of overlap
(sf, low, 1.98 V, 125 C), 0.987 of VDD of output swing (sf, low, 1.62 V, -40
C) and 17.3 MHz/V of pushing (fs, low).

The table gives the worst figure of each row over the crossings.

+----------------+---------------------+---------------------------------------+--------+
| Row            | Limit               | Worst figure and crossing             | Result |
+================+=====================+=======================================+========+
| band_low       | at most 1.85 GHz    | 1.8425 GHz, ff, low, 1.62 V, 125 C    | met    |
+----------------+---------------------+---------------------------------------+--------+
| band_high      | at least 2.15 GHz   | 2.1564 GHz, ff, high, 1.98 V, -40 C   | met    |
+----------------+---------------------+---------------------------------------+--------+
| band_overlap   | at least 1 MHz      | 8.75 MHz, ff, low, 1.98 V, -40 C      | met    |
+----------------+---------------------+---------------------------------------+--------+
| output_swing   | at least 0.9 of VDD | 0.974, ss, low, 1.62 V, -40 C         | met    |
+----------------+---------------------+---------------------------------------+--------+
| amplitude      | at least 0.5 V      | 0.4689 V, ff, high, 1.62 V, 125 C     | missed |
+----------------+---------------------+---------------------------------------+--------+
| prescaler      | 15.95 to 16.05      | 16 at every fin                       | met    |
+----------------+---------------------+---------------------------------------+--------+
| function       | at most 1 count     | 0.097 count                           | met    |
+----------------+---------------------+---------------------------------------+--------+
| startup        | at most 150 ns      | 20.8 ns                               | met    |
+----------------+---------------------+---------------------------------------+--------+
| pushing        | at most 150 MHz/V   | 21.5 MHz/V, ff, low                   | met    |
+----------------+---------------------+---------------------------------------+--------+
| peak_detector  | at most 10%         | 11.67%, ff, low, 1.62 V, 125 C        | missed |
| (stretch)      |                     |                                       |        |
+----------------+---------------------+---------------------------------------+--------+
| tune_settle,   | 95%, 25 pF,         | 98.6%, 13.84 pF, -123.67 dBc/Hz       | met    |
| vtune_cin,     | -120 dBc/Hz         |                                       |        |
| bias_noise     |                     |                                       |        |
+----------------+---------------------+---------------------------------------+--------+
| oxide_stress,  | 1.98 V, 0.1 V,      | 1.343 V, 0.475 V, 0 steps             | met    |
| tail_headroom, | 0 steps             |                                       |        |
| cv_monotonic   |                     |                                       |        |
+----------------+---------------------+---------------------------------------+--------+

The bands cover 1.85 to 2.15 GHz at both supply ends of every process and
passive corner, with 7.5 MHz to spare at the bottom, 6.4 MHz at the top and
8.75 MHz of overlap. The amplitude falls under 0.5 V at the fast
process with res and cap high at 1.62 V and 125 C, in band 3 at VTUNE 0.3 V
(0.5218 V at 1.98 V). The specification states the amplitude at the slow
corner, where every crossing is met (0.5222 V at the least, ss, high, 1.62 V,
125 C), so no locked row fails, but the case is listed in signoff/pending as
crossing_amplitude. The peak detector's stretch row is missed at the fast
process with res and cap low at 1.62 V, 125 C, and is listed as
crossing_peak_detector.

With all five blocks drawn, the bands and amplitude benches were run again
at the 24 crossings of tt, ss and ff outside CI (``make crossings
CROSSING_BENCHES="bands amplitude"`` on commit c212301 for the bands, and
``tclsh tools/crossings.tcl -benches amplitude`` on commit b552ebc for the
amplitude, whose first run could not read the figures because the settled
reading then printed a measure of its own). The bands hold at every crossing:
1.8423 GHz at the bottom (ff, low, 1.62 V, 125 C), 2.1567 GHz at the top (ff,
high, 1.98 V, -40 C), 8.82 MHz of overlap (ff, low, 1.98 V, -40 C) and 0.9252
of VDD of output swing (ss, low, 1.62 V, 125 C). The amplitude, now read
settled, is 0.5175 V at the least at the slow process (ss, high, 1.62 V,
125 C) and 0.5077 V at tt, high, 1.62 V, 125 C, and misses again at ff, high,
1.62 V, 125 C with 0.4675 V, which stays in the pending list (design note 13).
The other blocks' benches were not run at the crossings this time.

With the new tuning network (notes 23 to 25) the bands and amplitude
benches were run at the 24 crossings of tt, ss and ff once more, outside CI
(``tclsh tools/crossings.tcl -benches "bands amplitude"``, one instance for
each process, on the extracted blocks of commit d297504, whose circuit is
that of the CI run of commit 9eedb7b). The bottom edge holds at every
crossing, with 1.8364 GHz at the most (ff, low, 1.62 V, 125 C), the least
overlap is 8.90 MHz (ff, low, 1.98 V, -40 C) and the least output swing
0.913 of VDD (ss, low, 1.62 V, 125 C). The top edge misses at one crossing:
2.1467 GHz at ff with res and cap high, 1.98 V, -40 C, 3.3 MHz under the
limit, against 13.2 MHz of margin at the locked corners. It stands in
signoff/pending as crossing_band_high. A smaller fixed MIM raises the top
edge by some 0.43 MHz and the bottom edge by 0.23 MHz per um^2 of its area,
so about 14 um^2 less (17.3 instead of 17.7 um) would clear the crossing by
2.7 MHz and leave some 11 MHz at the bottom of the locked corners; it was
not tried. The amplitude misses at ff with res and cap high at 1.62 V and
125 C as before, now with 0.4683 V (0.5072 V at tt, high, 1.62 V, 125 C and
0.5208 V at ss, high, 1.62 V, 125 C), and crossing_amplitude keeps its
pending row with this figure, now as missed, since the three attempts of
note 13 were made on the earlier core.

Cause of the top-edge miss. The locked fast corner pairs ff with low
passives, against which the fixed MIM was trimmed (note 25). With high
passives, and so more MIM capacitance, at ff, 1.98 V, -40 C the top edge
sits 16.5 MHz lower (2.1467 against 2.1632 GHz), more than the 13.2 MHz kept
at the locked corner.

10. Tune-port settling read from unsettled runs
===============================================

The first tuneport bench took the frequencies before and long after the VTUNE
step from two short runs (to 18 ns, then to 116 ns, each from the operating
point) and the frequency 200 ns after the step from a third, longer run. At
tt, 27 C on the schematic it read 88% and then 9% of the final step.

Cause. Once the core oscillates, the varactor bias node settles some 10 mV
above its operating point over the first 200 ns (0.3426 to 0.355 V at tt in
band 0), and the frequency drifts with it, by 1.8 MHz in band 0 and some
12 MHz in band 1, where the 0.1 V step itself moves it by 12 MHz. The short
runs measured the drift, not the step.

Fix. One run holds VTUNE at 0.8 V for 250 ns, steps it, and reads the
frequency over the 16 ns before the step, 200 ns after it and 500 ns after
it. The same core then read 98.05% at tt, 27 C (schematic), and the rows on
the extracted core read 98.19% at the least (sign-off run of .ci/run).

11. Real-number model against the transistors
=============================================

The first fit of the model took the varactor branch as the MIM block in
series with a lossless gate node. The gate node's C came from .ac of the whole
macro at its operating point, as the block's admittance times 1/r - 1, where r
is the share of the tank swing that reaches the gate. Against transients of
the whole macro on the extracted core it read 0.15% to 2.1% high at tt and
-0.4% to 2.0% at ss, -40 C, with the largest errors at the VTUNE ends.

Cause. The gate node's Q is 1 to 6 at 2 GHz (the kit's pfet model has a body
resistance network, and the channel's loss in accumulation is high, design
note 1). A lossy node in series with the block shows the tank more capacitance
than its own C, most of all in accumulation, at low VTUNE.

Fix. The model carries the gate node's loss as a Q that is a straight line in
the gate-to-well voltage, and the branch's C and conductance are taken from
the complex series connection, both averaged over the sine at the gate with
the cos^2 weight of the charge's fundamental. The C-V is a tanh with a linear
term, fitted over VTUNE from -0.2 to 1.8 V without the 0.8 V point. The model
then reads 0.65% (tt), 0.70% (ss, -40 C) and 0.48% (ff, 125 C) at mid-tune,
the worst of the four bands (model bench in the CI run of commit 5d0d6bb). In the runs
outside the sign-off the same form stays within 1.7% at the VTUNE ends, where
it reads high at 1.3 V at every corner, so its Kvco near the top of VTUNE is
somewhat steeper than the transistors'.

Three large-signal corrections were tried and dropped, each fitted to
transients at VTUNE 0.3 and 1.3 V: a shift of the C-V in voltage, a constant
or amplitude-dependent extra capacitance, and a scale on the gate swing. At
ss, -40 C none did better at mid-tune than the model without them (about 0.9%
there in those runs), so the model keeps only what block simulations give.

Two traps were met on the way. Plain ngspice runs outside the sign-off read
the frequencies some 0.3% apart from the sign-off's, because the sign-off's
.spiceinit sets ngbehavior=hsa. The model bench runs under the sign-off, which
points ngspice at the same .spiceinit. A first version of the bench wrote its
waveform files into the project's root, because ngspice writes into its
working folder, so the bench now works in its run folder.

The transients against which the model is judged use the bands bench's
window, 6 to 16 ns after a settled start, while the varactor gate nodes
settle over some 200 ns once the core oscillates (note 10). Two 400 ns runs at
the band edges, outside the sign-off, show how far the window lies from the
settled frequency. Band 0 at VTUNE 1.3 V (ff, 1.98 V, -40 C) reads 2.16318 GHz
in the window and 2.16278 GHz at 384 to 394 ns. Band 3 at VTUNE 0.3 V (ff,
1.98 V, 125 C) reads 1.83986 and 1.83599 GHz, so the settled bottom edge lies
0.2% lower, on the safe side of band_low.

12. Peak detector transfer on the extracted core
================================================

The ATEST transfer, 3.2 V(ATEST) + 0.04 V, was set with the first circuits,
before the core was drawn. On the extracted core every reading at the
sign-off corners fell low, by 4.1% at tt, 3.1% at ss and 6.8% at ff (sign-off
run of commit d61e578 on 2026-12-25, extracted core), and the crossing at ff with res and cap low,
1.62 V, 125 C read 11.7% low (design note 9), over the stretch row's 10%.

Cause. The extracted core's tank carries more capacitance and a lower
amplitude for the same ATEST, so the followers' operating point moved against
the replica, and a transfer fitted on the schematic no longer centres the
error.

Fix. The transfer was fitted again by least squares on the three sign-off
corners' readings (tt, ss and ff at their own temperatures, extracted core):
2.84 V(ATEST) + 0.18 V. The readings there fall within 0.3%, and the crossings
read 3.6% (ff, low, 1.62 V, 125 C) and 8.3% (ff, high, 1.62 V, 125 C, which
reads high), both under 10% (``signoff sim`` at those crossings, outside CI).
The circuit is unchanged. Because the transfer is fitted at the sign-off
corners, the row peak_detector there shows the fit's residual, and the
crossings are the independent check of it.

13. Amplitude at the fast process with high passives and 1.62 V
===============================================================

At ff with res and cap high, 1.62 V and 125 C the amplitude bench reads
0.4689 V in band 3 at VTUNE 0.3 V on the extracted core (design note 9),
against 0.5 V. The specification states the amplitude at the slow corner,
where every crossing holds, so no row of the specification fails. The case
stays open in the pending list with this figure.

Analysis. The amplitude there is set by the tail current against the tank
loss, and the tank loss at VTUNE 0.3 V is highest, because the varactor gates
sit in accumulation where the channel's loss is high (design note 11 gives the
gate node a Q of 1 to 3 there). The model bench at that crossing gives a tank
Q of 3.2 in band 3 at VTUNE 0.8 V. Raising the amplitude by the 6.6% needed
takes about 6.6% more tail current in band 3, some 0.5 mA, which the power
row, with 0.55 mW to spare at tt in band 3, cannot pay for. Less accumulation
at VTUNE 0.3 V lowers the loss but also the capacitance that holds band_low at
ff, 125 C, which has 9.9 MHz to spare.

Three attempts were run, each on the core's schematic (``signoff sim
--schematic`` at the crossing, 125 C, without mismatch, and the power and
bands benches at their sign-off corners), because the schematic core runs
about 0.04 V higher in amplitude and 120 MHz higher in frequency than the
extracted one, and the deltas are what matter. The schematic baseline reads
0.5093 V at the crossing, 15.53 mW at tt and 1.9587 GHz for the lowest
frequency at ff, 125 C.

1. Two more tail units with B1 (segment 300 um, 40 units in band 3): 0.5381 V
   (+5.7%, about 0.496 V on the extracted core), but 16.20 mW at tt, which
   misses the power row's 16 mW.
2. Varactor bias at 0.50 of the replica's VGS instead of 0.55 (lower divider
   leg 8.6 um): 0.5213 V (+2.4%, about 0.480 V extracted), with the lowest
   frequency 6.2 MHz higher and the overlap at ff, 125 C 7.2 MHz smaller,
   which would leave band_low 3.7 MHz of margin and an overlap near 2 MHz at
   ff, 125 C on the extracted core.
3. nfet pair at L 0.18 um, for less output conductance: 0.4892 V (-3.9%).

None reaches 0.5 V within the power row. A core with shorter varactors (the
channel loss falls with the square of L) would need new blocks, a new bank and
a new drawing, and is left for a later revision. Read settled on the five
drawn blocks (design notes 9 and 16), the case gives 0.4675 V, which is now
the best figure.

14. CI time of a planted fault
==============================

The first circuit fault that moves a figure of the model drew and netlisted
the bank's MSB with one unit. It was caught by band_low, but its row reruns
the bands bench at all six corner and temperature runs, and with the layout
rebuilt the fault stage took some 8 minutes. A clean-clone run of commit
893e808 on 8 cores took 32 minutes 48 seconds while the machine ran slower,
over the 30 minutes that CI aims at.

Fix. The fault now shortens the tail arrays to 28 units in both views, which
lowers the tail current that the model fits, and the core's own row
core_amplitude catches it in two runs of under a minute (0.4586 V at ss,
125 C). The fault stage of signoff/irivco.toml fell to 81 seconds, and the
clean-clone run of commit 5cacaf8 took 21 minutes 26 seconds.

15. Tail mirror diode and the core's supply drop
================================================

The tail mirror's diode sat in vco_bias, at its own pin, while the tail's
7.6 mA reached its sources through 1 um met3 bars and met2 row buses. By hand
the tail sources sat some 7 to 8 mV under the core's VDD pin, which at a gm/I
of about 7 per volt is some 5% less tail current than the mirror ratio gives,
and the amplitude follows the tail current one for one.

Fix. The diode (50/0.5, 10 fingers of 5 um) is drawn in the core as the two
slots beside the axis in the middle row of the tail array, five fingers in
each, on the same row buses as the tail segments, with its drains on a piece
of that row's tail bus joined to the vbp bus. vco_bias keeps the IREF
steering, the dummy diode and the bleed. A met4 plate covers the tail array on
its vdd bars and on via stacks at eight points of every row's vdd bus, and two
legs 12.5 um wide, met3 and met4 joined by via3 along their whole length,
bring VDD from the bottom edge past the control rows.

One extraction of the drawn core with resistance (parasitics = "rc", outside
CI, commit 4135559's drawing) was simulated at its operating point with the
schematic bias block and the spiral, at tt, 1.8 V, 27 C, band 3, IREF 200 uA
(7.75 mA from VDD). The nodes of the vdd metal over the tail array span 0.48
mV (1.79848 to 1.79896 V). The source terminals of the 320 tail fingers read
1.79468 to 1.79675 V, 1.79624 V on average, and those of the diode 1.79619 V,
so the diode sees the tail's own supply within 0.05 mV. The 1.3 mV between the
buses and the source terminals is each finger's own diffusion and contact, the
same for diode and tail since both carry 20 uA a finger. Magic's extraction
attaches the port to one point of the net, so the drop from the macro's strap
to the legs is not read from it; by hand the legs (met3 and met4 in parallel,
2.5 squares each side) add about 0.25 mV. The first drawing with narrower
legs and a single via3 row put the tail sources 4.7 mV under the port node,
with the diode again within 0.03 mV of the tail.

With the diode gone from vco_bias, whose drawing is simulated from its
extraction, the dcop bench lost the device probe from which it read the
tail unit's VDSAT, and tail_headroom gave no value in the first sign-off run
on the drawn blocks (irivco.toml outside CI, commit 4663547). The bench now
sets a tail unit of its own, apart from the macro, to the tail's gate-source
voltage after the operating point and reads its VDSAT: 0.1892 V of margin at
ss, -40 C against 0.1901 V before (CI run of commit b552ebc).

16. Amplitude read before the bias nodes settle
===============================================

The amplitude, core and model benches read the tank 6 to 16 ns after the
kick. A 300 ns run of the amplitude bench's worst case (ss, 1.62 V, 125 C,
band 3, VTUNE 0.3 V, no mismatch, extracted core, commit e5dba43's core with
the drawn bias, buffer and detector) reads 0.5227 V at 6 to 16 ns, 0.5069 V at
30 to 40 ns and 0.5167 V at 284 to 300 ns.

Cause. The AC-coupled bias nodes carry no DC current once the tank swings, so
they settle at their operating point, but the swing shifts their mean at once
through the varactors' and the pfets' nonlinear capacitance, and they take a
long time to return. In that run the varactor gates and their bias node
started 28 mV above the operating point (0.404 V against 0.376 V) and returned
with a time constant near 70 ns (1.7 kOhm from the divider and the feed
resistors against some 50 pF of gate nodes), the pfet pair's gates started 90
mV up and settled within 30 ns, and VTUNE, behind the loop filter's 1 kOhm,
started 30 mV up and settled within 100 ns.

Fix. The benches start every such node (the varactor gates and their bias,
the pfet pair's gates, the bank plates and VTUNE) from a preset
(benches/settled_tank.sp). An operating point gives each node's level, a 6 ns
run gives its mean over 3 to 6 ns, and the reading run starts it as far on the
other side of its operating point, so that its mean sits at the operating
point from the start. The tail node, whose level under the swing is not its
operating point, settles within 30 ns by itself, so the reading is taken 30
to 40 ns after the kick. Against 300 ns runs of the same cases the readings
are within 0.3%: 0.5176 against 0.5167 V (ss, 125 C, band 3, VTUNE 0.3 V),
0.5525 against 0.5523 V (band 0, VTUNE 0.3 V), 0.7400 against 0.7408 V (ss,
-40 C, band 3, VTUNE 0.3 V) and 1.1189 against 1.1188 V (ss, -40 C, band 0,
VTUNE 1.3 V). With presets but the 6 to 16 ns window the same worst case read
0.5226 V, 1.1% high, which is why the later window is kept. Each case costs
about 2.5 times its former run. The model bench's mid-tune transients use the
same presets. The peak detector bench keeps its own 170 to 190 ns window,
where the same 300 ns run reads the tank 0.3% low, because its row compares
ATEST with the tank at the same instant.

With the row's ten mismatch samples read settled, the amplitude row's worst
is 0.5115 V (ss, 125 C, sample 1, CI run of commit b552ebc), against 0.5122 V
read 6 to 16 ns after the kick in the CI run of commit 5d0d6bb, and against
0.5066 V that a settled reading of that earlier design gives (the design
review's R4-1). Read the same way, the design with five drawn blocks and the
mirror diode in the tail array is 4.9 mV higher than the earlier one, so the
margin of 11.5 mV against 12.2 mV before is lost to the settled reading, not
to the circuit.

17. Output buffer drawn, at the slow corner
===========================================

On the first extraction of the drawn buffer the case at ss, 1.62 V, -40 C and
2.3 GHz failed outright (its own configuration, buffer bench, on a first
drawing that was not committed). The second
stage's output reached only 0.86 V, the drivers stayed high, both outputs were
flat and the prescaler on psin did not divide.

Cause. The second stage had the chain's highest fan-out, about 22 fF on a 1 um
nfet, and the drawn wiring added 4 to 7 fF each on its input and output.
Compacting the rows cut the wiring on those nodes from 6.1 and 7.4 fF to 4.3
and 4.6 fF, but even a third of those parasitics left the case failing.

Fix. The second stage was widened (nfet 1.5 um, pfet 4 um at L 0.35) with its
trip point near the input stage's bias, which shortened its output's low
phase, so the tap's regular-Vt pull-up was doubled to 1.68 um to keep psin at
full swing. The drawn buffer then swung 0.973 of VDD at the least (ss), and
its current at tt, 2.3 GHz rose from 1.25 to 1.30 mA (its own configuration on
the extracted buffer, commit a2ab521).

In the whole macro the same buffer then missed the output_swing row at ss,
1.62 V, 125 C, where its own configuration does not run: 0.8958 of VDD on OUTP
in band 0 at VTUNE 1.3 V (2.196 GHz), in the sign-off run of irivco.toml on
commit 4663547 outside CI. The later stages switched off-centre there (the
second stage's output high 53% of the time, the third's 43%, OUTP 62%), and
the short low pulse was too brief for the output nfet to pull 65 fF to
ground, so OUTP bottomed at 0.16 V. The second stage was narrowed to 1.3 and
3.4 um, which puts its trip point between the duty errors of the hot and the
cold case, and the output nfet widened to 4.6 um (2 x 2.3). The macro then
reads 0.9427 at ss, 125 C and 0.975 at ss, -40 C, and the buffer's own row
0.934 at ss (signoff sim of the bands bench and signoff run of the buffer's
configuration, outside CI, commit c212301). The buffer takes 1.03 mA in the
macro at tt, almost all of it to charge capacitance (some 0.43 mA for the
65 fF loads and 0.18 mA for the first stage's bias), so the power row reads
15.80 mW against 15.45 mW with the schematic buffer: 0.20 mW of margin
instead of 0.55 mW, because the drawn wiring is charged at 2 GHz. A longer
first-stage nfet saved 20 uA but made the buffer's swing at -40 C swing
between 0.53 and 0.98 of VDD for 0.1 um changes in its neighbours, so it was
not kept.

18. Peak detector drawn: tank load and transfer
===============================================

The first drawing of the detector put the tank on the coupling MIMs' bottom
plates. Their met3 capacitance to the substrate (2.35 fF) and the met4 over
met3 plate overlap that Magic extracts beside the MIM device (5.1 fF) gave
about 8.2 fF a side, over the 8 fF budget. The MIMs were turned, so that the
tank sits on the top plate, brought out through a met4 tab and met5 above the
unit, and the bottom plate's substrate capacitance loads the follower's gate
instead: 6.96 fF a side (extraction of commit d6084a0). DRC also keeps met3
of other nets 1.34 um from a MIM
(Magic), so the hold and ATEST lines pass the MIMs in met2.

The ATEST transfer had been fitted by least squares on the whole macro's own
sign-off corners, so the macro's peak_detector row there showed only the
fit's residual. It is now taken from the drawn detector's own bench at tt,
27 C, driven at 2 GHz through the tank's impedance with 0.5, 0.7 and 0.9 V
peak (tank 0.4990, 0.6986 and 0.8982 V against ATEST 0.1427, 0.1945 and
0.2499 V, ATEST read over 280 to 300 ns): amplitude = 3.721 V(ATEST) - 0.0295
V, within 0.7% at those points (signoff run of the detector's configuration,
commit d6084a0, extracted detector). The detector's own row then reads 2.06%
at ss and 2.66% at ff at the worst, and the macro's row at every corner
judges the transfer independently (5.20% at the worst, ff, in the CI run of
commit b552ebc). A 600 ns run at ss showed ATEST settling with a time
constant of about 25 ns, so the detector's bench reads 280 to 300 ns.

19. Bands on five drawn blocks
==============================

With the drawn buffer (10.0 fF a side on the tank) and detector (7.0 fF) in
the macro, the bands bench at ff, 1.98 V read 1.8382 GHz at the bottom (125
C) and 2.1605 GHz at the top (-40 C) with 8.91 MHz of overlap, against 1.8400
and 2.1640 GHz in the CI run of commit 5d0d6bb (extracted core, the other
blocks as schematics): the total margin fell from 24.0 to 22.3 MHz. Fixed MIMs of 6.7 and then 6.5 um a side (from 7 um) re-centred the
bands to 1.8399 and 2.1632 GHz with 8.79 MHz of overlap (signoff sim of the
bands bench at ff, commit e5dba43; 1.8399 GHz, 2.1632 GHz and 8.82 MHz in the
CI run of commit b552ebc). The bottom margin is back at 10.1 MHz,
but the top has 13.2 MHz against 14 MHz before. The 17 fF a side that the two
drawn blocks add to the tank compresses the tuning range by about 0.7 MHz
over the two edges, which a re-centring cannot restore, so the top edge keeps
0.8 MHz less margin than before.

The bleed resistor of the bias block (1000 um of res_high_po_0p35) is drawn
as a snake of 46 legs. Magic extracts the snake longer than the sum of its
legs, and an unrounded leg length made the generator draw a shorter snake
(967.69 um from legs of 21.739 um), so the legs are 21.70 um, which extract
as 999.9 um.

20. Varactor bias noise where the tuning is steepest
====================================================

The bias_noise row took the gate nodes' noise at VTUNE 0.8 V in band 1 and
multiplied it by the gain of a 0.1 V step from 0.8 V, while the model took its
own gain at mid-tune, and the two differed by 5 dB in band 0 at ss, -40 C.
Both now use one method (benches/biasnoise.sp and the model bench): the
noise of each varactor gate and of their difference by .noise at VTUNE 0.35 V,
times the gain between 0.3 and 0.4 V, where the tuning is steepest at every
corner (the datasheet's Kvco table), in bands 0 and 1. The row then reads
-111.8 dBc/Hz at ss, 1.62 V, -40 C in band 0 (gain 653 MHz/V, 6.14 nV/rtHz on
each gate, 5.20 nV/rtHz in their difference) and -113.96 dBc/Hz at 125 C
(signoff sim of the biasnoise bench, commit c25c36c, extracted core), against
its limit of -120 dBc/Hz. The gain there is four times the 165 MHz/V of the
former reading point, which is 12 dB.

Analysis. A .noise of one gate at 1 MHz with every device's share (schematic,
ss, -40 C, band 0, VTUNE 0.35 V) gives 6.2 nV/rtHz, of which the gate's own
1 kOhm feed resistor gives about a quarter of the power, the bias divider
about a quarter, and the mirror diode, the replica's tail unit and its lvt
diode, whose noise reaches the divider through vrep, most of the rest. The
common part of the two gates, which moves both varactors together, is about
5.6 nV/rtHz. At 1 MHz the gate nodes (some 25 pF each) do not yet filter the
bias, whose impedance is near 1.7 kOhm, and lowering it by 8 dB would take a
bias impedance or a decoupling some six times larger in capacitance than the
varactors themselves, or feed resistors so small that they load the tank
(each 1 kOhm is already some 6.6 kOhm across one side of the tank).

Three attempts were run on the schematic at ss, -40 C (signoff sim of the
biasnoise bench on copies of the schematics, outside CI), whose baseline
reads -109.37 dBc/Hz there:

1. Four times the decoupling MIM on the bias node: -109.43 dBc/Hz.
2. The feed resistors of the varactor gates halved to 500 Ohm: -109.44 dBc/Hz.
3. The bias divider at half its impedance: -104.22 dBc/Hz, because the
   divider then pulls the replica and the bias moves toward the steep part
   of the C-V, where the gain rises.

The row stays in signoff/pending as out of reach with its best figure,
-111.8 dBc/Hz. The specification's own phase-noise row is a stretch row and
is met by the model's Leeson estimate with this bias term included. A
varactor on the tank, without the bias network, would remove the term, but
design note 1 records why the AC coupling was kept.

21. Model amplitude against the transistors
===========================================

The model's amplitude, (4/pi) I Rp limited by the tail node's headroom, had
never been compared with the transistors. Against settled transients at VTUNE
0.8 V (the model bench, commit 3636eb6) it read 15.4% low at ss, 1.62 V,
-40 C (0.856 to 0.906 V against 1.011 to 1.040 V), and the Leeson estimate of
the phase-noise row used it.

Cause. The fitted tail current and tank loss are small-signal figures of the
operating point. Under the swing the tail node's capacitance lets the pairs
carry more than the DC tail current at the swing's peaks, and the varactor
loss averages differently, so the current-limited formula reads low at ss,
-40 C and close at ff, 125 C. The .ac cannot part either effect from the
pairs' negative conductance.

Fix. The model carries a factor over (4/pi) I Rp, K_AMPLITUDE, fitted at each
corner as the mean ratio of settled transistor transients to the model at
VTUNE 0.3 and 1.3 V in bands 0 and 3, four points that the comparison at 0.8
V does not use. The row model_amplitude (at most 10%) then reads 3.42% at tt,
9.11% at ss and 4.94% at ff (factors 1.047 at tt and 1.079 at ss; model
bench runs by signoff sim outside CI on commit bd3e8cf, extracted blocks). A
factor fitted at 0.3 and 0.4 V instead read 8.7% high at tt, because the
amplitude's VTUNE dependence is not the model's, so the ends of the window
were kept. The same transients at VTUNE 0.3 and 0.4 V scale the model's
gain where the tuning is steepest (the model's C-V is some 2.1 times too
flat there at ss, -40 C and 1.14 times at tt), so the model's bias-noise term
uses the transistors' gain, as the biasnoise bench does. Its phase-noise
estimate then reads -111.35 dBc/Hz at ss, -40 C, within the stretch row.

22. Prescaler drawn, at the slow corner
=======================================

On the first extraction of the drawn prescaler the slow corner (ss, 1.62 V,
-40 C) read ratios of 26, 30 and 38.9 at 1.7, 2.0 and 2.3 GHz (its own
configuration), against 16 on the schematic.

Cause. The drawn wiring loads the TSPC flip-flops' dynamic nodes (about 5 fF
on each a and b node and 13.6 fF on the q node that clocked stage 2). At ss
psin, which the buffer's test-mode tap drove into the eight clock gates of
stage 1, rose slowly and was high for only some 40% of the period, so the
dynamic nodes missed its short high phase, and stage 2's clock stalled near
mid-rail.

Fix. The flip-flops were re-floorplanned so that each clear sits beside the
node it discharges and a, b and qb are one short riser each (5 to 3.5 fF),
and a static buffer between the stages takes q2's load (13.6 to 6.5 fF). That
reached 16, 17 and 24. A local clock inverter on the gated rail (pmos 8.1 um,
lvt nmos 3.9 um, with a clear that holds its output low while TM is low) now
takes psin's load, so psin carries 3.7 fF of wiring and stage 1 counts on
psin's falling edge. Its switching current then left the gated rail some 130
mV low in the 8 um header's resistance, so the header is 24 um and the
flip-flop's clock-side pmos 2.5 um. The prescaler's own configuration then
reads 16 at every corner and frequency, and 16 at 2.4 GHz and 17.5 at 2.5 GHz
at ss. In the whole macro, with the drawn buffer's tap driving psin, it read
20 at ss, 2.3 GHz, so the tap's last inverter was doubled (2 and 4 um, with
its dummy), which gives 16 (signoff sim of the macro's prescaler bench,
commit 885fb81). The narrow-header fault now removes the header's four
added fingers (24 to 8 um), which stage 1 miscounts at ss, 2.3 GHz (20).

23. Varactor gate bias from its own block
=========================================

The varactor gates were biased from a divider on an lvt replica inside the
core, through 1 kOhm feeds. At 1 MHz the gates saw the thermal noise of some
2.2 kOhm, which no decoupling reachable on chip filters (design note 20).
The bias now comes from vco_varbias: a bandgap of 0.62 V, a servo that holds
a replica of the output followers at twice that (Ra = Rb), and a native nfet
follower over an lvt pfet follower in series, 123 uA at tt, whose output
impedance at 1 MHz is 232 Ohm at the least favourable corner (its own
configuration in the CI run of commit 9eedb7b, extracted block). Two 1.5 MOhm,
27 pF filters (3.9 kHz) keep the servo's and the bandgap's noise off the
followers' gates. While EN is low the followers idle at a few uA with vvar
within 5 mV of its level, and after EN a timer bypasses the filters for 6 to
9 us, so that vvar is within 0.15 mV of its final value 10 us after EN at
every corner (row varbias_settle). The block's own configuration signs it
off on its folded extracted view.

The level was first set near 1.09 V. The core's new varactor (note 24) needs
1.23 V, and the longer upper divider leg that gives it failed four of the
block's rows on the extracted view (signoff run of vco_varbias.toml, commit
2fa9d20): the current at tt (0.1554 mA against at most 0.15), the start-up at
ss, -40 C (112 us against 100), and the settling after EN at ss, 125 C (11.9
us and 0.154 mV against 10 us and 0.15 mV).

Cause (the block's own benches on commit 2fa9d20, schematic and extracted).
The output pfets carry vvar across them, so the higher level gave them
0.14 V more drain voltage than the replica's, and their 0.5 um channels drew
9 uA more. The filter node pquiet moved from 0.58 to 0.72 V, where the minimum
nfet of the bypass pair was almost off (some 400 kOhm on 27 pF), so it was
still millivolts away at release. The smaller divider ratio slowed the servo,
which drives the bypassed filter, by about 11%, so more of EN's kick was left
at release, and in the drawing 14.7 fF between the enb and nbias bars adds to
that kick.

Fix. The shift resistor of the replica's pfet is 300 um (from 184 um), which
returns the replica's drain voltage toward the output's and the followers to
123.3 uA; the bypass nfets are 1 um wide; the servo's tail is 4.5 uA (from
3.6 uA), which costs 2.4 degrees of its phase margin (66.6 degrees at the
least). The block then reads 1.2268 to 1.2331 V, 7.17 us and 0.104 mV of
settling, 24 us of start-up, 0.1467 mA and 2.35 nV/rtHz at vvar (limit 2.5)
(its own configuration in the CI run of commit 9eedb7b, extracted block). A first
drawing of the longer shift resistor as a snake of seven legs put its far
head where the pdrain net has no track, so it has eight.

24. Varactor for a flatter, quieter tuning
==========================================

With the gates near 0.38 V the steep part of the varactor's C-V fell at the
bottom of the VTUNE window: 653 MHz/V in band 0 at ss, -40 C against under
100 MHz/V at 1.3 V, and the bias noise there was 10 dB over the tank's own
(note 20). The gates now sit at 1.23 V, which moves the steep part toward
mid-window, but it puts the varactor deeper in accumulation at VTUNE 0.3 V,
where the model's channel loss is highest. The varactor is therefore made
mostly of L 0.25 um channels (1410 um a side, 3 um fingers) with one L 0.45
um section of 190 um, behind thirteen 30 um and one 23.24 um block MIM
units (about 25 pF a side), so that the gates take most of the tank's
swing. The feeds are 700 Ohm a side.

Unless a run is named, the figures of this note and the next are from
``signoff sim`` of one bench at one corner on trial sizes that were not
committed, on the schematic or the extracted view as each says.

The first sizing kept the old 1.09 V level of the bias block. Its bands
were far too high: 1.989 GHz at the bottom at ff, 125 C and 2.386 GHz at
the top at ss, -40 C (bands bench, schematic). At 1.09 V the
L 0.25 channels are not yet deep in accumulation at VTUNE 0.3 V at ff, so
the bottom edge rose most where it is already highest. The level was raised
to 1.23 V (Ra = Rb, note 23) and the fixed MIM enlarged.

With 1 kOhm feeds the bias noise missed at ss, 125 C in band 0: -117.9
dBc/Hz at the old level (436 MHz/V between 0.4 and 0.5 V) and -119.4
dBc/Hz at 1.23 V with the bands moved down (tuning bench, schematic). A
.noise breakdown of the gates' common mode at the old level (VTUNE 0.45 V)
gave 4.12 nV/rtHz, of which the two feeds' thermal noise was two thirds of the power
(2.39 nV/rtHz each), the bias block's eight native followers a fifth, its
pfet followers and the core's mirror diode most of the rest. The feeds were
lowered to 610 and then 700 Ohm, which costs amplitude (on the schematic at
ss, 125 C the amplitude bench read 0.5942 V with 1 kOhm and a 27.3 um fixed
MIM, 0.5673 V with 680 Ohm and 0.5553 V with 500 Ohm and a 26.8 um one).

A section of L 0.25 in place of the L 0.45 one (the same gate area) read
1 to 2% more amplitude on the schematic, but 9% less on the extracted core
(0.463 against 0.5102 V at ss, 125 C) and a 41 MHz gap between bands 0 and
1 at ff, -40 C, so the L 0.45 section was kept. The cause of the difference
between the two views was not found.

25. Core redrawn for the new varactor
=====================================

The fourteen block units a side stand in two columns of seven over the
varactor tiles, so the block is taller than the centre column. The first
drawing kept the MIM row of the coupling, bank and fixed units above the
blocks, and the extracted core then read the top band edge 9.5% under the
schematic (2.0166 GHz at ss, -40 C against 2.2286 GHz on a schematic with
500 Ohm feeds) and its amplitude at ss, 125 C in band 3 at VTUNE 0.3 V 20%
under it (0.4568 against 0.5676 V, core bench).

Cause. The extraction adds about 0.36 pF from each gate node to VSS in the extracted netlist (the
block units' bottom plates and the gate bars), which the gate's small
varactor sees in full, 0.6 pF from each tank node to other nets, and the
long lines from the MIM row down to the pairs and the switches: 180 fF on
each pfet gate and 140 to 225 fF on each bank node. Deleting the
capacitance of those six nets from the netlist raised the amplitude from
0.5075 to 0.5337 V and the top edge at ss, -40 C by 70 MHz.

Fix. The fixed MIM was cut back from 26.8 to 17.7 um, the MIM units moved
into the space between the block columns above the switch block (the cell
is 265.7 x 256.6 um instead of 265.7 x 292.1 um), and the bank switches
were widened by half (7.5 um fingers), which read 1.8% more amplitude and
5 MHz more overlap at ff, -40 C. The switch row had been placed a fixed
5.025 um above the pull-down row's gate track, so its taller fingers
shorted b0 to b1 until the row was placed from its own height. Moving the
MIM units met four more failures in the drawing: new variables named inner
and outer overwrote the tail bars' lists that the pin section reads (a Magic
script error), the block's m5 plate stopped short of the top edge and left
1.44 um m5 stubs at the via4 pads (DRC m5.1), a bank line ran 0.8 um from a
MIM's top plate where 1.34 um is needed (DRC capm.11, the unit moved up),
and a fix of m5 pads left the top row's units off the tank strip, which
split the tank net in LVS. Each was fixed in the script before the
committed drawing. The gate
strap of the L 0.25 tiles covers both rows of poly contacts, because below
L 0.26 the kit's generator alternates them between the finger ends.

The extracted core was then re-centred with the fixed MIM and the bank
units against the margins of the plan (signoff sim of the bands and
amplitude benches on the extracted blocks, commit 660cc89): the top edge
2.1632 GHz (ff, -40 C), the bottom 1.8359 GHz (ff, 125 C), 8.90 MHz of
overlap (ff, -40 C) and 0.5065 V of amplitude with the row's ten mismatch
samples (ss, 125 C).

26. Model tuning curve under a large gate swing
===============================================

With the new varactor the model's mid-tune frequency read 1.63% high at
ff, 1.98 V, 125 C against the transistors (model bench on the schematic),
over the 1.5% row. Its tuning curve was too steep: in band 0 it read 0.4%
low at VTUNE 0.3 V and 3.8% high at 1.3 V, and at ss, -40 C 2.5% low and
3.2% high.

Cause. The gates now take some 90% of the tank's swing, so the large-signal
C of the gate node, not its small-signal C-V, sets the frequency. The
model's averaging of the fitted C-V over the swing (gate_large) flattens the
curve less than the transistors do. The fitted C-V itself is within 0.9%
of the characterised points.

Fix. The model carries a factor on the gates' swing, K_SWING, and a
capacitance a side, C_SWING_F, fitted together from the settled transients
at VTUNE 0.3 and 1.3 V in bands 0 and 3 that K_AMPLITUDE already uses: a
grid of factors, the capacitance in closed form at each, and the least rms
frequency error. The factors come out between 2.1 and 3.3, which is a fit
and not a measured swing. The row then reads 0.89% at ff, 0.89% at ss and
0.21% at tt, with the amplitude within 4.3% (CI run of commit 9eedb7b, on
the extracted blocks). The gain scale of the bias-noise term is taken on
the fitted curves.

27. Band edges read settled, against a long run
===============================================

The bands, pushing and sweep benches read the tank 6 to 16 ns after the
kick, while the varactor bias moved the frequency for some 300 ns: at ff,
125 C the bottom edge read 1.83991 GHz early and settled at 1.83560 GHz. The
three benches now start from the presets of benches/settled_tank.sp and read
30 to 40 ns after the kick, and the tuning bench reads the same way. The
bench bands_long runs the bottom edge (band 3, VTUNE 0.3 V) with the same
start and reads it 390 to 400 ns after the kick. At ff, 1.98 V, 125 C it
reads 1.8356 GHz, against 1.83591 GHz from the bands bench in the CI run of
commit 9eedb7b, 0.3 MHz apart (signoff sim of bands_long on the extracted
blocks of commit d297504, whose circuit is that of the CI run).

The first sweeps read settled (the datasheet's Kvco table) ran to the end
and then failed in their post, which looked for the VTUNE 1.0 V files as
sweep_b0_vt1.0.txt while the settled start writes sweep_b0_vt1.txt, because
ngspice prints 1.0 as 1. The post now names them as the tuning bench's post
does, and a test covers it. Earlier sweeps of these runs had been stopped by
signoff's 30 minute time-out while the crossings shared the machine, so the
sweep bench takes 60 minutes.

28. Prescaler behind the drawn tap, slow and hot
================================================

The prescaler row runs each corner at its own temperature only, so the slow
process was never run hot. With the drawn buffer and prescaler at ss, 1.62
V, 125 C, the 0.5 V drive at 2.3 GHz and the 10 fF of psin's route between
the blocks, pclk did not toggle at all (signoff sim of the prescaler bench on
the extracted blocks of commit 9c4f435, the route added to the bench). At
-40 C, and at 2.0 GHz when hot, the same bench divided by 16.

Cause. At ss and 2.3 GHz the buffer's second stage output cp swings only from
0.18 to 1.36 V. The tap's NAND pulled tp down through two stacked 0.84 um
nfets, so its trip point sat high on that partial swing, and hot the tp low
phase became short and shallow (0.29 V). psin then peaked at 0.91 V and was
above VDD/2 for 15% of the period, and stage 1's clock stayed high (the
configured netlist of that run, rerun in ngspice with signoff's
compatibility mode hsa and cp, tp, psin and clk1 saved).

Fix. Doubling both stacked nfets to 1.68 um mended the hot case but broke the
cold one: at ss, -40 C, 2.3 GHz stage 1's clock was then high for only 23% of
the period and pclk stopped. The stack's lower nfet, whose gate is the static
TM, is now 3 um, so the pull-down acts nearly as its upper nfet alone and cp
carries no extra gate. The upper nfet is 0.9 um and the pull-up 2 um. That
keeps stage 1's clock high for 44 to 58% of the period at ss at both ends and
2.5 GHz, where a 1 um upper nfet gave 38 to 52% and missed at -40 C, and 1 um
with a 2.2 um pull-up gave 48 to 57% with more load on cp (the same rerun
netlist, sizes changed in the drawn extraction). The dummy tap on the N side
follows, so cn keeps cp's load. The row prescaler_ends now runs the bench,
with the route, at both temperature ends of every corner.

On the redrawn buffer (signoff sim of the prescaler bench on the extracted
blocks, with the route) the ratio is 16 at tt, ss and ff, at -40 and 125 C
and at 1.7, 2.0 and 2.3 GHz, and at ss it divides by 16 up to 2.5 GHz at
-40 C and 2.6 GHz at 125 C. The buffer's own row reads 0.925 of VDD at ss,
-40 C, 2.3 GHz (0.936 before), buffer_tank_load stays 10.04 fF, and in the
macro output_swing reads 0.9342 of VDD (ss, 125 C), power 15.72 mW at tt and
function 0.155 counts at the worst (signoff sim of bands, power and testmode
at the three corners, and signoff run of the buffer's and the prescaler's
configurations, the narrow-header fault still caught).

The fixed-seed mismatch of the buffer and prescaler was run at ss, 24
samples at each end, outside CI. The table gives the samples that divide by
16, before the fix (commit 9c4f435, the bench with the route) and after it.

+---------------------------+-----------------+-----------------+
| Drive                     | Before, -40/125 | After, -40/125  |
+===========================+=================+=================+
| 0.88 V at 2.23 GHz        | 24/24, 23/24    | 24/24, 24/24    |
+---------------------------+-----------------+-----------------+
| 0.70 V at 2.3 GHz         | not run         | 24/24, 24/24    |
+---------------------------+-----------------+-----------------+
| 0.5 V at 2.3 GHz          | 14/24, 5/24     | 16/24, 18/24    |
+---------------------------+-----------------+-----------------+

At ss, 125 C the macro's tank swings 0.884 V at the top of band 0 (2.225
GHz, the highest frequency of the slow process) and 0.521 V at the bottom of
band 3 (1.694 GHz), in the bands bench of the runs above. The bench's 0.5 V
at 2.3 GHz is a harder case than the macro meets at the slow corner, and its
yield is left as measured. In the
failing samples cp's duty moves by about 4% of the period, which the three
inverting stages to stage 1's clock turn into a clock high for less than 35%
or more than 60% of the period.
