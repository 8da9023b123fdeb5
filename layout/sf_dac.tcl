# sf_dac drawn core

# Device sizes (finger width and counts must follow cells/sf_dac.spice)
set finger_w 2.5
set finger_l 0.13
set unit_fingers 16
array set series_fingers {3 8 2 4 1 2 0 1}
array set series_units {3 2 2 4 1 8 0 16}
set res_w 1.0
set res_l 37.07

set out_dir build/layout
file mkdir $out_dir
set top sf_dac

# Column order, left to right. A parallel column is side and bit (P7), a
# series column is side, bit and unit index (P0:3), D is a dummy.
# Each series string is split into two halves at mirrored columns about the
# array centre, so that its centroid sits on the centre like the parallel
# block's. The P strings start on the left and end at their switch on the
# right, the N strings the other way round, and the two halves of a string
# meet on a cross link between their inner ends.
set strings {P0 N0 P1 N1 P2 N2 P3 N3}
set left_outward {}
set right_outward {}
foreach string $strings {
    set side [string index $string 0]
    set bit [string index $string 1]
    set count $series_units($bit)
    set half [expr {$count / 2}]
    set input_half {}
    set switch_half {}
    for {set unit [expr {$half - 1}]} {$unit >= 0} {incr unit -1} { lappend input_half $side$bit:$unit }
    for {set unit $half} {$unit < $count} {incr unit} { lappend switch_half $side$bit:$unit }
    if {$side == "P"} {
        lappend left_outward {*}$input_half
        lappend right_outward {*}$switch_half
    } else {
        lappend left_outward {*}$switch_half
        lappend right_outward {*}$input_half
    }
}
set inner {N7 P7 N6 P6 N7 P7 N5 P5 N7 P7 N6 P6 N7 P7}
set dummies 2
set columns [lrepeat $dummies D]
lappend columns {*}[lreverse $left_outward] {*}[lreverse $inner] P4 N4 {*}$inner {*}$right_outward
lappend columns {*}[lrepeat $dummies D]

# Geometry derived from the sizes
set finger_pitch 0.51
set pitch [expr {$finger_w + 1.0}]
set strap_in 0.2
set strap_out [expr {$finger_w / 2.0 - 0.225}]
set gate_in [expr {$finger_w / 2.0 + 0.045}]
set gate_out [expr {$finger_w / 2.0 + 0.305}]
set head_y [expr {$res_l / 2.0 + 0.24}]
set ring_y [expr {$res_l / 2.0 + 1.07}]
set width [expr {[llength $columns] * $pitch}]
set x_left [expr {-$pitch / 2.0}]
set x_right [expr {$x_left + $width}]

proc half_length {fingers} {
    return [expr {$fingers * $::finger_pitch / 2.0 + 0.15}]
}

proc column_x {index} {
    return [expr {$index * $::pitch}]
}

# Rows, top to bottom
# The cross links of the series strings run on Metal3 tracks between the top
# heads and the input bands, and on Metal4 tracks over the bodies. Each link
# is a string's inner node, so the tracks keep 1.6 um apart: at 0.4 um the
# coupling between them gave those nodes 28 to 56 fF, at 1.6 um 12 to 34 fF,
# against 1 fF for the other inner nodes.
set track_base [expr {$head_y + 0.9}]
set track_pitch 2.0
set inn_band [list [expr {$track_base + 5 * $track_pitch + 1.0}] [expr {$track_base + 5 * $track_pitch + 7.0}]]
set inp_band [list [expr {[lindex $inn_band 1] + 2.0}] [expr {[lindex $inn_band 1] + 8.0}]]
set upper_top [expr {-$ring_y - 1.4}]
set upper_bottom [expr {$upper_top - 2 * [half_length $unit_fingers]}]

