# vco_matrix layout

# Delete the old GDS first, since Magic exits with 0 after a Tcl error and
# the make rule only checks that a new file exists.
file delete -force build/layout/vco_matrix.gds

drc off
units microns
snap internal
file mkdir build/layout
load vco_matrix -silent

# Drawing helpers

# Shapes are given for the p half (x < 0) and mirrored about the axis when side is -1.
set side 1

proc rect {layer x0 y0 x1 y1} {
    global side
    set x0 [expr {$side * $x0}]
    set x1 [expr {$side * $x1}]
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Paint a via and the metal overlaps around it
proc via {layer x0 y0 x1 y1 {along x}} {
    switch $layer {
        mcon { rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] }
        via1 {
            if {$along eq "x"} {
                rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
                rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
            } else {
                rect m1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
                rect m2 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
            }
        }
        via2 {
            rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
            rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
        }
        via3 {
            rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
            rect m4 [expr {$x0 - 0.01}] [expr {$y0 - 0.01}] [expr {$x1 + 0.01}] [expr {$y1 + 0.01}]
        }
        via4 { rect m5 [expr {$x0 - 0.13}] [expr {$y0 - 0.13}] [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] }
    }
    rect $layer $x0 $y0 $x1 $y1
}

# Place a generator cell centred on (cx, cy), flipped on the n half
proc put_device {name device cx cy turn args} {
    global side
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    foreach operation $turn { eval $operation }
    if {$side < 0} { sideways }
    set bounds [select bbox]
    move [expr {$side * $cx - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
        [expr {$cy - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    select clear
}

# Switch with its fingers along x, outer strips of one parity on the west bar
proc switch_fet {name nf cx cy outer} {
    put_device $name sky130_fd_pr__nfet_01v8 $cx $cy {{clockwise 90}} w 5 l 0.15 nf $nf
    for {set k 0} {$k <= $nf} {incr k} {
        set y [expr {$cy + ($nf / 2.0 - $k) * 0.48}]
        if {$k % 2 == $outer} {
            via via1 [expr {$cx - 2.3}] [expr {$y - 0.13}] [expr {$cx - 0.9}] [expr {$y + 0.13}]
        } else {
            via via1 [expr {$cx + 0.9}] [expr {$y - 0.13}] [expr {$cx + 2.3}] [expr {$y + 0.13}]
        }
    }
    set half [expr {$nf * 0.24 + 0.25}]
    rect m2 [expr {$cx - 2.45}] [expr {$cy - $half}] [expr {$cx - 0.75}] [expr {$cy + $half}]
    rect m2 [expr {$cx + 0.75}] [expr {$cy - $half}] [expr {$cx + 2.45}] [expr {$cy + $half}]
}

# Join the gate pads of both finger ends at one end and the guard ring rails at the other
proc switch_rails {cx bottom top gate_end} {
    set sign [expr {$gate_end eq "bottom" ? 1 : -1}]
    set gate_y [expr {$gate_end eq "bottom" ? $bottom : $top}]
    set tap_y [expr {$gate_end eq "bottom" ? $top : $bottom}]
    foreach s {-1 1} {
        rect m1 [expr {$cx + $s * 2.645}] [expr {$gate_y - $sign * 0.9}] [expr {$cx + $s * 2.95}] [expr {$tap_y - $sign * 0.6}]
        rect m1 [expr {$cx + $s * 3.15}] [expr {$gate_y + $sign * 0.1}] [expr {$cx + $s * 3.6}] [expr {$tap_y + $sign * 0.7}]
    }
    rect m1 [expr {$cx - 2.95}] [expr {$gate_y - $sign * 0.9}] [expr {$cx + 2.95}] [expr {$gate_y - $sign * 0.5}]
    rect m1 [expr {$cx - 3.6}] [expr {$tap_y + $sign * 0.3}] [expr {$cx + 3.6}] [expr {$tap_y + $sign * 0.7}]
}

# Tie the guard ring sides of one switch instance to its rails
proc ring_ties {cx bottom top} {
    foreach s {-1 1} {
        for {set y [expr {$bottom + 0.35}]} {$y < $top - 0.5} {set y [expr {$y + 0.5}]} {
            rect mcon [expr {$cx + $s * 3.2}] $y [expr {$cx + $s * 3.37}] [expr {$y + 0.17}]
        }
    }
}

# Pull-down nfet, its gate and source lines to the west, its drain up to the m3 above
proc pulldown {name cx cy gate_x vss_x} {
    put_device $name sky130_fd_pr__nfet_01v8 $cx $cy {} w 1 l 0.15 nf 1
    rect m1 [expr {$cx - 0.145}] [expr {$cy + 0.66}] [expr {$cx + 0.73}] [expr {$cy + 0.89}]
    rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.89}] [expr {$cx + 0.73}] [expr {$cy - 0.66}]
    rect m1 [expr {$cx + 0.5}] [expr {$cy - 0.89}] [expr {$cx + 0.73}] [expr {$cy + 0.89}]
    rect m1 $gate_x [expr {$cy + 0.66}] [expr {$cx - 0.145}] [expr {$cy + 0.89}]
    via via1 [expr {$gate_x - 0.13}] [expr {$cy + 0.645}] [expr {$gate_x + 0.13}] [expr {$cy + 0.905}]
    rect m1 $vss_x [expr {$cy - 0.2}] [expr {$cx - 0.22}] [expr {$cy + 0.2}]
    via mcon [expr {$cx - 0.875}] [expr {$cy - 0.085}] [expr {$cx - 0.705}] [expr {$cy + 0.085}]
    via via1 [expr {$vss_x - 0.13}] [expr {$cy - 0.13}] [expr {$vss_x + 0.13}] [expr {$cy + 0.13}]
    via via1 [expr {$cx + 0.09}] [expr {$cy - 0.4}] [expr {$cx + 0.35}] [expr {$cy - 0.14}] y
    rect m2 [expr {$cx + 0.03}] [expr {$cy - 0.45}] [expr {$cx + 0.41}] [expr {$cy + 0.38}]
    via via2 [expr {$cx + 0.08}] [expr {$cy + 0.05}] [expr {$cx + 0.36}] [expr {$cy + 0.33}]
}

# Bias resistor hanging from the m3 at cy, its far end on a line to the east
proc bias {name cx cy mid_x} {
    put_device $name sky130_fd_pr__res_high_po_0p69 $cx [expr {$cy - 11.0}] {} l 20 guard 0
    via via1 [expr {$cx - 0.13}] [expr {$cy - 0.9}] [expr {$cx + 0.13}] [expr {$cy - 0.35}]
    rect m2 [expr {$cx - 0.2}] [expr {$cy - 0.95}] [expr {$cx + 0.2}] [expr {$cy + 0.95}]
    via via2 [expr {$cx - 0.14}] [expr {$cy + 0.2}] [expr {$cx + 0.14}] [expr {$cy + 0.8}]
    rect m1 $cx [expr {$cy - 22.25}] $mid_x [expr {$cy - 21.75}]
    via via1 [expr {$mid_x - 0.13}] [expr {$cy - 22.13}] [expr {$mid_x + 0.13}] [expr {$cy - 21.87}]
}

# MIM instances

set caps {}
set netlist [open ip/vco_matrix.spice]
while {[gets $netlist line] >= 0} {
    if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> name top bottom]} continue
    if {![regexp -nocase {\sw=([0-9.]+)} $line -> w] || ![regexp -nocase {\sl=([0-9.]+)} $line -> l]} {
        error "vco_matrix: no w or l on $name"
    }

    # Stop on a size the generator would clamp, rather than draw another one
    if {$w < 2.0 || $w > 30.0 || $l < 2.0 || $l > 30.0} {
        error "vco_matrix: $name is $w x $l um, outside the MIM generator's 2 to 30 um"
    }
    lappend caps [list $name $top $bottom $w $l]
}
close $netlist
puts "vco_matrix: [llength $caps] MIM instances read from ip/vco_matrix.spice"

