================================
irivco design review of the plan
================================

The plan was reviewed against the specification before design work, and a
second set of cases was worked through later. Each case below names the
failing condition, its severity, the fix taken or the reason for none, and
the test or run of this project that covers it. Where the covering part is not
built yet, the case stands in signoff/pending under its own key. The figures
of sections 1 and 2 are from schematic simulations (transistors with estimated
wire loads) of the core as it stood before the review of the first landing,
and those of section 3 from the extracted core. The cases of section 4 name
rows, whose figures on the extracted core are in the README and the
datasheet.

1. Cases of the first review
============================

The table lists the cases of the first review.

+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| ID   | Failing case                        | Sev.   | Fix                                         | Test or run                                    |
+======+=====================================+========+=============================================+================================================+
| DR-1 | Amplitude at ss, res high, 125 C,   | high   | Tail 7.2 mA in band 3 (36 units), lvt pair  | tools/spiral_check.tcl at ss, res high, 125 C  |
|      | band 3: Rp of 82 to 90 ohm gives    |        | 240/0.15, pfet coupling 0.78. Row met       | prints Rp (86.8 ohm at 1.72 GHz, 100.4 ohm at  |
|      | under 0.5 V at 4.4 mA.              |        | at 0.52 V after three sizings (design note  | 1.85 GHz), tested in spiral_check.test; row    |
|      |                                     |        | 2).                                         | amplitude with 10 mismatch samples.            |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-2 | DC point at ss, 1.62 V, -40 C: the  | high   | pfet pair MIM-coupled with gates biased at  | Project row tail_headroom (dcop bench): tail   |
|      | stacked VGS and VSG push the tail   |        | VSS, as planned.                            | saturation margin (VDS less VDSAT) of 0.1 V    |
|      | into triode.                        |        |                                             | or more at every corner and temperature end;   |
|      |                                     |        |                                             | the bench prints the supply current. Row       |
|      |                                     |        |                                             | amplitude at -40 C.                            |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-3 | Varactor with source and drain on   | high   | Source and drain on VSS. The gates are      | Project row cv_monotonic (cv bench): the tank  |
|      | the well inverts inside the VTUNE   |        | AC-coupled, because the varactor's channel  | C of bands 0 and 3 in 0.05 V steps at every    |
|      | window, so Kvco changes sign.       |        | loss in accumulation is too high with the   | corner and temperature end, with no rising     |
|      |                                     |        | whole swing on it (design note 1).          | step. With source and drain moved to VTUNE it  |
|      |                                     |        |                                             | reads 14 to 30 rising steps. The sweep bench   |
|      |                                     |        |                                             | (0.1 V steps, every band, ss and ff, -40 and   |
|      |                                     |        |                                             | 125 C) was run once outside CI: no reversal,   |
|      |                                     |        |                                             | section 3.                                     |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-4 | Overlap of bands 2 and 3 at ss,     | medium | Varactor swing over one bank step at every  | Row band_overlap at every corner, -40 and      |
|      | -40 C falls to zero.                |        | corner (27 MHz or more of overlap).         | 125 C.                                         |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-5 | band_high at ss, res high, cap      | high   | Tank sized with the loss term at the worst  | Row band_high at every corner, -40 and 125 C.  |
|      | high, 125 C misses by 30 MHz.       |        | Rs; tt covers 1.72 to 2.20 GHz.             |                                                |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-6 | Start-up rests on round-off while   | high   | IREF steered into a dummy diode while EN is | Row startup: seeded trrandom tank noise, band  |
|      | the tail gate slews; IREF has no    |        | low; a 1 uA bleed parks the tail gate just  | 3 at VTUNE 0.3 V and band 0 at 1.3 V. Project  |
|      | path while disabled.                |        | under threshold.                            | row startup_seed: the run without the 1 mV     |
|      |                                     |        |                                             | seed within 10 ns. The bench prints V(IREF)    |
|      |                                     |        |                                             | while disabled (iref_disabled_v).              |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-7 | WSEL 7 gives 2048 periods and the   | medium | Window 16 x 2^min(WSEL, 6) in               | Logic bench (row logic_bench) over all eight   |
|      | count saturates at low REFCLK.      |        | rtl/freq_counter.sv; REFCLK of 2.4 MHz or   | WSEL codes against a count computed from the   |
|      |                                     |        | more.                                       | model's frequency, WSEL 7 counting 1024        |
|      |                                     |        |                                             | periods, and a case at WSEL 6 and REFCLK 2.4   |
|      |                                     |        |                                             | MHz with pclk at 146.875 MHz; prescaler at 2.4 |
|      |                                     |        |                                             | GHz at ss, -40 C (design note 6).              |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| DR-8 | CI over 120 minutes on two cores.   | high   | Settled starts, short fault rows.           | .ci/run pinned to two cores (taskset) on a     |
|      |                                     |        |                                             | clean clone of commit defc438 on 2026-12-25,   |
|      |                                     |        |                                             | with the drawn core, the model, logic and flow |
|      |                                     |        |                                             | benches and four planted faults: 65 min 43 s   |
|      |                                     |        |                                             | against 120 minutes. Wall times in the README. |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+

