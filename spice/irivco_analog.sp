* =============================================================================
* irivco_analog.sp   Analog top level with estimated wire loads
* =============================================================================
*
* Included by the decks rather than listed as a cell, so that a drawn child
* is simulated as drawn. Every block but the spiral is drawn, so the wire
* loads below are estimates of the wiring between the blocks only, for a
* floor plan with the spiral beside the core. They are ideal capacitors on
* purpose, since they stand for that routing and must stay out of every
* drawn block.

.subckt irivco_analog vdd vss iref en vtune b0 b1 tm outp outn atest pclk

* -----------------------------------------------------------------------------
* Tank
* -----------------------------------------------------------------------------

Xind    tankp tankn vss ind_spiral
Xcore   tankp tankn vtune b0 b1 vbp vvar vdd vss vco_core
Xbias   iref en vbp vdd vss vco_bias
Xvarb   en vvar vdd vss vco_varbias

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

Xbuf    tankp tankn en tm outp outn psin vdd vss vco_buffer
Xpeak   tankp tankn en atest vdd vss peak_detector
Xdiv    psin tm pclk vdd vss prescaler

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

* 150 um of top-metal feed from the core's edge to the spiral, a side, with
* the buffer's and the detector's taps on it; the wiring inside each drawn
* block comes with its extracted view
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
