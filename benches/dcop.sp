* =============================================================================
* dcop.sp   Operating point of the tail, band 3
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

* A tail unit of the bench's own, apart from the macro, set to the tail's
* gate-source voltage to read its VDSAT, since the drawn core's devices
* carry no probes
Vsprobe sprobe 0     {vdd}
Vgprobe gprobe 0     0
Xprobe  0 gprobe sprobe sprobe sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10
+       ad=7.25 as=8.7 pd=52.9 ps=63.48

.control
set num_threads=1
let vsupply = @vdd[dc]
set vsup = $&vsupply
alter vb0 dc = $vsup
alter vb1 dc = $vsup
alter vtune dc = 0.8
op

* The tail is read from node voltages, which the extracted core keeps
let vsd = v(vdd) - v(xdut.xcore.tail)
let gate = v(xdut.vbp)
let current = -1000 * i(vdd)
set vsd = "$&vsd"
set gate = "$&gate"
set current = "$&current"
destroy all

alter vgprobe dc = $gate
op
let vdsat = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = $vsd - vdsat
echo "tail node $vsd V below VDD, a tail unit's VDSAT $&vdsat V at its gate voltage"
echo "supply_ma = $current"
echo "tail_headroom_v = $&headroom"
.endc

.end
