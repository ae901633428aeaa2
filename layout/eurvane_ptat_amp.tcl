# PTAT amplifier: six device rows, each in its own tap ring, routed on met3 tracks and met2 spines

set cell eurvane_ptat_amp
load $cell
snap internal

# SIZES
set pair_w 30
set pair_l 4
set pair_nf 3
set sink_w 2
set sink_l 20
set load_w 8
set load_l 8
set lc_w 8
set lc_l 1
set lb_w 1
set lb_l 8
set fold_w 8
set fold_l 4
set ncas_w 0.55
set ncas_l 8
set unit_w 8
set unit_l 20
set casc_w 8
set casc_l 1
set sense_n_w 0.55          ;# MGN
set sense_n_l 8
set sense_p_w 0.5           ;# MGP
set sense_p_l 1.25
set switch_w 1              ;# select, hold and header switches
set reset_w 0.42            ;# MZN, MZP, MGL
set switch_l 0.15

# SPACING
set gap 0.8                 ;# between device outlines in a row
set ring_clear 0.9          ;# device outline to tap ring centre line
set track_pitch 0.9
set spine_pitch 0.9
set row_gap 3.0             ;# between tap rings in a band
set jog 0.8                 ;# short-channel source and drain moved out on met1

source [file join [file dirname [info script]] draw.tcl]

# DEVICE GEOMETRY
# The kit's generator puts source and drain strips at a pitch of L + 0.29 and the
# gate pads W/2 + 0.32 (pfet) or W/2 + 0.275 (nfet) from the centre; w is a finger.
proc is_pfet {type} {return [string match *pfet* $type]}
proc short_channel {l} {return [expr {$l < 0.5}]}
proc half_width {l nf} {
  if {[short_channel $l]} {return [expr {0.22 + $::jog + 0.23}]}
  return [expr {$nf * ($l + 0.29) / 2 + 0.33}]
}
proc gate_offset {type w} {return [expr {$w / 2.0 + ([is_pfet $type] ? 0.32 : 0.275)}]}
proc top_extent {type w} {return [expr {[gate_offset $type $w] + 0.6 + 0.23}]}
proc bottom_extent {type w} {return [expr {$w / 2.0 + 0.55}]}

# NET TERMINALS
# Every terminal is a point (x y net); a met2 stub takes it up to its net's track
# in the channel above the row.
proc place {x y spec} {
  lassign $spec name type w l nf d g s
  set made [magic::gencell_makecell sky130::$type w $w l $l nf $nf guard 0]
  box values [expr {round(200*$x)}] [expr {round(200*$y)}] [expr {round(200*$x)}] [expr {round(200*$y)}]
  getcell $made child 0 0

  set terminals {}
  set pitch [expr {$l + 0.29}]
  set gy [expr {$y + [gate_offset $type $w]}]
  if {$nf > 1} {
    set reach [expr {$nf * $pitch / 2 - 0.165}]
    rect m1 [expr {$x - $reach}] [expr {$gy - 0.115}] [expr {$x + $reach}] [expr {$gy + 0.115}]
  }
  rect m1 [expr {$x - 0.145}] $gy [expr {$x + 0.145}] [expr {$gy + 0.6}]
  lappend terminals [list $x [expr {$gy + 0.6}] $g]

  # The unused lower gate pad of a short channel is under the met1 minimum area.
  if {[short_channel $l]} {
    set by [expr {$y - [gate_offset $type $w]}]
    rect m1 [expr {$x - 0.145}] [expr {$by - 0.265}] [expr {$x + 0.145}] [expr {$by + 0.115}]
    set sx [expr {$x - 0.22}]
    set dx [expr {$x + 0.22}]
    rect m1 [expr {$sx - $::jog}] [expr {$y - 0.085}] $sx [expr {$y + 0.085}]
    rect m1 $dx [expr {$y - 0.085}] [expr {$dx + $::jog}] [expr {$y + 0.085}]
    lappend terminals [list [expr {$sx - $::jog}] $y $s] [list [expr {$dx + $::jog}] $y $d]
    return $terminals
  }
  for {set k 0} {$k <= $nf} {incr k} {
    set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
    lappend terminals [list $sx $y [expr {$k % 2 ? $d : $s}]]
  }
  return $terminals
}

