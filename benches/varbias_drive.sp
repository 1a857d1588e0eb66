Varactor bias driver output impedance
* =============================================================================
* varbias_drive.sp   Varactor bias driver output impedance
* =============================================================================

.include $ROOT/benches/varbias_fixture.sp

Venable enx   0     {vdd}

* the driver alone, without the gate nodes
Iprobe  0     vvar  dc 0 ac 1

.control
set num_threads=1
ac dec 20 10k 100meg
let zout = mag(v(vvar))
meas ac zout_1meg find zout at=1e6
meas ac zout_10meg find zout at=10e6
meas ac zout_max max zout
echo "zout_1mhz_ohm = $&zout_1meg"
echo "zout_10mhz_ohm = $&zout_10meg"
echo "zout_max_ohm = $&zout_max"
.endc

.end