2. Cases of the second review
=============================

The table lists the cases worked through after the first circuits existed.

+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| ID   | Failing case                        | Sev.   | Fix                                         | Test or run                                    |
+======+=====================================+========+=============================================+================================================+
| R2-1 | pfet pair gates held at VSS see     | high   | Tail current follows the band (5.6 mA in    | Project row oxide_stress (stress bench) at ff, |
|      | over 2 V across the oxide in band   |        | band 0, 7.2 mA in band 3), the swing is     | 1.98 V, -40 and 125 C: largest gate-source or  |
|      | 0, estimated from the current-      |        | limited by the supply, and the coupling     | gate-drain voltage of the pairs, varactors and |
|      | limited amplitude.                  |        | divider passes 0.78 of it. Bank plates sit  | bank switches, and varactor gate to well, at   |
|      |                                     |        | at VDD/2 when off.                          | most 1.98 V.                                   |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R2-2 | No row looks at OUTP and OUTN.      | medium | None needed in the plan.                    | Project row output_swing (bands bench): the    |
|      |                                     |        |                                             | smaller of the OUTP and OUTN swings as a       |
|      |                                     |        |                                             | share of VDD, every band and corner.           |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R2-3 | DONE still high after a new START,  | medium | Four-phase handshake in the RTL: DONE stays | Logic bench (row logic_bench): two consecutive |
|      | so the tester reads the old count.  |        | high until START is lowered, and a window   | windows at two frequencies with the four-phase |
|      |                                     |        | starts only on a rising START after DONE    | handshake, DONE held while START is high and   |
|      |                                     |        | has fallen.                                 | COUNT still while DONE is high. The planted    |
|      |                                     |        |                                             | short-window fault is caught by it.            |
+------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+

3. Fine VTUNE sweep
===================

The sweep bench (benches/sweep.sp) steps VTUNE from 0.3 to 1.3 V in 0.1 V
steps in every band and measures the tank frequency by transient, on the
whole macro with the extracted core. It was run outside CI by ``make plots``
on 2026-12-25 (commits d0e47ff and defc438, the core unchanged since 5ec7e25)
at tt, 27 C and at the slow and the fast corner at both temperature ends. The
frequencies below, in GHz, are copied from the runs' output. No step runs
against the sweep's direction at any run (kvco_reversals 0), so the varactor
C-V does not fold inside the VTUNE window. The step slope (Kvco) falls from
the low to the high end of VTUNE by a factor of 3 to 8, steepest at ss,
-40 C, and the datasheet plots it.

tt, 1.8 V, 27 C: step slope 57.32 to 389.98 MHz/V, reversals 0.

