Eurvane loop start: the CTAT and nonlinear loops released from their wrong states
.include ../spice/eurvane.spice

.param vdd=1.8 code=32

* BENCH
Vsupply vdd 0 dc {vdd}
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p

* HELD CODE
.include trim_hold.inc

* WRONG STATES
* These nodes are held while the transient's operating point is found (no uic)
* and released at t = 0. The PTAT loop starts in its own state.
* CTAT loop with its drivers off and R2 empty, as C2 to VDD leaves it at power-up
.ic v(xdut.pg_ctat)={vdd} v(xdut.xcore.r2top)=0
* nonlinear loop with M8 and the follower off
.ic v(xdut.xcore.xnl.drain8)=0 v(xdut.xs)=0

.control
set num_threads=1
set numdgt=6

* NORMAL STATE
op
let vref_normal = v(vref)
let xs_normal = v(xdut.xs)
let ctat_normal = v(xdut.xcore.r2top) / v(xdut.xcore.xctat.emitter)

* RELEASE
tran 0.05u 30u
let last = length(time) - 1

* The amplifier holds r2top at VEB, so r2top/emitter is the R2 current over its
* value in the loop's one state. The nonlinear loop is referred to the op above.
let ctat_ratio = v(xdut.xcore.r2top) / v(xdut.xcore.xctat.emitter)
let nl_ratio = v(xdut.xs) / op1.xs_normal
let ctat_initial_ratio = ctat_ratio[0]
let nl_initial_ratio = nl_ratio[0]
let ctat_final_ratio = ctat_ratio[last]
let nl_start_ratio = nl_ratio[last]

* SETTLING
* last time at which each loop was more than 1% off
let ctat_off = abs(ctat_ratio - 1) gt 0.01
let nl_off = abs(nl_ratio - 1) gt 0.01
let ctat_settle_us = vecmax(time * ctat_off) * 1e6
let nl_settle_us = vecmax(time * nl_off) * 1e6
let vref_error_mv = (v(vref)[last] - op1.vref_normal) * 1000
let nl_normal_v = op1.xs_normal
let ctat_normal_ratio = op1.ctat_normal

* CHECKS
* A run that did not start in the wrong state, or whose reference is not the
* normal state, proves nothing, so its figure is made to fail.
if ctat_initial_ratio gt 0.1
  echo "CTAT loop did not start from its wrong state"
  let ctat_settle_us = 1000
end
if abs(ctat_normal_ratio - 1) gt 0.01
  echo "CTAT reference operating point is not the normal state"
  let ctat_settle_us = 1000
end
if nl_initial_ratio gt 0.1
  echo "nonlinear loop did not start from its wrong state"
  let nl_start_ratio = -1
end
if nl_normal_v lt 0.2
  echo "nonlinear reference operating point is not the normal state"
  let nl_start_ratio = -1
end
print ctat_initial_ratio nl_initial_ratio ctat_normal_ratio nl_normal_v
print ctat_final_ratio nl_settle_us vref_error_mv
print ctat_settle_us nl_start_ratio
.endc
.end
