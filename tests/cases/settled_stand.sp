* Stand-in macro for the settled-tank start: a tank and every slow node
* that the start presets, each a resistor to ground

.subckt core tankp tankn vtune b0 b1 vdd vss
L1      tankp  tankn 2n
C1      tankp  vss   1p
C2      tankn  vss   1p
R1      tankp  vdd   1k
R2      tankn  vdd   1k
Rvgp    vgp    vss   1k
Rvgn    vgn    vss   1k
Rgatep  gatep  vss   1k
Rgaten  gaten  vss   1k
Rb0p    bank0p vss   1k
Rb0n    bank0n vss   1k
Rb1p    bank1p vss   1k
Rb1n    bank1n vss   1k
.ends core

.subckt macro vdd vss en vtune b0 b1
Xcore   tankp tankn vtune b0 b1 vdd vss core
Rvvar   vvar  vss   1k
.ends macro

Vdd     vdd   0     1.8
Ven     enx   0     1.8
Ren     enx   en    1k
Vb0     b0    0     0
Vb1     b1    0     0
Vtune   vtune 0     0.8
Xdut    vdd 0 en vtune b0 b1 macro

.control
set bands = ( 0 )
set tunes = ( 0.3 )
set step = 20p
set read_from = 3n
set read_to = 4n
set name = stand
.endc
