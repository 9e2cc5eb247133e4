# jonpzdrv R-2R ladder

# Draw each 580 um unit as two strips joined at the bottom, which makes the array 205 um wide and
# 295 um tall. Two strips of 289.4 um, with the second strip's head, equal one unit (134.06 kohm at tt).
set seg_l 289.4
set pitch 1.89
set strips 108
set track_pitch 0.8
set fet_pitch 4.0

# Place units left to right: dummies at both ends, Rf at the centre, and every other
# resistor split into two halves that sit mirrored about the centre
set units {
  0  dummy vssa  vssa
  1  rta   tap0  terma
  2  rtb   terma termb
  3  rl0a  tap0  leg0a
  4  rl0b  leg0a leg0b
  5  rl1a  tap1  leg1a
  6  rl1b  leg1a leg1b
  7  rl2a  tap2  leg2a
  8  rl2b  leg2a leg2b
  9  rl3a  tap3  leg3a
  10 rl3b  leg3a leg3b
  11 rs1a  tap1  s1m
  12 rs2a  tap2  s2m
  13 rs3a  tap3  s3m
  14 rs4a  tap4  s4m
  15 rs5a  tap5  s5m
  16 rs6a  tap6  s6m
  17 rs7a  vrefl s7m
  18 rl4a  tap4  leg4a
  19 rl4b  leg4a leg4b
  20 rl5a  tap5  leg5a
  21 rl5b  leg5a leg5b
  22 rl6a  tap6  leg6a
  23 rl6b  leg6a leg6b
  24 rl7a  vrefl leg7a
  25 rl7b  leg7a leg7b
  26 rfa   vdac  rfm
  27 rfb   rfm   iout
  28 rl7c  leg7b leg7c
  29 rl7d  leg7c leg7
  30 rl6c  leg6b leg6c
  31 rl6d  leg6c leg6
  32 rl5c  leg5b leg5c
  33 rl5d  leg5c leg5
  34 rl4c  leg4b leg4c
  35 rl4d  leg4c leg4
  36 rs7b  s7m   tap6
  37 rs6b  s6m   tap5
  38 rs5b  s5m   tap4
  39 rs4b  s4m   tap3
  40 rs3b  s3m   tap2
  41 rs2b  s2m   tap1
  42 rs1b  s1m   tap0
  43 rl3c  leg3b leg3c
  44 rl3d  leg3c leg3
  45 rl2c  leg2b leg2c
  46 rl2d  leg2c leg2
  47 rl1c  leg1b leg1c
  48 rl1d  leg1c leg1
  49 rl0c  leg0b leg0c
  50 rl0d  leg0c leg0
  51 rtc   termb termc
  52 rtd   termc term
  53 dummy vssa  vssa
}

# Switches left to right as name, drain, gate, source
set switches {
  xmo7 iout b7  leg7  xmd7 vcm bn7 leg7
  xmo6 iout b6  leg6  xmd6 vcm bn6 leg6
  xmo5 iout b5  leg5  xmd5 vcm bn5 leg5
  xmo4 iout b4  leg4  xmd4 vcm bn4 leg4
  xmo3 iout b3  leg3  xmd3 vcm bn3 leg3
  xmo2 iout b2  leg2  xmd2 vcm bn2 leg2
  xmo1 iout b1  leg1  xmd1 vcm bn1 leg1
  xmo0 iout b0  leg0  xmd0 vcm bn0 leg0
  xmta vcm  b0  term  xmtb vcm bn0 term
}
set ports {vrefl vcm iout vdac b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vssa}

proc rect {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
  global ports
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make [expr {[lsearch $ports $name] + 1}]
}

# Place a kit cell with its origin at x y
proc place {name x y args} {
  box values 0 0 0 0
  magic::gencell {*}$args
  set cell [instance list celldef gen]
  select cell gen
  delete
  getcell $cell child 0 0 parent ${x}um ${y}um
  identify $name
  select clear
}