proc caps_on {top bottom} {
    global caps
    set found {}
    foreach cap $caps {
        if {[lindex $cap 1] eq $top && [lindex $cap 2] eq $bottom} { lappend found $cap }
    }
    return [lsort -index 0 $found]
}

# Draw a MIM with its east edge and top at the given points, return its plate edges
proc put_cap {cap east top} {
    lassign $cap name - - w l
    set width [expr {$w + 1.86}]
    set height [expr {$l + 0.4}]
    put_device $name sky130_fd_pr__cap_mim_m3_1 [expr {$east - $width / 2.0}] [expr {$top - $height / 2.0}] {} w $w l $l
    set west [expr {$east - $width}]
    return [list [expr {$west + 0.2}] [expr {$top - $height + 0.2}] [expr {$west + 0.2 + $w}] [expr {$top - 0.2}]]
}

proc widest {list} {
    set width 0
    foreach cap $list { set width [expr {max($width, [lindex $cap 3] + 1.86)}] }
    return $width
}

# Floorplan of the p half, from the axis outwards

set gap 3.0
set switch_pitch 20.87
set center_x -3.6
set spine_outer -15.1
set spine_inner -8.0
set series_top -3.0
set series_east -14.6
set series_west [expr {$series_east - [widest [concat [caps_on xn xp] [caps_on xp xn]]]}]
set rail_west [expr {$series_west - 3.6}]
set branch_x [expr {$series_west - 5.6}]
set pulldown_x [expr {$branch_x - 5.75}]
set line_nets {vss g0 g1 ge mid0 mid1 mide}
for {set j 0} {$j < 7} {incr j} {
    set line_x($j) [expr {$pulldown_x - 2.1 - $j * 1.0}]
}
set resistor_x(0) [expr {$line_x(6) - 1.6}]
set resistor_x(1) [expr {$resistor_x(0) - 1.6}]
set bank_east [expr {$resistor_x(1) - 1.6}]
set bank {}
foreach cap $caps {
    if {[lindex $cap 1] in {tankp tankn} && [lindex $cap 2] ni {cpp cpn}} { lappend bank $cap }
}
set bank_west [expr {$bank_east - [widest $bank]}]

proc line_reach {j y} {
    global line_top
    if {![info exists line_top($j)] || $y > $line_top($j)} { set line_top($j) $y }
}

# Series capacitor columns

