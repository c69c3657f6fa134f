# vco_tail layout

# Delete the old GDS first, since Magic exits with 0 after a Tcl error and
# the make rule only checks that a new file exists.
file delete -force build/layout/vco_tail.gds

drc off
units microns
snap internal
load vco_tail -silent

# Drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Place a generator cell with its lower left corner at (x, y). Each is
# generated at its own place, since Magic refuses to drop a cell on an
# identical copy of itself.
proc put_corner {name device x y turn args} {
    box values $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    foreach operation $turn { eval $operation }
    set bounds [select bbox]
    move [expr {$x - [lindex $bounds 0]}] [expr {$y - [lindex $bounds 1]}]
    select clear
}

# Place a generator cell centred on (cx, cy)
proc put_centre {name device cx cy args} {
    box values $cx $cy $cx $cy
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [select bbox]
    move [expr {$cx - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
        [expr {$cy - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    select clear
}

# Place a generator cell with contacts on one side, its channel centred on
# (cx, cy). Such a cell is not symmetric about its channel, so its bounding
# box is centred on (cx, cy + shift).
proc put_device {name device cx cy shift args} {
    put_centre $name $device $cx [expr {$cy + $shift}] {*}$args
}

# Via1 on a vertical strip, both metals 0.28 wide
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 of 0.28 with its metal2 and metal3 landings
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical metal2 stub between two heights
proc stub {x y0 y1} {
    rect metal2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.18}] [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.18}]
}

# Mirror row

puts "vco_tail: placing the mirror"

# Finger pitch of the generator at l 1.5. Stripes are numbered from 0 at
# the left edge of a cell's diffusion. The outputs and dummies carry their
# gate pads on top, the diode at the bottom, and the diode cell sits 0.31
# lower so that all channels line up between y 0.13 and 10.13.
set pitch 1.79
proc column {name k} {
    lassign $::place($name) x0
    return [expr {$x0 + 0.145 + $k * $::pitch}]
}

# Diode in the middle, 32 output fingers either side, a dummy at each end.
# The gaps of 0.7 um keep the implants of neighbouring cells 0.45 apart.
set row {
    dummy_left  0.0    0.0   1  1
    out_left    2.78   0.0   32 1
    diode       61.05  -0.31 2  0
    out_right   65.62  0.0   32 1
    dummy_right 123.89 0.0   1  1
}
foreach {name x y nf top} $row {
    put_corner $name sky130_fd_pr__nfet_01v8 $x $y {} \
        w 10 l 1.5 nf $nf guard 0 topc $top botc [expr {1 - $top}]
    set place($name) [list $x $nf]
}

# Drop a via1 from one stripe onto a strap
set vss_strap {0.4 4.9}
set tail_strap {5.3 9.8}
proc column_via {name k strap} {
    set c [column $name $k]
    lassign $strap bottom top
    rect metal1 [expr {$c - 0.17}] [expr {$bottom + 0.02}] [expr {$c + 0.17}] [expr {$top - 0.02}]
    rect via1 [expr {$c - 0.13}] [expr {$bottom + 0.12}] [expr {$c + 0.13}] [expr {$top - 0.12}]
}

puts "vco_tail: wiring the mirror"

# Output sources on vss, drains on tail
foreach name {out_left out_right} {
    for {set k 0} {$k <= 32} {incr k} {
        column_via $name $k [expr {$k % 2 ? $tail_strap : $vss_strap}]
    }
}

# Dummies off, gate to the outer stripe
foreach {name outer} {dummy_left 0 dummy_right 1} {
    column_via $name 0 $vss_strap
    column_via $name 1 $vss_strap
    set c [column $name $outer]
    set pad [expr {[lindex $place($name) 0] + 1.04}]
    rect metal1 [expr {min($c, $pad) - 0.115}] 10.0 [expr {max($c, $pad) + 0.115}] 10.52
}

# Gate bar over the output pads, passing above the diode
set gate_left [expr {[lindex $place(out_left) 0] + 0.31}]
set gate_right [expr {[lindex $place(out_right) 0] + 0.31 + 31 * $pitch + 1.46}]
rect metal1 $gate_left 10.29 $gate_right 10.75

# Join the diode's drain to its bottom gate pads, its sources on their own strap
set diode_x [lindex $place(diode) 0]
set drain [column diode 1]
rect metal1 [expr {$diode_x + 0.31}] -0.26 [expr {$diode_x + 3.56}] -0.03
rect metal1 [expr {$drain - 0.115}] -0.26 [expr {$drain + 0.115}] 0.2
column_via diode 0 $vss_strap
column_via diode 2 $vss_strap
set source_left [expr {[column diode 0] - 0.245}]
set source_right [expr {[column diode 2] + 0.245}]
rect metal2 $source_left [lindex $vss_strap 0] $source_right [lindex $vss_strap 1]

# Straps, vss in two halves either side of the diode
lassign $vss_strap vss_bottom vss_top
rect metal2 -1.25 $vss_bottom [expr {[column out_left 32] + 0.2}] $vss_top
rect metal2 [expr {[column out_right 0] - 0.2}] $vss_bottom 127.25 $vss_top
rect metal2 [expr {[column out_left 1] - 0.3}] [lindex $tail_strap 0] 129.5 [lindex $tail_strap 1]

# Substrate ring on vss
puts "vco_tail: drawing the substrate ring"
set ring {-1.0 -2.0 127.0 11.6}
proc ring_band {layer half extend} {
    lassign $::ring x1 y1 x2 y2
    foreach y [list $y1 $y2] {
        rect $layer [expr {$x1 - $extend}] [expr {$y - $half}] [expr {$x2 + $extend}] [expr {$y + $half}]
    }
    foreach x [list $x1 $x2] {
        rect $layer [expr {$x - $half}] [expr {$y1 - $extend}] [expr {$x + $half}] [expr {$y2 + $extend}]
    }
}
ring_band psd 0.085 0.085
ring_band locali 0.085 0.085
ring_band psc 0.085 -0.3
ring_band mcon 0.085 -0.3
ring_band metal1 0.25 0.25
foreach x {-1.0 127.0} {
    rect via1 [expr {$x - 0.13}] [expr {$vss_bottom + 0.12}] [expr {$x + 0.13}] [expr {$vss_top - 0.12}]
}

# Gate filter bars

puts "vco_tail: placing the filter bars"

# Twenty-two bars of 120 um turned along x, 0.83 apart, bar 0 on top
set bars_left 0.9
set bars_top -4.0
put_corner xbars sky130_fd_pr__res_high_po_0p35 $bars_left [expr {$bars_top - 17.78}] \
    {{clockwise 90}} l 120 nx 22 guard 0
set head_left [expr {$bars_left + 0.03}]
set head_right [expr {$bars_left + 124.13}]
proc head {k} {
    set top [expr {$::bars_top - 0.83 * $k}]
    return [list [expr {$top - 0.3}] [expr {$top - 0.05}]]
}

# Join bars end to end. The chain runs from iref at the left of bar 0 and
# breaks at the right of bars 10 and 11 for the hold switch.
proc link {k side} {
    set bottom [lindex [head [expr {$k + 1}]] 0]
    set top [lindex [head $k] 1]
    if {$side eq "left"} {
        rect metal1 $::head_left $bottom [expr {$::head_left + 1.2}] $top
    } else {
        rect metal1 [expr {$::head_right - 1.2}] $bottom $::head_right $top
    }
}
for {set k 0} {$k <= 20} {incr k} {
    if {$k == 10} continue
    link $k [expr {$k % 2 ? "left" : "right"}]
}

# Hold switch beside the break
puts "vco_tail: placing the switches"
put_corner xhold sky130_fd_pr__nfet_01v8 127.0 -13.83 {} w 1 l 0.15 nf 1 guard 0
lassign [head 10] low high
rect metal1 [expr {$head_right - 0.2}] $low 127.26 [expr {$low + 0.21}]
lassign [head 11] low high
rect metal1 [expr {$head_right - 0.2}] $low 125.25 $high
rect metal1 125.2 [expr {$low - 0.05}] 125.65 [expr {$high + 0.05}]
rect via1 125.27 [expr {$low - 0.005}] 125.53 [expr {$high + 0.005}]
strip_via 127.585 -13.2
rect metal2 125.2 -13.5 127.725 -13.02

# Grow the unused top gate pad to the minimum metal1 area
rect metal1 127.22 -12.23 127.51 -11.9

# Hold gate down to the en line
rect metal1 127.2 -14.6 127.55 -13.55
rect via1 127.25 -14.5 127.51 -14.24
rect metal2 125.9 -14.6 127.6 -14.15
rect metal2 125.9 -24.85 126.3 -14.15

# Filter input from iref at bar 0, left end
lassign [head 0] low high
rect metal1 -4.8 $low [expr {$head_left + 0.6}] $high
rect metal1 -4.8 -4.35 -4.2 -4.0
rect via1 -4.63 [expr {$low - 0.005}] -4.37 [expr {$high + 0.005}]

# Filter output at bar 21, left end, to the gate line
lassign [head 21] low high
rect metal1 -2.95 $low [expr {$head_left + 0.6}] $high
rect metal1 -2.95 [expr {$low - 0.05}] -2.1 [expr {$high + 0.05}]
rect via1 -2.65 [expr {$low - 0.005}] -2.39 [expr {$high + 0.005}]
rect metal2 -3.5 [expr {$low - 0.07}] -2.25 [expr {$high + 0.08}]
rect via2 -3.39 [expr {$low - 0.01}] -3.11 [expr {$high + 0.02}]

# Gate on metal3 and iref on metal2 down the left side
puts "vco_tail: running the gate, iref, source and vss lines"
rect via1 [expr {$gate_left + 0.11}] 10.39 [expr {$gate_left + 0.37}] 10.65
rect metal2 -3.5 10.3 [expr {$gate_left + 0.5}] 10.75
rect via2 -3.39 10.39 -3.11 10.67
rect metal3 -3.5 -36.65 -3.0 10.8

# iref from the diode under the ring to the left side
rect metal1 [expr {$drain - 0.185}] -0.9 [expr {$drain + 0.185}] -0.03
rect via1 [expr {$drain - 0.13}] -0.76 [expr {$drain + 0.13}] -0.5
rect metal2 [expr {$drain - 0.25}] -3.4 [expr {$drain + 0.25}] -0.4
rect metal2 -4.75 -3.4 [expr {$drain + 0.25}] -2.9
rect metal2 -4.75 -43.18 -4.25 -2.9

# Diode source down on metal3 to the enable switch
set source_x 61.85
rect via2 [expr {$source_x - 0.14}] 1.0 [expr {$source_x + 0.14}] 4.3
rect metal3 [expr {$source_x - 0.25}] -33.0 [expr {$source_x + 0.25}] 4.45

# vss from the ring down on metal3 to the ground rail
rect via1 57.2 -2.13 57.46 -1.87
rect metal2 57.1 -2.3 58.0 -1.7
rect via2 57.61 -2.14 57.89 -1.86
rect metal3 57.5 -42.55 58.0 -1.7

# Enable switch, fingers along y

# At l 0.15 the generator puts the gate pads of fingers 0 and 2 at the
# bottom and of 1 and 3 at the top, so a metal1 loop on the right joins them.
set enable_x 62.6
set enable_y -39.0
put_corner xenable sky130_fd_pr__nfet_01v8 $enable_x $enable_y {} w 10 l 0.15 nf 4 guard 0
set place(enable) [list $enable_x 4]
proc enable_column {k} {
    return [expr {$::enable_x + 0.145 + 0.48 * $k}]
}
set enable_source {-33.4 -28.8}
set enable_vss {-38.3 -33.8}
for {set k 0} {$k <= 4} {incr k} {
    set c [enable_column $k]
    lassign [expr {$k % 2 ? $enable_source : $enable_vss}] bottom top
    rect metal1 [expr {$c - 0.17}] [expr {$bottom + 0.02}] [expr {$c + 0.17}] [expr {$top - 0.02}]
    rect via1 [expr {$c - 0.13}] [expr {$bottom + 0.12}] [expr {$c + 0.13}] [expr {$top - 0.12}]
}
rect metal2 [expr {$source_x - 0.3}] [lindex $enable_source 0] [expr {[enable_column 3] + 0.215}] [lindex $enable_source 1]
rect via2 [expr {$source_x - 0.14}] -32.8 [expr {$source_x + 0.14}] -29.4
rect metal2 57.4 [lindex $enable_vss 0] 66.5 [lindex $enable_vss 1]
rect via2 57.61 -37.5 57.89 -34.6
rect metal1 [expr {$enable_x + 0.24}] [expr {$enable_y + 0.05}] [expr {$enable_x + 2.85}] [expr {$enable_y + 0.28}]
rect metal1 [expr {$enable_x + 0.72}] [expr {$enable_y + 10.6}] [expr {$enable_x + 2.85}] [expr {$enable_y + 10.83}]
rect metal1 [expr {$enable_x + 2.45}] [expr {$enable_y + 0.05}] [expr {$enable_x + 2.85}] [expr {$enable_y + 10.83}]
# Tap the substrate beside the switch, whose diffusion lies more than 15 um
# from the other taps
rect psd 66.165 -38.3 66.335 -28.8
rect locali 66.165 -38.3 66.335 -28.8
rect psc 66.165 -38.0 66.335 -29.1
rect mcon 66.165 -38.0 66.335 -29.1
rect metal1 66.0 -38.4 66.5 -28.7
rect via1 66.12 -38.18 66.38 -33.92

set enable_gate [expr {$enable_x + 2.65}]
rect via1 [expr {$enable_gate - 0.13}] -29.63 [expr {$enable_gate + 0.13}] -29.37
rect metal2 [expr {$enable_gate - 0.15}] -29.7 [expr {$enable_gate + 0.15}] -24.35

# en line under the bars, from the hold switch to the logic
set en_y -24.6
rect metal2 22.26 [expr {$en_y - 0.25}] 126.3 [expr {$en_y + 0.25}]

# Start-up bypass and its charge-cancelling dummy, low-vt

# The bypass has its drain (iref) in the middle and its two gate pads at
# opposite ends, joined by a loop on the right. Both cells hang from y -38.5.
set bypass_x -1.5
set bypass_y -44.38
put_corner xbypass sky130_fd_pr__nfet_01v8_lvt $bypass_x $bypass_y {} w 5 l 0.15 nf 2 guard 0
rect metal1 [expr {$bypass_x + 0.24}] [expr {$bypass_y + 0.05}] [expr {$bypass_x + 1.8}] [expr {$bypass_y + 0.28}]
rect metal1 [expr {$bypass_x + 0.72}] [expr {$bypass_y + 5.6}] [expr {$bypass_x + 1.8}] [expr {$bypass_y + 5.83}]
rect metal1 [expr {$bypass_x + 1.52}] [expr {$bypass_y + 0.05}] [expr {$bypass_x + 1.8}] [expr {$bypass_y + 5.83}]

set dummy_x 1.6
set dummy_y -45.38
put_corner xbypassdummy sky130_fd_pr__nfet_01v8_lvt $dummy_x $dummy_y {} w 6 l 0.15 nf 1 guard 0
rect metal1 [expr {$dummy_x + 0.22}] [expr {$dummy_y + 0.05}] [expr {$dummy_x + 1.2}] [expr {$dummy_y + 0.28}]
rect metal1 [expr {$dummy_x + 0.22}] [expr {$dummy_y + 6.6}] [expr {$dummy_x + 1.2}] [expr {$dummy_y + 6.83}]
rect metal1 [expr {$dummy_x + 0.92}] [expr {$dummy_y + 0.05}] [expr {$dummy_x + 1.2}] [expr {$dummy_y + 6.83}]

# One-shot logic, re-arm and gate pull-down

puts "vco_tail: placing the logic"

# Every strip reaches its net by a metal2 stub. Stubs on vdd rise to a track
# over the pfets, those on vss drop to the ground rail, and the rest end on
# metal3 tracks in the channel between the rows.
set p_row -29.0
set n_row -39.75
set vdd_y -26.4
set ground_y -42.3
# Keep the gate track between bypass and bypassb, so that their opposite
# edges couple charges of opposite sign into it as the bypass opens. With
# bypass alone beside it the extracted tail lost 0.4% at wake-up.
set channel {en enb normid norout delayed bypass gate bypassb}
set t 0
foreach net $channel {
    set track_y($net) [expr {-31.6 - 0.8 * $t}]
    set track_x($net) {}
    incr t
}
set track_y(vdd) $vdd_y
set track_x(vdd) {}

proc to_track {net x} {
    via2_at $x $::track_y($net)
    lappend ::track_x($net) $x
}

# Take one strip or pad at (x, y) to its net
proc to_net {net x y} {
    if {$net eq "vss"} {
        stub $x $y $::ground_y
        via2_at $x $::ground_y
    } else {
        stub $x $y $::track_y($net)
        to_track $net $x
    }
}

# A logic fet at w 1 or less with its generator ring. The gate pads at both
# ends are joined by a loop on the right, the gate via sits on the loop, and
# the ring is tapped on its left side.
proc logic_fet {name type w cx cy nets gate {l 0.15}} {
    put_centre $name sky130_fd_pr__${type}fet_01v8 $cx $cy w $w l $l nf 1
    set pad [expr {$type eq "p" ? 0.205 : 0.16}]
    set edge [expr {$w / 2.0 + $pad}]
    set half [expr {$l / 2.0 + 0.145}]
    set last [expr {$cx + $half}]
    set gate_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    foreach s {-1 1} {
        rect metal1 [expr {$cx - $gate_half}] [expr {$cy + $s * $edge}] [expr {$last + 0.58}] [expr {$cy + $s * ($edge + 0.23)}]
    }
    rect metal1 [expr {$last + 0.30}] [expr {$cy - $edge - 0.23}] [expr {$last + 0.58}] [expr {$cy + $edge + 0.23}]
    set gate_y [expr {$type eq "p" ? $cy - $w / 2.0 + 0.2 : $cy + $w / 2.0 - 0.2}]
    strip_via [expr {$last + 0.44}] $gate_y
    to_net $gate [expr {$last + 0.44}] $gate_y

    # Tap the ring on vdd or vss
    set x [expr {$cx - $half - 0.57}]
    rect mcon [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {$x + 0.085}] [expr {$cy + 0.085}]
    set y [expr {$type eq "p" ? $cy + 0.3 : $cy - 0.3}]
    strip_via $x $y
    rect metal1 [expr {$x - 0.14}] [expr {min($y, $cy) - 0.18}] [expr {$x + 0.14}] [expr {max($y, $cy) + 0.18}]
    to_net [expr {$type eq "p" ? "vdd" : "vss"}] $x $y

    # Strips
    foreach k {0 1} net $nets {
        set sx [expr {$cx + (2 * $k - 1) * $half}]
        strip_via $sx $cy
        to_net $net $sx $cy
    }
}

# Columns of a pfet over an nfet with one input, given as the pfet with its
# width, length and strip nets, the nfet with its width and strip nets, then
# the input
set columns {
    xinvp   1    1    {vdd enb}        xinvn     0.42 {vss enb}      en
    xnorpa  1    0.15 {vdd normid}     xnorna    0.42 {vss norout}   enb
    xnorpb  1    0.15 {normid norout}  xnornb    0.42 {vss norout}   delayed
    xsharpp 1    0.15 {vdd bypassb}    xsharpn   0.42 {vss bypassb}  norout
    xdrivep 1    0.15 {vdd bypass}     xdriven   0.42 {vss bypass}   bypassb
}
set cx 5.0
foreach {pname pw pl pnets nname nw nnets in} $columns {
    # A longer pfet moves left, keeping its right strip over the nfet's
    # and clear of the nfet's gate stub
    if {$pname ne "-"} {
        logic_fet $pname p $pw [expr {$cx + 0.075 - $pl / 2.0}] $p_row $pnets $in $pl
    }
    logic_fet $nname n $nw $cx $n_row $nnets $in
    set cx [expr {$cx + 2.6}]
}
rect nwell 3.0 [expr {$p_row - 1.6}] 16.5 [expr {$p_row + 1.6}]

# Gate pull-down at l = 2, with room for its longer ring
logic_fet xgateoff n 0.42 19.6 $n_row {vss gate} enb 2

# Delay current and re-arm

puts "vco_tail: placing the delay current and re-arm"

# The pfets sit in one n-well row with their gate contacts below, so that
# each source rises straight to a vdd bar above the row. The nfets share
# their source between them and take their gates from above.
set timer_p -28.9
set timer_n -32.7
foreach {name w l x shift} {
    xtimerdiode 1    2    30.0  -0.385
    xtimer      1    6    36.0  -0.385
    xclearp     0.42 0.15 40.5  -0.095
} {
    put_device $name sky130_fd_pr__pfet_01v8 $x $timer_p $shift w $w l $l nf 1 guard 0 topc 0 botc 1
}
foreach {name w x} {xtimerref 0.42 37.29 xclearn 0.84 46.31} {
    put_device $name sky130_fd_pr__nfet_01v8 $x $timer_n 0.155 w $w l 8 nf 1 guard 0 topc 1 botc 0
}
rect nwell 28.2 -30.3 43.2 -27.0

# Tap the n-well on vdd
rect nsd 42.165 -29.3 42.435 -28.5
rect locali 42.215 -29.3 42.385 -28.5
rect nsc 42.215 -29.2 42.385 -28.6
rect mcon 42.215 -29.2 42.385 -28.6

# vdd bar over the pfet row, up to the vdd track on the left
rect metal1 28.0 -27.65 42.6 -27.35
foreach {x0 x1 y0} {28.74 28.97 -28.69 32.74 32.97 -28.69 40.165 40.395 -28.69 42.1 42.5 -29.4} {
    rect metal1 $x0 $y0 $x1 -27.35
}
strip_via 28.2 -27.5
to_net vdd 28.2 -27.5

# timerbias joins the diode's drain, both pfet gates and the nfet below
rect metal1 30.9 -30.335 31.285 -28.69
rect metal1 29.2 -30.335 35.1 -29.975
strip_via 33.145 -30.155
strip_via 33.145 -32.7
rect metal2 33.005 -32.88 33.285 -29.975

# delayed from the timer's drain down on metal3 to the capacitor's line
rect metal1 39.03 -29.11 39.8 -28.69
strip_via 39.6 -28.9
via2_at 39.6 -29.3
rect metal2 39.46 -29.49 39.74 -28.72
rect metal3 39.41 -35.1 39.79 -29.11
rect metal3 39.3 -35.1 39.9 -34.5
rect via3 39.4 -35.0 39.8 -34.6
rect metal4 39.3 -35.1 39.9 -34.5

# clear joins the re-arm pfet's right strip, the nfet below and the re-arm
# gate
strip_via 40.72 -28.9
rect metal2 40.58 -29.08 41.34 -28.72
rect metal2 41.06 -30.74 41.34 -28.72
rect metal2 41.06 -30.74 50.595 -30.46
strip_via 50.455 -32.7
rect metal2 50.315 -32.88 50.595 -30.46

# Re-arm pfet gate up to the en line on metal3, beside the clear strap
rect metal1 40.3 -30.05 40.7 -29.315
strip_via 40.5 -29.85
via2_at 40.5 -29.85
rect metal3 40.31 -30.04 40.69 [expr {$en_y + 0.19}]
via2_at 40.5 $en_y

# Shared source of the nfets out to the diode's enable strap
rect metal1 41.32 -33.12 42.28 -32.52
strip_via 41.8 -32.7
rect metal2 41.66 -33.39 41.94 -32.52
rect metal2 41.66 -33.39 61.7 -33.11

# iref comes down on metal3 from the diode's drain line to the timer
# reference's gate, and en on metal3 from its line to the re-arm nfet's gate
strip_via 35.0 -32.21
via2_at 35.0 -32.21
via2_at 35.0 -3.15
rect metal3 34.75 -32.4 35.25 -2.96
strip_via 47.0 -32.0
via2_at 47.0 -32.0
via2_at 47.0 $en_y
rect metal3 46.75 -32.19 47.25 [expr {$en_y + 0.19}]

# Substrate tap under the nfets
rect psd 34.0 -34.385 50.0 -34.215
rect locali 34.0 -34.385 50.0 -34.215
rect psc 34.3 -34.385 49.7 -34.215
rect mcon 34.3 -34.385 49.7 -34.215
rect metal1 33.9 -34.55 50.1 -34.05
strip_via 45.0 -34.3
to_net vss 45.0 -34.3

# Re-arm, one 4 um finger between the delayed line and the ground rail.
# Its gate pad is widened to the left for the clear via.
set rearm_x 53.0
set rearm_y -38.0
put_device xrearm sky130_fd_pr__nfet_01v8 $rearm_x $rearm_y 0.155 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0
rect metal1 52.2 -35.84 53.145 -35.5
strip_via 52.4 -35.67
via2_at 50.455 -35.67
via2_at 50.455 -32.7
rect metal3 50.265 -35.86 50.645 -32.51
rect metal2 50.315 -35.81 52.54 -35.53
strip_via 52.78 -39.6
to_net vss 52.78 -39.6
strip_via 53.22 -36.4
via2_at 53.22 -35.6
rect metal2 53.08 -36.58 53.36 -35.41
rect metal3 53.03 -35.79 53.41 -34.5
rect metal3 52.92 -35.1 53.52 -34.5
rect via3 53.02 -35.0 53.42 -34.6
rect metal4 52.92 -35.1 53.52 -34.5

# Bypass and dummy strips up to the channel, iref out to the left
foreach k {0 2} {
    set x [expr {$bypass_x + 0.145 + 0.48 * $k}]
    strip_via $x -39.6
    to_net gate $x -39.6
}
strip_via [expr {$bypass_x + 1.66}] -42.38
to_net bypass [expr {$bypass_x + 1.66}] -42.38
set x [expr {$bypass_x + 0.625}]
strip_via $x -43.0
rect metal2 -4.75 -43.18 $x -42.82
foreach k {0 1} {
    set x [expr {$dummy_x + 0.145 + 0.44 * $k}]
    strip_via $x -39.68
    to_net gate $x -39.68
}
strip_via [expr {$dummy_x + 1.06}] -42.38
to_net bypassb [expr {$dummy_x + 1.06}] -42.38

# en from its line down to the channel
to_net en 22.4 $en_y

# Delay capacitor, top plate on delayed, bottom plate on vss

puts "vco_tail: placing the delay capacitor"
set mim_x 93.0
set mim_y -48.6
put_corner xdelaycap sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y {} w 30 l 24

# Take the top plate out on metal4 left to the channel, past the timer's drain
rect metal4 22.9 -35.0 [expr {$mim_x + 1.4}] -34.6
rect via3 22.95 -35.0 23.35 -34.6
lappend track_x(delayed) 23.15

# Channel tracks, the gate track out to the gate line
lappend track_x(gate) -3.25
foreach net [concat $channel vdd] {
    set x0 [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.35}]
    set x1 [expr {[tcl::mathfunc::max {*}$track_x($net)] + 0.35}]
    rect metal3 $x0 [expr {$track_y($net) - 0.25}] $x1 [expr {$track_y($net) + 0.25}]
}

# Ground rail from the logic to the capacitor's bottom plate
rect metal3 3.9 [expr {$ground_y - 0.25}] [expr {$mim_x + 0.5}] [expr {$ground_y + 0.25}]

# Ports
puts "vco_tail: labelling ports"
set index 1
foreach {port layer x1 y1 x2 y2} [list \
    iref metal2 -4.75 -10.5 -4.25 -10.0 \
    tail metal2 129.0 [lindex $tail_strap 0] 129.5 [lindex $tail_strap 1] \
    en   metal2 125.9 -20.5 126.3 -20.0 \
    vdd  metal3 4.0 [expr {$vdd_y - 0.25}] 4.5 [expr {$vdd_y + 0.25}] \
    vss  metal1 60.0 11.35 61.0 11.85 \
] {
    box values $x1 $y1 $x2 $y2
    label $port c $layer
    port make $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/vco_tail.gds
puts "vco_tail: wrote build/layout/vco_tail.gds"
quit -noprompt