# Gate lines in the channel between the switch rows. Bits 7 and 6 run on
# Metal2 and Metal4 stitched together, the others on Metal2 alone.
# Keep the GT lines together and the GX lines together, so that a through
# line switching next to a quiet cross line happens once, at GT0 beside GX7,
# whose driver is the strongest. Interleaved, GX3 to GX1 rose by 0.14 V at
# fast_hot while the GT lines switched.
set gate_nets {GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0}
array set line_width {7 1.6 6 0.8 5 0.6 4 0.6 3 0.6 2 0.6 1 0.6 0 0.6}
array set line_upper {7 1 6 1 5 0 4 0 3 0 2 0 1 0 0 0}
set line_space 0.4
set cursor [expr {$upper_bottom - 0.6}]
foreach net $gate_nets {
    set bit [string index $net 2]
    set line_y($net) [expr {$cursor - $line_width($bit) / 2.0}]
    set cursor [expr {$cursor - $line_width($bit) - $line_space}]
}
set lower_top [expr {$cursor + $line_space - 0.6}]
set lower_bottom [expr {$lower_top - 2 * [half_length $unit_fingers]}]
set tap_band [list [expr {$lower_bottom - 6.6}] [expr {$lower_bottom - 2.8}]]

proc paint_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc put_label {text layer x1 y1 x2 y2 {port 0}} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $text center $layer
    if {$port} {
        port make
    }
}

# Generate one prototype of each device
load prototypes -force
set prototype_x 0
proc prototype {args} {
    global prototype_x
    box [format %.3fum $prototype_x] 0um [format %.3fum $prototype_x] 0um
    set before [cellname list children prototypes]
    magic::gencell {*}$args
    set prototype_x [expr {$prototype_x + 40}]
    foreach cell [cellname list children prototypes] {
        if {[lsearch -exact $before $cell] < 0} {
            return $cell
        }
    }
    error "no cell generated for $args"
}
set res_cell [prototype sg13g2::rppd proto_res w $res_w l $res_l bar 0 guard 1]
set finger_counts $unit_fingers
foreach {bit fingers} [array get series_fingers] { lappend finger_counts $fingers }
foreach fingers [lsort -unique -integer $finger_counts] {
    set fet_cell($fingers) [prototype sg13g2::sg13_lv_nmos proto_fet$fingers \
        w $finger_w l $finger_l nf $fingers guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
}

load $top -force
drc off
set instance 0
proc place {cell orientation x y} {
    global instance
    box 0um 0um 0um 0um
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify I[incr instance]
}

# Place one switch, branch strips to the left strap and bus strips to the
# right one. Magic's 270 turns the gate contacts to the left, 90 to the right.
# The strips stay on Metal1 alone: full-height Metal2 over them doubled the
# drain to source coupling (13.6 against 6.3 fF for 16 fingers in Magic).
proc place_switch {x top fingers orientation gate_net} {
    global fet_cell strap_in strap_out gate_in gate_out finger_pitch line_y switches
    set half [half_length $fingers]
    set y [expr {$top - $half}]
    place $fet_cell($fingers) $orientation $x $y

    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_y [expr {$y + ($strip - $fingers / 2.0) * $finger_pitch}]
        if {$strip % 2} {
            paint_rect via1 [expr {$x - $strap_out + 0.01}] [expr {$strip_y - 0.1}] [expr {$x - $strap_in - 0.01}] [expr {$strip_y + 0.1}]
        } else {
            paint_rect via1 [expr {$x + $strap_in + 0.01}] [expr {$strip_y - 0.1}] [expr {$x + $strap_out - 0.01}] [expr {$strip_y + 0.1}]
        }
    }

    set strip_low [expr {$y - $fingers * $finger_pitch / 2.0 - 0.2}]
    set strip_high [expr {$y + $fingers * $finger_pitch / 2.0 + 0.2}]
    foreach side {-1 1} {
        set x1 [expr {$x + $side * $strap_in}]
        set x2 [expr {$x + $side * $strap_out}]
        paint_rect metal2 [expr {min($x1, $x2)}] $strip_low [expr {max($x1, $x2)}] $strip_high
        paint_rect via2 [expr {min($x1, $x2) + 0.01}] [expr {$strip_low + 0.1}] [expr {max($x1, $x2) - 0.01}] [expr {$strip_high - 0.1}]
    }
    paint_rect metal3 [expr {$x + $strap_in}] $strip_low [expr {$x + $strap_out}] $strip_high
    paint_rect via3 [expr {$x + $strap_in}] [expr {$strip_low + 0.1}] [expr {$x + $strap_out}] [expr {$strip_high - 0.1}]

    # gate strap down or up to its line
    set line $line_y($gate_net)
    if {$orientation == 270} {
        set gate_x1 [expr {$x - $gate_out}]
        set gate_x2 [expr {$x - $gate_in}]
    } else {
        set gate_x1 [expr {$x + $gate_in}]
        set gate_x2 [expr {$x + $gate_out}]
    }
    set gate_low [expr {min($line - 0.25, $y - $half + 0.3)}]
    set gate_high [expr {max($line + 0.25, $y + $half - 0.3)}]
    paint_rect metal1 $gate_x1 $gate_low $gate_x2 $gate_high
    paint_rect via1 [expr {$gate_x1 + 0.01}] [expr {$line - 0.1}] [expr {$gate_x2 - 0.01}] [expr {$line + 0.1}]
    lappend switches($gate_net) [expr {($gate_x1 + $gate_x2) / 2.0}] $fingers
    return $strip_low
}

