Eurvane nonlinear generator: VGS8 across R3 with a PTAT bias from diode-connected sources

.param vdd=1.8

* BENCH
Vsupply vdd 0 dc {vdd}
Xdut vdd 0 pcas xs xs pg_nl m8s nls eurvane_nl

* MIRROR UNITS
* M8's PTAT unit and the pg_nl diode unit sit in the weight mirror array; these
* stand in for them, with the array's drawn junctions.
Xm1 m8s pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm10 nls pg_nl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT BIAS
* 1 uA at 27 C, proportional to absolute temperature, into a PTAT unit diode
* and into a cascode bias diode like the PTAT generator's own.
Bptat pg_ptat 0 i = 1u * (temper + 273.15) / 300.15
Xunit pg_ptat pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Bcas pcas 0 i = 1u * (temper + 273.15) / 300.15
Xcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=3 nf=1

* R3 LOAD
* One res_high_po of the string's whole length stands in for the 109 units of R3.
XR3 xs 0 0 sky130_fd_pr__res_high_po W=1 L=2180

* LOAD OF THE SUMMING COPY
Xk2 sumnl pg_nl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Rk2 sumnl 0 100k

.control
set num_threads=1
op
let vgs8_mv = v(xs) * 1000
let headroom9_mv = (v(pg_nl) - v(xs)) * 1000
let drain8_mv = v(xdut.drain8) * 1000
let inl_ua = -i(vsupply) * 1e6
print v(pg_ptat) v(pcas) v(xdut.drain8) v(xs) v(pg_nl)
print vgs8_mv headroom9_mv drain8_mv
.endc
.end
