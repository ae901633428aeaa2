# Weight mirror array: every pfet unit that sets a weight, in rows inside a ring of dummies

set cell eurvane_mirror
set here [file dirname [info script]]
source [file join $here eurvane_mirror_plan.tcl]
source [file join $here draw.tcl]

# One cell for each width in the plan, which is the unit width unless a device names its own
set widths [dict create $unit_w 1]
foreach {label nets} $devices {dict set widths [lindex $nets 2] 1}
foreach width [dict keys $widths] {
  set units($width) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $width l $unit_l nf 1 guard 0]
}

# Dummies take the widest width, and every row is spaced for it
set cell_w [tcl::mathfunc::max {*}[dict keys $widths]]
proc width_of {label} {
  if {$label eq "D"} {return $::cell_w}
  return [lindex [dict get $::devices $label] 2]
}

# A device in a series stack names its source, which is an inner net of the array unless it is VDD
proc source_of {label} {
  set nets [dict get $::devices $label]
  if {[llength $nets] > 3} {return [lindex $nets 3]}
  return VDD
}

load $cell
snap internal

# CHANNELS
# Each row has a channel above it with one met3 track for every net that the row's units
# reach: VDD first, then the gates, the drains and the stacks' inner nets. Every channel is as tall as the
# fullest one, so that each unit sees the same surroundings, except the top one, which
# holds only the dummies' VDD track under the ring.
set rows [llength $plan]
set columns [llength [lindex $plan 0]]
set gates {}
foreach net [lrange $ports 1 end] {
  foreach {label nets} $devices {
    if {[lindex $nets 0] eq $net} {lappend gates $net; break}
  }
}
set drains [lrange $ports [expr {1 + [llength $gates]}] end]
set inner {}
foreach {label nets} $devices {
  if {[source_of $label] ne "VDD"} {lappend inner [source_of $label]}
}

for {set row 0} {$row < $rows} {incr row} {
  set used [dict create]
  foreach label [lindex $plan $row] {
    if {$label ne "D"} {
      dict set used [lindex [dict get $devices $label] 0] 1
      dict set used [lindex [dict get $devices $label] 1] 1
      dict set used [source_of $label] 1
    }
  }
  set channel($row) {VDD}
  foreach net [concat $gates $drains $inner] {
    if {[dict exists $used $net]} {lappend channel($row) $net}
  }
}
set tracks 1
for {set row 0} {$row < $rows} {incr row} {
  set tracks [expr {max($tracks, [llength $channel($row)])}]
}

# GEOMETRY
# The unit is centred on its origin, its source and drain strips at +-(L/2 + 0.145) um
# and its upper gate contact at W/2 + 0.32 um. Rows are spaced for the widest unit.
set pitch [expr {$unit_l + 1.78}]
set row_pitch [expr {$cell_w + 0.9 * $tracks + 2.6}]
set strip [expr {$unit_l / 2.0 + 0.145}]

proc xc {column} {return [expr {$column * $::pitch}]}
proc yc {row} {return [expr {$row * $::row_pitch}]}
proc ytrack {row net} {
  set n [lsearch -exact $::channel($row) $net]
  if {$n < 0} {error "$net has no track above row $row"}
  return [expr {[yc $row] + $::cell_w / 2.0 + 1.0 + 0.9 * $n}]
}

# Tap strip under each row, and the ring's bottom side under the first
proc ytap {row} {return [expr {[yc $row] - $::cell_w / 2.0 - 1.2}]}

# Gate risers left of the array, drain and inner risers right of it
proc xriser {net} {
  set n [lsearch -exact $::gates $net]
  if {$n >= 0} {return [expr {[xc 0] - $::unit_l / 2.0 - 1.5 - 0.9 * $n}]}
  set n [lsearch -exact [concat $::drains $::inner] $net]
  return [expr {[xc [expr {$::columns - 1}]] + $::unit_l / 2.0 + 1.5 + 0.9 * $n}]
}
set x0 [expr {[xc 0] - $unit_l / 2.0 - 1.5 - 0.9 * [llength $gates] - 0.6}]
set x1 [expr {[xriser [lindex [concat $drains $inner] end]] + 1.2}]
set y0 [ytap 0]
set y1 [expr {[ytrack [expr {$rows - 1}] VDD] + 1.3}]