proc strip_x {i} {
  global pitch strips
  expr {($i - ($strips - 1) / 2.0) * $pitch}
}

load ladder -silent

# Draw the array in the kit's resistor cell with its own guard ring, tied on metal top and bottom
place array 0 0 sky130::sky130_fd_pr__res_high_po_1p41 gen w 1.41 l $seg_l nx $strips viagt 100 viagb 100
set top_end [expr {$seg_l / 2 + 1.0}]
set ring_top [expr {$seg_l / 2 + 2.64}]

# Join the two strips of every unit at the bottom end
for {set p 0} {$p < $strips / 2} {incr p} {
  rect m1 [expr {[strip_x [expr {2 * $p}]] - 0.6}] [expr {-$seg_l / 2 - 2.0}] \
          [expr {[strip_x [expr {2 * $p + 1}]] + 0.6}] [expr {-$seg_l / 2}]
}

# Collect the top ends of each net, and tie both ends of every dummy to the guard ring
set nets {}
foreach {p name node1 node2} $units {
  set left [expr {2 * $p}]
  if {$name eq "dummy"} {
    foreach i [list $left [expr {$left + 1}]] {
      set x [strip_x $i]
      rect m1 [expr {$x - 0.6}] [expr {-$ring_top}] [expr {$x + 0.6}] [expr {-$seg_l / 2}]
      rect m1 [expr {$x - 0.6}] [expr {$seg_l / 2}] [expr {$x + 0.6}] $ring_top
    }
    continue
  }
  dict lappend nets $node1 [list strip $left]
  dict lappend nets $node2 [list strip [expr {$left + 1}]]
}

# Start the switch row above the end of bit 7's leg (unit 29)
set fet_x [expr {[strip_x 59] + 1.0}]
set index 0
foreach {name drain gate source} $switches {
  set x [expr {$fet_x + $index * $fet_pitch}]
  dict lappend nets $source [list fet [expr {$x - 0.395}]]
  dict lappend nets $drain [list fet [expr {$x + 0.395}]]
  incr index
}

# Join neighbouring strips on metal 1 and give every other net a metal 3 track
set tracks {}
set switch_nets {}
dict for {net ends} $nets {
  if {[llength $ends] == 2 && [lindex $ends 0 0] eq "strip" && [lindex $ends 1 0] eq "strip" &&
      abs([lindex $ends 0 1] - [lindex $ends 1 1]) == 1} {
    set x1 [strip_x [lindex $ends 0 1]]
    set x2 [strip_x [lindex $ends 1 1]]
    rect m1 [expr {min($x1, $x2) - 0.6}] [expr {$seg_l / 2}] [expr {max($x1, $x2) + 0.6}] [expr {$seg_l / 2 + 2.0}]
  } elseif {[lsearch -index 0 $ends fet] >= 0} {
    lappend switch_nets $net
  } else {
    lappend tracks $net
  }
}

# Put iout on the track nearest the switches, to keep its stubs short
set tracks [concat $tracks [lsearch -all -inline -not -exact $switch_nets iout] iout]
puts "ladder: [dict size $nets] nets, [llength $tracks] tracks"

