# R1 and R3 strings of res_high_po W=1 L=20, interdigitated in one row

set cell eurvane_r13

set r1_units 10
set r3_units 109
set pitch 1.5
set via 0.46

# UNIT
# The 0p35 generator draws any width when its check is skipped.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
  w 1.0 l 20 guard 0 nx 1 m 1]

load $cell
snap internal

proc rect {layer x0 y0 x1 y1} {
  box values [expr {round(200*$x0)}] [expr {round(200*$y0)}] [expr {round(200*$x1)}] [expr {round(200*$y1)}]
  paint $layer
}

proc via12 {x y} {
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  rect m1 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
  rect m2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}

# ORDER
# R1 units are spread evenly among the R3 units, a dummy at each end.
set active [expr {$r1_units + $r3_units}]
set total [expr {$active + 2}]
for {set p 0} {$p < $total} {incr p} {set kind($p) R3}
set kind(0) D
set kind([expr {$total - 1}]) D
set r1_at {}
for {set k 0} {$k < $r1_units} {incr k} {
  set p [expr {1 + int(($k + 0.5) * $active / $r1_units)}]
  set kind($p) R1
}
set r1_pos {}
set r3_pos {}
set dummy_pos {}
for {set p 0} {$p < $total} {incr p} {
  switch $kind($p) {
    R1 {lappend r1_pos $p}
    R3 {lappend r3_pos $p}
    D {lappend dummy_pos $p}
  }
}

# PLACEMENT
for {set p 0} {$p < $total} {incr p} {
  box values [expr {round(200*$p*$pitch)}] 0 [expr {round(200*$p*$pitch)}] 0
  getcell $unit
}

# Head met1 spans 0.03 to 2.13 um at the bottom and 22.03 to 24.13 um at the top.
set height 24.16
set head_bottom 0.10
set head_top 24.06
proc xc {p} {return [expr {$p * $::pitch + 0.5}]}
proc ytrack {side n} {
  if {$side eq "top"} {return [expr {$::height + 0.1 + 0.9 * $n}]}
  return [expr {-0.1 - 0.9 * $n}]
}

# Stub from a head to a track, in met1
proc stub {p side n} {
  set x [xc $p]
  set y [ytrack $side $n]
  if {$side eq "top"} {
    rect m1 [expr {$x - 0.23}] $::head_top [expr {$x + 0.23}] [expr {$y + 0.23}]
  } else {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] $::head_bottom
  }
}

# Link of two heads over a met2 bar on track n
proc link {a b side n} {
  set y [ytrack $side $n]
  stub $a $side $n
  stub $b $side $n
  via12 [xc $a] $y
  via12 [xc $b] $y
  rect m2 [expr {[xc $a] - 0.23}] [expr {$y - 0.23}] [expr {[xc $b] + 0.23}] [expr {$y + 0.23}]
}

proc pin {name index layer x y} {
  box values [expr {round(200*($x - 0.23))}] [expr {round(200*($y - 0.23))}] \
    [expr {round(200*($x + 0.23))}] [expr {round(200*($y + 0.23))}]
  label $name FreeSans 0.2um 0 0 0 c $layer
  port make $index
  port use [expr {$name eq "VSS" ? "ground" : "signal"}]
  port class bidirectional
}

proc port_pad {p side n name index} {
  set y [ytrack $side $n]
  stub $p $side $n
  via12 [xc $p] $y
  pin $name $index metal2 [xc $p] $y
}

# STRINGS
# Links alternate bottom and top, R3 on track 1 and R1 on track 2.
proc string_links {positions n} {
  for {set k 0} {$k < [llength $positions] - 1} {incr k} {
    set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
    link [lindex $positions $k] [lindex $positions [expr {$k + 1}]] $side $n
  }
  set last [expr {[llength $positions] - 1}]
  return [expr {$last % 2 == 0 ? "bottom" : "top"}]
}
set r3_end [string_links $r3_pos 1]
set r1_end [string_links $r1_pos 2]
port_pad [lindex $r1_pos 0] top 3 s3 2
port_pad [lindex $r3_pos 0] top 3 xs 3

# SUBSTRATE RING AND VSS
# The ring is a tap with met1 on top, and it is the VSS rail on track 4.
set x0 -1.5
set x1 [expr {($total - 1) * $pitch + 2.5}]
set yb [ytrack bottom 4]
set yt [ytrack top 4]
foreach {ax0 ay0 ax1 ay1} [list $x0 $yb $x1 $yb $x0 $yt $x1 $yt $x0 $yb $x0 $yt $x1 $yb $x1 $yt] {
  rect psc [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
  rect li [expr {$ax0 - 0.17}] [expr {$ay0 - 0.17}] [expr {$ax1 + 0.17}] [expr {$ay1 + 0.17}]
  rect psd [expr {$ax0 - 0.21}] [expr {$ay0 - 0.21}] [expr {$ax1 + 0.21}] [expr {$ay1 + 0.21}]
  rect mcon [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
  rect m1 [expr {$ax0 - 0.23}] [expr {$ay0 - 0.23}] [expr {$ax1 + 0.23}] [expr {$ay1 + 0.23}]
}
# String ends and both dummy heads
stub [lindex $r3_pos end] $r3_end 4
stub [lindex $r1_pos end] $r1_end 4
foreach p $dummy_pos {
  stub $p top 4
  stub $p bottom 4
}
pin VSS 1 metal1 $x0 $yb

select top cell
gds write build/layout/$cell.gds
quit -noprompt
