Eurvane PTAT amplifier input offset: closed loop with the trim held at code 32
.include ../spice/eurvane.spice

.param vdd=1.8 code=32

* BENCH
* PGOOD is held low, so the controller stays in reset and the latches keep the code.
Vsupply vdd 0 dc {vdd}
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p

* HELD CODE
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10
tran 0.1u 4u
let last = length(v(vref)) - 1
let offset_mv = 1000*(v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last])
let settled_mv = 1000*(v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last - 10])
let unit_vsg = v(vdd)[last] - v(xdut.pg_ptat)[last]
let vref_v = v(vref)[last]

* operating point check
* The fixed units put the zero between codes 33 and 34, so a nominal part reads about
* -0.8 mV here. A loop off its one state, a cleared latch or an unsettled run voids the figure.
let held = 0
let bit = 1
foreach node s0 s1 s2 s3 s4 s5
  let held = held + bit*(v(xdut.xcore.xtrim.$node)[last] gt v(vdd)[last]/2)
  let bit = 2*bit
end
echo "code $&held, PTAT unit VSG $&unit_vsg V, VREF $&vref_v V, A - B $&offset_mv mV"
if held ne 32 or vref_v lt 0.9 or vref_v gt 1.1 or abs(settled_mv - offset_mv) gt 0.01
  echo "operating point not the circuit's one state, or not settled"
  let offset_mv = 1e6
end
print offset_mv
.endc
.end
