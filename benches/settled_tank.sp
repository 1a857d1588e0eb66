* =============================================================================
* settled_tank.sp   Tank transients read once the bias nodes settle
* =============================================================================
*
* Included at the end of a deck whose own .control block sets core (path of
* the core instance), tankp and tankn, bands, tunes and name, and which
* gives the slow nodes their .ic through the parameters below.
*
* The AC-coupled bias nodes (varactor gates and their bias, the pfet pair's
* gates, the off bank plates, VTUNE behind the loop filter's 1 kOhm) carry
* no DC current once the tank swings, so they settle at their operating
* point, but the swing shifts their mean at once and it takes them up to
* 100 ns to return. Each case is therefore run three times: an operating
* point, 6 ns to see each node's shift under the swing, and the reading run,
* which starts each node as far on the other side of its operating point.
* The tank node that is left, the tail, settles within 30 ns by itself.

.param pvgp=0 pvgn=0 pgatep=0 pgaten=0 pvvar=0 pbank0p=0 pbank0n=0
+      pbank1p=0 pbank1n=0 pvtune=0

.control
set num_threads=1
set slow = ( vgp vgn gatep gaten vvar bank0p bank0n bank1p bank1n )
save vdd vtune $tankp $tankn {$core}.vgp {$core}.vgn {$core}.gatep {$core}.gaten
+    {$core}.vvar {$core}.bank0p {$core}.bank0n {$core}.bank1p {$core}.bank1n
op
let vsupply = v(vdd)
set supply = $&vsupply
destroy all

foreach band $bands
  set b0 = 0
  set b1 = 0
  if $band = 1
    set b0 = $supply
  end
  if $band = 2
    set b1 = $supply
  end
  if $band = 3
    set b0 = $supply
    set b1 = $supply
  end
  foreach vt $tunes

    * operating point
    alter vb0 dc = $b0
    alter vb1 dc = $b1
    alter vtune dc = $vt
    op
    set here = $curplot
    foreach node $slow
      let level = v({$core}.{$node})
      set value = "$&level"
      alterparam p{$node} = $value
      setplot const
      let op{$node} = $value
      setplot $here
    end
    let level = v(vtune)
    set value = "$&level"
    alterparam pvtune = $value
    setplot const
    let opvtune = $value
    setplot $here
    destroy all
    reset

    * shift of each node's mean under the swing, over 3 to 6 ns; the run
    * keeps only those points, at a step of 5 ps, so a plain mean of the
    * points serves and no measure prints a figure
    alter vb0 dc = $b0
    alter vb1 dc = $b1
    alter vtune dc = $vt
    tran 5p 6n 3n 5p
    foreach node $slow
      let preset = 2*op{$node} - mean(v({$core}.{$node}))
      alterparam p{$node} = $&preset
    end
    let preset = 2*opvtune - mean(v(vtune))
    alterparam pvtune = $&preset
    destroy all
    reset

    * reading, 30 to 40 ns after the kick
    alter vb0 dc = $b0
    alter vb1 dc = $b1
    alter vtune dc = $vt
    tran 5p 40n 30n 5p
    wrdata {$name}_b{$band}_vt{$vt}.txt v($tankp) v($tankn)
    destroy all
  end
end
.endc
