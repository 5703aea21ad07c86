source [file join [file dirname [info script]] draw.tcl]
load trimdac -silent
box 0um 0um 0um 0um

proc num {value} {format %.3f $value}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [num [expr {min($x1, $x2)}]] [num [expr {min($y1, $y2)}]] \
        [num [expr {max($x1, $x2)}]] [num [expr {max($y1, $y2)}]]
}

proc stack {x y from to {direction along}} {
    via [num $x] [num $y] $from $to $direction
}

proc device {name type x y args} {
    place $name $type [num $x] [num $y] nf 1 viagb 100 viagt 100 {*}$args
}

# highest tile of a column that a track must reach
proc raise_top {name key y} {
    upvar $name top
    if {![dict exists $top $key] || [dict get $top $key] < $y} {
        dict set top $key $y
    }
}

proc bus_y {index} {expr {-1.0 - 0.8 * $index}}

# sink unit array, top row first
# b4 to b0 are the bit units, rf the reference units, sk the sinks that set
# vbn and dm the dummies, whose gate, drain and source are on vss. Every group
# has its centroid on the centre tile, so a linear gradient cancels in each.
# Bits 4, 3 and 1 and the sinks also have the core's mean of x^2 and of y^2,
# so a quadratic gradient along either axis cancels in them. Bit 2 keeps
# 0.5 tile^2 less in y^2, where a tile is 3.85 um against 24.5 um in x, the
# reference 0.67 more in both, and bit 0 on the centre tile 4 less in both.
# Exact means for bit 2 would need all four (+-2, +-2) tiles, and bit 1 needs
# two of them.
set unit_map {
    {dm dm dm dm dm dm dm dm dm}
    {dm dm b3 b4 b3 b4 b4 sk dm}
    {dm sk b1 rf b4 sk b2 dm dm}
    {dm b4 b2 dm b4 b3 b4 rf dm}
    {dm b4 b2 dm b0 sk b3 dm dm}
    {dm sk b4 b4 b4 sk b4 b3 dm}
    {dm b3 b3 sk b4 b3 b1 b4 dm}
    {dm b4 rf dm dm sk b2 b4 dm}
    {dm dm dm dm dm dm dm dm dm}
}

# pedestal and port source array, top row first
# pd pedestal units into sum, di port diodes, rs reference sources, cs the
# cascode-bias source, dm dummies on vdd. Each group is point-symmetric about
# the centre, so a linear gradient cancels in all of them. The pedestal ring
# sees more of a quadratic one, which only moves the code 16 offset.
set source_map {
    {dm dm dm dm dm dm dm}
    {dm pd pd pd pd pd dm}
    {dm pd rs di rs pd dm}
    {dm pd di cs di pd dm}
    {dm pd rs di rs pd dm}
    {dm pd pd pd pd pd dm}
    {dm dm dm dm dm dm dm}
}

# floor plan
set unit_pitch_x 24.5
set unit_pitch_y 3.85
set cascode_dx 22.0
set vbn_x 222.0
set vcas_x 223.5
set source_x0 228.0
set source_pitch_x 4.9
set source_pitch_y 2.78
set ib_x 226.0
set vbd_x 265.0
set switch_y -10.0
set logic_y -13.5
set sum_y -7.1
set vcas_bus_y -2.6
set bias_y 21.5
set diode_y 26.5

