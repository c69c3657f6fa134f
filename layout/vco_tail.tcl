# vco_tail layout

# Remove the old layout first, so that a run that stops early leaves
# nothing for the checks to read.
file delete -force build/layout/vco_tail.gds

drc off
load vco_tail -silent
puts "vco_tail: placing devices"

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Finger pitch of the generator at w 10 and l 0.5. Columns are the
# source and drain stripes, numbered from the left from 0 to nf. With
# topc 1 and botc 0 the stripes end at y 4.845 and the gate pads sit
# at 5.005 to 5.235, taking the cell's centre as y 0.
set pitch 0.79
set half_height 5.285
proc column {x nf k} {
    global pitch
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}
proc gate {x nf k} {
    global pitch
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
}

# Place the row, symmetric about the diode. gencell puts the lower left
# corner of the new cell at the box, not its centre.
set devices {
    dummy_left  0.54   1
    out_left    7.945  16
    diode       15.35  1
    out_right   22.755 16
    dummy_right 30.16  1
}
foreach {name x nf} $devices {
    set left [expr {$x - $nf * $pitch / 2.0 - 0.145}]
    box values ${left}um -${half_height}um ${left}um -${half_height}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
        w 10 l 0.5 nf $nf guard 0 topc 1 botc 0
    set place($name) [list $x $nf]
}

# Drop a via1 onto one column
set tail_strap {0.1 4.6}
set vss_strap {-4.9 -0.3}
proc column_via {name k strap} {
    global place
    lassign $place($name) x nf
    set c [column $x $nf $k]
    lassign $strap bottom top
    rect metal1 [expr {$c - 0.17}] [expr {$bottom + 0.02}] [expr {$c + 0.17}] [expr {$top - 0.02}]
    rect via1 [expr {$c - 0.13}] [expr {$bottom + 0.12}] [expr {$c + 0.13}] [expr {$top - 0.12}]
}

# Connect sources to vss and drains to tail
puts "vco_tail: wiring"
foreach name {out_left out_right} {
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2 == 0} {
            column_via $name $k $vss_strap
        } else {
            column_via $name $k $tail_strap
        }
    }
}
column_via diode 1 $vss_strap

# Tie dummies off on vss
foreach {name outer} {dummy_left 0 dummy_right 1} {
    column_via $name 0 $vss_strap
    column_via $name 1 $vss_strap
    lassign $place($name) x nf
    set c [column $x $nf $outer]
    set g [gate $x $nf 0]
    rect metal1 [expr {$c - 0.115}] 4.8 [expr {$c + 0.115}] 5.235
    rect metal1 [expr {min($c, $g) - 0.115}] 5.005 [expr {max($c, $g) + 0.115}] 5.235
}

# Join the mirror gates and the diode drain on one bar
lassign $place(out_left) x nf
set bar_left [expr {[gate $x $nf 0] - 0.23}]
lassign $place(out_right) x nf
set bar_right [expr {[gate $x $nf 15] + 0.23}]
rect metal1 $bar_left 5.005 $bar_right 5.6
lassign $place(diode) x nf
set drain [column $x $nf 0]
rect metal1 [expr {$drain - 0.115}] 4.8 [expr {$drain + 0.115}] 5.1

# Draw the vss and tail straps
rect metal2 -2.0 [lindex $vss_strap 0] 31.95 [lindex $vss_strap 1]
rect metal2 0.0 [lindex $tail_strap 0] 32.7 [lindex $tail_strap 1]

# Bring iref out through the top of the ring
rect via1 15.22 5.17 15.48 5.43
rect metal2 15.1 5.05 15.6 7.2

# Draw the substrate ring on vss
puts "vco_tail: drawing the substrate ring"
set ring {-1.0 -6.1 31.7 6.4}
proc ring_band {layer half extend} {
    global ring
    lassign $ring x1 y1 x2 y2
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

# Tie the vss strap to the ring on both sides
lassign $ring rx1 ry1 rx2 ry2
foreach x [list $rx1 $rx2] {
    rect via1 [expr {$x - 0.13}] [expr {[lindex $vss_strap 0] + 0.12}] [expr {$x + 0.13}] [expr {[lindex $vss_strap 1] - 0.12}]
}

# Label the ports
puts "vco_tail: labelling ports"
set index 1
foreach {port layer x1 y1 x2 y2} {
    iref metal2 15.1 6.7 15.6 7.2
    tail metal2 32.2 0.1 32.7 4.6
    vss  metal2 -2.0 -4.9 -1.5 -0.3
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c $layer
    port make $index
    incr index
}

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/vco_tail.gds
puts "vco_tail: wrote build/layout/vco_tail.gds"
quit -noprompt
