# shared drawing steps for the block scripts, all figures in um

# kit device placed with its guard ring's lower-left tap centreline at x y (a pfet's well
# reaches 0.265 um further out)
proc place {name device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via stack centred at x y, from li (0) or a metal (1 to 3) up to a metal (1 to 4)
# Each metal pad is the cut widened by the kit's surround, the directional
# part along y, so a pad fits on a device's 0.23 um source or drain strip.
# With "across" the directional part goes along x instead. Pads go down
# before the cuts, because paint on a metal splits a contact already there.
proc via {x y from to {direction along}} {
    set cuts {0 {mcon 0.17} 1 {via1 0.26} 2 {via2 0.28} 3 {via3 0.32}}
    set surround {
        mcon,m1 {0.03 0.06} via1,m1 {0 0.03} via1,m2 {0 0.03}
        via2,m2 {0 0.045} via2,m3 {0.025 0.045} via3,m3 {0.025 0.03} via3,m4 {0.005 0.03}
    }
    set pads {}
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] cut size
        foreach metal [list m$level m[expr {$level + 1}]] {
            if {$metal eq "m0"} continue
            lassign [dict get $surround $cut,$metal] side end
            set half_x [expr {$size / 2.0 + $side}]
            set half_y [expr {$size / 2.0 + $end}]
            if {$direction eq "across"} {lassign [list $half_y $half_x] half_x half_y}
            if {[dict exists $pads $metal]} {
                lassign [dict get $pads $metal] old_x old_y
                set half_x [expr {max($half_x, $old_x)}]
                set half_y [expr {max($half_y, $old_y)}]
            }
            dict set pads $metal [list $half_x $half_y]
        }
    }

    # metal3 that only carries the stack through has nothing else to meet its minimum area
    if {$from < 3 && $to > 3} {
        lassign [dict get $pads m3] half_x half_y
        dict set pads m3 [list [expr {max($half_x, 0.25)}] [expr {max($half_y, 0.25)}]]
    }
    dict for {metal half} $pads {
        lassign $half half_x half_y
        rect $metal [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] cut size
        set half [expr {$size / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# port label over a rectangle already painted on that metal
proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