puts "vco_matrix: series capacitors and switch"
set series_bottom $series_top
foreach {side own other} {1 p n -1 n p} {
    set top $series_top
    set plates {}
    foreach cap [caps_on x$other x$own] {
        set plate [put_cap $cap $series_east $top]
        lappend plates $plate
        lassign $plate west bottom east ceiling
        rect m4 [expr {$west + 0.195}] [expr {$bottom - 2.4}] [expr {$east - 0.195}] [expr {$ceiling + 2.4}]
        rect m3 [expr {$series_west - 0.1}] [expr {$bottom + 0.3}] [expr {$west - 0.1}] [expr {$ceiling - 0.3}]
        set top [expr {$bottom - 0.2 - $gap}]
    }
    set series_bottom [expr {min($series_bottom, $top + $gap)}]

    # Magic refuses a via4 over the cap's own contact cell, so the top plates
    # meet the m5 fingers in the gaps. The n half also takes the gap below the
    # last cap, which keeps an odd count balanced.
    set count [llength $plates]
    set last [expr {$side > 0 ? $count - 1 : $count}]
    for {set g [expr {$side > 0 ? 0 : 1}]} {$g <= $last} {incr g 2} {
        lassign [lindex $plates [expr {min($g, $count - 1)}]] west bottom east ceiling
        set y [expr {$g < $count ? $ceiling + 1.7 : $bottom - 1.7}]
        via via4 [expr {$west + 1.0}] [expr {$y - 0.59}] [expr {$east - 1.0}] [expr {$y + 0.59}]
        via via4 [expr {-$spine_inner + 0.4}] [expr {$y - 0.59}] [expr {-$spine_inner + 3.4}] [expr {$y + 0.59}]
        rect m5 [expr {$west + 0.5}] [expr {$y - 1.5}] [expr {-$spine_inner + 3.6}] [expr {$y + 1.5}]
    }
}

# Series switch, four instances a column either side of the axis

# Keep the top 30 um of the axis for the shared node bias
set stack_bottom [expr {min($series_bottom + 1.0, -30.0 - 4 * $switch_pitch)}]
set stack_top [expr {$stack_bottom + 4 * $switch_pitch}]
set center_bottom [expr {min($series_bottom, $stack_bottom - 1.5)}]
set spine_bottom [expr {$center_bottom - 2.5}]
set strips_bottom [expr {$stack_bottom + 0.6}]
set strips_top [expr {$stack_top - 0.6}]
foreach side {1 -1} {
    for {set j 0} {$j < 4} {incr j} {
        set y [expr {$stack_bottom + ($j + 0.5) * $switch_pitch}]
        switch_fet xsw_s[expr {$side > 0 ? $j : $j + 4}] 40 $center_x $y [expr {$j % 2}]
        ring_ties $center_x [expr {$y - $switch_pitch / 2}] [expr {$y + $switch_pitch / 2}]
    }
    switch_rails $center_x $stack_bottom $stack_top bottom
    rect m2 $spine_outer $strips_bottom [expr {$center_x - 0.75}] $strips_top
    rect m2 [expr {$center_x + 0.75}] $strips_bottom [expr {$center_x + 2.45}] $strips_top

    # Spine of m2 to m4 beside the series capacitors
    rect m3 $spine_outer $spine_bottom $spine_inner -0.3
    rect m4 $spine_outer $spine_bottom $spine_inner -0.3
    via via3 [expr {$spine_outer + 0.5}] [expr {$spine_bottom + 0.3}] -11.8 -0.6
    via via2 -11.4 $strips_bottom [expr {$spine_inner - 0.3}] $strips_top

    # Take the inner bar to the far spine on m3 straps between the other side's
    set offset [expr {$side > 0 ? 0.0 : 2.0}]
    for {set y [expr {$strips_bottom + $offset}]} {$y + 1.2 < $strips_top} {set y [expr {$y + 4.0}]} {
        rect m3 [expr {$center_x + 0.75}] $y [expr {-$spine_inner + 0.5}] [expr {$y + 1.2}]
        via via2 [expr {$center_x + 0.85}] [expr {$y + 0.2}] [expr {$center_x + 2.35}] [expr {$y + 1.0}]
    }
}
set side 1
rect m1 [expr {$center_x - 2.95}] [expr {$stack_bottom - 0.9}] [expr {-$center_x + 2.95}] [expr {$stack_bottom - 0.5}]

# Tuning bank, caps left-aligned with the tank spine on their west side

puts "vco_matrix: tuning bank"

# Branch node, switch fingers, gate line and bias line
set branches {a1 56 2 5 a0 26 1 4 ae 4 3 6}