# PLACEMENT
for {set row 0} {$row < $rows} {incr row} {
  for {set column 0} {$column < $columns} {incr column} {
    box values [expr {round(200 * [xc $column])}] [expr {round(200 * [yc $row])}] \
      [expr {round(200 * [xc $column])}] [expr {round(200 * [yc $row])}]
    getcell $units([width_of [lindex $plan $row $column]]) child 0 0
  }
}

# WIRES
# Met2 stub from a terminal up to its net's track in the channel above
proc stub {row x y net} {
  set top [ytrack $row $net]
  via12 $x $y
  vline m2 $x $y $top
  via23 $x $top
  lappend ::reach($net,$row) $x
}

for {set row 0} {$row < $rows} {incr row} {
  for {set column 0} {$column < $columns} {incr column} {
    set label [lindex $plan $row $column]
    set x [xc $column]
    set y [yc $row]
    if {$label eq "D"} {
      set gate VDD
      set drain VDD
      set source VDD
    } else {
      lassign [dict get $devices $label] gate drain
      set source [source_of $label]
    }
    stub $row [expr {$x - $strip}] $y $source
    stub $row $x [expr {$y + [width_of $label] / 2.0 + 0.32}] $gate
    stub $row [expr {$x + $strip}] $y $drain
  }
}

# TRACKS AND RISERS
# Gate, drain and inner tracks run to their net's riser, VDD tracks to the ring's left side.
# Only the gates and drains are pins.
proc track {y xa xb} {rect m3 [expr {min($xa, $xb) - 0.23}] [expr {$y - 0.23}] [expr {max($xa, $xb) + 0.23}] [expr {$y + 0.23}]}

foreach net [concat $gates $drains $inner] {
  set ys {}
  for {set row 0} {$row < $rows} {incr row} {
    if {![info exists reach($net,$row)]} continue
    set y [ytrack $row $net]
    track $y [xriser $net] [expr {[lsearch -exact $gates $net] >= 0 ? [tcl::mathfunc::max {*}$reach($net,$row)] : [tcl::mathfunc::min {*}$reach($net,$row)]}]
    via23 [xriser $net] $y
    lappend ys $y
  }
  if {![llength $ys]} {error "$net reaches no unit"}
  set top [tcl::mathfunc::max {*}$ys]
  vline m2 [xriser $net] [tcl::mathfunc::min {*}$ys] $top
  if {[lsearch -exact $inner $net] >= 0} continue
  pin $net [expr {[lsearch -exact $ports $net] + 1}] metal2 [xriser $net] $top
}

for {set row 0} {$row < $rows} {incr row} {
  set y [ytrack $row VDD]
  track $y $x0 [tcl::mathfunc::max {*}$reach(VDD,$row)]
  via23 $x0 $y
  via12 $x0 $y
}

# NWELL AND TAPS
# One nwell with its tap ring, and a tap strip under and over every row, so that no
# diffusion of a wide unit lies 15 um or more from a tap (LU.3).
rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
ring nsc nsd $x0 $y0 $x1 $y1
set strips {}
for {set row 0} {$row < $rows} {incr row} {
  if {$row > 0} {lappend strips [ytap $row]}
  lappend strips [expr {[yc $row] + $cell_w / 2.0 + 1.2}]
}
foreach y $strips {
  rect nsc $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
  rect li $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
  rect nsd $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.21}]
}
pin VDD 1 metal1 $x0 $y0

select top cell
gds write build/layout/$cell.gds
quit -noprompt
