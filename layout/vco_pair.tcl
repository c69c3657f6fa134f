# vco_pair layout

# Remove the old layout first, so that a run that stops early leaves
# nothing for the checks to read.
file delete -force build/layout/vco_pair.gds

drc off
load vco_pair -silent
puts "vco_pair: placing devices"

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Row geometry of the generator at l 0.15, local to a cell's lower left
# corner: first stripe, stripe ends, gate pad rows and first pad of each row.
set geometry(n) {column 0.03 stripe {0.44 4.44} bottom {0.05 0.28 0.24} top {4.6 4.83 0.72}}
set geometry(p) {column 0.21 stripe {0.5 5.5} bottom {0.065 0.295 0.42} top {5.705 5.935 0.9}}
set pitch 0.48

# Map a local x of a placed cell to the top cell, mirrored cells too
proc at {name x} {
    lassign $::place($name) x0 width mirror
    if {$mirror} {
        return [expr {$x0 + $width - $x}]
    }
    return [expr {$x0 + $x}]
}
proc crect {name layer x1 y1 x2 y2} {
    set y0 [lindex $::place($name) 3]
    rect $layer [at $name $x1] [expr {$y0 + $y1}] [at $name $x2] [expr {$y0 + $y2}]
}

# Place one row centred on x 0. The right half is mirrored, so the row is
# symmetric with the two devices exchanged. Note that the generator's w is
# the width of one finger, not of the device.
proc place_row {kind device w rows y0 gap} {
    set margin [expr {$kind eq "p" ? 0.65 : 0.29}]
    set total [expr {-$gap}]
    foreach {name nf} $rows {
        set total [expr {$total + $margin + $nf * $::pitch + $gap}]
    }
    set x [expr {-$total / 2.0}]
    foreach {name nf} $rows {
        set width [expr {$margin + $nf * $::pitch}]
        box values ${x}um ${y0}um ${x}um ${y0}um
        magic::gencell sky130::$device $name w $w l 0.15 nf $nf guard 0
        set mirror [expr {$x > 0}]
        if {$mirror} {
            select cell $name
            sideways
            select clear
        }
        set ::place($name) [list $x $width $mirror $y0 $kind $nf]
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$total / 2.0}]
}

set y_nmos 30.0
set y_pmos 45.6
set nmos_half [place_row n sky130_fd_pr__nfet_01v8_lvt 4 {
    xdummyn1 2  xnp1 6  xnn1 6  xnn2 6  xnp2 6
    xnn3 6  xnp3 6  xnp4 6  xnn4 6  xdummyn2 2
} $y_nmos 0.73]
set pmos_half [place_row p sky130_fd_pr__pfet_01v8 5 {
    xdummyp1 2  xpp1 12  xpn1 12  xpn2 12  xpp2 12
    xpn3 12  xpp3 12  xpp4 12  xpn4 12  xdummyp2 2
} $y_pmos 0.55]

# Straps across each row, bottom and top relative to the row
set straps(n) {tankp {0.55 1.55} rail {1.85 2.85} tankn {3.15 4.15}}
set straps(p) {tankp {0.6 1.9} rail {2.2 3.5} tankn {3.8 5.1}}

# Drop a via1 from one source or drain stripe onto a strap
proc column_via {name k net} {
    lassign $::place($name) x0 width mirror y0 kind
    set c [at $name [expr {[dict get $::geometry($kind) column] + 0.115 + $k * $::pitch}]]
    lassign [dict get $::straps($kind) $net] bottom top
    set bottom [expr {$y0 + $bottom}]
    set top [expr {$y0 + $top}]
    rect metal1 [expr {$c - 0.17}] [expr {$bottom + 0.02}] [expr {$c + 0.17}] [expr {$top - 0.02}]
    rect via1 [expr {$c - 0.13}] [expr {$bottom + 0.12}] [expr {$c + 0.13}] [expr {$top - 0.12}]
}