foreach {side own} {1 p -1 n} {
    set rows {}
    foreach cap [caps_on tank$own x$own] { lappend rows [list $cap {}] }
    foreach {node nf gate mid} $branches {
        set first 1
        foreach cap [caps_on tank$own $node$own] {
            lappend rows [list $cap [expr {$first ? [list $node $nf $gate $mid] : "joined"}]]
            set first 0
        }
    }

    set top $series_top
    set count 0
    set rail_top -1e9
    set rail_bottom 1e9
    foreach row $rows {
        lassign $row cap branch
        lassign $cap name - - w l
        set height [expr {$l + 0.4}]
        if {[llength $branch] == 4} {
            set height [expr {max($height, [lindex $branch 1] * 0.48 + 3.67)}]
        }
        set middle [expr {$top - $height / 2.0}]
        set cap_east [expr {$bank_west + $w + 1.86}]
        lassign [put_cap $cap $cap_east [expr {$middle + ($l + 0.4) / 2.0}]] west bottom east ceiling

        # Tab the top plate out to the tank spine
        rect m4 [expr {$bank_west - 7.0}] [expr {$bottom + 0.5}] [expr {$west + 1.0}] [expr {$ceiling - 0.5}]
        via via4 [expr {$bank_west - 6.5}] [expr {$bottom + 0.9}] [expr {$bank_west - 1.5}] [expr {$ceiling - 0.9}]

        set band_bottom [expr {$bottom + 0.3}]
        set band_top [expr {$ceiling - 0.3}]
        if {$branch eq ""} {
            rect m3 [expr {$cap_east - 0.1}] $band_bottom [expr {$series_west + 0.1}] $band_top
            set rail_top [expr {max($rail_top, $band_top)}]
            set rail_bottom [expr {min($rail_bottom, $band_bottom)}]
        } elseif {$branch eq "joined"} {
            rect m3 [expr {$cap_east - 0.1}] $band_bottom [expr {$bank_east + 1.0}] $band_top
            rect m3 [expr {$bank_east + 0.2}] $band_bottom [expr {$bank_east + 1.0}] $previous_band
        } else {
            lassign $branch node nf gate mid
            set suffix [string index $node 1]$own
            set switch_half [expr {$nf * 0.24 + 0.835}]
            switch_fet xsw_$suffix $nf $branch_x $middle 1
            switch_rails $branch_x [expr {$middle - $switch_half}] [expr {$middle + $switch_half}] bottom
            ring_ties $branch_x [expr {$middle - $switch_half}] [expr {$middle + $switch_half}]

            # Branch band from the bottom plate to the drain bar, source bar to the xp rail
            set strips [expr {$nf * 0.24 + 0.2}]
            set band_bottom [expr {max($band_bottom, $middle - $strips)}]
            set band_top [expr {min($band_top, $middle + $strips)}]
            rect m3 [expr {$cap_east - 0.1}] $band_bottom [expr {$branch_x - 0.75}] $band_top
            via via2 [expr {$branch_x - 2.35}] [expr {$band_bottom + 0.1}] [expr {$branch_x - 0.85}] [expr {$band_top - 0.1}]
            via via2 [expr {$branch_x + 0.85}] [expr {$middle - $strips + 0.1}] [expr {$branch_x + 2.35}] [expr {$middle + $strips - 0.1}]
            rect m3 [expr {$branch_x + 0.75}] [expr {$middle - $strips}] [expr {$rail_west + 0.5}] [expr {$middle + $strips}]
            set rail_top [expr {max($rail_top, $middle + $strips)}]
            set rail_bottom [expr {min($rail_bottom, $middle - $strips)}]

            # Gate join and guard ring rails out to the lines
            set y [expr {$middle - $switch_half - 0.9}]
            rect m1 $line_x($gate) $y [expr {$branch_x - 2.95}] [expr {$y + 0.4}]
            via via1 [expr {$line_x($gate) - 0.13}] [expr {$y + 0.07}] [expr {$line_x($gate) + 0.13}] [expr {$y + 0.33}]
            set y [expr {$middle + $switch_half + 0.3}]
            rect m1 $line_x(0) $y [expr {$branch_x - 3.6}] [expr {$y + 0.4}]
            via via1 [expr {$line_x(0) - 0.13}] [expr {$y + 0.07}] [expr {$line_x(0) + 0.13}] [expr {$y + 0.33}]

            # Pull-down and bias under the band, the bias in two columns
            set y [expr {($band_bottom + $band_top) / 2.0}]
            pulldown xpd_$suffix $pulldown_x $y $line_x($gate) $line_x(0)
            bias xres_$suffix $resistor_x([expr {$count % 2}]) $y $line_x($mid)
            line_reach 0 $y
            line_reach $gate [expr {$y + 0.9}]
            line_reach $mid [expr {$y - 21.7}]
            incr count
        }
        set previous_band $band_top
        set bank_bottom $bottom
        set top [expr {$middle - $height / 2.0 - $gap}]
    }

    # Tank spine on m5 and the rail that gathers xp
    rect m5 [expr {$bank_west - 7.6}] [expr {$bank_bottom + 0.3}] [expr {$bank_west + 2.0}] 2.0
    rect m3 $rail_west $rail_bottom [expr {$series_west + 0.1}] $rail_top
}

# Parallel branch, its caps beside the axis switch under the series column