# unit tiles
# Track index 0 to 4 is the bit line group0 to group4, 5 is vbd.
set track_of {b0 0 b1 1 b2 2 b3 3 b4 4 rf 5}
set count [dict create]
set track_top [dict create]
set map_rows [llength $unit_map]
for {set row 0} {$row < $map_rows} {incr row} {
    set y [expr {($map_rows - 1 - $row) * $unit_pitch_y}]
    set column 0
    foreach entry [lindex $unit_map $row] {
        set x [expr {$column * $unit_pitch_x}]
        dict incr count $entry
        set number [dict get $count $entry]
        switch -glob $entry {
            dm {
                device xdummy[format %02d $number] nfet_01v8 $x $y w 1.5 l 20 topc 0
                wire m1 [expr {$x + 0.455}] $y [expr {$x + 20.975}] [expr {$y + 0.9}]
            }
            sk {
                device xsink$number nfet_01v8 $x $y w 1.5 l 20 topc 0
                wire m1 [expr {$x + 0.455}] [expr {$y + 2.28}] [expr {$x + 0.685}] [expr {$y + 2.65}]
                stack [expr {$x + 10}] [expr {$y + 0.51}] 1 2 across
                stack [expr {$x + 20.86}] [expr {$y + 1.2}] 1 2
                wire m2 [expr {$x + 20.73}] [expr {$y + 0.36}] [expr {$x + 20.99}] [expr {$y + 1.36}]
            }
            default {
                if {$entry eq "rf"} {
                    set unit xref$number
                    set cascode xrefcasc$number
                } else {
                    set bit [string index $entry 1]
                    set unit xunit${bit}_[format %02d $number]
                    set cascode xcasc${bit}_[format %02d $number]
                }
                device $unit nfet_01v8 $x $y w 1.5 l 20 topc 0
                device $cascode nfet_01v8 [expr {$x + $cascode_dx}] $y w 2 l 0.5 botc 0
                wire m1 [expr {$x + 0.455}] [expr {$y + 2.28}] [expr {$x + 0.685}] [expr {$y + 2.65}]
                stack [expr {$x + 10}] [expr {$y + 0.51}] 1 2 across
                wire m1 [expr {$x + 20.745}] [expr {$y + 1.0}] [expr {$x + 22.685}] [expr {$y + 1.3}]
                stack [expr {$x + 22.965}] [expr {$y + 2.75}] 1 2 across
                stack [expr {$x + 23.36}] [expr {$y + 1.9}] 1 2
                set track [dict get $track_of $entry]
                set track_x [expr {$x + 3 + 2 * $track}]
                wire m2 [expr {$track_x - 0.14}] [expr {$y + 1.75}] [expr {$x + 23.49}] [expr {$y + 2.05}]
                stack $track_x [expr {$y + 1.9}] 2 3
                raise_top track_top $column,$track $y
            }
        }
        incr column
    }
}

# unit rows: vbn and vcas lines, vss strips
set core_left [expr {$unit_pitch_x + 9.84}]
for {set row 0} {$row < $map_rows} {incr row} {
    set y [expr {$row * $unit_pitch_y}]
    wire m1 -1.0 [expr {$y - 0.115}] 218.8 [expr {$y + 0.115}]
    if {$row == 0 || $row == $map_rows - 1} continue
    wire m2 $core_left [expr {$y + 0.36}] [expr {$vbn_x + 0.15}] [expr {$y + 0.66}]
    stack $vbn_x [expr {$y + 0.51}] 2 3
    wire m2 [expr {$unit_pitch_x + 22.805}] [expr {$y + 2.6}] [expr {$vcas_x + 0.15}] [expr {$y + 2.9}]
    stack $vcas_x [expr {$y + 2.75}] 2 3
}
set top_row_y [expr {($map_rows - 2) * $unit_pitch_y}]
wire m1 -1.0 [expr {$switch_y - 0.115}] -0.4 [expr {($map_rows - 1) * $unit_pitch_y + 0.115}]
wire m1 218.2 -0.115 218.8 [expr {($map_rows - 1) * $unit_pitch_y + 0.115}]
wire m3 [expr {$vbn_x - 0.165}] [expr {$unit_pitch_y + 0.325}] [expr {$vbn_x + 0.165}] [expr {$top_row_y + 0.695}]
wire m3 [expr {$vcas_x - 0.165}] [expr {$vcas_bus_y - 0.185}] [expr {$vcas_x + 0.165}] [expr {$top_row_y + 2.935}]