# Find every series unit's column
set index 0
foreach column $columns {
    if {[string match *:* $column]} {
        set unit_column($column) $index
    }
    incr index
}

# Place the columns
set link_nets {P7 N7 P6 N6 P5 N5}
set cross_links {}
set active_columns {}
set index 0
foreach column $columns {
    set x [column_x $index]
    incr index
    place $res_cell 0 $x 0

    if {$column == "D"} {
        # dummy: both heads tied to the ring
        paint_rect metal1 [expr {$x - 0.2}] [expr {$head_y - 0.1}] [expr {$x + 0.2}] [expr {$ring_y - 0.1}]
        paint_rect metal1 [expr {$x - 0.2}] [expr {-$ring_y + 0.1}] [expr {$x + 0.2}] [expr {-$head_y + 0.1}]
        continue
    }

    set side [string index $column 0]
    set bit [string index $column 1]
    if {$side == "P"} {
        set input INP
        set upper_gate GT$bit
        set lower_gate GX$bit
    } else {
        set input INN
        set upper_gate GX$bit
        set lower_gate GT$bit
    }

    # series strings: heads linked in turn, bottom then top, to the next
    # column or across the array between the halves
    set unit -1
    set count 1
    if {[string match *:* $column]} {
        set unit [lindex [split $column :] 1]
        set count $series_units($bit)
        if {$unit + 1 < $count} {
            set link_y [expr {$unit % 2 ? $head_y : -$head_y}]
            set next_x [column_x $unit_column($side$bit:[expr {$unit + 1}])]
            if {abs($next_x - $x) < 1.5 * $pitch} {
                paint_rect metal2 [expr {min($x, $next_x)}] [expr {$link_y - 0.185}] [expr {max($x, $next_x)}] [expr {$link_y + 0.185}]
            } else {
                lappend cross_links [list $side$bit [expr {$unit % 2}] $x $next_x]
            }
        }
    }

    # input stub and via stack to the input band
    if {$unit <= 0} {
        set band [set [string tolower $input]_band]
        set band_high [expr {[lindex $band 1] - 0.5}]
        set band_low [expr {[lindex $band 0] + 0.5}]
        paint_rect metal2 [expr {$x - 0.4}] [expr {$head_y - 0.185}] [expr {$x + 0.4}] [expr {$band_high + 0.1}]
        foreach metal {metal3 metal4 metal5} {
            paint_rect $metal [expr {$x - 0.5}] [expr {$band_low - 0.1}] [expr {$x + 0.5}] [expr {$band_high + 0.1}]
        }
        foreach via {via2 via3 via4 via5} {
            paint_rect $via [expr {$x - 0.4}] $band_low [expr {$x + 0.4}] $band_high
        }
    }

    # branch strap from the switch side head
    set last [expr {$unit < 0 || $unit == $count - 1}]
    if {!$last} continue
    lappend active_columns $x
    if {$unit < 0} {
        set strap_top [expr {-$head_y + 0.185}]
        paint_rect metal2 [expr {$x - $strap_out}] [expr {-$ring_y - 1.0}] [expr {$x + 0.28}] $strap_top
        paint_rect via2 [expr {$x - $strap_out + 0.05}] [expr {-$ring_y - 0.9}] [expr {$x - $strap_in - 0.05}] [expr {-$ring_y + 0.1}]
        set fingers $unit_fingers
    } else {
        set strap_top [expr {$head_y + 0.185}]
        paint_rect metal2 [expr {$x - $strap_out}] [expr {$head_y - 0.185}] [expr {$x + 0.28}] $strap_top
        paint_rect via2 [expr {$x - $strap_out + 0.05}] [expr {$head_y - 0.185}] [expr {$x - $strap_in - 0.05}] $strap_top
        set fingers $series_fingers($bit)
    }
    place_switch $x $upper_top $fingers 270 $upper_gate
    set strap_bottom [place_switch $x $lower_top $fingers 90 $lower_gate]

    # parallel units of a bit meet on a link line over the resistor bodies
    set link [lsearch -exact $link_nets $side$bit]
    if {$link >= 0} {
        set link_y [expr {-$head_y + 0.7 + $link * 0.8}]
        set strap_top [expr {$link_y + 0.3}]
        paint_rect via3 [expr {$x - $strap_out + 0.05}] [expr {$link_y - 0.15}] [expr {$x - $strap_in - 0.05}] [expr {$link_y + 0.15}]
        lappend link_x($side$bit) $x
    }
    paint_rect metal3 [expr {$x - $strap_out}] $strap_bottom [expr {$x - $strap_in}] $strap_top
    if {![info exists branch_labelled($side$bit)]} {
        set branch_labelled($side$bit) 1
        put_label $side$bit metal3 [expr {$x - $strap_out}] [expr {$upper_top + 0.2}] [expr {$x - $strap_in}] [expr {$upper_top + 0.6}]
    }
}