set parallel_east -6.0
set parallel_reach {}
foreach {side own} {1 p -1 n} {
    set top [expr {$center_bottom - $gap}]
    set tab_west [expr {$parallel_east - [widest [caps_on tank$own cp$own]] - 7.0}]
    set first 1
    foreach cap [caps_on tank$own cp$own] {
        lassign $cap name - - w l
        set height [expr {max($l + 0.4, 25.2)}]
        set middle [expr {$top - $height / 2.0}]
        lassign [put_cap $cap $parallel_east [expr {$middle + ($l + 0.4) / 2.0}]] west bottom east ceiling

        # Tab the top plate out on the west side
        rect m4 $tab_west [expr {$bottom + 0.5}] [expr {$west + 1.0}] [expr {$ceiling - 0.5}]
        via via4 [expr {$tab_west + 0.5}] [expr {$bottom + 0.9}] [expr {$tab_west + 5.5}] [expr {$ceiling - 0.9}]

        # Band to the axis switch from the first cap, the others joined to it
        set band_bottom [expr {$bottom + 0.3}]
        set band_top [expr {$ceiling - 0.3}]
        if {$first} {
            set first_ceiling $ceiling
            set parallel_middle $middle
            set band_bottom [expr {max($band_bottom, $middle - 10.0)}]
            set band_top [expr {min($band_top, $middle + 10.0)}]
            rect m3 [expr {$parallel_east - 0.1}] $band_bottom -0.75 $band_top
            via via2 -2.35 [expr {$band_bottom + 0.1}] -0.85 [expr {$band_top - 0.1}]
        } else {
            rect m3 [expr {$parallel_east - 0.1}] $band_bottom [expr {$parallel_east + 0.8}] $previous_band
        }
        set previous_band $band_top
        set first 0
        set top [expr {$middle - $height / 2.0 - $gap}]
        set last_bottom $bottom
    }

    # Tank strip from the spine
    rect m5 [expr {$tab_west - 0.2}] [expr {$last_bottom + 0.5}] [expr {$tab_west + 6.2}] [expr {$first_ceiling - 0.5}]
    rect m5 [expr {$bank_west - 7.6}] [expr {$parallel_middle - 3.0}] $tab_west [expr {$parallel_middle + 3.0}]
    rect m5 [expr {$bank_west - 7.6}] [expr {$parallel_middle - 3.0}] [expr {$bank_west + 2.0}] [expr {$bank_bottom + 1.0}]

    # Pull-down and bias on a tab of the last bottom plate
    lassign {-14.1 -15.1 -16.1} vss_x g2_x mid2_x
    set y [expr {$last_bottom - 1.7}]
    rect m3 [expr {$mid2_x - 2.4}] [expr {$y - 1.0}] [expr {$parallel_east - 5.2}] [expr {$last_bottom - 0.1}]
    pulldown xpd_p$own [expr {$vss_x + 2.1}] $y $g2_x $vss_x
    bias xres_p$own [expr {$mid2_x - 1.6}] $y $mid2_x
    foreach {net x reach} [list vss $vss_x $y g2 $g2_x [expr {$y + 0.9}] mid2 $mid2_x [expr {$y - 21.7}]] {
        lappend parallel_reach [list [expr {$side * $x}] $net $reach]
    }
    set parallel_low [expr {$y - 23.5}]
}
set side 1

# Parallel switch on the axis, two instances with opposite strip order
set parallel_half 12.23
for {set j 0} {$j < 2} {incr j} {
    set y [expr {$parallel_middle + ($j - 0.5) * $parallel_half}]
    switch_fet xsw_p$j 22 0 $y $j
    ring_ties 0 [expr {$y - $parallel_half / 2}] [expr {$y + $parallel_half / 2}]
}
set parallel_bottom [expr {$parallel_middle - $parallel_half}]
set parallel_top [expr {$parallel_middle + $parallel_half}]
switch_rails 0 $parallel_bottom $parallel_top top
foreach s {-1 1} {
    rect m2 [expr {$s * 0.75}] [expr {$parallel_middle - 11.5}] [expr {$s * 2.45}] [expr {$parallel_middle + 11.5}]
}
rect m1 -4.6 [expr {$parallel_bottom - 0.7}] 4.6 [expr {$parallel_bottom - 0.3}]

# Gate line of both axis switches
set y [expr {$parallel_top + 0.5}]
via via1 -0.13 [expr {$y + 0.07}] 0.13 [expr {$y + 0.33}]
set y [expr {$stack_bottom - 0.9}]
via via1 -0.13 [expr {$y + 0.07}] 0.13 [expr {$y + 0.33}]
set center_lines [concat [list [list 0 g2 [expr {$y + 0.4}]]] $parallel_reach]

# Shared node bias between each spine and the axis
foreach {side own} {1 p -1 n} {
    set y [expr {$parallel_bottom - 0.5}]
    via via1 -4.43 [expr {$y - 0.13}] -4.17 [expr {$y + 0.13}]
    lappend center_lines [list [expr {$side * -4.3}] vss $y]
    put_device xres_x$own sky130_fd_pr__res_high_po_0p69 -4.0 -15.0 {} l 20 guard 0
    via via1 -4.13 -4.9 -3.87 -4.35
    rect m2 -4.2 -4.95 -3.8 -3.05
    via via2 -4.14 -3.8 -3.86 -3.2
    rect m3 $spine_inner -3.9 -3.8 -3.1
    rect m1 -4.0 -26.25 0.14 -25.75
}
set side 1

# Ground line down the axis and across the top to both banks
via via1 -0.13 -26.13 0.13 -25.87
set y [expr {$stack_top + 0.3}]
via via1 -0.13 [expr {$y + 0.07}] 0.13 [expr {$y + 0.33}]
rect m2 -0.14 [expr {$y + 0.07}] 0.14 1.8
rect m2 $line_x(0) 1.2 [expr {-$line_x(0)}] 1.8
line_reach 0 1.8

# Bus of m3 tracks under the matrix

set bus_top [expr {min($bank_bottom, $parallel_bottom - 1.0, $parallel_low, $series_bottom - 1.0) - 1.5}]
set tracks {vss g2 mid2 vdd gaterail g0 g1 ge nb0 nb1 nb2 nge mid0 mid1 mide railfeed}
set t 0
foreach net $tracks {
    set track_y($net) [expr {$bus_top - 0.25 - $t * 1.0}]
    set track_x($net) {}
    incr t
}
set bus_bottom [expr {$bus_top - [llength $tracks]}]

# Run m2 from y to a bus track and drop a via2 there
proc to_track {net x y {width 0.28}} {
    global track_y track_x side
    set half [expr {$width / 2.0}]
    set track $track_y($net)
    rect m2 [expr {$x - $half}] [expr {min($y, $track - 0.19)}] [expr {$x + $half}] [expr {max($y, $track + 0.19)}]
    via via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
    lappend track_x($net) [expr {$side * $x}]
}

# Bring the bank lines and the axis lines down
foreach side {1 -1} {
    for {set j 0} {$j < 7} {incr j} {
        to_track [lindex $line_nets $j] $line_x($j) $line_top($j) 0.5
    }
}
set side 1
foreach line $center_lines {
    lassign $line x net top
    to_track $net $x $top 0.5
}