.. code-block:: text

   VTUNE    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 2.0244 2.0634 2.0926 2.1154 2.1338 2.1492 2.1624 2.1738 2.1840 2.1930 2.2012
   band 1 1.9143 1.9475 1.9727 1.9925 2.0086 2.0220 2.0335 2.0436 2.0525 2.0605 2.0677
   band 2 1.8169 1.8457 1.8677 1.8851 1.8992 1.9111 1.9212 1.9301 1.9380 1.9450 1.9513
   band 3 1.7377 1.7634 1.7832 1.7988 1.8116 1.8223 1.8315 1.8396 1.8466 1.8530 1.8587

ss, 1.62 V, -40 C: step slope 63.76 to 749.06 MHz/V, reversals 0.

.. code-block:: text

   VTUNE    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 1.8902 1.9651 2.0220 2.0610 2.0891 2.1106 2.1277 2.1418 2.1539 2.1643 2.1735
   band 1 1.7916 1.8538 1.9003 1.9327 1.9564 1.9746 1.9893 2.0016 2.0120 2.0211 2.0292
   band 2 1.7037 1.7558 1.7946 1.8222 1.8425 1.8584 1.8712 1.8819 1.8910 1.8990 1.9061
   band 3 1.6313 1.6759 1.7095 1.7337 1.7518 1.7660 1.7775 1.7871 1.7953 1.8025 1.8089

ss, 1.62 V, 125 C: step slope 66.75 to 392.31 MHz/V, reversals 0.

.. code-block:: text

   VTUNE    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 1.9970 2.0362 2.0673 2.0926 2.1137 2.1319 2.1477 2.1616 2.1741 2.1854 2.1957
   band 1 1.8742 1.9082 1.9351 1.9569 1.9752 1.9908 2.0044 2.0163 2.0270 2.0366 2.0454
   band 2 1.7667 1.7965 1.8201 1.8392 1.8552 1.8688 1.8806 1.8909 1.9002 1.9085 1.9160
   band 3 1.6799 1.7067 1.7278 1.7450 1.7592 1.7713 1.7818 1.7910 1.7992 1.8066 1.8133

ff, 1.98 V, -40 C: step slope 50.83 to 298.29 MHz/V, reversals 0.

.. code-block:: text

   VTUNE    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 2.0362 2.0660 2.0869 2.1026 2.1153 2.1260 2.1352 2.1434 2.1507 2.1574 2.1635
   band 1 1.9312 1.9556 1.9737 1.9879 1.9996 2.0096 2.0183 2.0260 2.0330 2.0393 2.0451
   band 2 1.8374 1.8580 1.8739 1.8869 1.8977 1.9070 1.9150 1.9222 1.9287 1.9346 1.9399
   band 3 1.7610 1.7794 1.7942 1.8065 1.8169 1.8258 1.8336 1.8404 1.8466 1.8522 1.8572

ff, 1.98 V, 125 C: step slope 55.31 to 242.57 MHz/V, reversals 0.

.. code-block:: text

   VTUNE    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 2.1268 2.1510 2.1713 2.1885 2.2036 2.2168 2.2286 2.2392 2.2488 2.2577 2.2658
   band 1 2.0177 2.0390 2.0568 2.0719 2.0850 2.0966 2.1069 2.1162 2.1246 2.1323 2.1394
   band 2 1.9197 1.9386 1.9543 1.9676 1.9792 1.9894 1.9984 2.0066 2.0140 2.0207 2.0269
   band 3 1.8401 1.8571 1.8713 1.8834 1.8938 1.9029 1.9110 1.9183 1.9249 1.9309 1.9365

4. Cases of the review of the first landing
===========================================

The table lists the cases found by the review of the first landing, with the
rows and runs that now cover them.

