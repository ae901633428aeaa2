Eurvane DC: trim search at the corner temperature, then temperature and supply sweeps on the held code
.include ../spice/eurvane.spice

.param vdd=1.8 vsupply={vdd} pgood_at=1
.param code=32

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
* with their storage nodes set from the code, and a short transient follows.
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10
shell rm -f dc_points.txt

* corner temperature, read before the search changes it
tran 0.1u 1u
let corner_temp = tsense[0]
set corner_celsius = $&corner_temp

* raw VREF at mid-scale
* reset reloads the deck's own temperature, so the temperature is set after it
alterparam code=32
reset
set temp=27
tran 0.1u 2u
let raw = mean(v(vref)[length(v(vref))-5,length(v(vref))-1])
echo "raw 27 $&raw" >> dc_points.txt

* search by the controller from the mid-scale operating point
* A part calibrates at whatever temperature it powers up, so the search runs at the corner's own.
alterparam pgood_at=2u
reset
set temp = $corner_celsius
tran 0.1u 80u
let last = length(v(vref)) - 1
let half = v(vdd)[last]/2
let found = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let found = found + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let done_level = v(done)[last]
let residual = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
echo "code $corner_celsius $&found" >> dc_points.txt
echo "residual $corner_celsius $&residual" >> dc_points.txt
echo "done_level $corner_celsius $&done_level" >> dc_points.txt

* temperature sweep on the held code
alterparam pgood_at=1
alterparam code=$&found
reset
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp=$celsius
  tran 0.1u 2u
  let held = v(vref)[length(v(vref))-1]
  let error_held = v(xdut.xcore.a)[length(v(vref))-1] - v(xdut.xcore.b)[length(v(vref))-1]
  echo "temp $celsius $&held" >> dc_points.txt
  echo "error $celsius $&error_held" >> dc_points.txt
  if $celsius = 27
    echo "calibrated 27 $&held" >> dc_points.txt
  end
end

* supply sweep at the corner temperature
foreach supply 1.62 1.71 1.8 1.89 1.98
  alterparam vsupply=$supply
  reset
  set temp = $corner_celsius
  tran 0.1u 2u
  let held = v(vref)[length(v(vref))-1]
  echo "supply $supply $&held" >> dc_points.txt
end
.endc
.end
