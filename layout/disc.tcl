source [file join [file dirname [info script]] draw.tcl]
load disc -silent
box 0um 0um 0um 0um

# single-finger fet as the kit draws it at x y: source strip at the left,
# drain strip at the right, gate contact at the bottom, guard ring strips of
# metal1 along the bottom and the top
# A ring that abuts a taller or shorter one gets "glc 0", because the
# contacts of the shared strip would not line up.
proc fet {name device x y w l args} {
    place $name $device $x $y w $w l $l nf 1 topc 0 viagb 100 viagt 100 {*}$args
}
proc source_x {x} {expr {$x + 0.57}}
proc drain_x {x l} {expr {$x + 0.86 + $l}}
proc gate_x {x l} {expr {$x + 0.715 + $l / 2.0}}
proc gate_y {y} {expr {$y + 0.515}}
proc diff_top {device y w} {
    expr {$y + $w + ($device eq "nfet_01v8" ? 0.785 : 0.835)}
}
proc ring_top {device y w} {
    expr {$y + $w + ($device eq "nfet_01v8" ? 1.345 : 1.395)}
}

# source strip up to the top guard strip
proc source_up {device x y w} {
    rect m1 [expr {$x + 0.455}] [expr {[diff_top $device $y $w] - 0.1}] \
        [expr {$x + 0.685}] [expr {[ring_top $device $y $w] - 0.1}]
}

# guard strips of a row of abutted rings, joined across the 0.05 um gaps
proc ring_strips {x1 x2 y_bottom y_top} {
    rect m1 [expr {$x1 + 0.025}] [expr {$y_bottom - 0.115}] [expr {$x2 - 0.11}] [expr {$y_bottom + 0.115}]
    rect m1 [expr {$x1 + 0.025}] [expr {$y_top - 0.2}] [expr {$x2 - 0.11}] [expr {$y_top + 0.03}]
}

# wires with square ends, so that corners keep the full width
proc wire_v {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc wire_h {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# strips of a res_high_po_0p35 array: centre of strip k, and the pad heights
proc strip_x {x0 k} {expr {$x0 + 0.74 + 0.83 * $k}}
proc pad_bottom {y0 l side} {
    expr {$side eq "top" ? $y0 + $l + 2.59 : $y0 + 0.595}
}

# two resistors of count segments on alternate strips of one array, strip
# 2j-1 for segment j of the first and strip 2j for the second. The first
# joint of each is at side, and the jumpers of the two run at different heights
proc interleave {x0 y0 l count side} {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    for {set j 1} {$j < $count} {incr j} {
        set at [expr {$j % 2 ? $side : $other}]
        set base [pad_bottom $y0 $l $at]
        foreach k1 [list [expr {2 * $j - 1}] [expr {2 * $j}]] height {0.5 1.5} {
            set k2 [expr {$k1 + 2}]
            set y [expr {$base + $height}]
            via [strip_x $x0 $k1] $y 1 2
            via [strip_x $x0 $k2] $y 1 2
            wire_h m2 $y [strip_x $x0 $k1] [strip_x $x0 $k2]
        }
    }
}

# strip end to the ring strip beside it
proc strip_to_ring {x0 y0 l k side} {
    set x [strip_x $x0 $k]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.125}] [expr {$y0 + $l + 4.6}] [expr {$x + 0.125}] [expr {$y0 + $l + 5.29}]
    } else {
        rect m1 [expr {$x - 0.125}] [expr {$y0 - 0.1}] [expr {$x + 0.125}] [expr {$y0 + 0.7}]
    }
}

