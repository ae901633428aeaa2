# SHAPES
proc rect {layer x0 y0 x1 y1} {
  box values [expr {round(200*$x0)}] [expr {round(200*$y0)}] [expr {round(200*$x1)}] [expr {round(200*$y1)}]
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} {square via1 $x $y 0.13; square m1 $x $y 0.23; square m2 $x $y 0.23}

proc via23 {x y} {square via2 $x $y 0.14; square m2 $x $y 0.23; square m3 $x $y 0.26}

proc vline {layer x y0 y1} {
  rect $layer [expr {$x - 0.23}] [expr {min($y0, $y1) - 0.23}] [expr {$x + 0.23}] [expr {max($y0, $y1) + 0.23}]
}

# DEVICES AND PORTS
# Device centred at x y, from the kit generator without its guard ring
proc device {type x y args} {
  set name [magic::gencell_makecell sky130::$type {*}$args guard 0]
  box values [expr {round(200*$x)}] [expr {round(200*$y)}] [expr {round(200*$x)}] [expr {round(200*$y)}]
  getcell $name child 0 0
}

proc pin {name index layer x y} {
  square $layer $x $y 0.26
  box values [expr {round(200*($x - 0.23))}] [expr {round(200*($y - 0.23))}] \
    [expr {round(200*($x + 0.23))}] [expr {round(200*($y + 0.23))}]
  label $name FreeSans 0.2um 0 0 0 c $layer
  port make $index
  port class bidirectional
}
# Tap ring on centre lines x0 y0 x1 y1, with met1 on top
proc ring {contact diffusion x0 y0 x1 y1} {
  foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
    rect $contact [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
    rect li [expr {$ax0 - 0.17}] [expr {$ay0 - 0.17}] [expr {$ax1 + 0.17}] [expr {$ay1 + 0.17}]
    rect $diffusion [expr {$ax0 - 0.21}] [expr {$ay0 - 0.21}] [expr {$ax1 + 0.21}] [expr {$ay1 + 0.21}]
    rect mcon [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
    rect m1 [expr {$ax0 - 0.23}] [expr {$ay0 - 0.23}] [expr {$ax1 + 0.23}] [expr {$ay1 + 0.23}]
  }
}