# ROWS
# Each row is {well ring_net devices}; a device is {name type w l nf d g s}.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

proc sink {name d g} {return [list $name $::nfet $::sink_w $::sink_l 1 $d $g VSS]}

# Folding sinks as a checkerboard over two rows, the sink diodes at the left ends
set row_sinks_lower [list \
  [sink MNB1 nbias nbias] [sink MSp1 trim_p nbias] [sink MSn1 trim_n nbias] [sink MSp2 trim_p nbias] \
  [sink MSn2 trim_n nbias] [sink MSp3 trim_p nbias] [sink MSL lcas nbias]]
set row_sinks_upper [list \
  [sink MNB2 nbias nbias] [sink MSn3 trim_n nbias] [sink MSp4 trim_p nbias] [sink MSn4 trim_n nbias] \
  [sink MSp5 trim_p nbias] [sink MSn5 trim_n nbias]]

set row_nfets [list \
  [list MFP $nfet $fold_w $fold_l 1 cp ncas trim_p] \
  [list MFN $nfet $fold_w $fold_l 1 out ncas trim_n] \
  [list MNC $nfet $ncas_w $ncas_l 1 ncas ncas VSS] \
  [list MGN $nfet $sense_n_w $sense_n_l 1 SIGN out VSS] \
  [list MSA $nfet $switch_w $switch_l 1 A CAL inp] \
  [list MSB $nfet $switch_w $switch_l 1 B CALB inp] \
  [list MHN $nfet $switch_w $switch_l 1 out CALB drive] \
  [list MZN $nfet $reset_w $switch_l 1 out ZERO SIGN] \
  [list MGL $nfet $reset_w $switch_l 1 SIGN CALB VSS]]

# Loads as MLP MLN MLN MLP, their cascodes in the same order
set row_loads [list \
  [list MLP1 $pfet $load_w $load_l 1 lp cp VDD] \
  [list MLN1 $pfet $load_w $load_l 1 ln cp VDD] \
  [list MLN2 $pfet $load_w $load_l 1 ln cp VDD] \
  [list MLP2 $pfet $load_w $load_l 1 lp cp VDD] \
  [list MLCP1 $pfet $lc_w $lc_l 1 cp lcas lp] \
  [list MLCN1 $pfet $lc_w $lc_l 1 out lcas ln] \
  [list MLCN2 $pfet $lc_w $lc_l 1 out lcas ln] \
  [list MLCP2 $pfet $lc_w $lc_l 1 cp lcas lp] \
  [list MLB $pfet $lb_w $lb_l 1 lcas lcas VDD] \
  [list MHP $pfet $switch_w $switch_l 1 out CAL drive] \
  [list MZP $pfet $reset_w $switch_l 1 out ZEROB SIGN] \
  [list MGH $pfet $switch_w $switch_l 1 vh CALB VDD] \
  [list MGP $plvt $sense_p_w $sense_p_l 1 SIGN out vh]]

# Input pair as P N N P P N N P between two dummies, in the tail's own well.
# The dummies have every terminal on tail, so LVS drops them as shorted.
set pair_finger [expr {double($pair_w) / $pair_nf}]
proc pair_unit {name gate drain} {return [list $name $::plvt $::pair_finger $::pair_l $::pair_nf $drain $gate tail]}
set row_pair [list [pair_unit MDL tail tail]]
foreach {side index} {p 1 n 1 n 2 p 2 p 3 n 3 n 4 p 4} {
  if {$side eq "p"} {
    lappend row_pair [pair_unit MIP$index inp trim_p]
  } else {
    lappend row_pair [pair_unit MIN$index A trim_n]
  }
}
lappend row_pair [pair_unit MDR tail tail]

# PTAT units side by side, then their cascodes
set row_units {}
foreach {name drain} {MPT1 tsrc MPT2 tsrc MPT3 tsrc MPT4 tsrc MPB pb MPN pn} {
  lappend row_units [list $name $plvt $unit_w $unit_l 1 $drain pg_ptat VDD]
}
foreach {name drain source} {MCT1 tail tsrc MCT2 tail tsrc MCT3 tail tsrc MCT4 tail tsrc MCB nbias pb MCN ncas pn} {
  lappend row_units [list $name $plvt $casc_w $casc_l 1 $drain pcas $source]
}

