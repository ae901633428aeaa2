Eurvane resistor array: the four strings at their currents in the core, and their ratios

* BENCH
* Each string carries about its own current in the core, so that it sits at its own voltage.
I1 0 s3 dc 1u
I2 0 r2top dc 1.65u
I3 0 xs dc 0.6u
I4 0 vref dc 2.4u
Xdut 0 s3 xs r2top vref eurvane_res

.control
set num_threads=1
op
let r1_kohm = v(s3) / 1u / 1000
let r2_kohm = v(r2top) / 1.65u / 1000
let r3_kohm = v(xs) / 0.6u / 1000
let r4_kohm = v(vref) / 2.4u / 1000
let r3_r1 = r3_kohm / r1_kohm
let r2_r4 = r2_kohm / r4_kohm
print v(s3) v(r2top) v(xs) v(vref)
print r1_kohm r2_kohm r3_kohm r4_kohm
print r3_r1 r2_r4
.endc
.end