# Wire one device: sources on the rail, drains on its tank strap. At l 0.15
# the generator alternates the gate contacts between the two ends of the
# fingers, so both pad rows are joined by a loop of metal1 beside the device,
# which ends in a tab down to its gate line.
proc wire_device {name drain line} {
    lassign $::place($name) x0 width mirror y0 kind nf
    for {set k 0} {$k <= $nf} {incr k} {
        column_via $name $k [expr {$k % 2 ? $drain : "rail"}]
    }
    lassign [dict get $::geometry($kind) bottom] bottom_low bottom_high
    lassign [dict get $::geometry($kind) top] top_low top_high
    set end [expr {$width - 0.2}]
    crect $name metal1 -0.45 $bottom_low $end $bottom_high
    crect $name metal1 -0.45 $top_low $end $top_high
    crect $name metal1 -0.45 $bottom_low -0.22 $top_high
    set via [expr {$line eq "inner" ? -0.9 : -1.8}]
    crect $name metal1 -0.51 [expr {$via - 0.21}] -0.17 $bottom_high
    crect $name via1 -0.47 [expr {$via - 0.13}] -0.21 [expr {$via + 0.13}]
}

# Tie a dummy off on its rail, gates to the outer stripes
proc wire_dummy {name} {
    lassign $::place($name) x0 width mirror y0 kind nf
    for {set k 0} {$k <= $nf} {incr k} {
        column_via $name $k rail
    }
    set column [dict get $::geometry($kind) column]
    lassign [dict get $::geometry($kind) stripe] stripe_low stripe_high
    lassign [dict get $::geometry($kind) bottom] low high pad
    crect $name metal1 $column $low [expr {$pad + 0.29}] $high
    crect $name metal1 $column $low [expr {$column + 0.23}] $stripe_low
    lassign [dict get $::geometry($kind) top] low high pad
    set outer [expr {$column + 2 * $::pitch}]
    crect $name metal1 $pad $low [expr {$outer + 0.23}] $high
    crect $name metal1 $outer $stripe_high [expr {$outer + 0.23}] $high
}

# Draw a strap on metal2 and metal3 joined by via2
proc strap {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {min($x1, $x2) + 0.1}] [expr {$y1 + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {$y2 - 0.1}]
}

puts "vco_pair: wiring the nmos row"
foreach name {xnp1 xnp2 xnp3 xnp4} {
    wire_device $name tankp inner
}
foreach name {xnn1 xnn2 xnn3 xnn4} {
    wire_device $name tankn outer
}
wire_dummy xdummyn1
wire_dummy xdummyn2

puts "vco_pair: wiring the pmos row"
foreach name {xpp1 xpp2 xpp3 xpp4} {
    wire_device $name tankp inner
}
foreach name {xpn1 xpn2 xpn3 xpn4} {
    wire_device $name tankn outer
}
wire_dummy xdummyp1
wire_dummy xdummyp2

# Trunks for the tank nodes outside both rows, metal3 and metal4
set trunk {32.0 35.0}
set trunk_bottom 16.0
set trunk_top 51.2
lassign $trunk trunk_in trunk_out
foreach side {-1 1} {
    rect metal3 [expr {$side * $trunk_in}] $trunk_bottom [expr {$side * $trunk_out}] $trunk_top
    rect metal4 [expr {$side * $trunk_in}] $trunk_bottom [expr {$side * $trunk_out}] $trunk_top
    rect via3 [expr {$side * ($trunk_in + 0.15)}] [expr {$trunk_bottom + 0.15}] \
        [expr {$side * ($trunk_out - 0.15)}] [expr {$trunk_top - 0.15}]
}

# Run the row straps, tankp out to the left trunk and tankn to the right
foreach {kind y0 half} [list n $y_nmos $nmos_half p $y_pmos $pmos_half] {
    set inside [expr {$half + 0.1}]
    lassign [dict get $straps($kind) tankp] bottom top
    strap [expr {-$trunk_out}] [expr {$y0 + $bottom}] $inside [expr {$y0 + $top}]
    lassign [dict get $straps($kind) tankn] bottom top
    strap [expr {-$inside}] [expr {$y0 + $bottom}] $trunk_out [expr {$y0 + $top}]
    lassign [dict get $straps($kind) rail] bottom top
    strap [expr {-$inside}] [expr {$y0 + $bottom}] $inside [expr {$y0 + $top}]
}

