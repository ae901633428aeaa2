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
* Each held-code run starts from an operating point with the latches set from the
* code and ends before the first clock edge, with the code they hold read back.
.include trim_hold.inc

* KLU factors this circuit's operating points about twice as fast as the default solver.
.options klu

.control
set num_threads=1
set numdgt=10
* ngspice lowers trtol from 7 to 1 for the whole circuit once the controller's
* XSPICE devices are in it, which nearly doubles the points of the search.
* Its default is kept instead.
set xtrtol=7
set held_misses = 0

* SHIFT THAT CENTRES CODE 37
* Code 37 (100101) ends on a kept bit after a cleared one, and both carry only half
* an LSB of margin once the input error at 37 is zero. The deck is loaded at the
* corner's own temperature, so the first run reads it.
set target = 37
foreach trial 0 20n
  alterparam code = $target
  alterparam ishift = $trial
  if $trial ne 0
    reset
    set temp = $corner_celsius
  end
  save tsense vdd xdut.xcore.a xdut.xcore.b xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
  tran 0.1u 0.4u 0 0.1u
  if $trial eq 0
    let corner_temp = tsense[0]
    set corner_celsius = $&corner_temp
  end
  let last = length(time) - 1
  let error_now = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
  set error_$trial = $&error_now
  let half = v(vdd)[last]/2
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  if held ne $target
    set held_misses = "$held_misses + 1"
  end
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
  save vdd xdut.xcore.a xdut.xcore.b xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
  tran 0.1u 0.4u 0 0.1u
  let last = length(time) - 1
  let error_now = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
  set centred_$step = $&error_now
  let half = v(vdd)[last]/2
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  if held ne $step
    set held_misses = "$held_misses + 1"
  end
end

* SEARCH FROM MID-SCALE
alterparam code = 32
alterparam pgood_at = 2u
alterparam ishift = $input_shift
reset
set temp = $corner_celsius
save vref vdd done trim5 trim4 trim3 trim2 trim1 trim0
tran 0.1u 80u
let last = length(time) - 1
let half = v(vdd)[last]/2
let found = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let found = found + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let done_level = v(done)[last]
let code_error_lsb = found - $target

* vectors of the earlier runs stay in their own plots, so these use the variables
* A held run whose latches lost their code would centre the wrong code, so it fails the centring row.
let lsb = ($centred_38 - $centred_36)/2
let center_error_lsb = $centred_37/lsb
let misses = $held_misses
if misses gt 0
  let center_error_lsb = 1e6
end
let lsb_mv = abs(lsb)*1000
echo "shift current $input_shift A, $shift_slope V/A, searched code $&found, CAL_DONE $&done_level V, held runs off their code $&misses"
print lsb_mv center_error_lsb done_level
print code_error_lsb
.endc
.end
