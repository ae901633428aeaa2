Eurvane DC: trim search at the corner temperature, then temperature and supply sweeps on the held code
.include ../spice/eurvane.spice

.param vdd=1.8 vsupply={vdd} pgood_at=2u
.param code=32

* KLU factors this circuit's operating points about twice as fast as the default solver.
.options klu

* BENCH
Vsupply vdd 0 dc {vsupply}
Vpgood pgood_src 0 pwl(0 0 {pgood_at} 0 {pgood_at+5n} {vsupply})
Rpgood pgood_src pgood 1k
Vclock clock_src 0 pulse(0 {vsupply} 0.5u 5n 5n 0.495u 1u)
Rclock clock_src clock 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p
Bsense tsense 0 v=temper

* HELD CODE
* The latches are bistable, so each held-code run starts from an operating point
* with their storage nodes set from the code. A short transient before the first
* clock edge then releases them, and the code they hold is read back at its end.
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10
* ngspice lowers trtol from 7 to 1 for the whole circuit once the controller's
* XSPICE devices are in it, which nearly doubles the points of the search.
* Its default is kept instead.
set xtrtol=7
shell rm -f dc_points.txt

* SEARCH AT THE CORNER TEMPERATURE
* A part calibrates at whatever temperature it powers up. The deck is loaded at the
* corner's own temperature, so the search runs first and reads it.
save vref vdd done tsense trim5 trim4 trim3 trim2 trim1 trim0 xdut.xcore.a xdut.xcore.b
tran 0.1u 80u
let corner_temp = tsense[0]
set corner_celsius = $&corner_temp
let last = length(v(vref)) - 1
let half = v(vdd)[last]/2
let found = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let found = found + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let done_level = v(done)[last]
let residual = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
set found_code = $&found
echo "code $corner_celsius $found_code" >> dc_points.txt
echo "residual $corner_celsius $&residual" >> dc_points.txt
echo "done_level $corner_celsius $&done_level" >> dc_points.txt

* RAW VREF AT MID-SCALE
* Vectors stay in the plot of their run, so the found code is kept as a variable.
* reset reloads the deck's own temperature and drops the saves, so both follow it
alterparam pgood_at=1
reset
set temp=27
save vref vdd xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
tran 0.1u 0.4u 0 0.1u
let raw = v(vref)[length(v(vref))-1]
let last = length(v(vref)) - 1
let half = v(vdd)[last]/2
let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
echo "raw 27 $&raw" >> dc_points.txt
echo "raw_code 27 $&held" >> dc_points.txt

* TEMPERATURE SWEEP ON THE HELD CODE
alterparam code=$found_code
reset
save vref vdd xdut.xcore.a xdut.xcore.b xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp=$celsius
  tran 0.1u 0.4u 0 0.1u
  let last = length(v(vref)) - 1
  let half = v(vdd)[last]/2
  let vref_held = v(vref)[last]
  let error_held = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  echo "temp $celsius $&vref_held" >> dc_points.txt
  echo "error $celsius $&error_held" >> dc_points.txt
  echo "temp_code $celsius $&held" >> dc_points.txt
  if $celsius = 27
    echo "calibrated 27 $&vref_held" >> dc_points.txt
  end
end

* SUPPLY SWEEP AT THE CORNER TEMPERATURE
foreach supply 1.62 1.71 1.8 1.89 1.98
  alterparam vsupply=$supply
  reset
  set temp = $corner_celsius
  save vref vdd xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
  tran 0.1u 0.4u 0 0.1u
  let last = length(v(vref)) - 1
  let half = v(vdd)[last]/2
  let vref_held = v(vref)[last]
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  echo "supply $supply $&vref_held" >> dc_points.txt
  echo "supply_code $supply $&held" >> dc_points.txt
end
.endc
.end