+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| ID    | Failing case                        | Sev.   | Fix                                         | Test or run                                    |
+=======+=====================================+========+=============================================+================================================+
| R3-1  | VDD/5 varactor bias of 73 kOhm      | high   | Bias from an lvt replica of the pair        | Project rows tune_settle (95% or more of the   |
|       | Thevenin and 19 kOhm gate           |        | through a 2.7 and 3.4 kOhm divider (ratio   | final step 200 ns after a 0.1 V VTUNE step),   |
|       | resistors: the frequency creeps for |        | 0.55), 1 kOhm to each gate; the gate nodes  | vtune_cin (25 pF at most) and bias_noise (-120 |
|       | microseconds after a VTUNE step,    |        | settle in some 60 ns (design note 7).       | dBc/Hz at most, an estimate from .noise),      |
|       | and the resistors' noise nears the  |        |                                             | tuneport bench at every corner and temperature |
|       | phase-noise row.                    |        |                                             | end, extracted core.                           |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-2  | Band 0 top edge against the drawn   | high   | Re-centred on the extracted core in three   | Rows band_low, band_high and band_overlap on   |
|       | core: only 72 fF a side of          |        | recorded attempts (design note 8): four     | the folded extracted view at every corner and  |
|       | extracted C is allowed.             |        | varactors and five block units a side, 7 um | temperature end; margins in the README.        |
|       |                                     |        | fixed MIM, 19.5 um bank units. Only the 24  |                                                |
|       |                                     |        | fF feed to the spiral stays in              |                                                |
|       |                                     |        | irivco_analog.                              |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-3  | Magic writes one device a finger,   | high   | tools/fold_fingers.tcl folds the fingers of | tests/fold_fingers.test; one bands run at tt   |
|       | so the extracted core would         |        | Magic's netlist back into nf instances of   | on the first drawing's folded view took 6 min  |
|       | simulate some fifty times slower    |        | at most 1000 um and keeps every capacitor;  | 47 s of CPU against 5 min 42 s on the          |
|       | than the schematic.                 |        | make layout builds the view in CI.          | schematic; CI wall time in the README.         |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-4  | tail_headroom reads device probes   | medium | The dcop bench reads VDD less the tail node | Row tail_headroom on the extracted core.       |
|       | inside vco_core, which vanish on    |        | against the VDSAT of the bias diode in      |                                                |
|       | the flat extracted netlist.         |        | vco_bias, which stays schematic.            |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-5  | The model's varactor term reads the | high   | The model's branch is the MIM block in      | Row model_agreement at every corner: the       |
|       | C-V about 0.19 V off in VTUNE.      |        | series with the gate node, whose C and loss | model's mid-tune frequency in each band        |
|       |                                     |        | come from .ac of the whole macro at the     | against a transient of the whole macro on the  |
|       |                                     |        | corner's supply (gate bias less VTUNE from  | extracted core.                                |
|       |                                     |        | -0.2 to 1.8 V, without 0.8 V), averaged     |                                                |
|       |                                     |        | over the sine at the gate                   |                                                |
|       |                                     |        | (model/irivco_vco.sv, design note 11).      |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-6  | Kvco from two counts at 150 MHz and | medium | Tester's procedure at WSEL 6 and REFCLK 2.4 | Logic bench case at WSEL 6 and REFCLK 2.4 MHz  |
|       | N = 16 is off by 27% or more.       |        | to 9 MHz in the datasheet (section 8.2):    | with the model's pclk in band 1 at VTUNE 0.8   |
|       |                                     |        | Kvco within 1.2% at 2.4 MHz and 4.4% at 9   | and 0.9 V: Kvco from the counts 165.75 against |
|       |                                     |        | MHz on the flattest 0.1 V step.             | the model's 165.70 MHz/V (within 5%).          |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-7  | Operating points need gmin or       | medium | Prescaler rail and TSPC nodes cleared while | Every whole-macro bench converges by Newton's  |
|       | source stepping, and the test-mode  |        | TM is low, buffer footers at L 0.18, test-  | method at tt and ss and at ff, 125 C. At tt    |
|       | bench a held prescaler rail.        |        | mode bench raises TM at t = 0 (design note  | and ff, -40 C bands 1 to 3 converge by gmin    |
|       |                                     |        | 6).                                         | stepping and the core alone (cv bench) by      |
|       |                                     |        |                                             | source stepping, on the core's bank switches;  |
|       |                                     |        |                                             | no log of the sign-off run of main on          |
|       |                                     |        |                                             | 2026-12-25 falls back to a transient operating |
|       |                                     |        |                                             | point.                                         |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-8  | Kvco changes eightfold across VTUNE | medium | No change for the specification. The        | Sweep bench on the extracted core at tt, 27 C  |
|       | within a band.                      |        | datasheet gives Kvco against VTUNE in each  | and at ss and ff, -40 and 125 C, outside CI    |
|       |                                     |        | band at the corners (section 5).            | (section 3); make plots draws the datasheet's  |
|       |                                     |        |                                             | curves and tables from it.                     |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-9  | The cause given for the AC-coupled  | medium | Checked again in the netlist's order: no    | Rows amplitude and core_amplitude, and the     |
|       | varactor rests on a device check    |        | gate current; the loss is the model's       | tuneport bench, on the extracted core.         |
|       | with swapped terminals.             |        | channel loss in accumulation, Q near 9 at L |                                                |
|       |                                     |        | 0.5 and scaling as 1/L squared. A           |                                                |
|       |                                     |        | connection straight to the tank gave 0.14   |                                                |
|       |                                     |        | to 0.62 V at ss, 125 C or too narrow a      |                                                |
|       |                                     |        | band, so the AC coupling stays (design note |                                                |
|       |                                     |        | 1, with the deck).                          |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R3-10 | The VDD/5 bias makes the bands      | high   | The bias no longer follows the supply: band | make crossings, run once outside CI on the     |
|       | follow the supply, and crossings of |        | edges at 1.62 and 1.98 V within 3 MHz and   | extracted core (design note 9). The bands hold |
|       | the locked corners miss band_high.  |        | pushing 6.5 MHz/V at tt, on the schematic   | at every crossing. The peak detector's miss    |
|       |                                     |        | (design note 7); 9.9 MHz/V on the extracted | was closed by its transfer fitted on the       |
|       |                                     |        | core.                                       | extracted core (design note 12); the amplitude |
|       |                                     |        |                                             | at ff, high passives, 1.62 V, 125 C stays open |
|       |                                     |        |                                             | with three attempts (design note 13).          |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+


