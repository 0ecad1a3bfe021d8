# ---------------------------------------------------------------------------
#  stscl_dly4.tcl    array: bias slice, four buffers and an end strip
# ---------------------------------------------------------------------------

namespace eval slice {

    # a slice placed with its lower left corner at x
    proc place {cell x} {
        box [um $x] 0 [um $x] 0
        getcell $cell child 0 0 parent [um $x] 0
    }

    # a port of a placed slice, labelled again in the array
    proc placed_port {cell name x order use class {right ""}} {
        variable made
        lassign [dict get $made $cell ports $name] layer x1 y1 x2 y2
        set x2 [expr {$right eq "" ? $x + $x2 : $right}]
        port_label $name $layer [expr {$x + $x1}] $y1 $x2 $y2 $order $use $class
    }

    # The slices abut, so each buffer's output pieces of the chain tracks
    # meet the next one's inputs. The end strip carries rails and tracks to
    # the right edge and keeps the last load well the outer margin inside.
    proc stscl_dly4 {} {
        variable made
        foreach leaf {stscl_bias stscl_buf} {
            if {![dict exists $made $leaf]} {
                $leaf
            }
        }
        set end [frame end_margin]
        if {$end % [frame site] || $end + [frame well_side] < [frame well_outer]} {
            error "the end strip of $end nm is no whole number of sites or leaves a well too near the edge"
        }
        set bias_w [dict get $made stscl_bias width]
        set buf_w  [dict get $made stscl_buf width]
        set buffers 4

        begin_cell stscl_dly4
        place stscl_bias 0
        for {set n 0} {$n < $buffers} {incr n} {
            place stscl_buf [expr {$bias_w + $n * $buf_w}]
        }
        set x [expr {$bias_w + $buffers * $buf_w}]
        set width [expr {$x + $end}]

        # end strip
        frame_rails $x $width
        foreach track {vn vp chain_hi chain_lo} {
            frame_track $track $x $width
        }

        # ports, in the schematic's order
        placed_port stscl_bias IBIAS 0 1 signal input
        placed_port stscl_bias VREF  0 2 signal input
        placed_port stscl_buf  A   $bias_w 3 signal input
        placed_port stscl_buf  A_N $bias_w 4 signal input
        set last [expr {$x - $buf_w}]
        placed_port stscl_buf  Y   $last 5 signal output $width
        placed_port stscl_buf  Y_N $last 6 signal output $width
        rail_ports 0 $width 7 8

        return [end_cell stscl_dly4 $width]
    }
}
