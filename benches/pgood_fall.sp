Eurvane PGOOD fall during the trim search
.include ../spice/eurvane.spice

.param vdd=1.8 tramp=10u
.param vgood=1.62
.param tgood={tramp*min(1, vgood/vdd)}

* The search runs from about 36 to 66 us after PGOOD. The fall lands on bit 2,
* away from a clock edge, and PGOOD returns after the loop has settled again.
.param tfall={tgood + 53.7u}
.param trise={tgood + 80u}
.csparam tbefore={tgood + 28u}
.csparam tcal={tgood + 33u}
.csparam tlow={tgood + 70u}
.csparam tback={tgood + 80u}
.csparam tstop={tgood + 300u}

* INPUT SHIFT
* 300 nA drawn from one folding node, about 9 mV at the amplifier input at tt.
.param offset_current=300n

* SUPPLY
vsup vdd 0 pwl 0 0 {tramp} {vdd}

* POWER GOOD AND CLOCK
vpgood pgood_src 0 pwl 0 0 {tgood} 0 {tgood+5n} {vgood} {max(tramp, tgood+10n)} {vdd}
+ {tfall} {vdd} {tfall+5n} 0 {trise} 0 {trise+5n} {vdd}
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

save vdd vref pgood cal_done trim5 trim4 trim3 trim2 trim1 trim0
* LATCH NODES (DAC code after the select in eurvane_trim)
save xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3
save xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0

tran 20n $&tstop 0 200n

* REFERENCE BEFORE THE SEARCH AND WHILE PGOOD IS LOW
meas tran vref_before avg v(vref) from=$&tbefore to=$&tcal
meas tran vref_low avg v(vref) from=$&tlow to=$&tback

* CODE AFTER THE SECOND CALIBRATION
let last = length(time) - 1
let high = 0.5 * vdd[last]
let searched = 32*(trim5[last] gt high) + 16*(trim4[last] gt high) + 8*(trim3[last] gt high)
let searched = searched + 4*(trim2[last] gt high) + 2*(trim1[last] gt high) + (trim0[last] gt high)
let latched = 32*(v(xdut.xcore.xtrim.s5)[last] gt high) + 16*(v(xdut.xcore.xtrim.s4)[last] gt high)
let latched = latched + 8*(v(xdut.xcore.xtrim.s3)[last] gt high) + 4*(v(xdut.xcore.xtrim.s2)[last] gt high)
let latched = latched + 2*(v(xdut.xcore.xtrim.s1)[last] gt high) + (v(xdut.xcore.xtrim.s0)[last] gt high)

let vref_shift_mv = 1000 * (vref_low - vref_before)
let latch_error_lsb = abs(latched - searched)
let cal_done_final = cal_done[last] gt high
print vref_shift_mv latch_error_lsb cal_done_final
.endc
.end