5. Cases of the review of the third landing and of the drawn-macro plan
=======================================================================

The table lists the cases of the review of the model, logic and datasheet
landing (R4) and the case of the review of the drawn-macro plan that concerns
the drawn blocks (R5-3). The cases R5-1, R5-2, R5-4 and R5-5 concern the
macro's assembly with the spiral and its calibration modes, which are not
built yet, so no test covers them so far.

+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| ID    | Failing case                        | Sev.   | Fix                                         | Test or run                                    |
+=======+=====================================+========+=============================================+================================================+
| R4-1  | The amplitude, core and model       | high   | The slow nodes (varactor gates and their    | Rows amplitude and core_amplitude, model bench |
|       | benches read the tank 6 to 16 ns    |        | bias, pfet pair gates, bank plates, VTUNE)  | transients; four 300 ns runs at ss against the |
|       | after the kick while the bias nodes |        | start from presets against their shift      | preset readings, within 0.17% (design note     |
|       | move it for hundreds of ns.         |        | under the swing, and the tank is read 30 to | 16).                                           |
|       |                                     |        | 40 ns after the kick                        |                                                |
|       |                                     |        | (benches/settled_tank.sp).                  |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R4-2  | The model's amplitude is never      | medium | The model bench compares it in every band   | Row model_amplitude (model bench) at every     |
|       | compared with the transistors (18%  |        | at VTUNE 0.8 V with a settled transient. A  | corner, at most 10%.                           |
|       | low at ss, -40 C).                  |        | factor over (4/pi) I Rp, fitted from        |                                                |
|       |                                     |        | settled transients at VTUNE 0.3 and 1.3 V   |                                                |
|       |                                     |        | in bands 0 and 3, carries what the .ac      |                                                |
|       |                                     |        | cannot part from the pairs.                 |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R4-3  | Two estimates of the varactor-bias  | medium | One method in the biasnoise bench and the   | Row bias_noise in bands 0 and 1, and the model |
|       | noise disagree by 5 dB, and the row |        | model: gate noise by .noise at VTUNE 0.35   | bench's bias term. The row misses (-111.8      |
|       | reads band 1 only.                  |        | V, gain between 0.3 and 0.4 V, where the    | dBc/Hz at ss, -40 C, band 0) and is out of     |
|       |                                     |        | tuning is steepest, bands 0 and 1.          | reach with three recorded attempts (design     |
|       |                                     |        |                                             | note 20).                                      |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R4-4  | Design note 6 says the              | low    | Note corrected to what was done.            | Reading of design note 6.                      |
|       | operating-point item stays pending. |        |                                             |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R4-5  | The ATEST transfer is fitted on the | medium | Transfer from the drawn detector's own      | Rows peak_detector_alone (the detector's own   |
|       | macro's own sign-off corners.       |        | bench at tt with 0.5, 0.7 and 0.9 V sines:  | configuration) and peak_detector (the macro)   |
|       |                                     |        | 3.721 V(ATEST) - 0.0295 V (design note 18). | at every corner.                               |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R5-3  | The tail's sources sit 7 to 8 mV    | high   | Mirror diode drawn in the tail array's      | Extraction with resistance outside CI: the     |
|       | under the pin that feeds the mirror |        | centre slots on the tail's row buses; met4  | diode's sources within 0.05 mV of the tail's,  |
|       | diode.                              |        | plate and wide met3 and met4 legs for the   | the tail's metal within 0.5 mV (design note    |
|       |                                     |        | supply.                                     | 15); rows amplitude and core_amplitude.        |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+

