# PTAT generator: subthreshold pair in a 3 x 3 centroid with a dummy ring, mirror row and C1

set cell eurvane_ptat
load $cell
snap internal

source [file join [file dirname [info script]] draw.tcl]
proc via34 {x y} {square via3 $x $y 0.16; square m3 $x $y 0.26; square m4 $x $y 0.25}

proc stub {x y track} {via12 $x $y; vline m2 $x $y $track; via23 $x $track}
proc rail_stub {x y rail} {via12 $x $y; vline m2 $x $y $rail; via12 $x $rail}
proc track {y x0 x1} {rect m3 [expr {min($x0, $x1) - 0.23}] [expr {$y - 0.23}] [expr {max($x0, $x1) + 0.23}] [expr {$y + 0.23}]}
proc spine {x y0 y1} {via23 $x $y0; via23 $x $y1; vline m2 $x $y0 $y1}

# CENTROID ARRAY
# A 5 x 5 grid of cells, each nfet_01v8 W=15 L=1.5 in four fingers (two units
# sharing the middle source). M4 is the centre cell, M3 the eight around it,
# dummies the outer ring. Strips 1 and 3 are drains, tied up to the gate bar.
set px 9.5
set py 21.0
set fp 1.79
set lower {VSS 8.7 B 9.6 A 10.5}
set upper {s3 8.7 VSS 9.6}
proc lower_track {r net} {return [expr {$r * $::py + [dict get $::lower $net]}]}
proc upper_track {r net} {return [expr {($r + 1) * $::py - [dict get $::upper $net]}]}

proc cell_kind {r c} {
  if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {return dummy}
  if {$r == 2 && $c == 2} {return M4}
  return M3
}

foreach name {A B s3 VSS_lo VSS_hi} {set reach($name) {}}
for {set r 0} {$r < 5} {incr r} {
  for {set c 0} {$c < 5} {incr c} {
    set x [expr {$c * $px}]
    set y [expr {$r * $py}]
    set kind [cell_kind $r $c]
    device sky130_fd_pr__nfet_01v8 $x $y w 15 l 1.5 nf 4 botc 0

    # gate bar on top, source bar below; a dummy's gate bar reaches its outer strips too
    set reach_bar [expr {$kind eq "dummy" ? 2 * $fp + 0.115 : 1.5 * $fp + 0.73}]
    rect m1 [expr {$x - $reach_bar}] [expr {$y + 7.66}] [expr {$x + $reach_bar}] [expr {$y + 7.89}]
    rect m1 [expr {$x - 2 * $fp - 0.115}] [expr {$y - 8.09}] [expr {$x + 2 * $fp + 0.115}] [expr {$y - 7.86}]
    foreach k {0 1 2 3 4} {
      set sx [expr {$x + ($k - 2) * $fp}]
      # the tie to the gate bar fills the gap between the finger contacts
      set left [expr {$k == 0 ? 0.115 : 0.165}]
      set right [expr {$k == 4 ? 0.115 : 0.165}]
      if {$k % 2 == 1 || $kind eq "dummy"} {rect m1 [expr {$sx - $left}] [expr {$y + 7.0}] [expr {$sx + $right}] [expr {$y + 7.89}]}
      if {$k % 2 == 0 || $kind eq "dummy"} {rect m1 [expr {$sx - 0.115}] [expr {$y - 7.9}] [expr {$sx + 0.115}] [expr {$y - 7.0}]}
    }

    set up_x [expr {$x - $fp}]
    set up_y [expr {$y + 7.775}]
    set down_y [expr {$y - 7.975}]
    switch $kind {
      dummy {
        if {$r == 4} {
          stub $x $down_y [upper_track 3 VSS]
          lappend reach(VSS_hi) [list 3 $x]
        } else {
          stub $up_x $up_y [lower_track $r VSS]
          lappend reach(VSS_lo) [list $r $up_x]
        }
      }
      M4 {
        stub $up_x $up_y [lower_track $r A]
        lappend reach(A) [list $r $up_x]
        stub $x $down_y [upper_track [expr {$r - 1}] VSS]
        lappend reach(VSS_hi) [list [expr {$r - 1}] $x]
      }
      M3 {
        stub $up_x $up_y [lower_track $r B]
        lappend reach(B) [list $r $up_x]
        stub $x $down_y [upper_track [expr {$r - 1}] s3]
        lappend reach(s3) [list [expr {$r - 1}] $x]
      }
    }
  }
}

# ARRAY NETS
# Tracks run from their stubs to a spine (A, B left, s3 right) or to the
# right side of the tap ring (VSS).
set a_spine -7.2
set b_spine -6.3
set s3_spine 44.3
set n_left -4.9
set n_right 60.0
set n_bottom -8.9
set n_top 92.9

