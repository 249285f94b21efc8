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

proc label_at {name layer u y} {
    global side
    set x [expr {$side * $u}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# one row of fingers from a generator, placed by the lower left corner of its diffusion
proc finger_row {device name u0 y0 fingers width length gates_up} {
    global side
    if {$device eq "sg13_lv_nmos"} {
        set du 0.0
        set dy [expr {$gates_up ? 0.18 : 0.37}]
    } else {
        set du 0.31
        set dy [expr {$gates_up ? 0.31 : 0.37}]
    }
    set pitch [expr {$length + 0.38}]
    set row_length [expr {($fingers - 1) * $pitch + $length + 0.68}]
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
}

# NMOS rows
# Each MUX side is two rows of 96 fingers, 24 devices each, gates outwards and sources on a
# shared vss rail between them. Even diffusions are vss, odd ones out_p, so every drain
# diffusion is shared by two fingers of the same device.
set n_length 0.4
set n_width 1.75
set n_pitch [expr {$n_length + 0.38}]
set n_fingers 96
set n_u0 3.0
set n_u1 [expr {$n_u0 + ($n_fingers - 1) * $n_pitch + $n_length + 0.68}]
set n_row1 3.2
set n_rail1 5.2
set n_rail2 9.4
set n_row2 9.65

# PMOS rows
# The 31 pull-up units of a side fill four rows in two pairs around vdd rails.
# Rows 1 and 2 hold pu_g[4], row 3 pu_g[3] and row 4 pu_g[0], pu_g[1] and pu_g[2]
# from the centre outwards.
set p_length 0.2
set p_width 1.0
set p_pitch [expr {$p_length + 0.38}]
set p_u0 2.0
set p_base 18.0
set p_rows [list \
    [list 1 [expr {$p_base + 0.0}]  0 96 {4 0 96}] \
    [list 2 [expr {$p_base + 3.7}]  1 96 {4 0 96}] \
    [list 3 [expr {$p_base + 6.4}]  0 96 {3 0 96}] \
    [list 4 [expr {$p_base + 10.1}] 1 84 {0 0 12 1 12 36 2 36 84}]]
set p_rails [list [expr {$p_base + 1.25}] [expr {$p_base + 3.45}] \
                  [expr {$p_base + 7.65}] [expr {$p_base + 9.85}]]

# load resistor
set r_u0 61.5
set r_y0 19.0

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

    # MUX rows
    finger_row sg13_lv_nmos mux_${tag}_lower $n_u0 $n_row1 $n_fingers $n_width $n_length 0
    finger_row sg13_lv_nmos mux_${tag}_upper $n_u0 $n_row2 $n_fingers $n_width $n_length 1

    foreach row {1 2} {
        if {$row == 1} {
            set y0 $n_row1
            set gate_dir -1
        } else {
            set y0 $n_row2
            set gate_dir 1
        }
        set y1 [expr {$y0 + $n_width}]

        # sources down to the rail
        for {set j 0} {$j <= $n_fingers} {incr j 2} {
            set u [expr {$n_u0 + 0.15 + $j * $n_pitch}]
            if {$row == 1} {
                rect m1 [expr {$u - 0.13}] [expr {$y1 - 0.2}] [expr {$u + 0.13}] [expr {$n_rail1 + 0.1}]
            } else {
                rect m1 [expr {$u - 0.13}] [expr {$n_rail2 - 0.1}] [expr {$u + 0.13}] [expr {$y0 + 0.2}]
            }
        }

        # drains up to the out straps
        for {set j 1} {$j < $n_fingers} {incr j 2} {
            set u [expr {$n_u0 + 0.15 + $j * $n_pitch}]
            rect via2 [expr {$u - 0.1}] [expr {$y0 + 0.175}] [expr {$u + 0.1}] [expr {$y1 - 0.175}]
        }
        rect m3 $n_u0 $y0 $n_u1 $y1
        rect m4 $n_u0 $y0 $n_u1 $y1
        rect via3 [expr {$n_u0 + 0.1}] [expr {$y0 + 0.1}] [expr {$n_u1 - 0.1}] [expr {$y1 - 0.1}]
        rect via4 [expr {$n_u0 + 0.1}] [expr {$y0 + 0.1}] [expr {$n_u1 - 0.1}] [expr {$y1 - 0.1}]

        # gate straps, brought out across the ring on Metal2
        for {set k 0} {$k < 24} {incr k} {
            set index [expr {($row - 1) * 24 + $k}]
            set first [expr {$n_u0 + 0.54 + 4 * $k * $n_pitch}]
            set last [expr {$first + 3 * $n_pitch}]
            set centre [expr {($first + $last) / 2.0}]
            if {$row == 1} {
                rect m1 [expr {$first - 0.18}] [expr {$y0 - 0.6}] [expr {$last + 0.18}] [expr {$y0 - 0.14}]
                rect m1 [expr {$centre - 0.25}] [expr {$y0 - 1.0}] [expr {$centre + 0.25}] [expr {$y0 - 0.5}]
                rect m2 [expr {$centre - 0.2}] [expr {$y0 - 3.2}] [expr {$centre + 0.2}] [expr {$y0 - 0.55}]
                rect via1 [expr {$centre - 0.15}] [expr {$y0 - 0.95}] [expr {$centre + 0.15}] [expr {$y0 - 0.6}]
                label_at "${down}\[$index\]" m2 $centre [expr {$y0 - 2.9}]
            } else {
                rect m1 [expr {$first - 0.18}] [expr {$y1 + 0.14}] [expr {$last + 0.18}] [expr {$y1 + 0.6}]
                rect m1 [expr {$centre - 0.25}] [expr {$y1 + 0.5}] [expr {$centre + 0.25}] [expr {$y1 + 1.0}]
                rect m2 [expr {$centre - 0.2}] [expr {$y1 + 0.55}] [expr {$centre + 0.2}] [expr {$y1 + 3.2}]
                rect via1 [expr {$centre - 0.15}] [expr {$y1 + 0.6}] [expr {$centre + 0.15}] [expr {$y1 + 0.95}]
                label_at "${down}\[$index\]" m2 $centre [expr {$y1 + 2.9}]
            }
        }
    }

    # ptap ring of the MUX array
    ring psd psc [expr {$n_u0 - 1.6}] 1.0 [expr {$n_u1 + 1.6}] 13.6 0.6

    # pull-up rows
    foreach row $p_rows {
        lassign $row number y0 gates_up fingers groups
        finger_row sg13_lv_pmos pullup_${tag}_$number $p_u0 $y0 $fingers $p_width $p_length $gates_up
        set y1 [expr {$y0 + $p_width}]
        set u1 [expr {$p_u0 + ($fingers - 1) * $p_pitch + $p_length + 0.68}]

        # sources to the vdd rail
        for {set j 0} {$j <= $fingers} {incr j 2} {
            set u [expr {$p_u0 + 0.15 + $j * $p_pitch}]
            if {$gates_up} {
                rect m1 [expr {$u - 0.13}] [expr {$y0 - 0.35}] [expr {$u + 0.13}] [expr {$y0 + 0.2}]
            } else {
                rect m1 [expr {$u - 0.13}] [expr {$y1 - 0.2}] [expr {$u + 0.13}] [expr {$y1 + 0.35}]
            }
        }

        # drains up to the out straps
        for {set j 1} {$j < $fingers} {incr j 2} {
            set u [expr {$p_u0 + 0.15 + $j * $p_pitch}]
            rect via2 [expr {$u - 0.1}] [expr {$y0 + 0.15}] [expr {$u + 0.1}] [expr {$y1 - 0.15}]
        }
        rect m3 $p_u0 $y0 $u1 $y1
        rect m4 $p_u0 $y0 $u1 $y1
        rect via3 [expr {$p_u0 + 0.1}] [expr {$y0 + 0.1}] [expr {$u1 - 0.1}] [expr {$y1 - 0.1}]
        rect via4 [expr {$p_u0 + 0.1}] [expr {$y0 + 0.1}] [expr {$u1 - 0.1}] [expr {$y1 - 0.1}]

        # gate straps, one for each bit in the row
        foreach {bit from to} $groups {
            set first [expr {$p_u0 + 0.44 + $from * $p_pitch}]
            set last [expr {$p_u0 + 0.44 + ($to - 1) * $p_pitch}]
            if {$from == 0} {set first 0.0}
            if {$gates_up} {
                rect m1 [expr {$first - 0.13}] [expr {$y1 + 0.14}] [expr {$last + 0.13}] [expr {$y1 + 0.6}]
            } else {
                rect m1 [expr {$first - 0.13}] [expr {$y0 - 0.6}] [expr {$last + 0.13}] [expr {$y0 - 0.14}]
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

    # vdd rails
    foreach {bottom top} $p_rails {
        rect m1 0.0 $bottom 59.0 $top
        rect m2 0.0 [expr {$bottom + 0.1}] 59.0 [expr {$top - 0.1}]
        rect m3 0.0 [expr {$bottom + 0.1}] [expr {$p_u0 + 96 * $p_pitch + 0.3}] [expr {$top - 0.1}]
        rect via1 0.3 [expr {$bottom + 0.2}] 58.8 [expr {$top - 0.2}]
        rect via2 0.3 [expr {$bottom + 0.2}] [expr {$p_u0 + 96 * $p_pitch + 0.1}] [expr {$top - 0.2}]
    }

    # nwell and ntap ring
    rect nwell 0.0 [expr {$p_base - 2.0}] 60.0 [expr {$p_base + 15.0}]
    ring nsd nsc 0.0 [expr {$p_base - 1.6}] 59.0 [expr {$p_base + 14.6}] 0.6 1

    # load resistor, vdd at the top head, out at the bottom head
    set x [expr {$side < 0 ? -($r_u0 + 20.0) : $r_u0}]
    box values [format %.3fum $x] [format %.3fum $r_y0] [format %.3fum $x] [format %.3fum $r_y0]
    magic::gencell sg13g2::rppd load_$tag w 20 l 3.655 bar 0 guard 0 doports 0
    set r_mid [expr {$r_y0 + 2.26}]
    set r_bottom [expr {$r_mid - 2.215}]
    set r_top [expr {$r_mid + 2.215}]
    rect m2 [expr {$r_u0 + 0.1}] [expr {$r_bottom - 1.2}] [expr {$r_u0 + 19.9}] [expr {$r_bottom + 0.3}]
    rect m3 [expr {$r_u0 + 0.1}] [expr {$r_bottom - 1.2}] [expr {$r_u0 + 19.9}] [expr {$r_bottom - 0.1}]
    rect m4 [expr {$r_u0 + 0.1}] [expr {$r_bottom - 1.2}] [expr {$r_u0 + 19.9}] [expr {$r_bottom - 0.1}]
    rect via2 [expr {$r_u0 + 0.2}] [expr {$r_bottom - 1.1}] [expr {$r_u0 + 19.8}] [expr {$r_bottom - 0.2}]
    rect via3 [expr {$r_u0 + 0.2}] [expr {$r_bottom - 1.1}] [expr {$r_u0 + 19.8}] [expr {$r_bottom - 0.2}]
    rect via4 [expr {$r_u0 + 0.2}] [expr {$r_bottom - 1.1}] [expr {$r_u0 + 19.8}] [expr {$r_bottom - 0.2}]
    rect m2 58.4 [expr {$r_top - 0.3}] [expr {$r_u0 + 19.9}] [expr {$r_top + 0.5}]
    rect via1 58.5 [expr {$r_top - 0.2}] 58.9 [expr {$r_top + 0.4}]

    # out trunk
    rect m5 $p_u0 $n_row1 [expr {$r_u0 + 20.0}] [expr {$p_base + 11.1}]
    label_at $out m5 40.0 [expr {$p_base - 2.5}]
}

# vss rail of the MUX rows, across the centre
foreach side {-1 1} {
    rect m1 0.0 $n_rail1 [expr {$n_u1 + 1.6}] $n_rail2
    rect m2 0.0 [expr {$n_rail1 + 0.05}] [expr {$n_u1 + 1.6}] [expr {$n_rail2 - 0.05}]
    rect m3 0.0 [expr {$n_rail1 + 0.05}] $n_u1 [expr {$n_rail2 - 0.05}]
    rect via1 0.3 [expr {$n_rail1 + 0.2}] [expr {$n_u1 + 1.4}] [expr {$n_rail2 - 0.2}]
    rect via2 0.3 [expr {$n_rail1 + 0.2}] [expr {$n_u1 - 0.1}] [expr {$n_rail2 - 0.2}]
}
set side 1
label_at vss m3 0.0 [expr {($n_rail1 + $n_rail2) / 2.0}]
label_at vdd m3 0.0 [expr {([lindex $p_rails 0] + [lindex $p_rails 1]) / 2.0}]

# pu_g[4] joins rows 1 and 2 in the centre on Metal4
set y_low [expr {$p_base - 0.37}]
set y_high [expr {$p_base + 4.7 + 0.37}]
rect m1 -0.3 [expr {$y_low - 0.3}] 0.3 [expr {$y_low + 0.3}]
rect m1 -0.3 [expr {$y_high - 0.3}] 0.3 [expr {$y_high + 0.3}]
foreach y [list $y_low $y_high] {
    rect via1 -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]
    rect m2 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    rect via2 -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]
    rect m3 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    rect via3 -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]
}
rect m4 -0.25 [expr {$y_low - 0.25}] 0.25 [expr {$y_high + 0.25}]
label_at {pu_g[4]} m4 0.0 [expr {($y_low + $y_high) / 2.0}]
label_at {pu_g[3]} m1 0.0 [expr {$p_base + 6.4 - 0.37}]
label_at {pu_g[0]} m1 0.0 [expr {$p_base + 11.1 + 0.37}]
label_at {pu_g[1]} m2 0.0 [expr {$p_base + 11.1 + 1.75}]
label_at {pu_g[2]} m2 0.0 [expr {$p_base + 11.1 + 2.45}]

select top cell
gds write $out_dir/output_stage.gds
quit -noprompt
