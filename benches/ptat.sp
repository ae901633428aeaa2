Eurvane PTAT generator: VGS difference of the subthreshold pair at a 1 uA bias

.param vdd=1.8

* BENCH
Vsupply vdd 0 dc {vdd}
Xdut vdd 0 pg_ptat pcas a b s3 sense a a da db eurvane_ptat

* CORE MIRROR
* The two mirror units sit in the weight mirror array; these stand in for them,
* with the array's drawn junctions.
Xmpa da pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmpb db pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT BIAS
* 1 uA at 27 C, proportional to absolute temperature, into a PTAT unit diode,
* so that both branches carry the same current without the amplifier.
Bptat pg_ptat 0 i = 1u * (temper + 273.15) / 300.15
Xunit pg_ptat pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1

* LOADS
* One res_high_po of the string's whole length stands in for the 10 units of R1,
* and a 1/4 diode for the start-up sense diode.
XR1 s3 0 0 sky130_fd_pr__res_high_po W=1 L=200
Xsense sense sense 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1

* THERMAL VOLTAGE
Bthermal thermal 0 v = 8.617e-5 * (temper + 273.15)

.control
set num_threads=1
op
let dvgs_mv = (v(a) - v(b) + v(s3)) * 1000
let slope_n = dvgs_mv / 1000 / (v(thermal) * ln(8))
let pcas_mv = v(pcas) * 1000
print v(pg_ptat) v(pcas) v(a) v(b) v(s3) v(sense)
print dvgs_mv slope_n pcas_mv
.endc
.end