# Gate drive

puts "vco_matrix: gate drive, dividers and rail decoupling"

proc strip_x {cx nf k} {
    if {$nf == 1} { return [expr {$cx + ($k - 0.5) * 0.44}] }
    return [expr {$cx + ($k - $nf / 2.0) * 0.48}]
}

# Via1 on a vertical strip with both metals 0.28 wide
proc strip_via {x y} {
    rect m1 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stub {x y0 y1} {
    rect m2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.18}] [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.18}]
}

# Place a logic fet, loop its gate pads round the east side and tie its ring on the
# west side, return the gate via
proc logic_fet {name type w nf cx cy {l 0.15}} {
    put_device $name sky130_fd_pr__${type}fet_01v8 $cx $cy {} w $w l $l nf $nf
    set pad [expr {$type eq "p" ? 0.205 : 0.16}]
    set first [expr {$nf == 1 ? $cx : [strip_x $cx $nf 0] + 0.24}]
    set last [strip_x $cx $nf $nf]
    set edge [expr {$w / 2.0 + $pad}]
    foreach s {-1 1} {
        rect m1 [expr {$first - 0.145}] [expr {$cy + $s * $edge}] [expr {$last + 0.58}] [expr {$cy + $s * ($edge + 0.23)}]
    }
    rect m1 [expr {$last + 0.30}] [expr {$cy - $edge - 0.23}] [expr {$last + 0.58}] [expr {$cy + $edge + 0.23}]
    set gate_y [expr {$type eq "p" ? $cy - $w / 2.0 + 0.2 : $cy + $w / 2.0 - 0.2}]
    strip_via [expr {$last + 0.44}] $gate_y
    set x [expr {[strip_x $cx $nf 0] - 0.57}]
    via mcon [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {$x + 0.085}] [expr {$cy + 0.085}]
    set y [expr {$type eq "p" ? $cy + 0.3 : $cy - 0.3}]
    strip_via $x $y
    rect m1 [expr {$x - 0.14}] [expr {min($y, $cy) - 0.18}] [expr {$x + 0.14}] [expr {max($y, $cy) + 0.18}]
    return [list [expr {$last + 0.44}] $gate_y]
}

# Pfet row under the bus, channel tracks, nfet row, local ground
set p_row [expr {$bus_bottom - 5.6}]
# A pfet strip that drops to one track and the nfet strip under it that rises
# to another need the nfet's track lower, so the NOR and AOI stack nodes come
# before nb0 to nb2, nge and nand_mid.
set channel {g0 g1 nor0 nor1 nor2 aoi_mid nb0 nb1 nb2 nge ge g2 enb b0 b1 b2 en nand_mid}
set t 0
foreach net $channel {
    set local_y($net) [expr {$p_row - 5.35 - $t * 0.8}]
    set local_x($net) {}
    incr t
}
set n_row [expr {$p_row - 8.65 - [llength $channel] * 0.8}]
set ground_y [expr {$n_row - 3.55}]
set ground_x {}

proc to_local {net x} {
    global local_y local_x
    set y $local_y($net)
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    lappend local_x($net) $x
}

proc to_ground {x y} {
    global ground_y ground_x
    stub $x $y $ground_y
    via via2 [expr {$x - 0.14}] [expr {$ground_y - 0.14}] [expr {$x + 0.14}] [expr {$ground_y + 0.14}]
    lappend ground_x $x
}

# Columns as pfet over nfet, either of them "-" for none: name, finger width,
# fingers, length, then the nets of the even and of the odd strips, and the
# gate net shared by both
set stages {
    xen_p 2 1 0.15 vdd enb            xen_n 1 1 0.15 vss enb        en
    xin_0e 4 1 0.15 vdd nor0          xin_0d 1 1 0.15 vss nb0       enb
    xin_0p 4 1 0.15 nor0 nb0          xin_0n 1 1 0.15 vss nb0       b0
    xdr_0p 4 2 0.15 gaterail g0       xdr_0n 2 2 0.15 vss g0        nb0
    xin_1e 4 1 0.15 vdd nor1          xin_1d 1 1 0.15 vss nb1       enb
    xin_1p 4 1 0.15 nor1 nb1          xin_1n 1 1 0.15 vss nb1       b1
    xdr_1p 6 2 0.15 gaterail g1       xdr_1n 3 2 0.15 vss g1        nb1
    xna_ap 4 1 0.15 aoi_mid nge       xna_an 2 1 0.15 nand_mid nge  g0
    xna_bp 4 1 0.15 aoi_mid nge       xna_bn 2 1 0.15 nand_mid vss  g1
    xna_ep 4 1 0.15 vdd aoi_mid       xna_en 1 1 0.15 vss nge       enb
    xdr_ep 2 1 0.15 gaterail ge       xdr_en 1 1 0.15 vss ge        nge
    xin_2e 4 1 0.15 vdd nor2          xin_2d 1 1 0.15 vss nb2       enb
    xin_2p 4 1 0.15 nor2 nb2          xin_2n 1 1 0.15 vss nb2       b2
    xdr_2p 4 6 0.15 gaterail g2       xdr_2n 3 4 0.15 vss g2        nb2
    xrail_sw 5 60 0.18 vdd railfeed   xpg_0 1 1 0.15 vss g0         enb
    - 0 0 0 - -                       xpg_1 1 1 0.15 vss g1         enb
    - 0 0 0 - -                       xpg_2 1 1 0.15 vss g2         enb
    - 0 0 0 - -                       xpg_e 1 1 0.15 vss ge         enb
}