# input pair, xinp (A) and xinn (B) each as four parallel 28/0.25 pieces of
# the schematic's 112/0.25, which LVS merges
# The pieces run D A B B A A B B A D with every piece the same way round, so
# the two centroids coincide and a linear gradient along the row cancels.
# Pieces abut on shared ring strips.
set pair_pitch 1.68
set pair_order {dummy a b b a a b b a dummy}
set pair_w 28
set pair_l 0.25
set pair_top [ring_top pfet_01v8 0 $pair_w]
set da_y 27.0
set db_y 28.3
set index 0
foreach side $pair_order {
    set x [expr {$index * $pair_pitch}]
    fet xpair$index pfet_01v8 $x 0 $pair_w $pair_l
    source_up pfet_01v8 $x 0 $pair_w
    set gx [gate_x $x $pair_l]
    set dx [drain_x $x $pair_l]
    switch $side {
        dummy {
            # gate, drain and source on src, dropped by LVS
            rect m1 [expr {$dx - 0.115}] [expr {[diff_top pfet_01v8 0 $pair_w] - 0.1}] \
                [expr {$dx + 0.115}] [expr {$pair_top - 0.1}]
            rect m1 [expr {$gx - 0.145}] 0.0 [expr {$gx + 0.145}] 0.45
        }
        a {
            via $gx [gate_y 0] 1 2
            wire_v m2 $gx [gate_y 0] -1.0 0.26
            via $dx $da_y 1 2
            lappend a_drains $dx
        }
        b {
            via $gx [gate_y 0] 1 3
            wire_v m3 $gx [gate_y 0] -2.0
            via $dx $db_y 1 2
            lappend b_drains $dx
        }
    }
    incr index
}
set pair_end [expr {($index - 1) * $pair_pitch + 1.765}]

# cascodes in the pair well, level with the top of the pair
set casa_x [expr {$index * $pair_pitch}]
set casb_x [expr {$casa_x + 1.93}]
set cascode_y [expr {$pair_top - [ring_top pfet_01v8 0 2]}]
fet xcasa pfet_01v8 $casa_x $cascode_y 2 0.5 glc 0
fet xcasb pfet_01v8 $casb_x $cascode_y 2 0.5
set cascode_end [expr {$casb_x + 2.015}]
rect m1 0.025 -0.115 [expr {$pair_end - 0.11}] 0.115
rect m1 0.025 [expr {$pair_top - 0.2}] [expr {$cascode_end - 0.11}] [expr {$pair_top + 0.03}]
rect m1 [expr {$casa_x + 0.025}] [expr {$cascode_y - 0.115}] [expr {$cascode_end - 0.11}] [expr {$cascode_y + 0.115}]

# pair drains to the cascode sources
via [source_x $casa_x] $da_y 1 2
via [source_x $casb_x] $db_y 1 2
wire_h m2 $da_y [lindex $a_drains 0] [source_x $casa_x]
wire_h m2 $db_y [lindex $b_drains 0] [source_x $casb_x]

# pair gate lines
set inp_end [expr {[gate_x [expr {8 * $pair_pitch}] $pair_l] + 0.13}]
set inn_end [expr {[gate_x [expr {7 * $pair_pitch}] $pair_l] + 0.15}]
wire_h m2 -1.0 -1.0 $inp_end
wire_h m3 -2.0 -1.0 $inn_end

# cascode gates to vss
set vss_y [expr {$cascode_y - 0.7}]
set cascode_gate_y [gate_y $cascode_y]
foreach x [list $casa_x $casb_x] {
    set gx [gate_x $x 0.5]
    via $gx $cascode_gate_y 1 2
    wire_v m2 $gx $cascode_gate_y $vss_y 0.26
}

# poly loads, strips A B A B ... with a dummy strip at each end, hanging from
# the top left beside the pair
# Alternate strips share every gradient along the array except one strip
# pitch (0.83 um) between the two centroids.
set load_segments 5
set load_l [expr {410.0 / $load_segments}]
set load_strips [expr {2 * $load_segments + 2}]
set load_x 30.0
set load_y [expr {23.0 - $load_l}]
place xloads res_high_po_0p35 $load_x $load_y l $load_l nx $load_strips viagb 100 viagt 100
interleave $load_x $load_y $load_l $load_segments bottom
set load_ends [expr {$load_segments % 2 ? "bottom" : "top"}]
foreach k [list [expr {$load_strips - 3}] [expr {$load_strips - 2}]] {
    strip_to_ring $load_x $load_y $load_l $k $load_ends
}
foreach k [list 0 [expr {$load_strips - 1}]] {
    strip_to_ring $load_x $load_y $load_l $k top
    strip_to_ring $load_x $load_y $load_l $k bottom
}
set ring_top [expr {23.0 + 5.375}]
set load_right [expr {$load_x + 0.735 + 0.83 * $load_strips}]

# cascode gates to the load ring
set load_ring_x [expr {$load_x + 0.3}]
wire_h m2 $vss_y [gate_x $casa_x 0.5] $load_ring_x
via $load_ring_x [expr {$ring_top - 0.085}] 1 2
wire_v m2 $load_ring_x $vss_y [expr {$ring_top - 0.085}] 0.26

