* =============================================================================
* settled_tank.sp   Tank transients read once the bias nodes settle
* =============================================================================
*
* Included at the end of a deck that places the macro, or a fixture with its
* node names, as xdut with VTUNE on the node vtune. The deck's own .control
* block sets bands, tunes and name, and may set supplies (EN and the band
* pins follow each), outputs (vectors written beside the tank), step, the
* largest time step (5 ps; 10 ps reads the frequency 1.5 MHz low at 1.8 GHz,
* which a difference of neighbouring points does not see), and read_from and
* read_to, the window read (30 to 40 ns after the kick).
*
* The AC-coupled bias nodes (varactor gates and their bias, the pfet pair's
* gates, the off bank plates, VTUNE behind the loop filter's 1 kOhm) carry
* no DC current once the tank swings, so they settle at their operating
* point, but the swing shifts their mean at once and it takes them up to
* 100 ns to return. Each case is therefore run three times: an operating
* point, 6 ns to see each node's shift under the swing, and the reading run,
* which starts each node as far on the other side of its operating point.
* The tank node that is left, the tail, settles within 30 ns by itself.
*
* reset re-reads the deck and undoes every alter, so each run sets the
* supply, EN, the band pins and VTUNE again, and the reading run stops with
* an error if VDD or EN is not at the supply it names.
*
* The slow nodes are listed twice below, in the .ic line and in the lists of
* the control block, and must agree. A node missing from the circuit voids
* the run twice over: ngspice warns of an IC on a non-existent node, and the
* probe after the operating point fails.

.param pvgp=0 pvgn=0 pgatep=0 pgaten=0 pbank0p=0 pbank0n=0 pbank1p=0
+      pbank1n=0 pvvar=0 pvtune=0

.ic v(xdut.tankp)=0.6 v(xdut.tankn)=0.5
+   v(xdut.xcore.vgp)={pvgp} v(xdut.xcore.vgn)={pvgn}
+   v(xdut.xcore.gatep)={pgatep} v(xdut.xcore.gaten)={pgaten}
+   v(xdut.xcore.bank0p)={pbank0p} v(xdut.xcore.bank0n)={pbank0n}
+   v(xdut.xcore.bank1p)={pbank1p} v(xdut.xcore.bank1n)={pbank1n}
+   v(xdut.vvar)={pvvar} v(vtune)={pvtune}

.control
set num_threads=1

* slow nodes: in the core, in the macro, and at the top
set core_slow = ( vgp vgn gatep gaten bank0p bank0n bank1p bank1n )
set macro_slow = ( vvar )
set top_slow = ( vtune )

if $?supplies = 0
  op
  let vsupply = v(vdd)
  set supplies = $&vsupply
  destroy all
end
if $?outputs = 0
  set outputs = ( )
end
if $?step = 0
  set step = 5p
end
if $?read_from = 0
  set read_from = 30n
  set read_to = 40n
end
save xdut.tankp xdut.tankn $outputs vtune vdd enx
foreach node $core_slow
  save xdut.xcore.{$node}
end
foreach node $macro_slow
  save xdut.{$node}
end

foreach supply $supplies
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
      set case = b{$band}_vt{$vt}
      if $#supplies gt 1
        set case = vdd{$supply}_b{$band}_vt{$vt}
      end

      * operating point; each node's level is both its first preset and the
      * level its mean must come back to
      alter vdd dc = $supply
      alter ven dc = $supply
      alter vb0 dc = $b0
      alter vb1 dc = $b1
      alter vtune dc = $vt
      op
      set here = $curplot
      foreach node $core_slow
        let level = v(xdut.xcore.{$node})
        set value = "$&level"
        alterparam p{$node} = $value
        setplot const
        let op{$node} = $value
        setplot $here
      end
      foreach node $macro_slow
        let level = v(xdut.{$node})
        set value = "$&level"
        alterparam p{$node} = $value
        setplot const
        let op{$node} = $value
        setplot $here
      end
      foreach node $top_slow
        let level = v({$node})
        set value = "$&level"
        alterparam p{$node} = $value
        setplot const
        let op{$node} = $value
        setplot $here
      end
      destroy all
      reset

      * shift of each node's mean under the swing, over 3 to 6 ns; the run
      * keeps only those points, at the largest step, so a plain mean of the
      * points serves and no measure prints a figure
      alter vdd dc = $supply
      alter ven dc = $supply
      alter vb0 dc = $b0
      alter vb1 dc = $b1
      alter vtune dc = $vt
      tran $step 6n 3n $step
      foreach node $core_slow
        let preset = 2*op{$node} - mean(v(xdut.xcore.{$node}))
        alterparam p{$node} = $&preset
      end
      foreach node $macro_slow
        let preset = 2*op{$node} - mean(v(xdut.{$node}))
        alterparam p{$node} = $&preset
      end
      foreach node $top_slow
        let preset = 2*op{$node} - mean(v({$node}))
        alterparam p{$node} = $&preset
      end
      destroy all
      reset

      * reading
      alter vdd dc = $supply
      alter ven dc = $supply
      alter vb0 dc = $b0
      alter vb1 dc = $b1
      alter vtune dc = $vt
      tran $step $read_to $read_from $step
      let supply_read = mean(v(vdd))
      let enable_read = mean(v(enx))
      if abs(supply_read - $supply) gt 1m | abs(enable_read - $supply) gt 1m
        echo "error: $case read at VDD $&supply_read V and EN $&enable_read V, not at $supply V"
      end
      wrdata {$name}_{$case}.txt v(xdut.tankp) v(xdut.tankn)
      if $#outputs gt 0
        wrdata {$name}_out_{$case}.txt $outputs
      end
      destroy all
    end
  end
end
.endc
