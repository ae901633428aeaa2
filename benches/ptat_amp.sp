Eurvane PTAT amplifier: open-loop gain and systematic offset at the closed-loop bias

.param vdd=1.8 swing=50m

* BENCH
* Run mode: B on the non-inverting input, out on drive, SIGN held low.
Vsupply vdd 0 dc {vdd}
Xdut vdd 0 a b drive pg_ptat pcas 0 vdd 0 vdd sign trim_p trim_n eurvane_ptat_amp

* BIAS
* 1 uA at 27 C, proportional to absolute temperature, into a PTAT unit diode for
* pg_ptat and into a 1/3 diode for pcas, as in the PTAT generator.
Bptat pg_ptat 0 i = 1u * (temper + 273.15) / 300.15
Xunit pg_ptat pg_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Bcas pcas 0 i = 1u * (temper + 273.15) / 300.15
Xcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=3 nf=1

* INPUT COMMON MODE
* B sits on an M4-like diode at the same current, so the input pair sees the
* closed-loop common mode at every corner.
Bcm vdd b i = 1u * (temper + 273.15) / 300.15
Xdiode b b 0 0 sky130_fd_pr__nfet_01v8 W=60 L=1.5 nf=4

* SERVO
* A follows drive, so the operating point is the input difference that holds
* drive at pg_ptat plus the step. A is the inverting input. The servo is limited
* to 0.2 V, because without a limit the operating point can settle with A far
* below ground, where the select switches short both inputs.
Vstep target pg_ptat dc 0
Bservo a b v = 0.2 * tanh(5000 * (v(drive) - v(target)))

.control
set num_threads=1
set numdgt=10
option vntol=1e-9 abstol=1e-15

op
let offset_mv = (v(a) - v(b)) * 1000
print v(pg_ptat) v(pcas) v(b) v(drive) v(sign)
print v(xdut.tail) v(xdut.inp) v(trim_p) v(trim_n) v(xdut.cp) v(xdut.out)
print v(xdut.nbias) v(xdut.ncas) v(xdut.lcas) v(xdut.lp) v(xdut.ln) v(xdut.tsrc)
print offset_mv

alter vstep dc = -50m
op
alter vstep dc = 50m
op
let input_low_uv = (op2.v(a) - op2.v(b)) * 1e6
let input_high_uv = (op3.v(a) - op3.v(b)) * 1e6
print op2.v(drive) op3.v(drive)
* A gain of the wrong sign is reported as a negative figure, and one where the
* servo could not hold drive at its target as 0 dB.
let held_mv = 1000 * (abs(op2.v(drive) - op2.v(target)) + abs(op3.v(drive) - op3.v(target)))
print held_mv
if held_mv gt 1
  echo drive missed its target
  let gain_db = 0
else
  let gain = 0.1e6 / (input_low_uv - input_high_uv)
  let gain_db = db(gain) * gain / abs(gain)
end
print input_low_uv input_high_uv gain_db
.endc
.end
