Eurvane loop stability: PTAT, CTAT and nonlinear loops broken at their port pairs
.include ../spice/eurvane.spice

.param vdd=1.8

* BENCH
Vsupply vdd 0 dc {vdd}
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock ptat_x ptat_y ctat_x ctat_y nl_y nl_x stability_dut

* The same hierarchy as the top level, so that node names match the other benches
.subckt stability_dut VDD VSS VREF PGOOD CLK drive pg_ptat ctat_out pg_ctat g8 xs
xcore VDD VSS VREF PGOOD CLK done trim5 trim4 trim3 trim2 trim1 trim0
+ drive pg_ptat ctat_out pg_ctat g8 xs eurvane_core
.ends stability_dut
Cload vref 0 2p

* INJECTION
* Each loop is broken between its driving side (x) and its load side (y) by a
* voltage source and a current source (Middlebrook), one loop at a time.
Vptat ptat_y ptat_x dc 0 ac 0
Iptat 0 ptat_y dc 0 ac 0
Vctat ctat_y ctat_x dc 0 ac 0
Ictat 0 ctat_y dc 0 ac 0
Vnl nl_y nl_x dc 0 ac 0
Inl 0 nl_y dc 0 ac 0

* HELD CODE
.include trim_hold.inc
.param code=32

.control
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(x)/v(y) from the voltage run
* and Ti = i(V)/(1 - i(V)) from the current run
set num_threads=1
set numdgt=10

* OPERATING POINT
* Every ac run finds its own operating point, by ngspice's transient fallback
* where stepping fails, so it is read back from the devices after each run (the
* node vectors then hold the ac solution). The windows hold the loops' one state
* at every corner with margin and exclude the CTAT drivers-off state. The mirror
* units are read through their cascodes, and VREF through M4 (its body is on VDD
* and its source on sumtop), because the array is simulated from its extraction.
set op_vref = "(@vsupply[dc] + @m.xdut.xcore.xsum.xm4.msky130_fd_pr__pfet_01v8_lvt[vbs] - @m.xdut.xcore.xsum.xm4.msky130_fd_pr__pfet_01v8_lvt[vds])"
set op_ptat = "(@m.xdut.xcore.xctat.xm2.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6)"
set op_ctat = "((@m.xdut.xcore.xctat.xm19.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xctat.xm23.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6)"
set op_nl = "(@m.xdut.xcore.xsum.xm5.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6)"
set op_balance = "(@m.xdut.xcore.xctat.xm8.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xcore.xctat.xm9.msky130_fd_pr__nfet_01v8_lvt[id])"
set op_check = "(($op_vref lt 0.9) + ($op_vref gt 1.1) + ($op_ptat lt 0.4) + ($op_ptat gt 2) + ($op_ctat lt 0.6) + ($op_ctat gt 3) + ($op_nl lt 0.2) + ($op_nl gt 1.2) + (abs($op_balance - 1) gt 0.2))"

* PTAT LOOP
alter @vptat[acmag] = 1
ac dec 20 1 100meg
let op_miss = $op_check
alter @vptat[acmag] = 0
alter @iptat[acmag] = 1
ac dec 20 1 100meg
let op_miss = $op_check
alter @iptat[acmag] = 0
let tv = -ac1.v(ptat_x) / ac1.v(ptat_y)
let through = i(vptat)
let ti = through / (1 - through)
let loop_gain = (tv*ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
meas ac unity_ptat when gain_db=0 fall=1
meas ac phase_ptat find phase_deg at=unity_ptat
let pm_ptat_deg = 180 + phase_ptat - 360*floor((phase_deg[0] + 180)/360)

* CTAT LOOP
alter @vctat[acmag] = 1
ac dec 20 1 100meg
let op_miss = $op_check
alter @vctat[acmag] = 0
alter @ictat[acmag] = 1
ac dec 20 1 100meg
let op_miss = $op_check
alter @ictat[acmag] = 0
let tv = -ac3.v(ctat_x) / ac3.v(ctat_y)
let through = i(vctat)
let ti = through / (1 - through)
let loop_gain = (tv*ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
meas ac unity_ctat when gain_db=0 fall=1
meas ac phase_ctat find phase_deg at=unity_ctat
let pm_ctat_deg = 180 + phase_ctat - 360*floor((phase_deg[0] + 180)/360)

* NL LOOP
alter @vnl[acmag] = 1
ac dec 20 1 100meg
let op_miss = $op_check
alter @vnl[acmag] = 0
alter @inl[acmag] = 1
ac dec 20 1 100meg
let op_miss = $op_check
alter @inl[acmag] = 0
let tv = -ac5.v(nl_x) / ac5.v(nl_y)
let through = i(vnl)
let ti = through / (1 - through)
let loop_gain = (tv*ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
meas ac unity_nl when gain_db=0 fall=1
meas ac phase_nl find phase_deg at=unity_nl
let pm_nl_deg = 180 + phase_nl - 360*floor((phase_deg[0] + 180)/360)

* OPERATING POINT CHECK
let op_vref_v = $op_vref
let op_ptat_ua = $op_ptat
let op_ctat_ua = $op_ctat
let op_nl_ua = $op_nl
let op_ctat_balance = $op_balance
let pm_ptat_deg = ac2.pm_ptat_deg
let pm_ctat_deg = ac4.pm_ctat_deg
let pm_nl_deg = ac6.pm_nl_deg
let op_misses = ac1.op_miss + ac2.op_miss + ac3.op_miss + ac4.op_miss + ac5.op_miss + ac6.op_miss
print op_vref_v op_ptat_ua op_ctat_ua op_nl_ua op_ctat_balance op_misses
if op_misses gt 0
  echo "an ac run used an operating point outside the loops' one state"
  let pm_ptat_deg = -1
  let pm_ctat_deg = -1
  let pm_nl_deg = -1
end
print pm_ptat_deg pm_ctat_deg pm_nl_deg
.endc
.end