6. Cases of the review of the drawn blocks and of the tuning-network plan
=========================================================================

The table lists the cases of the review of the drawn-blocks landing (R6-1
to R6-5) and of the review of the tuning network's plan (R7-1 to R7-3 and
R7-5). The cases R6-6 and R7-4 concern the macro's assembly with the
spiral's feed, which is not built yet, so no test covers them so far.

+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| ID    | Failing case                        | Sev.   | Fix                                         | Test or run                                    |
+=======+=====================================+========+=============================================+================================================+
| R6-1  | The varactor bias sets the phase    | high   | Varactor bias from its own block,           | Row bias_noise (tuning bench) at every corner  |
|       | noise: bias_noise -111.8 dBc/Hz at  |        | vco_varbias: a bandgap, a filtered servo    | and both temperature ends in bands 0 and 1;    |
|       | ss, -40 C, band 0, 10 dB over the   |        | and complementary followers of 232 Ohm at 1 | the model's phase_noise; rows                  |
|       | tank's own term.                    |        | MHz (design note 23). Gates at 1.23 V on a  | varbias_servo_margin and                       |
|       |                                     |        | short-channel varactor with a lower peak    | varbias_bandgap_margin (loop gain and phase    |
|       |                                     |        | gain, and 700 Ohm feeds (note 24).          | margin of the block's two amplifiers at every  |
|       |                                     |        |                                             | corner, 60 degrees or more); the .noise        |
|       |                                     |        |                                             | breakdown of note 24.                          |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R6-2  | Kvco varies 8.1:1 inside band 0 at  | high   | The steep part of the C-V moved toward      | Rows peak_gain (bands 0 and 1, ss and tt, -40  |
|       | ss, -40 C.                          |        | mid-window by the 1.23 V gate bias, paid    | C) and kvco_spread (bands 0, 1 and 3, every    |
|       |                                     |        | for by L 0.25 channels (note 24).           | corner, both temperature ends), read settled   |
|       |                                     |        |                                             | in 0.1 V steps; the datasheet's Kvco table.    |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R6-3  | bias_noise's out_of_reach held      | medium | The row is met, so it has no out_of_reach   | signoff run of irivco in CI prints no error on |
|       | sentences where signoff takes       |        | and no pending row.                         | the row.                                       |
|       | files.                              |        |                                             |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R6-4  | The bands, pushing and sweep        | medium | The three benches start from the presets of | Bench bands_long (bottom edge read 390 to 400  |
|       | benches read the tank before the    |        | benches/settled_tank.sp and read 30 to 40   | ns after the kick) against the bands bench at  |
|       | bias nodes settle.                  |        | ns after the kick.                          | ff, 125 C, run by hand: 0.3 MHz apart (design  |
|       |                                     |        |                                             | note 27).                                      |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R6-5  | The plots and the Kvco table came   | low    | Redrawn on six drawn blocks with the new    | The sweep bench at tt, 27 C and at ss and ff   |
|       | from the core alone.                |        | tuning network.                             | at both temperature ends, each run by signoff  |
|       |                                     |        |                                             | sim, drawn by make plots from the kept logs    |
|       |                                     |        |                                             | (PLOT_REUSE=1); the datasheet's figures and    |
|       |                                     |        |                                             | Kvco table name their runs.                    |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R7-1  | Noise, loading and power budgets    | high   | Peak gain held to 400 MHz/V as a row of its | Rows peak_gain, bias_noise, power and          |
|       | cannot all hold at the peak gain    |        | own; the old replica branch's current went  | amplitude; rows varbias_noise and              |
|       | that a spread of 4 allows.          |        | to the bias block (0.147 mA at tt).         | varbias_current of the bias block.             |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R7-2  | bias_noise read one fixed step on   | high   | The tuning bench takes the worst product of | Rows bias_noise, peak_gain and kvco_spread     |
|       | vgp and vgn, and the settled start  |        | gain and the gates' common-mode noise over  | from one tuning bench; tests/settled_tank.test |
|       | could miss new gate nodes.          |        | every settled 0.1 V step in bands 0 and 1.  | runs the settled start on a stand-in whose     |
|       |                                     |        | The settled start presets the core's gate   | gate node is renamed and expects ngspice's     |
|       |                                     |        | nodes by name, and a missing one stops the  | error.                                         |
|       |                                     |        | run.                                        |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R7-3  | A flatter curve costs amplitude.    | high   | Short varactor channels, the MIM units      | Rows amplitude and core_amplitude; schematic   |
|       |                                     |        | moved next to the pairs and switches, and   | and extracted runs of note 24 and 25;          |
|       |                                     |        | wider bank switches (notes 24 and 25).      | crossing_amplitude's figure (design note 9).   |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R7-5  | A quiet reference behind a slow     | medium | The followers idle with vvar within 5 mV of | Rows varbias_settle and varbias_settle_error   |
|       | filter leaves the frequency wrong   |        | its level while EN is low, and a timer      | (vvar within 0.15 mV of its final value 10 us  |
|       | after EN.                           |        | bypasses the filters for 6 to 9 us after EN | after EN at every corner) and varbias_startup. |
|       |                                     |        | (note 23).                                  |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+