proc column_width {nf} {
    if {$nf == 0} { return 0 }
    return [expr {$nf == 1 ? 2.11 : $nf * 0.48 + 1.67}]
}

# Take one strip to its net: vss to the local ground, a channel net down or up
# to its track, and a bus net up to the bus. A pfet net on both is taken to the
# bus from the middle odd strip alone, and an nfet never reaches the bus, since
# its stub would cross the pfet row.
proc strip_net {net x y nf k {bus 1}} {
    global local_y
    if {$net eq "vss"} {
        to_ground $x $y
        return
    }
    set local [info exists local_y($net)]
    if {$local} {
        stub $x $y $local_y($net)
        to_local $net $x
    }
    if {!$bus} {
        if {!$local} { error "vco_matrix: nfet net $net has no channel track" }
        return
    }
    if {!$local || ($k == ($nf == 1 ? 1 : $nf / 2) && [info exists ::track_y($net)])} {
        to_track $net $x $y
    }
}

# Place the columns from x0 and return their centres. A column with no pfet
# tucks its nfet under the wider pfet before it, where there is room.
proc column_centres {stages x0} {
    set x $x0
    set nfet_east $x0
    set centres {}
    foreach {pname pw pnf pl peven podd nname nw nnf nl neven nodd in} $stages {
        set nwidth [column_width $nnf]
        if {$pname eq "-" && $nfet_east + $nwidth <= $x} {
            set cx [expr {$nfet_east + $nwidth / 2.0}]
        } else {
            set column [expr {max([column_width $pnf], $nwidth)}]
            set cx [expr {$x + $column / 2.0}]
            set x [expr {$x + $column}]
        }
        set nfet_east [expr {$cx + $nwidth / 2.0}]
        lappend centres $cx
    }
    return [list $centres [expr {$x - $x0}]]
}

# Start the row just east of the dividers rather than about the axis. The rail
# switch makes it wider than the room between the dividers and the decoupling.
set row_west -36.5
lassign [column_centres $stages $row_west] centres width
set row_east [expr {$row_west + $width}]
foreach {pname pw pnf pl peven podd nname nw nnf nl neven nodd in} $stages cx $centres {

    # Pfet strips and ring to their nets, the gate down to the input track
    if {$pname ne "-"} {
        lassign [logic_fet $pname p $pw $pnf $cx $p_row $pl] gate_x gate_top
        to_track vdd [expr {[strip_x $cx $pnf 0] - 0.57}] [expr {$p_row + 0.3}]
        for {set k 0} {$k <= $pnf} {incr k} {
            set sx [strip_x $cx $pnf $k]
            strip_via $sx $p_row
            strip_net [expr {$k % 2 ? $podd : $peven}] $sx $p_row $pnf $k
        }
        stub $gate_x $gate_top $local_y($in)
        to_local $in $gate_x
    }

    # Nfet strips and ring to their nets, the gate up to the input track
    if {$nname ne "-"} {
        lassign [logic_fet $nname n $nw $nnf $cx $n_row $nl] gate_n_x gate_bottom
        to_ground [expr {[strip_x $cx $nnf 0] - 0.57}] [expr {$n_row - 0.3}]
        for {set k 0} {$k <= $nnf} {incr k} {
            set sx [strip_x $cx $nnf $k]
            strip_via $sx $n_row
            strip_net [expr {$k % 2 ? $nodd : $neven}] $sx $n_row $nnf $k 0
        }
        stub $gate_n_x $gate_bottom $local_y($in)
        if {$pname eq "-" || $gate_n_x != $gate_x} { to_local $in $gate_n_x }
    }
}

# Draw the channel tracks and the local ground
foreach net $channel {
    if {[llength $local_x($net)] == 0} continue
    set x0 [expr {[tcl::mathfunc::min {*}$local_x($net)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$local_x($net)] + 0.3}]
    rect m3 $x0 [expr {$local_y($net) - 0.25}] $x1 [expr {$local_y($net) + 0.25}]
}
set x [expr {$row_east + 0.8}]
to_ground $x $track_y(vss)
to_track vss $x $ground_y
rect m3 [expr {[tcl::mathfunc::min {*}$ground_x] - 0.4}] [expr {$ground_y - 0.4}] [expr {$x + 0.4}] [expr {$ground_y + 0.4}]

# Bring the code and enable inputs to the bottom edge
set pin_y [expr {$ground_y - 2.0}]
foreach net {b0 b1 b2 en} offset {1.0 1.8 2.6 3.4} {
    set x [expr {$row_west - $offset}]
    rect m3 $x [expr {$local_y($net) - 0.25}] [expr {[tcl::mathfunc::min {*}$local_x($net)] + 0.3}] [expr {$local_y($net) + 0.25}]
    via via2 [expr {$x - 0.14}] [expr {$local_y($net) - 0.14}] [expr {$x + 0.14}] [expr {$local_y($net) + 0.14}]
    stub $x $local_y($net) $pin_y
    box values [expr {$x - 0.14}] [expr {$pin_y - 0.18}] [expr {$x + 0.14}] [expr {$pin_y + 0.1}]
    label $net s m2
}

