source [file join [file dirname [info script]] draw.tcl]
load replica -silent
box 0um 0um 0um 0um

# rectangle offset from a device origin
proc near {layer x y x1 y1 x2 y2} {
    rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# horizontal and vertical wires of a given width, centred on a line
proc hwire {layer x1 x2 y {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# input pair in its own well, body on src
# Each 80/0.6 device is four 20/0.6 pieces in parallel, which LVS merges. The
# order D A B B A A B B A D puts both centroids in the middle, so a linear
# gradient of threshold or oxide along x cancels, and the end dummies give
# every piece the same neighbours.
set pair_x 0.0
set pair_y 22.1
set pair_pitch 2.5
set pair_order {dummy pos neg neg pos pos neg neg pos dummy}
set count {pos 0 neg 0 dummy 0}
set index 0
foreach role $pair_order {
    dict incr count $role
    set x [expr {$pair_x + $index * $pair_pitch}]
    if {$role eq "dummy"} {
        set name xpair_dummy[dict get $count dummy]
    } else {
        set name x${role}_[dict get $count $role]
    }
    place $name pfet_01v8 $x $pair_y w 20 l 0.6 nf 1 viagb 100 viagt 100
    near li $x $pair_y 0.085 2 0.485 19
    switch $role {
        dummy {
            near li $x $pair_y 1.545 2 1.945 19
            near m1 $x $pair_y 0.735 0.115 1.295 0.395
            near m1 $x $pair_y 0.735 21.265 1.295 21.545
        }
        pos {
            via [expr {$x + 1.46}] [expr {$pair_y + 4}] 1 2
            via [expr {$x + 1.015}] [expr {$pair_y + 0.51}] 1 2 across
        }
        neg {
            via [expr {$x + 1.46}] [expr {$pair_y + 6}] 1 2
            via [expr {$x + 1.015}] [expr {$pair_y + 21.15}] 1 2 across
        }
    }
    incr index
}
set pair_right [expr {$pair_x + 9 * $pair_pitch + 2.005}]
rect m1 [expr {$pair_x + 0.025}] [expr {$pair_y - 0.115}] $pair_right [expr {$pair_y + 0.115}]
rect m1 [expr {$pair_x + 0.025}] [expr {$pair_y + 21.545}] $pair_right [expr {$pair_y + 21.775}]

# pair drains
hwire m2 3.83 21.59 [expr {$pair_y + 4}] 0.3
hwire m2 6.33 19.09 [expr {$pair_y + 6}] 0.3

# cascodes side by side between two dummies, one well at vdd
# They share the middle of the row, so a gradient along x acts over one pitch
# only and both see the same edges.
set cascode_x 7.7
set cascode_y 14.6
set cascode_pitch 2.4
set index 0
foreach name {xcascode_dummy1 xcasp xcasn xcascode_dummy2} {
    set x [expr {$cascode_x + $index * $cascode_pitch}]
    place $name pfet_01v8 $x $cascode_y w 4 l 0.5 nf 1 viagb 100 viagt 100
    if {[string match *dummy* $name]} {
        near li $x $cascode_y 0.085 1 0.485 4.5
        near li $x $cascode_y 1.445 1 1.845 4.5
        near m1 $x $cascode_y 0.735 0.115 1.195 0.395
        near m1 $x $cascode_y 0.735 5.265 1.195 5.545
    } else {
        via [expr {$x + 0.57}] [expr {$cascode_y + 3.5}] 1 3
        via [expr {$x + 1.36}] [expr {$cascode_y + 2.0}] 1 3
        via [expr {$x + 0.965}] [expr {$cascode_y + 0.51}] 1 2 across
    }
    incr index
}
set cascode_right [expr {$cascode_x + 3 * $cascode_pitch + 1.905}]
rect m1 [expr {$cascode_x + 0.025}] [expr {$cascode_y - 0.115}] $cascode_right [expr {$cascode_y + 0.115}]
rect m1 [expr {$cascode_x + 0.025}] [expr {$cascode_y + 5.545}] $cascode_right [expr {$cascode_y + 5.775}]

# dp and dn down to the cascode sources
vwire m3 10.67 [expr {$cascode_y + 3.5}] [expr {$pair_y + 4}]
via 10.67 [expr {$pair_y + 4}] 2 3
vwire m3 13.07 [expr {$cascode_y + 3.5}] [expr {$pair_y + 6}]
via 13.07 [expr {$pair_y + 6}] 2 3

# cascode gates to vss on the load ring
hwire m2 10.905 13.625 [expr {$cascode_y + 0.51}]
vwire m2 11.065 13.69 [expr {$cascode_y + 0.51}] 0.26
via 11.065 13.69 1 2

# mirror load, stacked with a dummy above and below
# The two devices are neighbours, so a gradient along y acts over one 3.5 um
# pitch only, and the dummies give both the same surroundings.
set load_y 0.0
set load_pitch 3.54
set index 0
foreach name {xload_dummy1 xloadn xloadp xload_dummy2} {
    set y [expr {$load_y + $index * $load_pitch}]
    place $name nfet_01v8 0 $y w 1.5 l 20 nf 1 viagb 100 viagt 100
    near li 0 $y 0.085 0.9 0.485 2.15
    if {[string match *dummy* $name]} {
        near li 0 $y 20.945 0.9 21.345 2.15
        near m1 0 $y 0.735 0.115 20.695 0.395
        near m1 0 $y 0.735 2.675 20.695 2.955
    }
    incr index
}

# guard rings of the stack joined down the left side
rect m1 0.025 [expr {$load_y - 0.115}] 0.255 [expr {$load_y + 3 * $load_pitch + 3.185}]

# loadn drain to its gate, mirror from the cascode
near m1 0 3.54 20.69 2.445 20.975 2.675
near m1 0 3.54 20.745 2.2 20.975 2.675
vwire m3 13.86 6.1 [expr {$cascode_y + 2.0}]
via 13.86 6.1 1 3 across
via 13.86 7.59 1 3 across

# first: cascode, load, driver gate and miller bottom plate
vwire m3 11.46 8.6 [expr {$cascode_y + 2.0}]
via 11.46 8.6 2 3
hwire m2 11.33 26.75 8.6
via 20.86 8.6 1 2
via 26.6 8.6 2 3
rect m3 26.6 8.4 27.1 8.8

# driver
place xdrive nfet_01v8 22.5 0 w 4 l 1 nf 1 viagb 100 viagt 100
near li 22.5 0 0.085 1 0.485 4.5
rect m1 21.4 -0.115 22.53 0.115
via 23.715 5.06 1 2 across
vwire m2 23.715 5.06 8.6 0.26
via 24.36 2.8 1 2
hwire m2 24.23 25.63 2.8
via 25.5 2.8 2 3

# vth trunk
set output_y 45.6
vwire m3 25.5 2.8 [expr {$output_y + 3.5}]

# output sources, bias diode and tail in one row at vdd
# The four sources sit two on each side of the diode and the tail, so the
# ratio of vth current to tail current holds under a linear gradient along x.
set output_x 0.9
set output_pitch 2.9
set index 0
foreach name {xrow_dummy1 xsource1 xsource2 xbias xtail xsource3 xsource4 xrow_dummy2} {
    set x [expr {$output_x + $index * $output_pitch}]
    place $name pfet_01v8 $x $output_y w 4 l 1 nf 1 viagb 100 viagt 100
    near li $x $output_y 0.085 1 0.485 4.5
    if {[string match *dummy* $name]} {
        near li $x $output_y 1.945 1 2.345 4.5
        near m1 $x $output_y 0.735 0.115 1.695 0.395
        near m1 $x $output_y 0.735 5.265 1.695 5.545
    } else {
        via [expr {$x + 1.215}] [expr {$output_y + 0.51}] 1 2 across
    }
    switch -glob $name {
        xsource* {via [expr {$x + 1.86}] [expr {$output_y + 3.5}] 1 2}
        xbias {
            near m1 $x $output_y 1.69 0.395 1.975 0.625
            near m1 $x $output_y 1.745 0.395 1.975 0.9
        }
        xtail {
            via [expr {$x + 1.86}] [expr {$output_y + 2.0}] 1 3
            vwire m3 [expr {$x + 1.86}] [expr {$pair_y + 21.66}] [expr {$output_y + 2.0}]
            via [expr {$x + 1.86}] [expr {$pair_y + 21.66}] 1 3
        }
    }
    incr index
}
set output_right [expr {$output_x + 7 * $output_pitch + 2.405}]
rect m1 [expr {$output_x + 0.025}] [expr {$output_y - 0.115}] $output_right [expr {$output_y + 0.115}]
rect m1 [expr {$output_x + 0.025}] [expr {$output_y + 5.545}] $output_right [expr {$output_y + 5.775}]
hwire m2 [expr {$output_x + $output_pitch + 1.055}] [expr {$output_x + 6 * $output_pitch + 1.375}] [expr {$output_y + 0.51}]
hwire m2 [expr {$output_x + $output_pitch + 1.73}] 25.63 [expr {$output_y + 3.5}]
via 25.5 [expr {$output_y + 3.5}] 2 3

# trim resistor between two dummy strips, null resistor in two 33 um halves
# The dummies let both edges of the trim strip etch as an inner strip's would.
# Each has both heads on its guard ring, so LVS drops it as a shorted device.
set resistor_y 22.5
set trim_length 31.15
set null_length 33.0
foreach {name x length} [list xtrim_dummy1 27.5 $trim_length xtrim 29.45 $trim_length \
        xtrim_dummy2 31.4 $trim_length xnull_1 33.55 $null_length xnull_2 35.5 $null_length] {
    place $name res_high_po_0p35 $x $resistor_y l $length
    if {[string match *dummy* $name]} {
        near li $x $resistor_y 0.085 1.0 0.565 2.3
        near li $x $resistor_y 0.085 [expr {$length + 3.0}] 0.565 [expr {$length + 4.3}]
    }
}
set head_low [expr {$resistor_y + 1.65}]
set trim_high [expr {$resistor_y + $trim_length + 3.64}]
set null_high [expr {$resistor_y + $null_length + 3.64}]
via 30.19 $head_low 1 2
via 34.29 $head_low 1 2
hwire m2 25.37 34.42 $head_low
via 25.5 $head_low 2 3
via 30.19 $trim_high 1 3
vwire m3 30.19 [expr {$pair_y + 21.15}] $trim_high
via 30.19 [expr {$pair_y + 21.15}] 2 3
hwire m2 5.855 30.33 [expr {$pair_y + 21.15}]
rect m1 34.165 [expr {$null_high - 0.2}] 36.365 [expr {$null_high + 0.2}]

# miller capacitor, top plate comp reached on metal4
place xcomp cap_mim_m3_1 27 0 w 20 l 20
via 36.24 $head_low 1 4
rect m4 35.99 19.9 36.49 $head_low

# cal buffers and transmission gates in one column beside a metal3 channel
# Every terminal leaves to the right on metal2 and lands on its track.
set logic_x 37.8
set track {vsel 40.4 calinv 41.05 calbuf 41.7 cal 42.35 vref 43.0 vthr 43.65}
set reach {}
proc to_track {x y net} {
    global track reach
    set column [dict get $track $net]
    hwire m2 [expr {$x - 0.13}] [expr {$column + 0.14}] $y
    via $column $y 2 3
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}
proc gate_out {x y net} {
    via [expr {$x + 0.79}] [expr {$y + 0.51}] 1 2 across
    to_track [expr {$x + 0.79}] [expr {$y + 0.51}] $net
}
proc drain_out {x y middle net} {
    via [expr {$x + 1.01}] [expr {$y + $middle}] 1 2
    to_track [expr {$x + 1.01}] [expr {$y + $middle}] $net
}
proc pass_out {x y left right} {
    via [expr {$x + 0.57}] [expr {$y + 1.05}] 1 2
    to_track [expr {$x + 0.57}] [expr {$y + 1.05}] $left
    via [expr {$x + 1.01}] [expr {$y + 1.6}] 1 2
    to_track [expr {$x + 1.01}] [expr {$y + 1.6}] $right
}
proc source_rail {x y} {
    near li $x $y 0.085 0.8 0.485 1.2
}
proc spare_pad {x y low high} {
    near m1 $x $y 0.645 $low 0.935 [expr {$high + 0.06}]
}

place xthrn nfet_01v8 $logic_x 23.6 w 1 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 23.6 1.945 2.175
gate_out $logic_x 23.6 calinv
pass_out $logic_x 23.6 vthr vsel
place xrefn nfet_01v8 $logic_x 26.65 w 1 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 26.65 1.945 2.175
gate_out $logic_x 26.65 calbuf
pass_out $logic_x 26.65 vref vsel
place xcalbufn nfet_01v8 $logic_x 29.7 w 0.42 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 29.7 1.365 1.595
source_rail $logic_x 29.7
gate_out $logic_x 29.7 calinv
drain_out $logic_x 29.7 0.995 calbuf
place xcalinvn nfet_01v8 $logic_x 32.2 w 0.42 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 32.2 1.365 1.595
source_rail $logic_x 32.2
gate_out $logic_x 32.2 cal
drain_out $logic_x 32.2 0.995 calinv
rect m1 [expr {$logic_x + 0.025}] 21.17 [expr {$logic_x + 0.255}] 34.305

place xthrp pfet_01v8 $logic_x 35.6 w 1 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 35.6 2.035 2.265
gate_out $logic_x 35.6 calbuf
pass_out $logic_x 35.6 vthr vsel
place xrefp pfet_01v8 $logic_x 38.75 w 1 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 38.75 2.035 2.265
gate_out $logic_x 38.75 calinv
pass_out $logic_x 38.75 vref vsel
place xcalbufp pfet_01v8 $logic_x 41.9 w 0.84 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 41.9 1.875 2.105
source_rail $logic_x 41.9
gate_out $logic_x 41.9 calinv
drain_out $logic_x 41.9 1.25 calbuf
place xcalinvp pfet_01v8 $logic_x 44.9 w 0.84 l 0.15 nf 1 viagb 100 viagt 100
spare_pad $logic_x 44.9 1.875 2.105
source_rail $logic_x 44.9
gate_out $logic_x 44.9 cal
drain_out $logic_x 44.9 1.25 calinv
rect nwell [expr {$logic_x - 0.265}] 35.335 [expr {$logic_x + 1.845}] 47.665
rect m1 [expr {$logic_x + 0.025}] 35.485 [expr {$logic_x + 0.255}] 47.515

# channel tracks, ports at the top, vsel out to the pair gates
set pair_gate [expr {$pair_y + 0.51}]
via [dict get $track vsel] $pair_gate 2 3
hwire m2 [expr {$pair_x + $pair_pitch + 0.855}] [expr {[dict get $track vsel] + 0.14}] $pair_gate
dict set reach vsel [list $pair_gate [lindex [dict get $reach vsel] 1]]
foreach net {cal vref vthr} {
    dict set reach $net [list [lindex [dict get $reach $net] 0] 48.6]
}
dict for {net span} $reach {
    vwire m3 [dict get $track $net] {*}$span
}

# supplies, vdd on metal4 and vss on metal2 and metal3
via 7.85 $cascode_y 1 4
via 7.85 $output_y 1 4
vwire m4 7.85 $cascode_y $output_y 0.6
via [expr {$logic_x + 0.14}] 47.3 1 4
via 23.2 $output_y 1 4
hwire m4 23.2 [expr {$logic_x + 0.14}] 47.3 0.6
vwire m4 23.2 $output_y 47.3 0.6
via 22.0 0 1 3
vwire m3 22.0 0 21.3
via 22.0 21.3 2 3
hwire m2 21.86 [expr {$logic_x + 0.27}] 21.3
via [expr {$logic_x + 0.14}] 21.3 1 2

# ports
foreach {net index} {vref 1 vthr 2 cal 3} {
    set column [dict get $track $net]
    pin $net m3 $index [expr {$column - 0.15}] 48.0 [expr {$column + 0.15}] 48.6
}
pin sum m3 4 30.04 46.0 30.34 47.0
pin vth m3 5 25.35 30.0 25.65 31.0
pin ib_rep m2 6 4.0 [expr {$output_y + 0.38}] 5.0 [expr {$output_y + 0.64}]
pin vdd m1 7 1.0 [expr {$output_y + 5.545}] 3.0 [expr {$output_y + 5.775}]
pin vss m1 8 1.0 -0.115 3.0 0.115

gds write replica.gds
quit -noprompt
