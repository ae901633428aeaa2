# R1 to R4 as one interdigitated array of res_high_po units, a dummy at each row end

set cell eurvane_res
set here [file dirname [info script]]
source [file join $here eurvane_res_plan.tcl]
source [file join $here draw.tcl]

set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
  w $unit_w l $unit_l guard 0 nx 1 m 1]

load $cell
snap internal

# GEOMETRY
# The unit is centred on its origin, with head met1 from 0.03 to 2.13 um inside each end.
# Each side of a row has one met2 track for each resistor (1 to 4) and the VSS tap line
# on track 5, which the next row shares.
set pitch [expr {$unit_w + 0.5}]
set half [expr {($unit_l + 4.16) / 2.0}]
set row_pitch [expr {2 * $half + 9.2}]
set rows [llength $plan]
set columns [llength [lindex $plan 0]]
set track(R1) 1
set track(R2) 2
set track(R3) 3
set track(R4) 4
set port(R1) {s3 2}
set port(R3) {xs 3}
set port(R2) {r2top 4}
set port(R4) {VREF 5}

proc xc {column} {return [expr {$column * $::pitch}]}
proc yc {row} {return [expr {$row * $::row_pitch}]}
proc ytrack {row side n} {
  set offset [expr {$::half + 0.1 + 0.9 * $n}]
  return [expr {$side eq "top" ? [yc $row] + $offset : [yc $row] - $offset}]
}

# Edge column of a resistor's met3 riser, right of the last unit or left of the first
proc xedge {edge n} {
  set offset [expr {$::unit_w / 2.0 + 0.8 + 0.9 * ($n - 1)}]
  return [expr {$edge eq "right" ? [xc [expr {$::columns - 1}]] + $offset : [xc 0] - $offset}]
}

# PLACEMENT
for {set row 0} {$row < $rows} {incr row} {
  for {set column 0} {$column < $columns} {incr column} {
    box values [expr {round(200 * [xc $column])}] [expr {round(200 * [yc $row])}] \
      [expr {round(200 * [xc $column])}] [expr {round(200 * [yc $row])}]
    getcell $unit child 0 0
  }
}

# WIRES
# Met1 stub from a head to a track
proc stub {row column side n} {
  set head [expr {$side eq "top" ? [yc $row] + $::half - 0.10 : [yc $row] - $::half + 0.10}]
  vline m1 [xc $column] $head [ytrack $row $side $n]
}

proc bar {y x0 x1} {rect m2 [expr {min($x0, $x1) - 0.23}] [expr {$y - 0.23}] [expr {max($x0, $x1) + 0.23}] [expr {$y + 0.23}]}

proc stub_via {row column side n} {
  stub $row $column $side $n
  via12 [xc $column] [ytrack $row $side $n]
}

# Link of two units on one side. Units in adjacent rows meet over a met3 riser at the
# edge where the first row's string ends.
proc link {a b side n} {
  lassign $a row_a column_a
  lassign $b row_b column_b
  stub_via $row_a $column_a $side $n
  stub_via $row_b $column_b $side $n
  set ya [ytrack $row_a $side $n]
  set yb [ytrack $row_b $side $n]
  if {$row_a == $row_b} {
    bar $ya [xc $column_a] [xc $column_b]
    return
  }
  set x [xedge [expr {$row_a % 2 == 0 ? "right" : "left"}] $n]
  bar $ya [xc $column_a] $x
  bar $yb [xc $column_b] $x
  via23 $x $ya
  via23 $x $yb
  rect m3 [expr {$x - 0.26}] [expr {min($ya, $yb) - 0.26}] [expr {$x + 0.26}] [expr {max($ya, $yb) + 0.26}]
}

# STRINGS
# Each string runs left to right on even rows and back on odd ones, its links
# alternately below and above, from its port on the first unit's top to VSS.
foreach kind {R1 R2 R3 R4} {
  set units {}
  for {set row 0} {$row < $rows} {incr row} {
    set in_row {}
    for {set column 0} {$column < $columns} {incr column} {
      if {[lindex $plan $row $column] eq $kind} {lappend in_row [list $row $column]}
    }
    if {$row % 2} {set in_row [lreverse $in_row]}
    if {[llength $in_row] && [llength $units] && [lindex $units end 0] != $row - 1} {
      error "$kind skips a row"
    }
    lappend units {*}$in_row
  }
  set n $track($kind)
  for {set k 0} {$k < [llength $units] - 1} {incr k} {
    link [lindex $units $k] [lindex $units [expr {$k + 1}]] [expr {$k % 2 ? "top" : "bottom"}] $n
  }
  lassign [lindex $units 0] row column
  stub_via $row $column top $n
  pin {*}$port($kind) metal2 [xc $column] [ytrack $row top $n]
  lassign [lindex $units end] row column
  stub $row $column [expr {([llength $units] - 1) % 2 ? "top" : "bottom"}] 5
}

# DUMMIES
for {set row 0} {$row < $rows} {incr row} {
  for {set column 0} {$column < $columns} {incr column} {
    if {[lindex $plan $row $column] eq "D"} {
      stub $row $column top 5
      stub $row $column bottom 5
    }
  }
}

# TAP RINGS AND VSS
# Every row sits in its own ring, and the rings share their long sides.
set x0 [expr {[xedge left 4] - 1.0}]
set x1 [expr {[xedge right 4] + 1.0}]
for {set row 0} {$row < $rows} {incr row} {
  ring psc psd $x0 [ytrack $row bottom 5] $x1 [ytrack $row top 5]
}
pin VSS 1 metal1 $x0 [ytrack 0 bottom 5]

select top cell
gds write build/layout/$cell.gds
quit -noprompt
