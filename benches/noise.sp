Eurvane output noise, 0.1 to 10 Hz, from .noise
.include ../spice/eurvane.spice

.param vdd=1.8 code=32

* BENCH
Vsupply vdd 0 dc {vdd} ac 1
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p

* HELD CODE
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10

* OPERATING POINT
* Stepping fails on this circuit, and ngspice's transient fallback runs 10 us by
* default, less than the nonlinear loop and VREF need to settle. It is run for
* 50 us, then the operating point is read back from the devices, because the
* node vectors are gone after .noise. The windows and the devices read are those of
* the stability bench.
optran 1 1 1 100n 50u 0
set op_vref = "(@vsupply[dc] + @m.xdut.xcore.xsum.xm4.msky130_fd_pr__pfet_01v8_lvt[vbs] - @m.xdut.xcore.xsum.xm4.msky130_fd_pr__pfet_01v8_lvt[vds])"
set op_ptat = "(@m.xdut.xcore.xctat.xm2.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6)"
set op_ctat = "((@m.xdut.xcore.xctat.xm19.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xctat.xm23.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6)"
set op_nl = "(@m.xdut.xcore.xsum.xm5.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6)"
set op_balance = "(@m.xdut.xcore.xctat.xm8.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xcore.xctat.xm9.msky130_fd_pr__nfet_01v8_lvt[id])"
set op_check = "(($op_vref lt 0.9) + ($op_vref gt 1.1) + ($op_ptat lt 0.4) + ($op_ptat gt 2) + ($op_ctat lt 0.6) + ($op_ctat gt 3) + ($op_nl lt 0.2) + ($op_nl gt 1.2) + (abs($op_balance - 1) gt 0.2))"

* NOISE
* The last argument keeps each device's integrated contribution in noise2.
noise v(vref) vsupply dec 20 0.1 10 1
setplot noise2
let op_vref_v = $op_vref
let op_ptat_ua = $op_ptat
let op_ctat_ua = $op_ctat
let op_nl_ua = $op_nl
let op_ctat_balance = $op_balance
let op_misses = $op_check
let vn_uvrms = onoise_total*1e6

* MAIN CONTRIBUTORS
* each device's integrated noise, ranked by scripts/noise_contributors.py
set filetype=ascii
write noise2.raw

print op_vref_v op_ptat_ua op_ctat_ua op_nl_ua op_ctat_balance op_misses
if op_misses gt 0
  echo "noise was computed on an operating point outside the loops' one state"
  let vn_uvrms = -1
end
echo "The 0.1 to 10 Hz figure is an estimate from .noise on the operating point."
echo "ngspice has no periodic noise analysis. Once CAL is low the controller's outputs are static,"
echo "so no switch of the analog path moves and the clock reaches only its receiver buffer."
print vn_uvrms
.endc
.end