foreach net $link_nets {
    set link_y [expr {-$head_y + 0.7 + [lsearch -exact $link_nets $net] * 0.8}]
    set xs [lsort -real $link_x($net)]
    paint_rect metal4 [expr {[lindex $xs 0] - $strap_out}] [expr {$link_y - 0.2}] [expr {[lindex $xs end] - $strap_in}] [expr {$link_y + 0.2}]
}

# Cross links between string halves. A top link rises from both heads on
# Metal2 to its own Metal3 track. A bottom link steps right of the head, clear
# of the branch strap, and rises on Metal3 to a Metal4 track over the bodies.
set top_track 0
set bottom_track [expr {[llength $link_nets] + 2}]
foreach link $cross_links {
    lassign $link name at_top x1 x2
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    if {$at_top} {
        set track_y [expr {$track_base + $top_track * $track_pitch}]
        incr top_track
        foreach x [list $xa $xb] {
            paint_rect metal2 [expr {$x - 0.3}] [expr {$head_y - 0.185}] [expr {$x + 0.3}] [expr {$track_y + 0.2}]
            paint_rect via2 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
        }
        paint_rect metal3 [expr {$xa - 0.3}] [expr {$track_y - 0.2}] [expr {$xb + 0.3}] [expr {$track_y + 0.2}]
    } else {
        set track_y [expr {-$head_y + 0.7 + $bottom_track * 0.8}]
        incr bottom_track 3
        foreach x [list $xa $xb] {
            paint_rect metal2 [expr {$x - 0.43}] [expr {-$head_y - 0.185}] [expr {$x + 0.95}] [expr {-$head_y + 0.185}]
            paint_rect via2 [expr {$x + 0.5}] [expr {-$head_y - 0.15}] [expr {$x + 0.85}] [expr {-$head_y + 0.15}]
            paint_rect metal3 [expr {$x + 0.45}] [expr {-$head_y - 0.2}] [expr {$x + 0.9}] [expr {$track_y + 0.2}]
            paint_rect via3 [expr {$x + 0.5}] [expr {$track_y - 0.15}] [expr {$x + 0.85}] [expr {$track_y + 0.15}]
        }
        paint_rect metal4 [expr {$xa + 0.45}] [expr {$track_y - 0.2}] [expr {$xb + 0.9}] [expr {$track_y + 0.2}]
    }
}

# Ring bars tie every guard ring together
paint_rect metal1 [expr {$x_left + 0.5}] [expr {$ring_y - 0.16}] [expr {$x_right - 0.5}] $ring_y
paint_rect metal1 [expr {$x_left + 0.5}] [expr {-$ring_y}] [expr {$x_right - 0.5}] [expr {-$ring_y + 0.16}]