# Draw the tracks, with stubs up from the strips on metal 2 and down from the switches on metal 4
set track_y [expr {$ring_top + 2.0}]
set fet_y [expr {$track_y + [llength $tracks] * $track_pitch + 12.5}]
foreach net $tracks {
  set xs {}
  foreach end [dict get $nets $net] {
    lassign $end kind where
    if {$kind eq "strip"} {
      set x [strip_x $where]
      rect via1 [expr {$x - 0.25}] [expr {$top_end - 0.25}] [expr {$x + 0.25}] [expr {$top_end + 0.25}]
      rect m2 [expr {$x - 0.2}] $top_end [expr {$x + 0.2}] $track_y
      rect via2 [expr {$x - 0.25}] [expr {$track_y - 0.2}] [expr {$x + 0.25}] [expr {$track_y + 0.2}]
    } else {
      set x $where
      rect m4 [expr {$x - 0.2}] $track_y [expr {$x + 0.2}] [expr {$fet_y - 9.0}]
      rect via3 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
    }
    lappend xs $x
  }
  # Run each track 0.6 um past its last stub, which also gives a one-ended track its minimum area
  set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
  rect m3 $left [expr {$track_y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] [expr {$track_y + 0.2}]
  if {$net in $ports} {
    pin $net m3 $left [expr {$track_y - 0.2}] [expr {$left + 0.4}] [expr {$track_y + 0.2}]
  }
  set track_y [expr {$track_y + $track_pitch}]
}

# Place the switches in one row above the tracks, each in the kit's cell with its own guard ring
set index 0
set gate_top [expr {$fet_y + 13.5}]
foreach {name drain gate source} $switches {
  set x [expr {$fet_x + $index * $fet_pitch}]
  place $name $x $fet_y sky130::sky130_fd_pr__nfet_g5v0d10v5 gen w 20 l 0.5 nf 1 viagb 100

  # Bring both sides down to metal 4 near the bottom, to keep iout's stubs short
  foreach side {-0.395 0.395} {
    set sx [expr {$x + $side}]
    set y1 [expr {$fet_y - 9.5}]
    set y2 [expr {$fet_y - 8.5}]
    rect via1 [expr {$sx - 0.16}] $y1 [expr {$sx + 0.16}] $y2
    rect via2 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    rect via3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
  }

  # Run the gate up to the top edge on metal 1
  rect m1 [expr {$x - 0.23}] [expr {$fet_y + 10.16}] [expr {$x + 0.23}] $gate_top
  if {$name ne "xmta" && $name ne "xmtb"} {
    pin $gate m1 [expr {$x - 0.23}] [expr {$gate_top - 0.46}] [expr {$x + 0.23}] $gate_top
  }
  incr index
}

# Tie the switches' guard rings together and down to the array's ring
set bar_left [expr {$fet_x - 3.0}]
set bar_right [expr {$fet_x + ($index - 1) * $fet_pitch + 1.04}]
rect m1 $bar_left [expr {$fet_y - 11.08}] $bar_right [expr {$fet_y - 10.85}]
rect m1 $bar_left [expr {$ring_top - 0.1}] [expr {$bar_left + 0.5}] [expr {$fet_y - 10.85}]
pin vssa m1 $bar_left [expr {$ring_top - 0.1}] [expr {$bar_left + 0.5}] [expr {$ring_top + 0.4}]

# Join the termination pair's gates to bit 0's
set b0_x [expr {$fet_x + [lsearch $switches xmo0] / 4 * $fet_pitch}]
set t0_x [expr {$fet_x + [lsearch $switches xmta] / 4 * $fet_pitch}]
rect m2 [expr {$b0_x - 0.2}] [expr {$gate_top - 1.0}] [expr {$t0_x + 0.2}] [expr {$gate_top - 0.6}]
foreach x [list $b0_x $t0_x] {
  rect via1 [expr {$x - 0.2}] [expr {$gate_top - 1.05}] [expr {$x + 0.2}] [expr {$gate_top - 0.55}]
}
rect m3 [expr {$b0_x + $fet_pitch - 0.2}] [expr {$gate_top - 2.0}] [expr {$t0_x + $fet_pitch + 0.2}] [expr {$gate_top - 1.6}]
foreach x [list [expr {$b0_x + $fet_pitch}] [expr {$t0_x + $fet_pitch}]] {
  rect via1 [expr {$x - 0.2}] [expr {$gate_top - 2.05}] [expr {$x + 0.2}] [expr {$gate_top - 1.55}]
  rect via2 [expr {$x - 0.2}] [expr {$gate_top - 2.05}] [expr {$x + 0.2}] [expr {$gate_top - 1.55}]
}

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/ladder.gds
puts "ladder: wrote build/layout/ladder.gds"
quit -noprompt