proc span {list r} {
  set xs {}
  foreach item $list {if {[lindex $item 0] == $r} {lappend xs [lindex $item 1]}}
  return $xs
}
for {set r 0} {$r < 4} {incr r} {
  set xs [span $reach(VSS_lo) $r]
  if {[llength $xs]} {
    track [lower_track $r VSS] [tcl::mathfunc::min {*}$xs] $n_right
    via12 $n_right [lower_track $r VSS]
    via23 $n_right [lower_track $r VSS]
  }
  set xs [span $reach(VSS_hi) $r]
  if {[llength $xs]} {
    track [upper_track $r VSS] [tcl::mathfunc::min {*}$xs] $n_right
    via12 $n_right [upper_track $r VSS]
    via23 $n_right [upper_track $r VSS]
  }
  set xs [span $reach(B) $r]
  if {[llength $xs]} {
    track [lower_track $r B] $b_spine [tcl::mathfunc::max {*}$xs]
    via23 $b_spine [lower_track $r B]
  }
  set xs [span $reach(s3) $r]
  if {[llength $xs]} {
    track [upper_track $r s3] [tcl::mathfunc::min {*}$xs] $s3_spine
    via23 $s3_spine [upper_track $r s3]
  }
}
track [lower_track 2 A] $a_spine [expr {2 * $px - $fp}]
vline m2 $s3_spine [upper_track 0 s3] [upper_track 2 s3]
ring psc psd $n_left $n_bottom $n_right $n_top

# Tap strips between the columns keep every nfet within 15 um of a tap (LU.2);
# they join the ring in li.
for {set c 0} {$c < 4} {incr c} {
  set x [expr {($c + 0.5) * $px}]
  rect psc [expr {$x - 0.085}] $n_bottom [expr {$x + 0.085}] $n_top
  rect li [expr {$x - 0.17}] $n_bottom [expr {$x + 0.17}] $n_top
  rect psd [expr {$x - 0.21}] $n_bottom [expr {$x + 0.21}] $n_top
}

# JUNCTION CELLS
# Eight nfet_01v8 60/1.5 in one finger each, with tap strips between them: drain
# and gate on JD, source on JS, both tied to A in the top level. Source and drain
# are kept on separate ports, because Magic's extraction counts the diffusion of a
# device twice when both its terminals are one net.
set jx 70.0
set jy 21.5
set jpitch 4.0
set jtop [expr {$jy + 30.275}]
set jbottom [expr {$jy - 30.475}]
set t_jd [expr {$jy + 32.0}]
set t_js [expr {$jy - 32.0}]
for {set c 0} {$c < 8} {incr c} {
  set x [expr {$jx + $c * $jpitch}]
  device sky130_fd_pr__nfet_01v8 $x $jy w 60 l 1.5 nf 1 botc 0
  rect m1 [expr {$x - 0.73}] [expr {$jy + 30.16}] [expr {$x + 1.06}] [expr {$jy + 30.39}]
  rect m1 [expr {$x + 0.73}] [expr {$jy + 29.5}] [expr {$x + 1.06}] [expr {$jy + 30.39}]
  rect m1 [expr {$x - 1.01}] [expr {$jy - 30.59}] [expr {$x - 0.78}] [expr {$jy - 29.5}]
  stub [expr {$x + 0.895}] $jtop $t_jd
  stub [expr {$x - 0.895}] $jbottom $t_js
}
track $t_jd [expr {$jx + 0.895}] [expr {$jx + 7 * $jpitch + 0.895}]
track $t_js [expr {$jx - 0.895}] [expr {$jx + 7 * $jpitch - 0.895}]
set j_left [expr {$jx - 2.0}]
set j_right [expr {$jx + 7 * $jpitch + 2.0}]
set j_bottom [expr {$jy - 31.4}]
set j_top [expr {$jy + 31.2}]
ring psc psd $j_left $j_bottom $j_right $j_top
for {set c 0} {$c < 7} {incr c} {
  set x [expr {$jx + ($c + 0.5) * $jpitch}]
  rect psc [expr {$x - 0.085}] $j_bottom [expr {$x + 0.085}] $j_top
  rect li [expr {$x - 0.17}] $j_bottom [expr {$x + 0.17}] $j_top
  rect psd [expr {$x - 0.21}] $j_bottom [expr {$x + 0.21}] $j_top
}
# the junction ring joins the array's ring in met1
rect m1 $n_right [expr {$n_bottom - 0.23}] $j_left [expr {$n_bottom + 0.23}]

