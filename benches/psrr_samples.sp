Eurvane DC supply rejection of one mismatch sample on the code that its own short search finds
.include ../spice/eurvane.spice

.param vdd=1.8 vsupply={vdd} code=32

* KLU factors this circuit's operating points about twice as fast as the default solver.
.options klu

* BENCH
* PGOOD stays low, so the controller is in reset and the latches keep their code.
Vsupply vdd 0 dc {vsupply}
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p

* HELD CODE
* Each run starts from an operating point with the latches set from the code and
* reads back the code they hold after a short transient.
.include trim_hold.inc

.control
set num_threads=1
set numdgt=10
shell rm -f psrr_points.txt

* SEARCH ON THE INPUT ERROR
* A binary search on the sign of the closed-loop input error (A - B), MSB first,
* at the corner's own temperature and supply, which reset reloads with the deck.
* It keeps the highest code whose error is not positive.
set kept = 0
foreach bit 32 16 8 4 2 1
  let trial = $kept + $bit
  set trial_code = $&trial
  alterparam code = $trial_code
  reset
  save vref vdd xdut.xcore.a xdut.xcore.b xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
  tran 0.1u 0.4u 0 0.1u
  let last = length(v(vref)) - 1
  let half = v(vdd)[last]/2
  let input_error = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  echo "error $trial_code $&input_error" >> psrr_points.txt
  echo "error_code $trial_code $&held" >> psrr_points.txt
  if input_error le 0
    set kept = $trial_code
    set kept_error = $&input_error
  else
    set above_error = $&input_error
  end
end

* NEAREST CODE
* The controller's half step makes its search round, so the kept code and the one
* above it are compared. The last kept trial read the kept code and the last
* rejected one read the code above it, so only code 0 may still need a run.
if $kept eq 0
  alterparam code = 0
  reset
  save vref vdd xdut.xcore.a xdut.xcore.b xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
  tran 0.1u 0.4u 0 0.1u
  let last = length(v(vref)) - 1
  let half = v(vdd)[last]/2
  let input_error = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  echo "error 0 $&input_error" >> psrr_points.txt
  echo "error_code 0 $&held" >> psrr_points.txt
  set kept_error = $&input_error
end
set chosen = $kept
if $kept lt 63
  let below_size = abs($kept_error)
  let above_size = abs($above_error)
  if above_size lt below_size
    let above = $kept + 1
    set chosen = $&above
  end
end
echo "code 0 $chosen" >> psrr_points.txt

* SUPPLY ENDS ON THE CHOSEN CODE
alterparam code = $chosen
foreach supply 1.62 1.98
  alterparam vsupply = $supply
  reset
  save vref vdd xdut.xcore.xtrim.s5 xdut.xcore.xtrim.s4 xdut.xcore.xtrim.s3 xdut.xcore.xtrim.s2 xdut.xcore.xtrim.s1 xdut.xcore.xtrim.s0
  tran 0.1u 0.4u 0 0.1u
  let last = length(v(vref)) - 1
  let half = v(vdd)[last]/2
  let vref_held = v(vref)[last]
  let held = 32*(v(xdut.xcore.xtrim.s5)[last] gt half) + 16*(v(xdut.xcore.xtrim.s4)[last] gt half)
  let held = held + 8*(v(xdut.xcore.xtrim.s3)[last] gt half) + 4*(v(xdut.xcore.xtrim.s2)[last] gt half)
  let held = held + 2*(v(xdut.xcore.xtrim.s1)[last] gt half) + (v(xdut.xcore.xtrim.s0)[last] gt half)
  echo "supply $supply $&vref_held" >> psrr_points.txt
  echo "supply_code $supply $&held" >> psrr_points.txt
end
.endc
.end