# bit lines and vbd down to their buses
set bus_ends [dict create]
proc bus_reach {index x} {
    upvar bus_ends bus_ends
    if {[dict exists $bus_ends $index]} {
        lassign [dict get $bus_ends $index] low high
        dict set bus_ends $index [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bus_ends $index [list $x $x]
    }
}
dict for {key top} $track_top {
    lassign [split $key ,] column track
    set track_x [expr {$column * $unit_pitch_x + 3 + 2 * $track}]
    set bus [bus_y $track]
    wire m3 [expr {$track_x - 0.165}] [expr {$bus - 0.185}] [expr {$track_x + 0.165}] [expr {$top + 2.085}]
    stack $track_x $bus 2 3
    bus_reach $track $track_x
}

# steering slices, one a bit under the column of the next one
# Each slice holds the code inverter and buffer, the switch into sum and the
# switch into vdd. The group line drops on metal3 beside the bit tracks.
set port_index {4 2 3 3 2 4 1 5 0 6}
for {set bit 0} {$bit < 5} {incr bit} {
    set slice_x [expr {($bit + 1) * $unit_pitch_x + 10}]

    device xinvn$bit nfet_01v8 $slice_x $switch_y w 0.42 l 0.15 topc 0
    device xinvp$bit pfet_01v8 $slice_x $logic_y w 0.84 l 0.15 topc 0
    device xbufn$bit nfet_01v8 [expr {$slice_x + 3.5}] $switch_y w 0.42 l 0.15 topc 0
    device xbufp$bit pfet_01v8 [expr {$slice_x + 3.5}] $logic_y w 0.84 l 0.15 topc 0
    device xsteer$bit nfet_01v8 [expr {$slice_x + 6}] $switch_y w 1 l 0.5 topc 0
    device xdump$bit nfet_01v8 [expr {$slice_x + 9}] $switch_y w 1 l 0.5 topc 0

    # inverter and buffer
    foreach offset {0 3.5} {
        set x [expr {$slice_x + $offset}]
        wire m1 [expr {$x + 0.455}] [expr {$switch_y + 1.2}] [expr {$x + 0.685}] [expr {$switch_y + 1.57}]
        wire m1 [expr {$x + 0.455}] [expr {$logic_y + 1.67}] [expr {$x + 0.685}] [expr {$logic_y + 2.04}]
        wire m1 [expr {$x - 0.61}] [expr {$switch_y + 0.395}] [expr {$x + 0.935}] [expr {$switch_y + 0.625}]
        wire m1 [expr {$x - 0.61}] [expr {$logic_y + 0.4}] [expr {$x + 0.935}] [expr {$logic_y + 0.63}]
        stack [expr {$x - 0.45}] [expr {$switch_y + 0.51}] 1 2 across
        stack [expr {$x - 0.45}] [expr {$logic_y + 0.515}] 1 2 across
        wire m2 [expr {$x - 0.61}] [expr {$logic_y + 0.385}] [expr {$x - 0.29}] [expr {$switch_y + 0.64}]
        stack [expr {$x + 1.01}] [expr {$switch_y + 1.0}] 1 2
        stack [expr {$x + 1.01}] [expr {$logic_y + 1.25}] 1 2
        wire m2 [expr {$x + 0.88}] [expr {$logic_y + 1.09}] [expr {$x + 1.14}] [expr {$switch_y + 1.16}]
    }
    wire m2 [expr {$slice_x + 0.88}] [expr {$switch_y - 1.15}] [expr {$slice_x + 3.21}] [expr {$switch_y - 0.85}]
    pin code$bit m2 [dict get $port_index $bit] [num [expr {$slice_x - 0.61}]] [num [expr {$logic_y + 0.7}]] \
        [num [expr {$slice_x - 0.29}]] [num [expr {$logic_y + 1.3}]]

    # switch gates, codebuf to steer and codeinv to dump
    wire m1 [expr {$slice_x + 5.39}] [expr {$switch_y + 0.395}] [expr {$slice_x + 6.8}] [expr {$switch_y + 0.625}]
    stack [expr {$slice_x + 5.55}] [expr {$switch_y + 0.51}] 1 2 across
    wire m2 [expr {$slice_x + 4.38}] [expr {$switch_y + 0.36}] [expr {$slice_x + 5.71}] [expr {$switch_y + 0.66}]
    wire m1 [expr {$slice_x + 8.39}] [expr {$switch_y + 0.395}] [expr {$slice_x + 9.8}] [expr {$switch_y + 0.625}]
    stack [expr {$slice_x + 8.55}] [expr {$switch_y + 0.51}] 1 2 across
    wire m2 [expr {$slice_x + 8.4}] [expr {$switch_y - 2.185}] [expr {$slice_x + 8.7}] [expr {$switch_y + 0.64}]
    stack [expr {$slice_x + 8.55}] [expr {$switch_y - 2.0}] 2 3
    stack [expr {$slice_x + 1.01}] [expr {$switch_y - 2.0}] 2 3
    wire m3 [expr {$slice_x + 0.845}] [expr {$switch_y - 2.15}] [expr {$slice_x + 8.715}] [expr {$switch_y - 1.85}]

    # group line onto both switches
    stack [expr {$slice_x + 6.57}] [expr {$switch_y + 1.3}] 1 3
    stack [expr {$slice_x + 9.57}] [expr {$switch_y + 1.3}] 1 3
    wire m3 [expr {$slice_x + 6.405}] [expr {$switch_y + 1.115}] [expr {$slice_x + 9.735}] [expr {$switch_y + 1.485}]
    set bus [bus_y $bit]
    wire m3 [expr {$slice_x + 7.835}] [expr {$switch_y + 1.115}] [expr {$slice_x + 8.165}] [expr {$bus + 0.185}]
    stack [expr {$slice_x + 8}] $bus 2 3
    bus_reach $bit [expr {$slice_x + 8}]

    # steer into sum, dump into vdd
    stack [expr {$slice_x + 7.36}] [expr {$switch_y + 1.3}] 1 2
    wire m2 [expr {$slice_x + 7.23}] [expr {$switch_y + 1.14}] [expr {$slice_x + 7.49}] [expr {$sum_y + 0.15}]
    stack [expr {$slice_x + 10.36}] [expr {$switch_y + 1.3}] 1 2
    wire m2 [expr {$slice_x + 10.23}] [expr {$logic_y - 0.16}] [expr {$slice_x + 10.49}] [expr {$switch_y + 1.46}]
    stack [expr {$slice_x + 10.36}] $logic_y 1 2
}
set first_slice [expr {$unit_pitch_x + 10}]
set last_slice [expr {5 * $unit_pitch_x + 10}]
wire m1 -1.0 [expr {$switch_y - 0.115}] [expr {$last_slice + 11.5}] [expr {$switch_y + 0.115}]
wire m1 [expr {$first_slice - 1.0}] [expr {$logic_y - 0.115}] [expr {$source_x0 - 0.4}] [expr {$logic_y + 0.115}]

# source tiles
# Track 0 is sum, 1 vbd and 2 vcas.
set source_track {pd 0 rs 1 cs 2}
set source_top [dict create]
set count [dict create]
set source_rows [llength $source_map]
for {set row 0} {$row < $source_rows} {incr row} {
    set y [expr {($source_rows - 1 - $row) * $source_pitch_y}]
    set column 0
    foreach entry [lindex $source_map $row] {
        set x [expr {$source_x0 + $column * $source_pitch_x}]
        dict incr count $entry
        set number [dict get $count $entry]
        set name [dict get {dm xsourcedummy pd xpedestal di xdiode rs xrefsource cs xcassource} $entry]
        if {$entry eq "pd" || $entry eq "dm"} {set number [format %02d $number]}
        if {$entry eq "cs"} {set number ""}
        device $name$number pfet_01v8 $x $y w 1 l 3 topc 0
        if {$entry eq "dm"} {
            wire m1 [expr {$x + 0.455}] $y [expr {$x + 3.975}] [expr {$y + 0.9}]
        } else {
            wire m1 [expr {$x + 0.455}] [expr {$y + 1.83}] [expr {$x + 0.685}] [expr {$y + 2.2}]
            stack [expr {$x + 2.2}] [expr {$y + 0.515}] 1 2 across
            stack [expr {$x + 3.86}] [expr {$y + 1.335}] 1 2
            if {$entry eq "di"} {
                wire m2 [expr {$x + 3.73}] [expr {$y + 0.365}] [expr {$x + 3.99}] [expr {$y + 1.495}]
            } else {
                set track [dict get $source_track $entry]
                set track_x [expr {$x + 1.2 + 0.8 * $track}]
                wire m2 [expr {$track_x - 0.14}] [expr {$y + 1.185}] [expr {$x + 3.99}] [expr {$y + 1.485}]
                stack $track_x [expr {$y + 1.335}] 2 3
                raise_top source_top $column,$track $y
            }
        }
        incr column
    }
}

# source rows: ib_dac lines, vdd strips
set source_right [expr {$source_x0 + $source_rows * $source_pitch_x}]
for {set row 0} {$row < $source_rows} {incr row} {
    set y [expr {$row * $source_pitch_y}]
    wire m1 [expr {$source_x0 - 1.0}] [expr {$y - 0.115}] [expr {$source_right + 0.4}] [expr {$y + 0.115}]
    if {$row == 0 || $row == $source_rows - 1} continue
    wire m2 [expr {$ib_x - 0.15}] [expr {$y + 0.365}] [expr {$source_x0 + 5 * $source_pitch_x + 2.36}] [expr {$y + 0.665}]
    stack $ib_x [expr {$y + 0.515}] 2 3
}
wire m1 [expr {$source_x0 - 1.0}] [expr {$logic_y - 0.115}] [expr {$source_x0 - 0.4}] \
    [expr {($source_rows - 1) * $source_pitch_y + 0.115}]
wire m1 [expr {$source_right - 0.2}] -0.115 [expr {$source_right + 0.4}] [expr {$bias_y + 1.5}]
wire m3 [expr {$ib_x - 0.165}] [expr {$source_pitch_y + 0.33}] [expr {$ib_x + 0.165}] \
    [expr {($source_rows - 2) * $source_pitch_y + 0.7}]

# source tracks: sum and vbd down to the buses, vcas to the unit array's line
set source_bus [list $sum_y [bus_y 5] $vcas_bus_y]
set sum_high 0
set vcas_high 0
dict for {key top} $source_top {
    lassign [split $key ,] column track
    set track_x [expr {$source_x0 + $column * $source_pitch_x + 1.2 + 0.8 * $track}]
    set bus [lindex $source_bus $track]
    wire m3 [expr {$track_x - 0.165}] [expr {$bus - 0.185}] [expr {$track_x + 0.165}] [expr {$top + 1.52}]
    stack $track_x $bus 2 3
    switch $track {
        0 {set sum_high [expr {max($sum_high, $track_x)}]}
        1 {bus_reach 5 $track_x}
        2 {set vcas_high [expr {max($vcas_high, $track_x)}]}
    }
}
bus_reach 5 $vbd_x

# buses
dict for {index ends} $bus_ends {
    lassign $ends low high
    set y [bus_y $index]
    wire m2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
}
wire m2 [expr {$first_slice + 7.23}] [expr {$sum_y - 0.15}] [expr {$sum_high + 0.2}] [expr {$sum_y + 0.15}]
wire m2 [expr {$vcas_x - 0.15}] [expr {$vcas_bus_y - 0.15}] [expr {$vcas_high + 0.2}] [expr {$vcas_bus_y + 0.15}]
stack $vcas_x $vcas_bus_y 2 3

# vbd helper and followers, start kick
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$source_x0 + 2.9 * $i}]
    set name [expr {$i == 0 ? "xhelper" : "xfollow$i"}]
    device $name nfet_01v8 $x $bias_y w 1 l 1 topc 0
    stack [expr {$x + 1.215}] [expr {$bias_y + 0.51}] 1 2 across
    stack [expr {$x + 0.57}] [expr {$bias_y + 1.3}] 1 2
    wire m2 [expr {$x + 0.44}] [expr {$bias_y + 1.14}] [expr {$x + 0.7}] [expr {$bias_y + 3.45}]
    if {$i == 0} {
        wire m1 [expr {$x + 0.735}] [expr {$bias_y + 0.395}] [expr {$x + 1.975}] [expr {$bias_y + 0.625}]
        wire m1 [expr {$x + 1.745}] [expr {$bias_y + 0.395}] [expr {$x + 1.975}] [expr {$bias_y + 0.8}]
    } else {
        stack [expr {$x + 1.86}] [expr {$bias_y + 1.3}] 1 3
    }
}
set kick_x [expr {$source_x0 + 2.9 * 8}]
device xcaskick nfet_01v8 $kick_x $bias_y w 1 l 4 topc 0
stack [expr {$kick_x + 2.7}] [expr {$bias_y + 0.51}] 1 2 across
stack [expr {$kick_x + 4.86}] [expr {$bias_y + 1.3}] 1 3
stack [expr {$kick_x + 0.57}] [expr {$bias_y + 1.3}] 1 2
wire m2 [expr {$kick_x + 0.44}] [expr {$bias_y + 1.14}] [expr {$kick_x + 0.7}] [expr {$diode_y + 0.66}]
wire m2 [expr {$source_x0 + 1.055}] [expr {$bias_y + 0.36}] [expr {$vbd_x + 0.15}] [expr {$bias_y + 0.66}]
wire m2 [expr {$vbn_x - 0.15}] [expr {$bias_y + 3.15}] [expr {$source_x0 + 7 * 2.9 + 0.7}] [expr {$bias_y + 3.45}]
stack $vbn_x [expr {$bias_y + 3.3}] 2 3
wire m3 [expr {$source_x0 + 2.9 + 1.695}] [expr {$bias_y + 1.115}] [expr {$source_right + 0.265}] [expr {$bias_y + 1.485}]
stack [expr {$source_right + 0.1}] [expr {$bias_y + 1.3}] 1 3
wire m3 [expr {$vbd_x - 0.165}] [expr {[bus_y 5] - 0.185}] [expr {$vbd_x + 0.165}] [expr {$bias_y + 0.695}]
stack $vbd_x [bus_y 5] 2 3
stack $vbd_x [expr {$bias_y + 0.51}] 2 3
wire m1 218.2 [expr {$bias_y - 0.115}] [expr {$kick_x + 5.4}] [expr {$bias_y + 0.115}]