# clamp, two halves on alternate strips joined at the far end, so that both
# ends are at the top left
set clamp_segments 8
set clamp_l [expr {600.0 / $clamp_segments}]
set clamp_strips [expr {$clamp_segments + 2}]
set clamp_x [expr {$load_right + 0.8}]
set clamp_y [expr {23.0 - $clamp_l}]
place xclamps res_high_po_0p35 $clamp_x $clamp_y l $clamp_l nx $clamp_strips viagb 100 viagt 100
interleave $clamp_x $clamp_y $clamp_l [expr {$clamp_segments / 2}] bottom
set x1 [expr {[strip_x $clamp_x [expr {$clamp_strips - 3}]] - 0.125}]
set x2 [expr {[strip_x $clamp_x [expr {$clamp_strips - 2}]] + 0.125}]
set bar [expr {[pad_bottom $clamp_y $clamp_l top] + 0.9}]
rect m1 $x1 $bar $x2 [expr {$bar + 0.3}]
foreach k [list 0 [expr {$clamp_strips - 1}]] {
    strip_to_ring $clamp_x $clamp_y $clamp_l $k top
    strip_to_ring $clamp_x $clamp_y $clamp_l $k bottom
}
rect m1 [expr {$load_right - 0.2}] [expr {$ring_top - 0.2}] [expr {$clamp_x + 0.2}] [expr {$ring_top + 0.03}]

# mirror row, bias diode in the middle
# The row has its gate contacts at the top, which leaves the drain of xsource
# free to join second on metal1 below. Every fF on second costs several ns,
# because only the one 250 nA unit pulls it up.
set row_y 33.0
set mirror_pitch 2.43
set mirror_order {xtail1 xtail2 xtail6 xtail3 xbias xtail4 xtail7 xtail5 xsource}
set mirror_gate_y [expr {$row_y + 4.795}]
set ib_y 38.9
set src_y 35.0
set src2_y 36.8
set index 0
foreach name $mirror_order {
    set x [expr {$index * $mirror_pitch}]
    if {$name eq "xsource"} {
        # no ring of its own, which would sit 0.37 um beside the second drain
        place $name pfet_01v8 [expr {$x + 0.245}] [expr {$row_y + 0.165}] w 4 l 1 nf 1 botc 0 guard 0
    } else {
        place $name pfet_01v8 $x $row_y w 4 l 1 nf 1 botc 0 viagb 100 viagt 100
    }
    rect m1 [expr {$x + 0.455}] $row_y [expr {$x + 0.685}] [expr {$row_y + 0.6}]
    set gx [gate_x $x 1]
    set dx [drain_x $x 1]
    via $gx $mirror_gate_y 1 2
    wire_v m2 $gx $mirror_gate_y $ib_y 0.26
    switch -glob $name {
        xbias {
            via $dx 37.3 1 2
            wire_v m2 $dx 37.3 $ib_y 0.26
        }
        xtail6 - xtail7 {
            via $dx $src2_y 1 2
            lappend src2_drains $dx
        }
        xtail* {
            via $dx $src_y 1 2
            lappend src_drains $dx
        }
        xsource {
            set second_x $dx
        }
    }
    incr index
}
wire_h m2 $ib_y -1.0 [expr {[gate_x [expr {8 * $mirror_pitch}] 1] + 0.13}]
wire_h m2 $src_y [lindex $src_drains 0] [lindex $src_drains end]

# inverter pmos at the end of the row, without a ring like xsource, in the
# same well and with its source up to the top rail
set outp_x [expr {8 * $mirror_pitch + 2.43}]
place xoutp pfet_01v8 [expr {$outp_x + 0.245}] [expr {$row_y + 0.335}] w 1 l 0.15 nf 1 topc 0 guard 0
rect nwell [expr {$outp_x - 0.4}] [expr {$row_y + 0.165}] [expr {$outp_x + 0.4}] [expr {$row_y + 2.335}]
set mirror_top [ring_top pfet_01v8 $row_y 4]
rect m1 0.025 [expr {$row_y - 0.115}] [expr {8 * $mirror_pitch + 2.405}] [expr {$row_y + 0.115}]
rect m1 0.025 [expr {$mirror_top - 0.2}] [expr {$outp_x + 0.685}] [expr {$mirror_top + 0.03}]
rect m1 [expr {$outp_x + 0.455}] [expr {[diff_top pfet_01v8 $row_y 1] - 0.1}] [expr {$outp_x + 0.685}] [expr {$mirror_top}]