# Output buses over the switch rows, input buses above the array.
# Bus resistance by hand: Metal4, Metal5 and TopMetal1 in parallel give
# 1 / (1/0.088 + 1/0.088 + 1/0.018) = 0.0128 Ohm/sq. From the port at the
# left end to the centre of the parallel block is 165 um (47 columns at
# 3.5 um), so the input band (6.0 um) has 28 squares, 0.35 Ohm, and the output
# band (8.66 um) 19 squares, 0.24 Ohm: 0.059% and 0.041% of a 600 Ohm
# full-scale branch. The split strings draw current from both ends of the
# input band, and they carry 15 of 255 LSB.
proc bus {net y1 y2} {
    global x_left x_right
    paint_rect metal4 $x_left $y1 $x_right $y2
    paint_rect metal5 $x_left $y1 $x_right $y2
    paint_rect metal6 $x_left $y1 $x_right $y2
    for {set x [expr {$x_left + $::pitch - 0.6}]} {$x < $x_right - 2.0} {set x [expr {$x + $::pitch}]} {
        paint_rect via4 $x [expr {$y1 + 0.5}] [expr {$x + 1.2}] [expr {$y2 - 0.5}]
        paint_rect via5 $x [expr {$y1 + 0.7}] [expr {$x + 1.2}] [expr {$y2 - 0.7}]
    }
    put_label $net metal4 [expr {$x_left + 0.2}] [expr {$y1 + 0.2}] [expr {$x_left + 1.0}] [expr {$y2 - 0.2}] 1
}
bus INN {*}$inn_band
bus INP {*}$inp_band
bus OUTP [expr {$upper_bottom - 0.1}] [expr {$upper_top + 0.1}]
bus OUTN [expr {$lower_bottom - 0.1}] [expr {$lower_top + 0.1}]

# Gate lines, each fed at the centroid of its own switches
# Resistance by hand at 0.088 Ohm/sq, feed to far switch. Bit 7: 1.6 um on
# Metal2 and Metal4 (0.0275 Ohm/um) over 52 um, 1.4 Ohm. Bit 6: 0.8 um on both
# (0.055 Ohm/um) over 45 um, 2.5 Ohm. Bit 5: 0.6 um Metal2 (0.147 Ohm/um) over
# 31 um, 4.6 Ohm. Bit 4: 3 um, 0.5 Ohm. Bits 3 to 0 reach the outer string
# switches 92 to 156 um away, 13 to 23 Ohm. With 2.43 fF per finger and the
# extracted wire, the far switch lags its feed by about 0.3 ps on bits 7 to 5,
# 0.02 ps on bit 4 and 0.2 to 0.9 ps on bits 3 to 0. tools/gatelines.py
# prints these delays from the drawn geometry on every build.
# Metal3 in the channel carries only the branch straps, at x - 1.025 to
# x - 0.2 of every switch column, so each via stack of a line sits 0.4 to 1.9 um
# right of a column's centre.
proc stack_x {x} {
    set column [expr {int(floor($x / $::pitch))}]
    set candidates [list [expr {[column_x $column] + 0.4}] [expr {[column_x $column] + 1.9}] [expr {[column_x [expr {$column + 1}]] + 0.4}]]
    set offset [expr {$x - [column_x $column]}]
    if {$offset >= 0.4 && $offset <= 1.9} {
        return $x
    }
    set best [lindex $candidates 0]
    foreach candidate $candidates {
        if {abs($candidate - $x) < abs($best - $x)} {
            set best $candidate
        }
    }
    return $best
}

proc via_stack {x y half_height top} {
    set layers {metal3 metal4 metal5}
    set vias {via2 via3 via4}
    for {set level 0} {$level < $top} {incr level} {
        paint_rect [lindex $layers $level] [expr {$x - 0.35}] [expr {$y - $half_height}] [expr {$x + 0.35}] [expr {$y + $half_height}]
        paint_rect [lindex $vias $level] [expr {$x - 0.2}] [expr {$y - $half_height + 0.05}] [expr {$x + 0.2}] [expr {$y + $half_height - 0.05}]
    }
}