# Gate lines under each row, the inner line on the A devices
proc gate_lines {y0 inner_from inner_to outer_from outer_to} {
    rect metal2 $inner_from [expr {$y0 - 1.2}] $inner_to [expr {$y0 - 0.6}]
    rect metal2 $outer_from [expr {$y0 - 2.1}] $outer_to [expr {$y0 - 1.5}]
}
set tab_n [expr {[at xnp1 -0.51] - 0.1}]
set tab_p [expr {[at xpp1 -0.51] - 0.1}]
set stub {16.0 17.0}
lassign $stub stub_in stub_out
gate_lines $y_nmos $tab_n $stub_out [expr {-$stub_out}] [expr {-$tab_n}]
gate_lines $y_pmos $tab_p $trunk_out [expr {-$trunk_out}] [expr {-$tab_p}]

# Join the pmos gate lines to the opposite tank trunk
rect via2 [expr {$trunk_in + 0.15}] [expr {$y_pmos - 1.1}] [expr {$trunk_out - 0.15}] [expr {$y_pmos - 0.7}]
rect via2 [expr {-$trunk_out + 0.15}] [expr {$y_pmos - 2.0}] [expr {-$trunk_in - 0.15}] [expr {$y_pmos - 1.6}]

# Wells and guard rings
puts "vco_pair: drawing wells and guard rings"
proc ring_band {layer ring half extend} {
    lassign $ring x1 y1 x2 y2
    foreach y [list $y1 $y2] {
        rect $layer [expr {$x1 - $extend}] [expr {$y - $half}] [expr {$x2 + $extend}] [expr {$y + $half}]
    }
    foreach x [list $x1 $x2] {
        rect $layer [expr {$x - $half}] [expr {$y1 - $extend}] [expr {$x + $half}] [expr {$y2 + $extend}]
    }
}
proc tap_ring {ring diffusion contact} {
    if {$diffusion ne ""} {
        ring_band $diffusion $ring 0.085 0.085
        ring_band locali $ring 0.085 0.085
        ring_band $contact $ring 0.085 -0.3
    }
    ring_band mcon $ring 0.085 -0.3
    ring_band metal1 $ring 0.25 0.25
}

# Isolate the nmos row in deep n-well. The kit draws the n-well ring and
# its taps on the box edge grown by 0.03, and the p-well inside is the tail.
set deep [list -20.0 [expr {$y_nmos - 4.55}] 20.0 [expr {$y_nmos + 7.55}]]
lassign $deep x1 y1 x2 y2
box values ${x1}um ${y1}um ${x2}um ${y2}um
sky130::deep_nwell_draw
tap_ring [list [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]] "" ""
set tail_ring [list -18.2 [expr {$y_nmos - 2.8}] 18.2 [expr {$y_nmos + 5.8}]]
tap_ring $tail_ring psd psc
set vss_ring [list -21.3 [expr {$y_nmos - 5.85}] 21.3 [expr {$y_nmos + 8.85}]]
tap_ring $vss_ring psd psc

# Give the pmos row one n-well with its ring on vdd
set pmos_ring [list -30.9 [expr {$y_pmos - 2.8}] 30.9 [expr {$y_pmos + 6.8}]]
lassign $pmos_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
tap_ring $pmos_ring nsd nsc

# Tie the rail straps to their rings
foreach {kind y0 ring} [list n $y_nmos 18.2 p $y_pmos 30.9] {
    lassign [dict get $straps($kind) rail] bottom top
    rect metal2 [expr {-$ring - 0.25}] [expr {$y0 + $bottom}] [expr {$ring + 0.25}] [expr {$y0 + $top}]
    foreach x [list [expr {-$ring}] $ring] {
        rect via1 [expr {$x - 0.13}] [expr {$y0 + $bottom + 0.12}] [expr {$x + 0.13}] [expr {$y0 + $top - 0.12}]
    }
}

# Tie the deep n-well ring to the pmos ring on vdd
rect metal2 -1.0 [expr {$y_nmos + 7.4}] 1.0 [expr {$y_pmos - 2.6}]
rect via1 -0.9 [expr {$y_nmos + 7.45}] 0.9 [expr {$y_nmos + 7.71}]
rect via1 -0.9 [expr {$y_pmos - 2.93}] 0.9 [expr {$y_pmos - 2.67}]