set bands [list \
  [list [list psub VSS $row_sinks_lower]] \
  [list [list psub VSS $row_sinks_upper]] \
  [list [list psub VSS $row_nfets] [list nwell VDD $row_loads]] \
  [list [list nwell tail $row_pair]] \
  [list [list nwell VDD $row_units]]]

# PLACEMENT
# Bands stack upwards, and the rows of a band sit side by side, each in its own
# tap ring. A band's channel holds one met3 track for each of its nets.
set y_floor 0
set right_edge 0
set channel 0
foreach band $bands {
  set above 0
  set below 0
  foreach row $band {
    foreach device [lindex $row 2] {
      lassign $device name type w l nf
      set above [expr {max($above, [top_extent $type $w])}]
      set below [expr {max($below, [bottom_extent $type $w])}]
    }
  }
  set ring_bottom [expr {$y_floor + 0.5}]
  set y [expr {$ring_bottom + $ring_clear + $below}]
  set ring_top [expr {$y + $above + $ring_clear}]

  set terminals {}
  set ring_left 0
  foreach row $band {
    lassign $row well ring_net devices
    set x [expr {$ring_left + $ring_clear}]
    set previous_lvt 0
    foreach device $devices {
      lassign $device name type w l nf
      set lvt [string match *lvt* $type]
      if {$x > $ring_left + $ring_clear && $lvt != $previous_lvt} {set x [expr {$x + 1.0}]}
      set previous_lvt $lvt
      set half [half_width $l $nf]
      set x [expr {$x + $half}]
      lappend terminals {*}[place $x $y $device]
      set x [expr {$x + $half + $gap}]
    }
    set ring_right [expr {$x - $gap + $ring_clear}]
    set right_edge [expr {max($right_edge, $ring_right)}]

    if {$well eq "psub"} {
      ring psc psd $ring_left $ring_bottom $ring_right $ring_top
    } else {
      ring nsc nsd $ring_left $ring_bottom $ring_right $ring_top
      rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
    }
    lappend terminals [list $ring_left $ring_top $ring_net]
    set ring_left [expr {$ring_right + $row_gap}]
  }

  # tracks in order of first use
  set nets {}
  foreach terminal $terminals {
    set net [lindex $terminal 2]
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
  }
  set track_y {}
  set index 0
  foreach net $nets {
    dict set track_y $net [expr {$ring_top + 1.2 + $index * $track_pitch}]
    incr index
  }
  foreach terminal $terminals {
    lassign $terminal tx ty net
    set t [dict get $track_y $net]
    via12 $tx $ty
    vline m2 $tx $ty $t
    via23 $tx $t
    lappend reach($channel,$net) $tx
  }
  dict for {net t} $track_y {
    set track($channel,$net) $t
    lappend channels_of($net) $channel
  }
  set y_floor [expr {$ring_top + 1.2 + ($index - 1) * $track_pitch + 0.9}]
  incr channel
}

# SPINES
# A net used in more than one channel joins its tracks on a met2 spine right of the rows.
set spine_x [expr {$right_edge + 1.5}]
foreach net [lsort [array names channels_of]] {
  set used $channels_of($net)
  if {[llength $used] > 1} {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $spine_pitch}]
  }
}
foreach key [array names track] {
  lassign [split $key ,] c net
  set t $track($key)
  set xs $reach($key)
  set x0 [tcl::mathfunc::min {*}$xs]
  set x1 [tcl::mathfunc::max {*}$xs]
  if {[info exists spine($net)]} {
    set x1 $spine($net)
    via23 $x1 $t
  }
  rect m3 [expr {$x0 - 0.23}] [expr {$t - 0.23}] [expr {$x1 + 0.23}] [expr {$t + 0.23}]
  set end($net) [list $x1 $t]
}
foreach net [array names spine] {
  set ys {}
  foreach c $channels_of($net) {lappend ys $track($c,$net)}
  vline m2 $spine($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# PORTS
set index 1
foreach net {VDD VSS A B drive pg_ptat pcas CAL CALB ZERO ZEROB SIGN trim_p trim_n} {
  lassign $end($net) x y
  pin $net $index metal3 $x $y
  incr index
}

select top cell
gds write build/layout/$cell.gds
quit -noprompt
