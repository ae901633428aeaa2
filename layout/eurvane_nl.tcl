# Nonlinear generator: cascodes of the M8 bias and the pg_nl diode, M8, follower M9 and C3

set cell eurvane_nl
load $cell
snap internal

source [file join [file dirname [info script]] draw.tcl]
proc via34 {x y} {square via3 $x $y 0.16; square m3 $x $y 0.25; square m4 $x $y 0.25}

# Met2 stub from a terminal via down or up to a via on a met3 track
proc stub {x y track} {
  via12 $x $y
  rect m2 [expr {$x - 0.23}] [expr {min($y, $track) - 0.23}] [expr {$x + 0.23}] [expr {max($y, $track) + 0.23}]
  via23 $x $track
}
# Met2 stub ending on a via1 onto a met1 rail
proc rail_stub {x y rail} {
  via12 $x $y
  rect m2 [expr {$x - 0.23}] [expr {min($y, $rail) - 0.23}] [expr {$x + 0.23}] [expr {max($y, $rail) + 0.23}]
  via12 $x $rail
}
proc track {y x0 x1} {rect m3 [expr {$x0 - 0.23}] [expr {$y - 0.23}] [expr {$x1 + 0.23}] [expr {$y + 0.23}]}

# PLACEMENT
# Row P holds the pfets in one nwell, row N the nfets; S/D strips sit at
# +-(L/2 + 0.145) from the centre, gate bars at +-(W/2 + 0.32) on a pfet
# and +-(W/2 + 0.275) on an nfet.
set yp 16.1
set yn 0
device sky130_fd_pr__pfet_01v8_lvt 34.06 $yp w 8 l 1 nf 1
device sky130_fd_pr__pfet_01v8_lvt 36.84 $yp w 8 l 1 nf 1
# M8 in eight fingers of 10 um; LVS merges them into the sheet's single 80 um device.
device sky130_fd_pr__nfet_01v8 2 $yn w 10 l 1 nf 8
device sky130_fd_pr__nfet_01v8_lvt 12 $yn w 10 l 1 nf 1

# TRACKS
set t_drain8 7.2
set t_pg_nl 8.1
set t_nls 9.0
set t_m8s 9.9
set t_pcas 23.2
set t_g8 -7.2
set t_xs -8.1
set p_top [expr {$yp + 5.2}]
set p_bottom [expr {$yp - 5.2}]
set n_top 6.2
set n_bottom -6.2

# WELLS AND TAP RINGS
rect nwell -11.6 [expr {$p_bottom - 0.5}] 39.4 [expr {$p_top + 0.5}]
ring nsc nsd -11.1 $p_bottom 38.9 $p_top
ring psc psd -4.3 $n_bottom 13.6 $n_top

# M2
# M1 and M10, the units above M2 and M11, sit in the weight mirror array and
# reach them on m8s and nls.
stub 33.415 $yp $t_m8s
stub 34.705 $yp $t_drain8
stub 34.06 [expr {$yp + 4.32}] $t_pcas

# M11
stub 36.195 $yp $t_nls
stub 37.485 $yp $t_pg_nl
stub 36.84 [expr {$yp + 4.32}] $t_pcas

# M8
foreach k {0 2 4 6 8} {rail_stub [expr {2 + ($k - 4) * 1.29}] $yn $n_bottom}
foreach k {1 3 5 7} {stub [expr {2 + ($k - 4) * 1.29}] $yn $t_drain8}
rect m1 [expr {2 - 3.5 * 1.29 - 0.48}] -5.39 [expr {2 + 3.5 * 1.29 + 0.48}] -5.16
stub [expr {2 - 3.5 * 1.29}] -5.275 $t_g8

# M9
stub 12.645 $yn $t_pg_nl
stub 12 5.275 $t_drain8
stub 11.355 $yn $t_xs

# C3
# Its bottom plate is met3 on VSS and its top plate is reached on met4; the
# drain8 track stops 1.2 um short of the plate (capm.2b).
set c3 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 50 l 50]
set cx 67.43
set cy 16.7
box values [expr {round(200*$cx)}] [expr {round(200*$cy)}] [expr {round(200*$cx)}] [expr {round(200*$cy)}]
getcell $c3 child 0 0
via34 39.8 $t_drain8
rect m4 39.55 [expr {$t_drain8 - 0.25}] [expr {$cx - 20}] [expr {$t_drain8 + 0.25}]
via12 13.6 -5
via23 13.6 -5
rect m3 13.37 -5.25 [expr {$cx - 25}] -4.75

# BUSES
track $t_m8s 33.415 33.415
track $t_nls 36.195 36.195
track $t_pg_nl 12.645 37.485
track $t_drain8 -1.87 39.8
track $t_pcas 34.06 36.84
track $t_g8 [expr {2 - 3.5 * 1.29}] [expr {2 - 3.5 * 1.29}]
track $t_xs 11.355 11.355

# PORTS
pin VDD 1 metal1 -11.1 [expr {$yp}]
pin VSS 2 metal1 -4.3 $yn
pin pcas 3 metal3 36.84 $t_pcas
pin g8 4 metal3 [expr {2 - 3.5 * 1.29}] $t_g8
pin xs 5 metal3 11.355 $t_xs
pin pg_nl 6 metal3 37.485 $t_pg_nl
pin m8s 7 metal3 33.415 $t_m8s
pin nls 8 metal3 36.195 $t_nls

select top cell
gds write build/layout/$cell.gds
quit -noprompt
