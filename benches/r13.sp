Eurvane R1 and R3 strings: resistance and ratio from 1 uA fed through large resistors

.param vdd=1.8

* BENCH
Vsupply vdd 0 dc {vdd}
Rfeed1 vdd s3 1.7meg
Rfeed3 vdd xs 1.0meg
Xdut 0 s3 xs eurvane_r13

.control
set num_threads=1
op
let i1 = (v(vdd) - v(s3)) / 1.7meg
let i3 = (v(vdd) - v(xs)) / 1.0meg
let r1_kohm = v(s3) / i1 / 1000
let r3_kohm = v(xs) / i3 / 1000
let ratio = r3_kohm / r1_kohm
print v(s3) v(xs) i1 i3
print r1_kohm r3_kohm ratio
.endc
.end
