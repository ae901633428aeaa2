Eurvane power-up and calibration from a VDD ramp
.include ../spice/eurvane.spice

.param vdd=1.8 tramp=10u
.param vgood=1.62
.param tgood={tramp*min(1, vgood/vdd)}
.csparam tstop={tramp*min(1, vgood/vdd) + 300u}

* INPUT SHIFT
* 300 nA drawn from one folding node shifts the amplifier's input error by about
* 9 mV at tt (17 codes) and gives the search real work. Its sign flips between the two ramps so
* that both halves of the trim range are used. A current is used because extraction
* renumbers the amplifier's devices. It adds at most 0.3 uA to the supply current.
.param offset_current={tramp < 50u ? 300n : -300n}

* SUPPLY
vsup vdd 0 pwl 0 0 {tramp} {vdd}

* POWER GOOD AND CLOCK
* PGOOD rises when VDD crosses 1.62 V and then follows the ramp.
vpgood pgood_src 0 pwl 0 0 {tgood} 0 {tgood+5n} {vgood} {max(tramp, tgood+10n)} {vdd}
rpgood pgood_src pgood 1k
vclk clk_src 0 pulse 0 {vdd} 0.5u 5n 5n 495n 1u
rclk clk_src clk 1k

* KLU factors this circuit about a quarter faster than the default solver.
.options klu

* DEVICE UNDER TEST
xdut vdd 0 vref pgood clk cal_done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
cload vref 0 2p
ishift xdut.xcore.trim_n 0 dc {offset_current}

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once the controller's
* XSPICE devices are in it, which nearly doubles the points of the run.
* Its default is kept instead.
set xtrtol=7
set wr_singlescale
set wr_vecnames

save vdd vref vsup#branch cal_done trim5 trim4 trim3 trim2 trim1 trim0 xdut.xcore.cal
* DAC REFERENCE (the trim replica's three cascodes and the PTAT unit into iref)
save @m.xdut.xcore.xsum.xm10.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsum.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xsum.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmcr.msky130_fd_pr__pfet_01v8_lvt[id]
* LATCH NODES (DAC code after the select in eurvane_trim)
save xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3
save xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0

tran 20n $&tstop 0 200n

let idd = -vsup#branch
let cal = v(xdut.xcore.cal)
let iref = abs(@m.xdut.xcore.xsum.xm10.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xsum.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xcore.xsum.xm11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xtrim.xmcr.msky130_fd_pr__pfet_01v8_lvt[id])
let latch5 = v(xdut.xcore.xtrim.s5)
let latch4 = v(xdut.xcore.xtrim.s4)
let latch3 = v(xdut.xcore.xtrim.s3)
let latch2 = v(xdut.xcore.xtrim.s2)
let latch1 = v(xdut.xcore.xtrim.s1)
let latch0 = v(xdut.xcore.xtrim.s0)
wrdata powerup.txt vdd vref idd cal_done cal iref trim5 trim4 trim3 trim2 trim1 trim0
+ latch5 latch4 latch3 latch2 latch1 latch0
.endc
.end
