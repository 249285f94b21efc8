# Output stage of tamseg, drawn with the kit's device generators
#
# The out_p side is drawn left of x = 0 and the out_n side is its mirror image. Every
# coordinate below is u, the distance from the centre line, and y, in um.

set out_dir build/layout
file mkdir $out_dir
load output_stage -silent
snap internal

# painting on one side
set side -1

proc rect {layer u1 y1 u2 y2} {
    global side
    if {$side < 0} {
        set x1 [expr {-$u2}]
        set x2 [expr {-$u1}]
    } else {
        set x1 $u1
        set x2 $u2
    }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc label_at {name layer u y} {
    global side
    set x [expr {$side * $u}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc tap_strip {diff contact u1 y1 u2 y2} {
    rect $diff $u1 $y1 $u2 $y2
    rect m1 $u1 $y1 $u2 $y2
    rect $contact [expr {$u1 + 0.15}] [expr {$y1 + 0.15}] [expr {$u2 - 0.15}] [expr {$y2 - 0.15}]
}

# a ring of taps, or three sides of one that its mirror image closes at the centre
proc ring {diff contact u1 y1 u2 y2 width {open_at_centre 0}} {
    tap_strip $diff $contact $u1 $y1 $u2 [expr {$y1 + $width}]
    tap_strip $diff $contact $u1 [expr {$y2 - $width}] $u2 $y2
    tap_strip $diff $contact [expr {$u2 - $width}] $y1 $u2 $y2
    if {!$open_at_centre} {
        tap_strip $diff $contact $u1 $y1 [expr {$u1 + $width}] $y2
    }
}

# via stack over a rectangle, from the lowest metal given to the one above the highest via
proc stack {vias u1 y1 u2 y2} {
    foreach via $vias {
        rect $via $u1 $y1 $u2 $y2
    }
}

# one row of fingers from a generator, placed by the lower left corner of its diffusion
proc finger_row {device name u0 y0 fingers width length gates_up} {
    global side
    if {$device eq "sg13_lv_nmos"} {
        set du 0.0
        set dy [expr {$gates_up ? 0.18 : 0.37}]
    } else {
        # the generator's own n-well reaches 0.31 um beyond the diffusion
        set du 0.31
        set dy [expr {$gates_up ? 0.31 : 0.37}]
    }
    set row_length [expr {($fingers - 1) * ($length + 0.38) + $length + 0.68}]
    if {$side < 0} {
        set x [expr {-($u0 + $row_length) - $du}]
    } else {
        set x [expr {$u0 - $du}]
    }
    set y [expr {$y0 - $dy}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name w $width l $length nf $fingers m 1 guard 0 \
        topc $gates_up botc [expr {1 - $gates_up}] viagate 0 viadrn 0 viasrc 100 \
        conn_gates 0 gate_ring 0 doports 0
    return [expr {$u0 + $row_length}]
}

# finger rows with shared diffusions
# Even diffusions are the sources, odd ones the drains, so every drain diffusion is shared by
# two fingers of one device. Sources run on Metal1 to the rail on the inner side of the row,
# drains rise through Metal2 stubs to the out straps on Metal3 and Metal4 over the row.
proc row_wiring {u0 u1 y0 width pitch fingers gates_up rail_edge} {
    set y1 [expr {$y0 + $width}]
    for {set j 0} {$j <= $fingers} {incr j 2} {
        set u [expr {$u0 + 0.15 + $j * $pitch}]
        if {$gates_up} {
            rect m1 [expr {$u - 0.13}] [expr {$rail_edge - 0.1}] [expr {$u + 0.13}] [expr {$y0 + 0.2}]
        } else {
            rect m1 [expr {$u - 0.13}] [expr {$y1 - 0.2}] [expr {$u + 0.13}] [expr {$rail_edge + 0.1}]
        }
    }
    for {set j 1} {$j < $fingers} {incr j 2} {
        set u [expr {$u0 + 0.15 + $j * $pitch}]
        rect via2 [expr {$u - 0.1}] [expr {$y0 + 0.15}] [expr {$u + 0.1}] [expr {$y1 - 0.15}]
    }
    rect m3 $u0 $y0 $u1 $y1
    rect m4 $u0 $y0 $u1 $y1
    stack {via3 via4} [expr {$u0 + 0.1}] [expr {$y0 + 0.1}] [expr {$u1 - 0.1}] [expr {$y1 - 0.1}]
}

# MUX rows
# Each side has two rows of 24 devices, index 4s+k for segment s, with the gates outwards
# and the sources on a shared vss rail between the rows.
set n_length 0.4
set n_width 1.75
set n_pitch [expr {$n_length + 0.38}]
set n_fingers 96
set n_u0 3.0
set n_row1 3.2
set n_rail1 [expr {$n_row1 + $n_width + 0.25}]
set n_rail2 [expr {$n_rail1 + 6.1}]
set n_row2 [expr {$n_rail2 + 0.25}]
set n_top [expr {$n_row2 + $n_width + 3.2}]

# pull-up rows
# The 31 pull-up units of a side fill four rows, in two pairs around vdd rails. Rows 1 and 2
# hold pu_g[4], row 3 pu_g[3], and row 4 pu_g[0], pu_g[1] and pu_g[2] from the centre out.
set p_length 0.2
set p_width 1.0
set p_pitch [expr {$p_length + 0.38}]
set p_u0 2.0
set p_base [expr {$n_top + 3.0}]
set p_rail 3.1
set p_row2 [expr {$p_base + $p_width + 0.5 + $p_rail}]
set p_row3 [expr {$p_row2 + $p_width + 1.6}]
set p_row4 [expr {$p_row3 + $p_width + 0.5 + $p_rail}]
set p_top [expr {$p_row4 + $p_width}]
set p_rows [list \
    [list 1 $p_base 0 96 {4 0 96}] \
    [list 2 $p_row2 1 96 {4 0 96}] \
    [list 3 $p_row3 0 96 {3 0 96}] \
    [list 4 $p_row4 1 84 {0 0 12 1 12 36 2 36 84}]]
set p_rails [list [expr {$p_base + $p_width + 0.25}] [expr {$p_row2 - 0.25}] \
                  [expr {$p_row3 + $p_width + 0.25}] [expr {$p_row4 - 0.25}]]
set p_ring_u 59.0
set p_ring_bottom [expr {$p_base - 1.6}]
set p_ring_top [expr {$p_top + 3.6}]

# load resistor, out at the bottom head
set r_u0 61.5
set r_y0 [expr {$p_base + 1.5}]

foreach side {-1 1} {
    if {$side < 0} {
        set out out_p
        set down down_p
        set tag p
    } else {
        set out out_n
        set down down_n
        set tag n
    }

    # MUX devices
    set n_u1 [finger_row sg13_lv_nmos mux_${tag}_lower $n_u0 $n_row1 $n_fingers $n_width $n_length 0]
    finger_row sg13_lv_nmos mux_${tag}_upper $n_u0 $n_row2 $n_fingers $n_width $n_length 1
    row_wiring $n_u0 $n_u1 $n_row1 $n_width $n_pitch $n_fingers 0 $n_rail1
    row_wiring $n_u0 $n_u1 $n_row2 $n_width $n_pitch $n_fingers 1 $n_rail2

    # MUX gates, each brought out across the ring on Metal2
    foreach row {1 2} {
        for {set k 0} {$k < 24} {incr k} {
            set index [expr {($row - 1) * 24 + $k}]
            set first [expr {$n_u0 + 0.54 + 4 * $k * $n_pitch}]
            set last [expr {$first + 3 * $n_pitch}]
            set centre [expr {($first + $last) / 2.0}]
            if {$row == 1} {
                set edge $n_row1
                set dir -1
            } else {
                set edge [expr {$n_row2 + $n_width}]
                set dir 1
            }
            # The strap runs beyond the poly contacts, away from the drain contacts.
            set strap [lsort -real [list [expr {$edge + $dir * 0.3}] [expr {$edge + $dir * 0.6}]]]
            set pad [lsort -real [list [expr {$edge + $dir * 0.5}] [expr {$edge + $dir * 1.0}]]]
            set via [lsort -real [list [expr {$edge + $dir * 0.6}] [expr {$edge + $dir * 0.95}]]]
            set stub [lsort -real [list [expr {$edge + $dir * 0.55}] [expr {$edge + $dir * 3.2}]]]
            rect m1 [expr {$first - 0.18}] [lindex $strap 0] [expr {$last + 0.18}] [lindex $strap 1]
            rect m1 [expr {$centre - 0.25}] [lindex $pad 0] [expr {$centre + 0.25}] [lindex $pad 1]
            rect via1 [expr {$centre - 0.15}] [lindex $via 0] [expr {$centre + 0.15}] [lindex $via 1]
            rect m2 [expr {$centre - 0.2}] [lindex $stub 0] [expr {$centre + 0.2}] [lindex $stub 1]
            label_at "${down}\[$index\]" m2 $centre [expr {$edge + $dir * 2.9}]
        }
    }

    # vss rail between the MUX rows, across the centre
    rect m1 0.0 $n_rail1 [expr {$n_u1 + 1.6}] $n_rail2
    rect m2 0.0 [expr {$n_rail1 + 0.05}] [expr {$n_u1 + 1.6}] [expr {$n_rail2 - 0.05}]
    rect via1 0.3 [expr {$n_rail1 + 0.2}] [expr {$n_u1 + 1.4}] [expr {$n_rail2 - 0.2}]

    # ptap ring of the MUX array
    ring psd psc [expr {$n_u0 - 1.6}] 1.0 [expr {$n_u1 + 1.6}] [expr {$n_top - 1.0}] 0.6

    # pull-up devices
    foreach row $p_rows {
        lassign $row number y0 gates_up fingers groups
        set u1 [finger_row sg13_lv_pmos pullup_${tag}_$number $p_u0 $y0 $fingers $p_width $p_length $gates_up]
        if {$gates_up} {
            set rail_edge [expr {$y0 - 0.25}]
        } else {
            set rail_edge [expr {$y0 + $p_width + 0.25}]
        }
        row_wiring $p_u0 $u1 $y0 $p_width $p_pitch $fingers $gates_up $rail_edge

        # gate straps, one for each bit in the row, joined to the other side at the centre
        set y1 [expr {$y0 + $p_width}]
        foreach {bit from to} $groups {
            set first [expr {$p_u0 + 0.44 + $from * $p_pitch}]
            set last [expr {$p_u0 + 0.44 + ($to - 1) * $p_pitch}]
            if {$from == 0} {set first 0.0}
            if {$gates_up} {
                rect m1 [expr {$first - 0.13}] [expr {$y1 + 0.3}] [expr {$last + 0.13}] [expr {$y1 + 0.6}]
            } else {
                rect m1 [expr {$first - 0.13}] [expr {$y0 - 0.6}] [expr {$last + 0.13}] [expr {$y0 - 0.3}]
            }
            if {$number == 4 && $bit > 0} {
                # bits 1 and 2 reach the centre on Metal2 tracks above the row
                set track [expr {$y1 + 0.9 + 0.7 * $bit}]
                set riser [expr {$first + 0.3}]
                rect m1 [expr {$riser - 0.2}] [expr {$y1 + 0.5}] [expr {$riser + 0.2}] [expr {$track + 0.3}]
                rect m2 0.0 [expr {$track - 0.05}] [expr {$riser + 0.2}] [expr {$track + 0.35}]
                rect via1 [expr {$riser - 0.15}] $track [expr {$riser + 0.15}] [expr {$track + 0.3}]
            }
        }
    }

    # vdd rails, across the centre
    foreach {bottom top} $p_rails {
        rect m1 0.0 $bottom $p_ring_u $top
        rect m2 0.0 [expr {$bottom + 0.05}] $p_ring_u [expr {$top - 0.05}]
        rect via1 0.3 [expr {$bottom + 0.2}] [expr {$p_ring_u - 0.2}] [expr {$top - 0.2}]
    }

    # n-well and ntap ring of the pull-up array
    rect nwell 0.0 [expr {$p_ring_bottom - 0.4}] [expr {$p_ring_u + 0.4}] [expr {$p_ring_top + 0.4}]
    ring nsd nsc 0.0 $p_ring_bottom $p_ring_u $p_ring_top 0.6 1

    # load resistor
    set x [expr {$side < 0 ? -($r_u0 + 20.0) : $r_u0}]
    box values [format %.3fum $x] [format %.3fum $r_y0] [format %.3fum $x] [format %.3fum $r_y0]
    magic::gencell sg13g2::rppd load_$tag w 20 l 3.655 bar 0 guard 0 doports 0
    set r_mid [expr {$r_y0 + 2.26}]
    set r_bottom [expr {$r_mid - 2.215}]
    set r_top [expr {$r_mid + 2.215}]

    # out head down to the MUX rows on Metal5
    rect m2 [expr {$r_u0 + 0.1}] [expr {$r_bottom - 1.2}] [expr {$r_u0 + 19.9}] [expr {$r_bottom + 0.3}]
    rect m3 [expr {$r_u0 + 0.1}] [expr {$r_bottom - 1.2}] [expr {$r_u0 + 19.9}] [expr {$r_bottom - 0.1}]
    rect m4 [expr {$r_u0 + 0.1}] [expr {$r_bottom - 1.2}] [expr {$r_u0 + 19.9}] [expr {$r_bottom - 0.1}]
    stack {via2 via3 via4} [expr {$r_u0 + 0.2}] [expr {$r_bottom - 1.1}] [expr {$r_u0 + 19.8}] [expr {$r_bottom - 0.2}]
    rect m5 $r_u0 $n_row2 [expr {$r_u0 + 20.0}] [expr {$r_bottom - 0.1}]

    # vdd head to the ntap ring on Metal2
    rect m2 [expr {$p_ring_u - 0.6}] [expr {$r_top - 0.3}] [expr {$r_u0 + 19.9}] [expr {$r_top + 0.5}]
    rect via1 [expr {$p_ring_u - 0.5}] [expr {$r_top - 0.2}] [expr {$p_ring_u - 0.1}] [expr {$r_top + 0.4}]

    # out trunk on Metal5, over the middle of the pull-up rows and down to the MUX rows
    rect m5 24.0 $n_row1 36.0 $p_top
    label_at $out m5 30.0 [expr {$n_top + 1.0}]
}

set side 1
label_at vss m2 0.0 [expr {($n_rail1 + $n_rail2) / 2.0}]
label_at vdd m2 0.0 [expr {([lindex $p_rails 0] + [lindex $p_rails 1]) / 2.0}]

# pu_g[4] joins rows 1 and 2 at the centre on Metal4
set y_low [expr {$p_base - 0.45}]
set y_high [expr {$p_row2 + $p_width + 0.45}]
foreach y [list $y_low $y_high] {
    rect m1 -0.3 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
    rect m2 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    rect m3 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    stack {via1 via2 via3} -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]
}
rect m4 -0.25 [expr {$y_low - 0.25}] 0.25 [expr {$y_high + 0.25}]
label_at {pu_g[4]} m4 0.0 $y_high
label_at {pu_g[3]} m1 0.0 [expr {$p_row3 - 0.45}]
label_at {pu_g[0]} m1 0.0 [expr {$p_top + 0.45}]
label_at {pu_g[1]} m2 0.0 [expr {$p_top + 1.75}]
label_at {pu_g[2]} m2 0.0 [expr {$p_top + 2.45}]

select top cell
gds write $out_dir/output_stage.gds
quit -noprompt