set lines_file [open $out_dir/sf_dac_lines.txt w]
puts $lines_file "# gate lines of sf_dac, written by layout/sf_dac.tcl"
puts $lines_file "# line net feed_x_um y_um metal2_width_um metal4_width_um x_min_um x_max_um"
puts $lines_file "# switch net x_um fingers"
foreach net $gate_nets {
    set bit [string index $net 2]
    set w $line_width($bit)
    set y $line_y($net)
    set weighted 0.0
    set total 0
    set xs {}
    foreach {x fingers} $switches($net) {
        set weighted [expr {$weighted + $x * $fingers}]
        incr total $fingers
        lappend xs $x
    }
    set feed_x [stack_x [expr {$weighted / $total}]]
    lappend xs $feed_x
    set x_min [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x_max [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set half_w [expr {$w / 2.0}]
    paint_rect metal2 $x_min [expr {$y - $half_w}] $x_max [expr {$y + $half_w}]
    set upper_w 0.0
    if {$line_upper($bit)} {
        set upper_w $w
        paint_rect metal4 $x_min [expr {$y - $half_w}] $x_max [expr {$y + $half_w}]
        for {set column [expr {int(ceil(($x_min + 0.3) / $pitch))}]} {[column_x $column] + 1.0 < $x_max} {incr column} {
            via_stack [expr {[column_x $column] + 0.6}] $y [expr {$half_w - 0.05}] 2
        }
    }

    # feed: via stack to a Metal5 pin over the line
    set pin_half [expr {min($half_w, 0.4)}]
    via_stack $feed_x $y $pin_half 3
    put_label $net metal5 [expr {$feed_x - 0.35}] [expr {$y - $pin_half}] [expr {$feed_x + 0.35}] [expr {$y + $pin_half}] 1
    puts $lines_file [format "line %s %.3f %.3f %.3f %.3f %.3f %.3f" $net [expr {$feed_x - $x_left}] [expr {$y - [lindex $tap_band 0]}] $w $upper_w [expr {$x_min - $x_left}] [expr {$x_max - $x_left}]]
    foreach {x fingers} $switches($net) {
        puts $lines_file [format "switch %s %.3f %d" $net [expr {$x - $x_left}] $fingers]
    }
}
close $lines_file

# Column positions for the gradient check
set columns_file [open $out_dir/sf_dac_columns.txt w]
puts $columns_file "# columns of sf_dac, written by layout/sf_dac.tcl"
puts $columns_file "# column x_um"
set index 0
foreach column $columns {
    puts $columns_file [format "%s %.3f" $column [expr {[column_x $index] - $x_left}]]
    incr index
}
close $columns_file

# VSS: substrate tap below the lower row under a strap on Metal2 to Metal5,
# tied to the ring bars at both ends, with a pin at each end. The strap keeps
# 2.7 um from the OUTN bus: at 0.7 um it added 35 fF to OUTN alone.
set tap_low [lindex $tap_band 0]
set tap_high [lindex $tap_band 1]
paint_rect psd [expr {$x_left + 0.5}] $tap_low [expr {$x_right - 0.5}] $tap_high
paint_rect psc [expr {$x_left + 0.7}] [expr {$tap_low + 0.2}] [expr {$x_right - 0.7}] [expr {$tap_high - 0.2}]
paint_rect metal1 [expr {$x_left + 0.5}] $tap_low [expr {$x_right - 0.5}] $tap_high
foreach edge [list [expr {$x_left + 0.5}] [expr {$x_right - 1.1}]] {
    paint_rect metal1 $edge $tap_low [expr {$edge + 0.6}] [expr {-$ring_y + 0.16}]
}
foreach layer {metal2 metal3 metal4 metal5} {
    paint_rect $layer [expr {$x_left + 0.5}] $tap_low [expr {$x_right - 0.5}] $tap_high
}
for {set x [expr {$x_left + 1.0}]} {$x < $x_right - 3.0} {set x [expr {$x + $pitch}]} {
    foreach via {via1 via2 via3 via4} {
        paint_rect $via $x [expr {$tap_low + 0.3}] [expr {$x + 2.0}] [expr {$tap_high - 0.3}]
    }
}
put_label VSS metal5 [expr {$x_left + 0.5}] $tap_low [expr {$x_left + 2.5}] $tap_high 1
put_label VSS metal5 [expr {$x_right - 2.5}] $tap_low [expr {$x_right - 0.5}] $tap_high 1

# Write the GDS; EXTBlock and the no-fill marks are added afterwards in KLayout
select top cell
puts "sf_dac: [llength $columns] columns, [format %.2f $width] um wide"
puts "sf_dac: [llength $cross_links] cross links, [llength $active_columns] switch columns"
file mkdir $out_dir
gds write $out_dir/sf_dac_magic.gds
# Magic's own DRC when SF_DAC_DRC is set, faster than the kit deck while drawing
if {[info exists env(SF_DAC_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "sf_dac: magic drc [drc list count total]"
    foreach {rule places} [drc listall why] {
        puts "sf_dac: [llength $places] x $rule: [lrange $places 0 2]"
    }
}
quit -noprompt