7. Cases found after the tuning-network landing
===============================================

The table lists the cases found in the landed design after the tuning
network.

+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| ID    | Failing case                        | Sev.   | Fix                                         | Test or run                                    |
+=======+=====================================+========+=============================================+================================================+
| R8-1  | The prescaler was never run slow    | high   | Tap's TM nfet 3 um, cp nfet 0.9 um, pull-up | Row prescaler_ends at both temperature ends.   |
|       | and hot: no pclk at ss, 125 C, 2.3  |        | 2 um (design note 28).                      |                                                |
|       | GHz.                                |        |                                             |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R8-2  | reset undid the pushing bench's     | medium | VDD and EN set after every reset, and a     | Pushing bench at tt (6.302 MHz/V);             |
|       | supply, so 1.467 MHz/V was read at  |        | reading off its supply stops the run.       | tests/settled_tank.test.                       |
|       | 1.8 V.                              |        |                                             |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
| R8-3  | Four datasheet statements held      | low    | VTUNE capacitance, wait after power-up,     | Reading of datasheet sections 2, 4, 6, 7 and   |
|       | under fewer conditions than stated. |        | peak detector and start-up narrowed to      | 8.2.                                           |
|       |                                     |        | their runs' conditions.                     |                                                |
+-------+-------------------------------------+--------+---------------------------------------------+------------------------------------------------+