# src from the tails down to the pair ring
set src_drop [lindex $src_drains 2]
via $src_drop $src_y 2 3
wire_v m3 $src_drop $src_y [expr {$pair_top - 0.085}]
via $src_drop [expr {$pair_top - 0.085}] 1 3

# inverter nmos and gain stage beside the inverter pmos, without rings, so
# that nothing on vss runs beside second
# xgain has its gate contact at the top, so that second can run under it on
# metal1; its right strip is the source, tied down to the vss line.
set outn_x 24.05
set gain_x [expr {$outn_x + 1.58}]
place xoutn nfet_01v8 [expr {$outn_x + 0.425}] [expr {$row_y + 0.345}] w 0.5 l 0.15 nf 1 topc 0 guard 0
place xgain nfet_01v8 [expr {$gain_x + 0.425}] [expr {$row_y + 0.345}] w 1 l 2 nf 1 botc 0 guard 0
set vss_top [expr {$row_y + 2.515}]
rect m1 [expr {$outn_x + 0.455}] [expr {[diff_top nfet_01v8 $row_y 0.5] - 0.1}] [expr {$outn_x + 0.685}] [expr {$vss_top + 0.115}]
rect m1 [expr {$outn_x + 0.455}] [expr {$vss_top - 0.115}] [expr {$load_x + 0.35}] [expr {$vss_top + 0.115}]
rect m1 [expr {$gain_x + 2.745}] [expr {$row_y - 0.115}] [expr {$gain_x + 2.975}] [expr {$row_y + 0.5}]

# second stage pair in its own well
set pos_x 30.6
set neg_x [expr {$pos_x + $mirror_pitch}]
fet xpos pfet_01v8 $pos_x $row_y 4 1
fet xneg pfet_01v8 $neg_x $row_y 4 1
source_up pfet_01v8 $pos_x $row_y 4
source_up pfet_01v8 $neg_x $row_y 4
ring_strips $pos_x [expr {$neg_x + 2.515}] $row_y $mirror_top

# nmos loads
set loadp_x 36.5
set loadn_x [expr {$loadp_x + 3.43}]
fet xloadp nfet_01v8 $loadp_x $row_y 1 2
fet xloadn nfet_01v8 $loadn_x $row_y 1 2
source_up nfet_01v8 $loadp_x $row_y 1
source_up nfet_01v8 $loadn_x $row_y 1
set nmos_top [ring_top nfet_01v8 $row_y 1]
ring_strips $loadp_x [expr {$loadn_x + 3.515}] $row_y $nmos_top

# second on metal1 from the source unit under the inverter gates to the gain stage drain
set second_y [expr {$row_y + 0.515}]
rect m1 [expr {$second_x - 0.115}] [expr {$second_y - 0.085}] [expr {$gain_x + 0.685}] [expr {$second_y + 0.085}]

# hit, both inverter drains
set outp_drain [drain_x $outp_x 0.15]
set outn_drain [drain_x $outn_x 0.15]
set hit_y 34.6
via $outp_drain $hit_y 1 2
via $outn_drain 34.04 1 2
wire_h m2 $hit_y $outp_drain $outn_drain
wire_v m2 $outn_drain 34.04 $hit_y 0.26

# src2 from the tails to the source strip of xpos
set src2_end [source_x $pos_x]
wire_h m2 $src2_y [lindex $src2_drains 0] $src2_end
via $src2_end $src2_y 1 2

