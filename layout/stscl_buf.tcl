# ---------------------------------------------------------------------------
#  stscl_buf.tcl    buffer slice: pair, stack, tail and two loads
# ---------------------------------------------------------------------------

namespace eval slice {

    # The NMOS devices share one diffusion, mirrored about a VSS column:
    # Y_N | A | NS | stack | NT | tail | VSS | tail | NT | stack | NS | A_N | Y
    # with one stack and one tail finger a side, more alternating between NS
    # and NT or NT and VSS. Each load stands in its own well over the outer
    # column that it drives.
    proc stscl_buf {} {
        set load  [size stscl_buf load]
        set strip_size [strip_size stscl_buf]
        dict with strip_size {}
        lassign [mirrored {Y_N A} [strip_side NS NT $stack_sides $tail_sides]] items centre
        lappend items A_N Y
        set last   [expr {[llength $items] - 1}]

        begin_cell stscl_buf
        set keepout [frame keepout]
        set height  [frame height]
        set half    [expr {[rule_nm licon.1] / 2}]
        set wire    [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set ligap   [rule_nm li.3]

        # NMOS strip, centred on the chain pair
        set y0 [expr {[frame chain_centre] - $finger / 2}]
        set strip [fet_strip $type $keepout $y0 $finger $l $items]
        set column [dict get $strip column]
        set gate   [dict get $strip gate]
        set top    [dict get $strip top]

        # width: the Y_N via clears A_N on the lower chain track
        set via_half [expr {[lindex [pad_size m2 via1 h] 0] / 2}]
        set x_yn [expr {[dict get $gate [expr {$last - 1}]] + 2 * $via_half + [rule_nm met2.2]}]
        set width [sites_for [expr {$x_yn + $via_half + $keepout}]]

        # loads over the strip's outer columns
        set load_len [strip_length 1 [dict get $load l]]
        set left_x0  [expr {[frame well_side] + [rule_nm difftap.8]}]
        set right_x0 [expr {$width - [frame well_side] - [rule_nm difftap.8] - $load_len}]
        set pair_pc [expr {$top + [contact_clearance n] + $half}]
        set jog [expr {$pair_pc + $half + [rule_nm li.5] + $ligap + $half}]
        foreach x0 [list $left_x0 $right_x0] side {left right} out [list 0 $last] {
            set drain [load_pfet $load $x0 $side]
            set dx [dict get $drain x]
            set ox [dict get $column $out]

            # drain down to the outer column, jogging above the pair's gate contact
            vwire li $jog [dict get $drain bottom] $dx [rule_nm li.1]
            hwire li [expr {min($ox, $dx) - $half}] [expr {max($ox, $dx) + $half}] $jog [rule_nm li.1]
            vwire li [lindex [dict get $strip strap $out] 1] [expr {$jog + $half}] $ox [rule_nm li.1]
        }

        # tails on VN, VSS to the tap row, stack gates to VDD
        strip_tails $strip $items $type $l $y0
        strip_vdd_gates $strip $items $centre $type $l

        # inputs: li over each pair gate from its contact to the chain track
        foreach index [list 1 [expr {$last - 1}]] track {chain_hi chain_lo} {
            set gx [dict get $gate $index]
            set pcy [gate_contact $type $gx $l $top top]
            set ty [track_y $track]
            vwire li [expr {$ty - $half}] [expr {$pcy + $half + [rule_nm li.5]}] $gx [rule_nm li.1]
            vias $gx $ty li m2 h
        }

        # metal1 runs across the strip, clear of the chain tracks' pads
        set run_yn [expr {$y0 + 330}]
        set run_nt [expr {$y0 + 930}]
        set run_ns [expr {$top - 820}]

        # tail and source nodes, joined across the strip
        strip_join $strip $items NT $run_nt
        strip_join $strip $items NS $run_ns

        # outputs: Y from its column, Y_N across the strip to its own via
        set hi [track_y chain_hi]
        set lo [track_y chain_lo]
        vias [dict get $column $last] $hi li m2 h
        vias [dict get $column 0] $run_yn li m1 v
        hwire m1 [dict get $column 0] $x_yn $run_yn $wire
        vwire m1 $run_yn $lo $x_yn $wire
        vias $x_yn $lo m1 m2 h 1

        # frame
        frame_rails 0 $width
        frame_taps $keepout [expr {$width - $keepout}]
        frame_track vn 0 $width
        frame_track vp 0 $width
        set a_end   [expr {[dict get $gate 1] + $via_half}]
        set a_n_end [expr {[dict get $gate [expr {$last - 1}]] + $via_half}]
        set y_start [expr {[dict get $column $last] - $via_half}]
        set y_n_start [expr {$x_yn - $via_half}]
        frame_track chain_hi 0 $a_end
        frame_track chain_hi $y_start $width
        frame_track chain_lo 0 $a_n_end
        frame_track chain_lo $y_n_start $width

        # ports, in the schematic's order
        track_port A   chain_hi 0 $a_end 1 signal input
        track_port A_N chain_lo 0 $a_n_end 2 signal input
        track_port Y   chain_hi $y_start $width 3 signal output
        track_port Y_N chain_lo $y_n_start $width 4 signal output
        track_port VN  vn 0 $width 5 signal input
        track_port VP  vp 0 $width 6 signal input
        rail_ports 0 $width 7 8

        frame_check $width
        return [end_cell stscl_buf $width]
    }
}