# BIAS SINKS
# MNB and MNS, nfet_01v8 2/4, beside the array in its tap ring
set ys 89.0
device sky130_fd_pr__nfet_01v8 49 $ys w 2 l 4 nf 1
device sky130_fd_pr__nfet_01v8 56 $ys w 2 l 4 nf 1

# MIRROR ROW
# pfet_01v8_lvt units 8/20 side by side, then the 8/1 cascodes and MPD 1/3,
# in one nwell with its own tap ring. The core's mirror units MPA and MPB sit in
# the weight mirror array and reach the cascodes on da and db.
set yp 105.6
set p_left -11.1
set p_right 87.0
set p_bottom [expr {$yp - 5.2}]
set p_top [expr {$yp + 5.2}]
set t_sense 94.0
set t_nb 94.9
set t_da 95.8
set t_db 96.7
set t_a 97.6
set t_b 98.5
set t_pcas 99.4
set t_pg_ptat 111.8
set t_pcas_top 112.7
set g_top [expr {$yp + 4.32}]

rect nwell [expr {$p_left - 0.5}] [expr {$p_bottom - 0.5}] [expr {$p_right + 0.5}] [expr {$p_top + 0.5}]
ring nsc nsd $p_left $p_bottom $p_right $p_top
foreach {x} {0 21.78} {
  device sky130_fd_pr__pfet_01v8_lvt $x $yp w 8 l 20 nf 1
  rail_stub [expr {$x - 10.145}] $yp $p_top
  stub $x $g_top $t_pg_ptat
}
device sky130_fd_pr__pfet_01v8_lvt 77.62 $yp w 8 l 1 nf 1
device sky130_fd_pr__pfet_01v8_lvt 80.4 $yp w 8 l 1 nf 1
device sky130_fd_pr__pfet_01v8_lvt 84.18 $yp w 1 l 3 nf 1

# MPS and MPC drains
stub 10.145 $yp $t_sense
stub 31.925 $yp $t_nb

# MCA and MCB
stub 76.975 $yp $t_da
stub 78.265 $yp $t_a
stub 77.62 $g_top $t_pcas_top
stub 79.755 $yp $t_db
stub 81.045 $yp $t_b
stub 80.4 $g_top $t_pcas_top

# MPD
rail_stub 82.535 $yp $p_top
stub 85.825 $yp $t_pcas
stub 84.18 [expr {$yp + 0.82}] $t_pcas_top

# MNB and MNS
rail_stub 46.855 $ys $n_top
stub 49 [expr {$ys + 1.275}] $t_nb
stub 51.145 $ys $t_nb
rail_stub 53.855 $ys $n_top
stub 56 [expr {$ys + 1.275}] $t_nb
stub 58.145 $ys $t_pcas

# ROW TRACKS
track $t_sense 10.145 12.0
track $t_nb 31.925 56
track $t_da 76.975 76.975
track $t_db 79.755 79.755
track $t_a $a_spine 78.265
track $t_b $b_spine 81.045
track $t_pcas 58.145 87.8
track $t_pg_ptat 0 90.0
track $t_pcas_top 77.62 87.8
spine $a_spine [lower_track 2 A] $t_a
spine $b_spine [lower_track 1 B] $t_b
spine 87.8 $t_pcas $t_pcas_top

# C1
# Bottom plate (met3) on VDD from the ring, top plate (met4) on pg_ptat.
set c1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set cx 80.0
set cy 72.0
box values [expr {round(200*$cx)}] [expr {round(200*$cy)}] [expr {round(200*$cx)}] [expr {round(200*$cy)}]
getcell $c1 child 0 0
via12 $p_right $yp
via23 $p_right $yp
rect m3 [expr {$p_right - 0.26}] [expr {$yp - 0.25}] 89.7 [expr {$yp + 0.25}]
rect m3 89.2 [expr {$cy + 10}] 89.7 [expr {$yp + 0.25}]
via34 90.0 $t_pg_ptat
rect m4 89.75 [expr {$cy + 8}] 90.25 $t_pg_ptat

# PORTS
pin VDD 1 metal1 $p_left $yp
pin VSS 2 metal1 $n_left 40.0
pin pg_ptat 3 metal3 0 $t_pg_ptat
pin pcas 4 metal3 87.8 $t_pcas_top
pin A 5 metal3 $a_spine [lower_track 2 A]
pin B 6 metal3 $b_spine $t_b
pin s3 7 metal3 $s3_spine [upper_track 0 s3]
pin sense 8 metal3 12.0 $t_sense
pin JD 9 metal3 [expr {$jx + 0.895}] $t_jd
pin JS 10 metal3 [expr {$jx - 0.895}] $t_js
pin da 11 metal3 76.975 $t_da
pin db 12 metal3 79.755 $t_db

select top cell
gds write build/layout/$cell.gds
quit -noprompt
