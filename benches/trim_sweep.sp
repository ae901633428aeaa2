Eurvane trim sweep: the PTAT amplifier's input error per code at -40, 27 and 125 C, the end codes started from the low-current state
.include ../spice/eurvane.spice

.param vdd=1.8 code=32 vstart=0.8 hold=0

* BENCH
* PGOOD is held low, so the controller stays in reset and the clock is not needed.
Vsupply vdd 0 dc {vdd}
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p

* HELD CODE
.include trim_hold.inc

* START STATE
* With hold=1 the operating point is solved with pg_ptat held vstart below VDD, and the
* loop is released after 0.1 us. The end codes start with the PTAT units at a third of
* their normal overdrive, about a tenth of the normal current. Lower down the start-up
* kicks and clears the latches to mid-scale, so a second state could only persist above.
Vstart start_src 0 dc {vdd - vstart}
Vstart_gate start_gate 0 pwl(0 {hold} 0.1u {hold} 0.11u 0)
Sstart xdut.pg_ptat start_src start_gate 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
set numdgt=10

* STEP AND END CODES AT THREE TEMPERATURES
foreach celsius -40 27 125
  set tname = room
  if $celsius lt 0
    set tname = cold
  end
  if $celsius gt 100
    set tname = hot
  end
  * the end codes come last, so that they start from this temperature's threshold
  foreach step 16 32 48 0 63
    if $step eq 0 or $step eq 63
      alterparam vstart=$vsg_low
      alterparam hold=1
      set settle = 40u
    else
      alterparam hold=0
      set settle = 2u
    end
    alterparam code=$step
    reset
    set temp=$celsius
    tran 0.1u $settle
    let last = length(v(vref)) - 1
    let error_now = 1000*(v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last])
    let vsg_start = v(vdd)[0] - v(xdut.pg_ptat)[0]
    let vsg_end = v(vdd)[last] - v(xdut.pg_ptat)[last]
    let vref_now = v(vref)[last]

    * code applied by the latches, to catch a start-up kick that cleared them
    let held = 0
    let bit = 1
    foreach node s0 s1 s2 s3 s4 s5
      let held = held + bit*(v(xdut.xcore.xtrim.$node)[last] gt v(vdd)[last]/2)
      let bit = 2*bit
    end
    * the flag has the sign that fails the end code's row
    if held ne $step
      echo "code $step not held at $celsius C (latches give $&held)"
      let error_now = 1e6
      if $step eq 63
        let error_now = -1e6
      end
    end
    * an end code that did not start from the held low-current state proves nothing
    if $step eq 0 or $step eq 63
      if abs(vsg_start - $vsg_low) gt 5m
        echo "code $step at $celsius C did not start from the low-current state"
        let error_now = 1e6
        if $step eq 63
          let error_now = -1e6
        end
      end
    end
    set error$step$tname = $&error_now
    if $step eq 32
      * The limit leg's PTAT unit is read, because the drawn amplifier's and the mirror
      * array's devices are renumbered.
      let vth_unit = @m.xdut.xcore.xtrim.xmpl.msky130_fd_pr__pfet_01v8_lvt[vth]
      let vsg_low = vth_unit + (v(vdd)[last] - v(xdut.pg_ptat)[last] - vth_unit)/3
      set vsg_low = $&vsg_low
      echo "PTAT unit threshold at $celsius C: $&vth_unit V"
    end
    echo "$celsius C, code $step: A - B $&error_now mV, VREF $&vref_now V, unit VSG $&vsg_start V at the start and $&vsg_end V at the end"
  end
end

* FIGURES
* variables, because each run's vectors stay in its own plot
let offset_step_mv = ($error48room - $error16room)/32
let step_cold_mv = ($error48cold - $error16cold)/32
let step_hot_mv = ($error48hot - $error16hot)/32
let step_ratio_cold = step_cold_mv/offset_step_mv
let step_ratio_hot = step_hot_mv/offset_step_mv
let zero_code_error_mv = $error32room

let error_code_0_mv = $error0room
if $error0cold gt error_code_0_mv
  let error_code_0_mv = $error0cold
end
if $error0hot gt error_code_0_mv
  let error_code_0_mv = $error0hot
end
let error_code_63_mv = $error63room
if $error63cold lt error_code_63_mv
  let error_code_63_mv = $error63cold
end
if $error63hot lt error_code_63_mv
  let error_code_63_mv = $error63hot
end

let zero_code_high = $error32room
let zero_code_low = $error32room
if $error32cold gt zero_code_high
  let zero_code_high = $error32cold
end
if $error32hot gt zero_code_high
  let zero_code_high = $error32hot
end
if $error32cold lt zero_code_low
  let zero_code_low = $error32cold
end
if $error32hot lt zero_code_low
  let zero_code_low = $error32hot
end
let zero_code_drift_mv = zero_code_high - zero_code_low

print offset_step_mv step_cold_mv step_hot_mv step_ratio_cold step_ratio_hot
print zero_code_error_mv zero_code_drift_mv error_code_0_mv error_code_63_mv
.endc
.end
