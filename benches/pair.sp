Eurvane subthreshold pair: VGS difference of M4 and M3 at the PTAT bias
.include ../spice/eurvane.spice

.param vdd=1.8 ibias=0.96u

* BENCH
* The leaf's own mirrors are held off (pg_ptat and pcas at VDD), so that the bench
* currents alone set the pair's bias, equal into A and B as in the closed loop at 27 C.
* Xmpa and Xmpb stand in for the core's mirror units, which sit in the weight mirror array.
Vsupply vdd 0 dc {vdd}
Rgate vdd pg_ptat 1k
Rcas vdd pcas 1k
Ia vdd a dc {ibias}
Ib vdd b dc {ibias}
Rsense sense 0 1meg
Xpair vdd 0 pg_ptat pcas a b 0 sense a a da db eurvane_ptat
Xmpa da pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmpb db pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set numdgt=10
op
let dvgs_mv = (v(a) - v(b))*1000
let vgs4 = v(a)
* supply current beyond the bench's own, zero when the mirrors are off
let mirror_off = -i(vsupply) - @ia[dc] - @ib[dc]
print vgs4 mirror_off
if abs(mirror_off) gt 1n
  echo "the leaf's mirrors conduct, so the bench currents do not set the pair's bias"
  let dvgs_mv = 1e6
end
print dvgs_mv
.endc
.end
