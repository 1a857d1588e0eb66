* =============================================================================
* irivco_analog.sp   Analog top level with estimated wire loads
* =============================================================================
*
* Included by the decks rather than listed as a cell, so that a drawn child
* is simulated as drawn. Wire loads are estimates for a 300 x 300 um core
* with the spiral beside it. They are ideal capacitors on purpose, since they
* stand for routing and must stay out of any block that is drawn.

.subckt irivco_analog vdd vss iref en vtune b0 b1 tm outp outn atest pclk

* -----------------------------------------------------------------------------
* Tank
* -----------------------------------------------------------------------------

Xind    tankp tankn vss ind_spiral
Xcore   tankp tankn vtune b0 b1 vbp vdd vss vco_core
Xbias   iref en vbp vdd vss vco_bias

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

Xbuf    tankp tankn en tm outp outn psin vdd vss vco_buffer
Xpeak   tankp tankn en atest vdd vss peak_detector
Xdiv    psin tm pclk vdd vss prescaler

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

* 150 um of top-metal feed from the core's edge to the spiral, a side; the
* wiring inside the drawn core comes with its extracted view
Cwtp    tankp vss 24f
Cwtn    tankn vss 24f
* buffer taps and outputs to the macro edge
Cwpsin  psin  vss 10f
Cwoutp  outp  vss 15f
Cwoutn  outn  vss 15f
Cwpclk  pclk  vss 20f
Cwat    atest vss 20f
Cwvt    vtune vss 50f

.ends irivco_analog
