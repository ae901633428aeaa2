Eurvane weight terms over temperature in the whole circuit
.include ../spice/eurvane.spice

.param vdd=1.8 code=32

* PRESENT WEIGHTS
* Each term is the summing copy's current referred back to the voltage across
* its own resistor, so the fit can rescale R2, R3 and R4 without a new run.
.param r1_units=10 r2_units=65 r3_units=109 r4_units=61
.param k1=1 k2=1 k3=1 drive_ctat=2 drive_nl=1

* BENCH
Vsupply vdd 0 dc {vdd}
Rpgood pgood 0 1k
Vclock clock_src 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclock clock_src clock 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p
Bweights weight_ctat 0 v={k1*r4_units/(drive_ctat*r2_units)}
Bweightn weight_nl 0 v={k2*r4_units/(drive_nl*r3_units)}
Bweightp weight_ptat 0 v={k3*r4_units/r1_units}

* CTAT COPY ALONE
* K1 and K3 share sumtop inside the array, so a second array with only pg_ctat on
* gives K1 at the same gate and drain voltages, and K3 is the rest of sumtop, read
* through its cascodes M4 and M6.
Vgateoff gate_off 0 dc {vdd + 0.3}
Vheld held 0 dc {vdd - 0.5}
Xprobe vdd xdut.pg_ctat gate_off gate_off held held held held held held held held held held sumtop_probe eurvane_mirror
Eprobe sumtop_hold 0 xdut.xcore.sumtop 0 1
Vprobe sumtop_hold sumtop_probe dc 0

* HELD CODE
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10
shell rm -f weights.txt
echo "temp veb vgs8 vr1 vref" > weights.txt
save vref weight_ctat weight_nl weight_ptat
save vprobe#branch
save @m.xdut.xcore.xsum.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xsum.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xsum.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
foreach celsius -40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85 95 105 115 125
  set temp=$celsius
  tran 0.1u 2u
  let last = length(vref) - 1
  let ctat = abs(i(vprobe)[last])
  let nl = @m.xdut.xcore.xsum.xm5.msky130_fd_pr__pfet_01v8_lvt[id][last]
  let ptat = @m.xdut.xcore.xsum.xm4.msky130_fd_pr__pfet_01v8_lvt[id][last] + @m.xdut.xcore.xsum.xm6.msky130_fd_pr__pfet_01v8_lvt[id][last] - ctat
  let total = ctat + nl + ptat
  let veb = vref[last]*ctat/total/weight_ctat[last]
  let vgs8 = vref[last]*nl/total/weight_nl[last]
  let vr1 = vref[last]*ptat/total/weight_ptat[last]
  let vref_now = vref[last]
  echo "$celsius $&veb $&vgs8 $&vr1 $&vref_now" >> weights.txt
end
.endc
.end
