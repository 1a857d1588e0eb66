* =============================================================================
* dcop.sp   Operating point of the tail, band 3
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

.control
set num_threads=1
let vsupply = @vdd[dc]
set vsup = $&vsupply
alter vb0 dc = $vsup
alter vb1 dc = $vsup
alter vtune dc = 0.8
op

* The tail is read from node voltages, which the extracted core keeps. Its
* VDSAT is the bias diode's, the same unit at the same gate voltage.
let vsd = v(vdd) - v(xdut.xcore.tail)
let vdsat = abs(@m.xdut.xbias.xdiode.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = vsd - vdsat
let current = -1000 * i(vdd)
echo "tail node $&vsd V below VDD, diode VDSAT $&vdsat V"
echo "supply_ma = $&current"
echo "tail_headroom_v = $&headroom"
.endc

.end