# cascode-bias diode stack
set upper_x [expr {$source_x0 + 21.9}]
device xcasdiode2 nfet_01v8 $source_x0 $diode_y w 0.5 l 20 topc 0
device xcasdiode1 nfet_01v8 $upper_x $diode_y w 0.5 l 20 topc 0
wire m1 [expr {$source_x0 + 0.455}] [expr {$diode_y + 1.28}] [expr {$source_x0 + 0.685}] [expr {$diode_y + 1.65}]
wire m1 [expr {$source_x0 + 20.745}] [expr {$diode_y + 0.9}] [expr {$upper_x + 0.685}] [expr {$diode_y + 1.2}]
wire m1 [expr {$upper_x + 20.6}] [expr {$diode_y + 0.395}] [expr {$upper_x + 20.975}] [expr {$diode_y + 0.8}]
stack [expr {$source_x0 + 10}] [expr {$diode_y + 0.51}] 1 2 across
stack [expr {$upper_x + 10}] [expr {$diode_y + 0.51}] 1 2 across
wire m2 [expr {$vcas_x - 0.15}] [expr {$diode_y + 0.36}] [expr {$upper_x + 10.16}] [expr {$diode_y + 0.66}]
stack $vcas_x [expr {$diode_y + 0.51}] 2 3
wire m1 218.2 [expr {$diode_y - 0.115}] [expr {$upper_x + 21.4}] [expr {$diode_y + 0.115}]

# ports
pin sum m2 1 [num [expr {$first_slice + 7.23}]] [num [expr {$sum_y - 0.15}]] \
    [num [expr {$first_slice + 8.5}]] [num [expr {$sum_y + 0.15}]]
pin ib_dac m3 7 [num [expr {$ib_x - 0.165}]] 5.0 [num [expr {$ib_x + 0.165}]] 6.0
pin vdd m1 8 [num [expr {$source_x0 - 1.0}]] -10.0 [num [expr {$source_x0 - 0.4}]] -9.0
pin vss m1 9 -1.0 -9.0 -0.4 -8.0

gds write trimdac.gds
quit -noprompt