# pa on metal3 and pb on metal4, from the cascodes to the loads and the second stage
set pa_y 30.4
set pb_y 31.5
set casa_drain [drain_x $casa_x 0.5]
set casb_drain [drain_x $casb_x 0.5]
set pos_gate [gate_x $pos_x 1]
set neg_gate [gate_x $neg_x 1]
set load_pad [pad_bottom $load_y $load_l top]
set pa_load [strip_x $load_x 1]
set pb_load [strip_x $load_x 2]
via $casa_drain $da_y 1 3
wire_v m3 $casa_drain $da_y $pa_y
wire_h m3 $pa_y $casa_drain $pos_gate
via $pos_gate [gate_y $row_y] 1 3
wire_v m3 $pos_gate $pa_y [gate_y $row_y]
via $pa_load [expr {$load_pad + 1.0}] 1 3
wire_v m3 $pa_load [expr {$load_pad + 1.0}] $pa_y
via $casb_drain $db_y 1 4
wire_v m4 $casb_drain $db_y $pb_y
wire_h m4 $pb_y $casb_drain $neg_gate
via $neg_gate [gate_y $row_y] 1 4
wire_v m4 $neg_gate $pb_y [gate_y $row_y]
via $pb_load [expr {$load_pad + 1.6}] 1 4
wire_v m4 $pb_load [expr {$load_pad + 1.6}] $pb_y

# o2 on metal3 across the row, down beside the nmos loads to the first clamp strip
set o2_y 36.3
set o2_drop 30.9
set o2_clamp [strip_x $clamp_x 1]
set clamp_pad [pad_bottom $clamp_y $clamp_l top]
set gain_gate [gate_x $gain_x 2]
set loadp_drain [drain_x $loadp_x 2]
via $gain_gate [expr {$row_y + 1.75}] 1 3
wire_v m3 $gain_gate [expr {$row_y + 1.75}] $o2_y
via [drain_x $pos_x 1] $o2_y 1 3
via $loadp_drain 34.3 1 3
wire_h m3 $o2_y $gain_gate $loadp_drain
wire_v m3 $loadp_drain $o2_y $o2_drop
wire_h m3 $o2_drop $loadp_drain $o2_clamp
via $o2_clamp [expr {$clamp_pad + 1.0}] 1 3
wire_v m3 $o2_clamp $o2_drop [expr {$clamp_pad + 1.0}]

# mirror node on metal2 under the row, to the second clamp strip
set mirror_y 32.4
set neg_drain [drain_x $neg_x 1]
set mirror_clamp [strip_x $clamp_x 2]
via $neg_drain 34.2 1 2
wire_v m2 $neg_drain $mirror_y 34.2 0.26
foreach x [list [gate_x $loadp_x 2] [gate_x $loadn_x 2]] {
    via $x [gate_y $row_y] 1 2
    wire_v m2 $x $mirror_y [gate_y $row_y] 0.26
}
via [drain_x $loadn_x 2] 34.3 1 2
wire_v m2 [drain_x $loadn_x 2] $mirror_y 34.3 0.26
wire_h m2 $mirror_y $neg_drain [drain_x $loadn_x 2]
wire_h m2 $mirror_y [drain_x $loadn_x 2] $mirror_clamp
via $mirror_clamp [expr {$clamp_pad + 1.6}] 1 2
wire_v m2 $mirror_clamp $mirror_y [expr {$clamp_pad + 1.6}] 0.26

# nmos rings to the load and clamp rings
rect m1 [expr {$gain_x + 2.745}] [expr {$row_y - 0.115}] [expr {$load_x + 0.35}] [expr {$row_y + 0.115}]
rect m1 [expr {$load_x + 0.05}] [expr {$ring_top - 0.2}] [expr {$load_x + 0.35}] [expr {$vss_top + 0.115}]
set loads_tie [expr {$loadn_x + 2.1}]
rect m1 [expr {$loads_tie - 0.15}] [expr {$ring_top - 0.2}] [expr {$loads_tie + 0.15}] [expr {$row_y + 0.1}]

# ports
pin inp m2 1 -1.0 -1.15 0.0 -0.85
pin inn m3 2 -1.0 -2.15 0.0 -1.85
pin hit m2 3 [expr {$outp_drain + 0.3}] [expr {$hit_y - 0.15}] [expr {$outn_drain - 0.3}] [expr {$hit_y + 0.15}]
pin ib_disc m2 4 -1.0 [expr {$ib_y - 0.15}] 0.0 [expr {$ib_y + 0.15}]
pin vdd m1 5 1.0 [expr {$mirror_top - 0.2}] 3.0 [expr {$mirror_top + 0.03}]
pin vss m2 6 22.0 [expr {$vss_y - 0.15}] 23.0 [expr {$vss_y + 0.15}]

gds write disc.gds
quit -noprompt