# Coupling capacitors under the rows, mirrored about x 0
puts "vco_pair: placing coupling capacitors and bias resistors"
set cap_width 23.86
set cap_gap 3.5
box values [expr {-$cap_gap - $cap_width}]um 0um [expr {-$cap_gap - $cap_width}]um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcouplen w 22 l 22
box values ${cap_gap}um 0um ${cap_gap}um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcouplep w 22 l 22
select cell xcouplep
sideways
select clear

# Land each tank trunk on the top plate of its capacitor
foreach side {-1 1} {
    rect metal4 [expr {$side * 26.0}] $trunk_bottom [expr {$side * $trunk_out}] 21.0
}

# Take each gate line down to the bottom plate of its capacitor
foreach {side line} {-1 outer 1 inner} {
    set top [expr {$line eq "inner" ? $y_nmos - 0.6 : $y_nmos - 1.5}]
    rect metal3 [expr {$side * $stub_in}] 21.5 [expr {$side * $stub_out}] $top
    rect via2 [expr {$side * ($stub_in + 0.1)}] [expr {$top - 0.5}] [expr {$side * ($stub_out - 0.1)}] [expr {$top - 0.1}]
}

# Bias resistors between the capacitors, nbias joined at the bottom
set resistor_y 3.0
foreach {name side} {xbiasn -1 xbiasp 1} {
    set x [expr {$side * 1.5 - 0.175}]
    box values ${x}um ${resistor_y}um ${x}um ${resistor_y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l 12 guard 0
    set c [expr {$side * 1.5}]

    # Lift the gate end to metal3 and across to the bottom plate
    set y [expr {$resistor_y + 15.6}]
    rect metal1 [expr {$c - 0.17}] [expr {$y - 0.08}] [expr {$c + 0.17}] [expr {$y + 0.34}]
    rect via1 [expr {$c - 0.13}] $y [expr {$c + 0.13}] [expr {$y + 0.26}]
    rect metal2 [expr {$c - 0.2}] [expr {$resistor_y + 14.2}] [expr {$c + 0.2}] [expr {$y + 0.4}]
    rect via2 [expr {$c - 0.14}] [expr {$resistor_y + 14.3}] [expr {$c + 0.14}] [expr {$resistor_y + 14.58}]
    rect metal3 [expr {$c - $side * 0.25}] [expr {$resistor_y + 14.15}] [expr {$side * ($cap_gap + 0.2)}] [expr {$resistor_y + 14.73}]
}
rect metal1 -1.6 [expr {$resistor_y + 0.3}] 1.6 [expr {$resistor_y + 0.7}]

# Bring vdd and tail out on metal4 along the axis, vdd over the top and
# tail down between the capacitors
foreach {kind y0 far} [list p $y_pmos [expr {$y_pmos + 8.0}] n $y_nmos 0.0] {
    lassign [dict get $straps($kind) rail] bottom top
    rect metal4 -1.0 [expr {$kind eq "p" ? $y0 + $bottom : $y0 + $top}] 1.0 $far
    rect via3 -0.9 [expr {$y0 + $bottom + 0.15}] 0.9 [expr {$y0 + $top - 0.15}]
}

# Label the ports
puts "vco_pair: labelling ports"
set index 1
foreach {port layer x1 y1 x2 y2} [list \
    vdd   metal4 -1.0 [expr {$y_pmos + 7.0}] 1.0 [expr {$y_pmos + 8.0}] \
    tankp metal4 [expr {-$trunk_out}] [expr {$trunk_top - 1.0}] [expr {-$trunk_in}] $trunk_top \
    tankn metal4 $trunk_in [expr {$trunk_top - 1.0}] $trunk_out $trunk_top \
    tail  metal4 -1.0 0.0 1.0 1.0 \
    nbias metal1 -0.5 [expr {$resistor_y + 0.3}] 0.5 [expr {$resistor_y + 0.7}] \
    vss   metal1 -12.0 [expr {$y_nmos - 6.1}] -8.0 [expr {$y_nmos - 5.6}] \
] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c $layer
    port make $index
    incr index
}

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/vco_pair.gds
puts "vco_pair: wrote build/layout/vco_pair.gds"
quit -noprompt