# Bit dividers, folded pairs joined at the bottom
set pairs {
    xres_d0h xres_d0l 40 28 nb0 mid0
    xres_d1h xres_d1l 40 28 nb1 mid1
    xres_deh xres_del 40 28 nge mide
    xres_d2h xres_d2l 40 28 nb2 mid2
}
set pair_bottom [expr {$bus_bottom - 45.5}]
set x -53.6
foreach {left right left_l right_l top_net bottom_net} $pairs {
    foreach name [list $left $right] l [list $left_l $right_l] dx {0 1.8} net [list $top_net vss] {
        set reach [expr {$l / 2.0 + 1.0}]
        put_device $name sky130_fd_pr__res_high_po_0p35 [expr {$x + $dx}] [expr {$pair_bottom + $reach}] {} l $l guard 0
        set y [expr {$pair_bottom + 2.0 * $reach}]
        strip_via [expr {$x + $dx}] $y
        to_track $net [expr {$x + $dx}] $y
    }
    rect m1 [expr {$x - 0.14}] [expr {$pair_bottom - 0.2}] [expr {$x + 1.94}] [expr {$pair_bottom + 0.2}]
    strip_via [expr {$x + 0.9}] $pair_bottom
    to_track $bottom_net [expr {$x + 0.9}] $pair_bottom
    set x [expr {$x + 3.6}]
}

# Gate rail divider, each piece with its top and bottom net

# The pieces stand west of the bank lines, since their gaterail and vss stubs
# rise through the bus where those lines drop to their tracks.

# The kit has no generator for the unsized res_high_po, so the rail resistors
# are drawn by the 0p69 one at w 1. Magic extracts them as res_high_po.
set rail {
    xres_railtop1 11.93 railfeed gaterail
    xres_railtop2 11.93 railfeed gaterail
    xres_railtop3 11.93 railfeed gaterail
    xres_railtop4 11.93 railfeed gaterail
    xres_railbot1 12.49 railmid1 gaterail
    xres_railbot2 12.49 railmid1 railmid2
    xres_railbot3 12.49 vss railmid2
}
set x -77.4
foreach {name l top_net bottom_net} $rail {
    set reach [expr {$l / 2.0 + 1.0}]
    put_device $name sky130_fd_pr__res_high_po_0p69 $x [expr {$pair_bottom + $reach}] {} w 1 l $l wmax 1 guard 0
    set y [expr {$pair_bottom + 2.0 * $reach}]
    if {[info exists track_y($top_net)]} {
        strip_via $x $y
        to_track $top_net $x $y
    }
    lappend rail_ends($top_net) $x $y
    lappend rail_ends($bottom_net) $x $pair_bottom
    set x [expr {$x + 1.8}]
}

# Strap the ends that share a net, and take the gaterail strap up between pieces
foreach net {gaterail railmid1 railmid2} {
    set xs {}
    foreach {end_x end_y} $rail_ends($net) { lappend xs $end_x }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect m1 [expr {$x0 - 0.14}] [expr {$end_y - 0.2}] [expr {$x1 + 0.14}] [expr {$end_y + 0.2}]
}
set x [expr {[lindex $rail_ends(railfeed) end-1] + 0.9}]
strip_via $x $pair_bottom
to_track gaterail $x $pair_bottom

# Gate rail decoupling
set east [expr {$row_east + 4.7}]
foreach cap [caps_on gaterail vss] {
    set east [expr {$east + [lindex $cap 3] + 1.86}]
    lassign [put_cap $cap $east [expr {$bus_bottom - 2.0}]] west bottom - ceiling

    # Stop if the ground drop would short a bank line, which runs down to its track
    set drop [expr {$east - 0.75}]
    if {$drop > -$line_x(0) - 0.7 && $drop < -$line_x(6) + 0.7} {
        error "vco_matrix: the ground drop of [lindex $cap 0] at x $drop crosses the bank lines"
    }

    # Top plate up to the gaterail track, and a bottom plate tab up to vss
    set y $track_y(gaterail)
    rect m4 [expr {$west + 1.0}] [expr {$ceiling - 1.5}] [expr {$west + 3.0}] [expr {$y + 0.25}]
    via via3 [expr {$west + 1.1}] [expr {$y - 0.2}] [expr {$west + 2.9}] [expr {$y + 0.2}]
    lappend track_x(gaterail) [expr {$west + 1.0}] [expr {$west + 3.0}]
    rect m3 [expr {$east - 1.5}] [expr {$ceiling + 0.1}] $east [expr {$ceiling + 2.0}]
    via via2 [expr {$east - 1.2}] [expr {$ceiling + 1.0}] [expr {$east - 0.3}] [expr {$ceiling + 1.6}]
    to_track vss $drop [expr {$ceiling + 1.3}]
    set east [expr {$east + 2.0}]
}

# Draw the bus tracks
foreach net $tracks {
    set x0 [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$track_x($net)] + 0.4}]
    rect m3 $x0 [expr {$track_y($net) - 0.25}] $x1 [expr {$track_y($net) + 0.25}]
}

# Ports
foreach {net x} [list tankp [expr {$bank_west - 3.0}] tankn [expr {3.0 - $bank_west}]] {
    box values [expr {$x - 1.0}] 0.5 [expr {$x + 1.0}] 1.5
    label $net n m5
}
foreach net {vdd vss} {
    set x [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.3}]
    box values $x [expr {$track_y($net) - 0.2}] [expr {$x + 0.2}] [expr {$track_y($net) + 0.2}]
    label $net w m3
}

select top cell
puts "vco_matrix: writing build/layout/vco_matrix.gds"
gds write build/layout/vco_matrix.gds
quit -noprompt
