================================
irivco design review of the plan
================================

The plan was reviewed against the specification before design work, and a
second set of cases was worked through later. Each case below names the
failing condition, its severity, the fix taken or the reason for none, and
the test or run of this project that covers it. Where the covering part is not
built yet, the case stands in signoff/pending under its own key. The figures
of sections 1 to 3 are from schematic simulations (transistors with estimated
wire loads) of the core as it stood before the review of the first landing.
The cases of section 4 name rows, whose figures on the extracted core are in
the README.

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
| DR-8 | CI over 120 minutes on two cores.   | high   | Settled starts, short fault rows.           | .ci/run pinned to two cores (taskset): 16 min  |
|      |                                     |        |                                             | 18 s on 2026-12-25, wall time in the README.   |
|      |                                     |        |                                             | Model, logic, flow and layout are not built    |
|      |                                     |        |                                             | yet and will add to it.                        |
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

The figures of this section are from the core before the review of the first
landing (VDD/5 varactor bias, seven varactors a side) and were not run again
on the current core. The sweep bench (benches/sweep.sp) steps VTUNE from 0.3 to 1.3 V in 0.1 V
steps in every band and measures the tank frequency by transient. It was run
once, outside CI, on the schematic (estimated wire loads, no layout), on
2026-12-25, with ``signoff sim signoff/irivco.toml sweep --corner NAME --at
temp=T`` at the slow and the fast corner and both temperature ends. The
frequencies below, in GHz, are copied from the runs' output. No step runs
against the sweep's direction at any of the four points (kvco_reversals 0),
so the varactor C-V does not fold inside the VTUNE window. The step slope
(Kvco) falls from the low to the high end of VTUNE by a factor of 4 to 8.

ss, 1.62 V, -40 C: step slope 68.28 to 562.49 MHz/V, reversals 0.

.. code-block:: text

   VTUNE   0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 1.9188 1.9751 2.0169 2.0489 2.0743 2.0953 2.1131 2.1285 2.1420 2.1540 2.1648
   band 1 1.8205 1.8675 1.9024 1.9291 1.9504 1.9680 1.9830 1.9959 2.0073 2.0175 2.0267
   band 2 1.7348 1.7730 1.8016 1.8235 1.8411 1.8556 1.8680 1.8788 1.8883 1.8968 1.9045
   band 3 1.6601 1.6933 1.7183 1.7376 1.7531 1.7660 1.7770 1.7865 1.7949 1.8025 1.8093

ss, 1.62 V, 125 C: step slope 73.32 to 331.38 MHz/V, reversals 0.

.. code-block:: text

   VTUNE   0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 1.9743 2.0075 2.0353 2.0592 2.0800 2.0984 2.1148 2.1297 2.1433 2.1557 2.1672
   band 1 1.8615 1.8901 1.9140 1.9345 1.9523 1.9680 1.9820 1.9947 2.0063 2.0168 2.0266
   band 2 1.7656 1.7903 1.8110 1.8287 1.8440 1.8575 1.8695 1.8803 1.8902 1.8992 1.9076
   band 3 1.6822 1.7042 1.7226 1.7383 1.7519 1.7638 1.7745 1.7841 1.7928 1.8007 1.8081

ff, 1.98 V, -40 C: step slope 58.06 to 362.79 MHz/V, reversals 0.

.. code-block:: text

   VTUNE   0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 2.0186 2.0549 2.0820 2.1026 2.1190 2.1326 2.1442 2.1543 2.1632 2.1713 2.1787
   band 1 1.9203 1.9503 1.9732 1.9910 2.0054 2.0174 2.0278 2.0369 2.0450 2.0523 2.0591
   band 2 1.8271 1.8512 1.8703 1.8857 1.8984 1.9091 1.9184 1.9267 1.9341 1.9409 1.9471
   band 3 1.7534 1.7748 1.7923 1.8065 1.8183 1.8284 1.8371 1.8449 1.8518 1.8582 1.8640

ff, 1.98 V, 125 C: step slope 64.80 to 273.39 MHz/V, reversals 0.

.. code-block:: text

   VTUNE   0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
   band 0 2.1048 2.1322 2.1552 2.1750 2.1923 2.2076 2.2214 2.2339 2.2453 2.2558 2.2655
   band 1 2.0025 2.0264 2.0465 2.0637 2.0787 2.0920 2.1040 2.1148 2.1247 2.1338 2.1422
   band 2 1.9119 1.9327 1.9502 1.9652 1.9783 1.9899 2.0002 2.0096 2.0182 2.0261 2.0334
   band 3 1.8343 1.8529 1.8686 1.8820 1.8937 1.9041 1.9134 1.9217 1.9294 1.9364 1.9429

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

