Eurvane search decision: an input half an LSB from both boundaries of code 37
.include ../spice/eurvane.spice

.param vdd=1.8 vsupply={vdd} pgood_at=1
.param code=37 ishift=0

* BENCH
Vsupply vdd 0 dc {vsupply}
Vpgood pgood_src 0 pwl(0 0 {pgood_at} 0 {pgood_at+5n} {vsupply})
Rpgood pgood_src pgood 1k
Vclock clock_src 0 pulse(0 {vsupply} 0.5u 5n 5n 0.495u 1u)
Rclock clock_src clock 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p
Bsense tsense 0 v=temper

* INPUT SHIFT
* Extraction renumbers the amplifier's devices, so the input error is shifted by a
* current drawn from the folding node trim_n, as a DAC unit does.
Ishift xdut.xcore.trim_n 0 dc {ishift}

* HELD CODE
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10

* corner temperature
tran 0.1u 1u
let corner_temp = tsense[0]
set corner_celsius = $&corner_temp

* SHIFT THAT CENTRES CODE 37
* Code 37 (100101) ends on a kept bit after a cleared one, and both carry only half
* an LSB of margin once the input error at 37 is zero.
set target = 37
foreach trial 0 20n
  alterparam code = $target
  alterparam ishift = $trial
  reset
  set temp = $corner_celsius
  tran 0.1u 2u
  let error_now = v(xdut.xcore.a)[length(time) - 1] - v(xdut.xcore.b)[length(time) - 1]
  set error_$trial = $&error_now
end
let slope = ($error_20n - $error_0)/20n
let shift = -$error_0/slope
set input_shift = $&shift
set shift_slope = $&slope

* CENTRED CODE AND ITS NEIGHBOURS
foreach step 36 37 38
  alterparam code = $step
  alterparam ishift = $input_shift
  reset
  set temp = $corner_celsius
  tran 0.1u 2u
  let error_now = v(xdut.xcore.a)[length(time) - 1] - v(xdut.xcore.b)[length(time) - 1]
  set centred_$step = $&error_now
end

* SEARCH FROM MID-SCALE
alterparam code = 32
alterparam pgood_at = 2u
alterparam ishift = $input_shift
reset
set temp = $corner_celsius
tran 0.1u 80u
let last = length(time) - 1
let half = v(vdd)[last]/2
let found = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let found = found + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let done_level = v(done)[last]
let code_error_lsb = found - $target

* vectors of the earlier runs stay in their own plots, so these use the variables
let lsb = ($centred_38 - $centred_36)/2
let center_error_lsb = $centred_37/lsb
let lsb_mv = abs(lsb)*1000
echo "shift current $input_shift A, $shift_slope V/A, searched code $&found, CAL_DONE $&done_level V"
print lsb_mv center_error_lsb done_level
print code_error_lsb
.endc
.end
