Peak detector ATEST against a differential tank sine
* =============================================================================
* detector.sp   Drawn peak detector behind the tank's impedance
* =============================================================================

.param fin=2.0e9 amp=0.5
.include $ROOT/benches/tank_drive.sp

* =============================================================================
* Supplies and enable
* =============================================================================

Vsup    vdd     0      {vdd}

Venable enable  0      PULSE(0 {vdd} 0 100p 100p 1 2)
Ren     enable  en     1k

* =============================================================================
* Device under test and tester load
* =============================================================================

Xdut    tankp tankn en atest vdd 0 peak_detector

Catest  atest   0      1p

* =============================================================================
* Transient
* =============================================================================

.control
set num_threads=1
save v(tankp) v(tankn) v(atest)

* ATEST settles to 0.03 mV within 240 ns at ss and -40 C (time constant
* about 25 ns), checked against a 600 ns run
tran 5p 300n 280n 5p
wrdata peakdet_tank.txt v(tankp) v(tankn)
wrdata peakdet_atest.txt v(atest)
.endc

.end
