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
set top sf_dac

# Column order, left to right. A parallel column is side and bit (P7), a
# series column is side, bit and unit index (P0:3), D is a dummy.
proc string_columns {side bit count} {
    set columns {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend columns $side$bit:$unit
    }
    return $columns
}
set inner {N7 P7 N6 P6 N7 P7 N5 P5 N7 P7 N6 P6 N7 P7}
set columns [list D D]
foreach side {P N} { lappend columns {*}[string_columns $side 0 $series_units(0)] }
lappend columns {*}[lreverse $inner] P4 N4 {*}$inner
foreach bit {3 2 1} {
    foreach side {P N} { lappend columns {*}[string_columns $side $bit $series_units($bit)] }
}
lappend columns D D D D D D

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

# Rows, top to bottom
set inn_band {16.0 22.0}
set inp_band {24.0 30.0}
set upper_top [expr {-$ring_y - 1.4}]
set upper_bottom [expr {$upper_top - 2 * [half_length $unit_fingers]}]
set gate_nets {GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0}
set line_pitch 1.0
set line_half 0.3
proc line_y {net} {
    set index [lsearch -exact $::gate_nets $net]
    return [expr {$::upper_bottom - 0.9 - $index * $::line_pitch}]
}
set lower_top [expr {[line_y GX0] - 0.9}]
set lower_bottom [expr {$lower_top - 2 * [half_length $unit_fingers]}]
set tap_band [list [expr {$lower_bottom - 1.6}] [expr {$lower_bottom - 0.8}]]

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
    global fet_cell strap_in strap_out gate_in gate_out finger_pitch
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
    set line [line_y $gate_net]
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
    return $strip_low
}

# Place the columns
set link_nets {P7 N7 P6 N6 P5 N5}
set index 0
foreach column $columns {
    set x [expr {$index * $pitch}]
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

    # series strings: heads linked in turn, bottom then top
    set unit -1
    set count 1
    if {[string match *:* $column]} {
        set unit [lindex [split $column :] 1]
        set count $series_units($bit)
        if {$unit + 1 < $count} {
            set link_y [expr {$unit % 2 ? $head_y : -$head_y}]
            paint_rect metal2 $x [expr {$link_y - 0.185}] [expr {$x + $pitch}] [expr {$link_y + 0.185}]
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

# Ring bars tie every guard ring together
paint_rect metal1 [expr {$x_left + 0.5}] [expr {$ring_y - 0.16}] [expr {$x_right - 0.5}] $ring_y
paint_rect metal1 [expr {$x_left + 0.5}] [expr {-$ring_y}] [expr {$x_right - 0.5}] [expr {-$ring_y + 0.16}]

# Output buses over the switch rows, input buses above the array.
# Bus resistance by hand: Metal4, Metal5 and TopMetal1 in parallel give
# 1 / (1/0.088 + 1/0.088 + 1/0.018) = 0.0128 Ohm/sq. From the port at the
# left end to the centre of the parallel block is 172 um (98 columns at
# 3.5 um), so the input band (6.0 um) has 29 squares, 0.37 Ohm, and the output
# band (8.66 um) 20 squares, 0.25 Ohm: 0.061% and 0.042% of a 600 Ohm
# full-scale branch. Only the series strings on the right draw current over
# the whole 343 um (0.73 Ohm on the input band), and they carry 15 of 255 LSB.
# The 0.6 um Metal2 gate lines have 0.088 * 172 / 0.6 = 25 Ohm to the centre.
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

# Gate lines, one per net, across the channel
foreach net $gate_nets {
    set y [line_y $net]
    paint_rect metal2 $x_left [expr {$y - $line_half}] $x_right [expr {$y + $line_half}]
    put_label $net metal2 $x_left [expr {$y - $line_half}] [expr {$x_left + 0.6}] [expr {$y + $line_half}] 1
}

# Substrate tap below the lower row, tied to the ring bars at both ends
set tap_low [lindex $tap_band 0]
set tap_high [lindex $tap_band 1]
paint_rect psd [expr {$x_left + 0.5}] $tap_low [expr {$x_right - 0.5}] $tap_high
paint_rect psc [expr {$x_left + 0.7}] [expr {$tap_low + 0.2}] [expr {$x_right - 0.7}] [expr {$tap_high - 0.2}]
paint_rect metal1 [expr {$x_left + 0.5}] $tap_low [expr {$x_right - 0.5}] $tap_high
foreach edge [list [expr {$x_left + 0.5}] [expr {$x_right - 1.1}]] {
    paint_rect metal1 $edge $tap_low [expr {$edge + 0.6}] [expr {-$ring_y + 0.16}]
}
put_label VSS metal1 [expr {$x_left + 0.5}] $tap_low [expr {$x_left + 1.1}] $tap_high 1

# Write the GDS; EXTBlock is added afterwards in KLayout
select top cell
puts "sf_dac: [llength $columns] columns, [format %.2f $width] um wide"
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
