Replica servo and bandgap loop gains
* =============================================================================
* varbias_loop.sp   Replica servo and bandgap loop gains
* =============================================================================

.include $ROOT/benches/varbias_fixture.sp
.include $ROOT/benches/varbias_gates.sp

Vtune   vtx   0     0.8
Venable enx   0     {vdd}

* Each loop closes through a 2 kOhm resistor of the block: the servo
* through xdut.xrbrk between the divider and the amplifier's gate, the
* bandgap through xdut.xrbg between its amplifier and the mirror gates. A
* floating current across the resistor acts as a series voltage, and a
* shunt current at its far end gives the current ratio, so each loop is
* measured closed (Middlebrook's double injection).
Ivolt   xdut.sensegate xdut.sensed dc 0 ac 0
Ishunt  0 xdut.sensegate dc 0 ac 0
Ibgvolt xdut.vbg xdut.bgout dc 0 ac 0
Ibgshnt 0 xdut.vbg dc 0 ac 0

.control
set num_threads=1

* Servo, enabled
alter ivolt dc = 1n
op
let rbreak = (v(xdut.sensed) - v(xdut.sensegate))/1n
set rbreak = $&rbreak
alter ivolt dc = 0
destroy all
alter ivolt ac = 1
ac dec 40 100 1g
let tv = -(v(xdut.sensegate) + $rbreak)/v(xdut.sensegate)
set vplot = $curplot
alter ivolt ac = 0
alter ishunt ac = 1
ac dec 40 100 1g
alter ishunt ac = 0
let iy = (v(xdut.sensegate) - v(xdut.sensed))/$rbreak
let ti = iy/(1 - iy)
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop)
let phase = cph(loop)*180/pi
meas ac fu when gain=1 fall=1
meas ac phu find phase at=fu
meas ac gain_dc find gain at=100
let pm = 180 + phu
let fu_mhz = fu/1e6
let gain_db = 20*log10(gain_dc)
echo "pm_servo_deg = $&pm"
echo "fu_servo_mhz = $&fu_mhz"
echo "gain_servo_db = $&gain_db"
wrdata varbias_loop_servo.txt gain phase
destroy all

* Bandgap
alter ibgvolt dc = 1n
op
let rbreak = (v(xdut.bgout) - v(xdut.vbg))/1n
set rbreak = $&rbreak
alter ibgvolt dc = 0
destroy all
alter ibgvolt ac = 1
ac dec 40 100 1g
let tv = -(v(xdut.vbg) + $rbreak)/v(xdut.vbg)
set vplot = $curplot
alter ibgvolt ac = 0
alter ibgshnt ac = 1
ac dec 40 100 1g
alter ibgshnt ac = 0
let iy = (v(xdut.vbg) - v(xdut.bgout))/$rbreak
let ti = iy/(1 - iy)
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop)
let phase = cph(loop)*180/pi
meas ac fu when gain=1 fall=1
meas ac phu find phase at=fu
meas ac gain_dc find gain at=100
let pm = 180 + phu
let fu_mhz = fu/1e6
let gain_db = 20*log10(gain_dc)
echo "pm_bandgap_deg = $&pm"
echo "fu_bandgap_mhz = $&fu_mhz"
echo "gain_bandgap_db = $&gain_db"
wrdata varbias_loop_bandgap.txt gain phase
destroy all

* Servo, disabled: the filters are bypassed onto the servo's output
alter venable dc = 0

alter ivolt dc = 1n
op
let rbreak = (v(xdut.sensed) - v(xdut.sensegate))/1n
set rbreak = $&rbreak
alter ivolt dc = 0
destroy all
alter ivolt ac = 1
ac dec 40 100 1g
let tv = -(v(xdut.sensegate) + $rbreak)/v(xdut.sensegate)
set vplot = $curplot
alter ivolt ac = 0
alter ishunt ac = 1
ac dec 40 100 1g
alter ishunt ac = 0
let iy = (v(xdut.sensegate) - v(xdut.sensed))/$rbreak
let ti = iy/(1 - iy)
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop)
let phase = cph(loop)*180/pi
meas ac fu when gain=1 fall=1
meas ac phu find phase at=fu
meas ac gain_dc find gain at=100
let pm = 180 + phu
let fu_mhz = fu/1e6
let gain_db = 20*log10(gain_dc)
echo "pm_servo_disabled_deg = $&pm"
echo "fu_servo_disabled_mhz = $&fu_mhz"
echo "gain_servo_disabled_db = $&gain_db"
wrdata varbias_loop_servo_disabled.txt gain phase
destroy all
.endc

.end
