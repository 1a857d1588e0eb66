* =============================================================================
* cv.sp   Tank capacitance of the core against VTUNE
* =============================================================================

* Core alone with the tail off, its tank held at the running common mode
* through the AC sources. The varactor gates are AC-coupled, so the common
* mode does not move their C-V. Their bias comes from the varactor bias
* block.
Xcore   tankp tankn vtune b0 b1 vdd vvar vdd 0 vco_core
Xvarb   en vvar vdd 0 vco_varbias
Ven     en    0     {vdd}
Vdd     vdd   0     {vdd}
Vcm     cm    0     0.55
Vp      tankp cm    dc 0 ac 0.5
Vn      tankn cm    dc 0 ac 0.5 180
Vtune   vtx   0     0.3
Rtune   vtx   vtune 1k
Vb0     b0    0     0
Vb1     b1    0     0

.control
set num_threads=1
let vsupply = @vdd[dc]
set vsup = $&vsupply
set rising = 0
foreach band 0 3
  if $band = 3
    alter vb0 dc = $vsup
    alter vb1 dc = $vsup
  end
  set previous = -1
  foreach vt 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
    alter vtune dc = $vt
    ac lin 1 2e9 2e9
    * differential C: the current into tankp for 1 V across the tank
    let cdiff = imag(-i(vp)) / (2 * pi * 2e9) * 1e12
    echo "band $band, VTUNE $vt V: $&cdiff pF differential"
    if $previous gt 0
      if cdiff gt $previous
        let count = $rising + 1
        set rising = $&count
      end
    end
    set previous = $&cdiff
    destroy all
  end
end
echo "cv_rising_steps = $rising"
.endc

.end
