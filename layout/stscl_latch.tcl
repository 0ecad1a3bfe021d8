# ---------------------------------------------------------------------------
#  stscl_latch.tcl    latch body of either drive, and the drive-1 latch slice
# ---------------------------------------------------------------------------

namespace eval slice {

    # =======================================================================
    #  Latch body
    # =======================================================================

    # The pair strip: tracking pair and hold pair on one diffusion, each
    # drain beside the gate of its partner device
    #   Q_N | D | NS | D_N | Q | Q_N | NH | Q | Q_N
    variable latch_pair_items {Q_N D NS D_N Q Q_N NH Q Q_N}
    variable latch_pair_devices {{pair D Q_N NS} {pair D_N Q NS} {hold Q Q_N NH} {hold Q_N Q NH}}
    variable latch_clock_devices {{track_clock CLK NS NT} {hold_clock CLK_N NH NT} {tail VN NT VSS}}

    # Items of the clock strip: the CLK fingers, the tail fingers in groups
    # of two and the CLK_N fingers, every group ending on an NT column. An
    # odd count of clock fingers puts the lone finger at the strip's end,
    # whose outer column is then NS or NH.
    #   NS | CLK | NT | (VN VSS VN NT) | (CLK_N NH CLK_N NT)
    proc latch_clock_items {track_fingers tail_groups hold_fingers} {
        foreach count [list $track_fingers $tail_groups $hold_fingers] {
            if {![string is integer -strict $count] || $count < 1} {
                error "a clock strip needs a whole number of at least one finger or group, not '$count'"
            }
        }
        set items [expr {$track_fingers % 2 ? {NS CLK NT} : {NT}}]
        for {set n 0} {$n < $track_fingers / 2} {incr n} { lappend items CLK NS CLK NT }
        for {set n 0} {$n < $tail_groups} {incr n} { lappend items VN VSS VN NT }
        for {set n 0} {$n < $hold_fingers / 2} {incr n} { lappend items CLK_N NH CLK_N NT }
        if {$hold_fingers % 2} {
            lappend items CLK_N NH
        }
        return $items
    }

    # Side of each load: one finger has its drain on the outer side of its
    # device (Q_N on the left, Q on the right), two share it in the centre.
    proc latch_load_sides {load} {
        if {[dict get $load nf] == 2} {
            return {centre centre}
        }
        return {left right}
    }

    # Reach of a load's well to the left and right of its drain column.
    proc load_reach {load side} {
        set l [dict get $load l]
        set gates [dict get $load nf]
        set length [strip_length $gates $l]
        set offset [expr {[end_diffusion] - [rule_nm licon.11] - [rule_nm licon.1] / 2}]
        set pitch [expr {[rule_nm licon.1] + 2 * [rule_nm licon.11] + $l}]
        switch -- $side {
            left   { set drain $offset }
            right  -
            centre { set drain [expr {$offset + $pitch}] }
            default { error "no load side '$side'" }
        }
        set enclose [rule_nm difftap.8]
        return [list [expr {$drain + $enclose}] [expr {$length - $drain + $enclose}]]
    }

    # a load side seen in a mirror
    proc mirror_side {side mirror} {
        if {$mirror} {
            return [string map {left right right left} $side]
        }
        return $side
    }

    # The load wells of a latch body at x0 = 0, mirrored or not, as
    # {x1 x2} of the Q_N load's well and then the Q load's, free of Magic.
    proc latch_wells {cell {mirror 0}} {
        variable latch_pair_items
        check_mirror $mirror
        set plan [latch_size $cell]
        set load [dict get $plan load]
        set l [dict get $plan l]
        set items $latch_pair_items
        set pair_x0 0
        if {$mirror} {
            set items [lreverse $items]
            set clock_items [latch_clock_items [dict get $plan track_fingers] [dict get $plan tail_groups] \
                [dict get $plan hold_fingers]]
            set pair_x0 [expr {[strip_length [expr {[llength $clock_items] / 2}] $l] + [rule_nm difftap.3]}]
        }
        set qn_columns [strip_where $items Q_N 0]
        set qn_index [lindex $qn_columns [expr {$mirror ? "end" : 0}]]
        set drains [list [item_x $qn_index $l] [item_x [strip_where $items Q 1] $l]]
        set wells {}
        foreach side [latch_load_sides $load] drain $drains {
            lassign [load_reach $load [mirror_side $side $mirror]] left right
            lappend wells [list [expr {$pair_x0 + $drain - $left}] [expr {$pair_x0 + $drain + $right}]]
        }
        return $wells
    }

    # x of a strip's item from the strip's left end, as fet_strip places it
    proc item_x {index l} {
        set offset [expr {[end_diffusion] - [rule_nm licon.11] - [rule_nm licon.1] / 2}]
        set x [expr {$offset + ($index / 2) * ([inner_diffusion] + $l)}]
        if {$index % 2} {
            set x [expr {$x + [rule_nm licon.1] / 2 + [rule_nm licon.11] + $l / 2}]
        }
        return $x
    }

    # mirror flag check
    proc check_mirror {mirror} {
        if {$mirror ni {0 1}} {
            error "a latch body is drawn mirrored (1) or not (0), not '$mirror'"
        }
    }

    # Least x0 of a latch body whose leftmost load well keeps well_margin
    # from the left edge and whose metal1 stays clear of m1_left.
    proc latch_x0 {cell well_margin m1_left {mirror 0}} {
        set offset [expr {[end_diffusion] - [rule_nm licon.11] - [rule_nm licon.1] / 2}]
        set pad_half [expr {[lindex [pad_size m1 mcon h] 0] / 2}]
        set lowest [lindex [lsort -integer -index 0 [latch_wells $cell $mirror]] 0 0]
        set x0 [expr {max([frame keepout], $m1_left + $pad_half - $offset, $well_margin - $lowest)}]
        set grid [rule_nm x.1b]
        return [expr {(($x0 + $grid - 1) / $grid) * $grid}]
    }

    # A latch body at x0, of the drive of cell's sizes: the pair strip, the
    # clock strip beside it, a load over each output, and the wiring of the
    # nets inside the body. The D and D_N gates are contacted above the
    # strip; Q_N's hold gate on the same row, joined in li to the last Q_N
    # column; Q's hold gate a row higher, joined to the Q column. The Q_N
    # load stands over the first column, the Q load over Q's hold gate.
    # A mirrored body is the same drawn right to left, its clock strip at
    # x0 and its pair strip on the right.
    # Returns a dict: left and right (the body's ends), terminal {role {x y}}
    # with an li point on each of D, D_N, Q and Q_N, output {Q x Q_N x} of
    # the Q and Q_N columns, clock {CLK {y gates} CLK_N {y gates}}, and
    # wells, the {x1 x2} of the Q_N load's well and the Q load's.
    proc latch_body {cell x0 {mirror 0}} {
        variable latch_pair_items
        variable latch_pair_devices
        variable latch_clock_devices
        check_mirror $mirror
        set plan [latch_size $cell]
        dict with plan {}
        set li_w [rule_nm li.1]
        set y0 [expr {[frame chain_centre] - $finger / 2}]

        # strips, diffusion spacing apart
        set items $latch_pair_items
        set clock_items [latch_clock_items $track_fingers $tail_groups $hold_fingers]
        if {$mirror} {
            set items [lreverse $items]
            set clock_items [lreverse $clock_items]
            set clock [role_strip $cell $latch_clock_devices $x0 $y0 $clock_items]
            set pair_x0 [expr {[dict get $clock right] + [rule_nm difftap.3]}]
            set pair [role_strip $cell $latch_pair_devices $pair_x0 $y0 $items]
            set right [dict get $pair right]
        } else {
            set pair [role_strip $cell $latch_pair_devices $x0 $y0 $items]
            set clock_x0 [expr {[dict get $pair right] + [rule_nm difftap.3]}]
            set clock [role_strip $cell $latch_clock_devices $clock_x0 $y0 $clock_items]
            set right [dict get $clock right]
        }
        set top [dict get $pair top]
        set column [dict get $pair column]
        set gate [dict get $pair gate]
        foreach net {D D_N} {
            set at($net) [dict get $gate [strip_where $items $net 1]]
        }
        set g_qn [dict get $gate [strip_where $items Q_N 1]]
        set g_q  [dict get $gate [strip_where $items Q 1]]

        # Q_N columns from the outer end of the pair strip inwards
        set qn_columns [strip_where $items Q_N 0]
        if {$mirror} {
            set qn_columns [lreverse $qn_columns]
        }
        set q_column [strip_where $items Q 0]

        # input gates above the strip
        foreach net {D D_N} {
            set in_y [gate_contact $type $at($net) $l $top top]
        }

        # hold gates: Q_N's on the input row, joined to the last Q_N column;
        # Q's one li pitch higher, joined to the Q column
        set qn_y [gate_contact $type $g_qn $l $top top "" 0 h]
        hwire li $g_qn [dict get $column [lindex $qn_columns end]] $qn_y $li_w
        column_to $pair [lindex $qn_columns end] $qn_y
        set q_y [gate_contact $type $g_q $l $top top "" [expr {[rule_nm licon.1] + [rule_nm li.3]}] h]
        hwire li [dict get $column $q_column] $g_q $q_y $li_w
        column_to $pair $q_column $q_y

        # metal1 runs inside the strips, NS, NH and NT at the heights of
        # stscl_buf's runs, clear of the chain tracks' via pads: NS and NH
        # from the pair strip to the clock strip, NT across the clock
        # strip, and Q_N's columns joined 0.40 above NT
        set run_ns [expr {$y0 + 330}]
        set run_nh [expr {$y0 + 930}]
        set run_nt [expr {$top - 820}]
        set run_qn [expr {$top - 420}]
        foreach net {NS NH} y [list $run_ns $run_nh] {
            set xs {}
            foreach strip [list $pair $clock] strip_items [list $items $clock_items] {
                foreach index [strip_where $strip_items $net 0] {
                    lappend xs [dict get $strip column $index]
                }
            }
            join_columns $xs $y
        }
        strip_join $clock $clock_items NT $run_nt
        set xs {}
        foreach index $qn_columns {
            lappend xs [dict get $column $index]
        }
        join_columns $xs $run_qn

        # tails on VN, VSS to the tap row, clock gates on a row each
        strip_tails $clock $clock_items $type $l $y0
        set rows [dict create]
        foreach net {CLK CLK_N} {
            set row_y [gate_row $clock $net top]
            set gates {}
            foreach index [strip_where $clock_items $net 1] {
                lappend gates [dict get $clock gate $index]
            }
            dict set rows $net [dict create y $row_y gates $gates]
        }

        # loads: Q_N's drain down onto the first column, Q's onto Q's hold
        # gate contact
        lassign [latch_load_sides $load] qn_side q_side
        set qn_side [mirror_side $qn_side $mirror]
        set q_side [mirror_side $q_side $mirror]
        set qn_x [dict get $column [lindex $qn_columns 0]]
        set drain [load_pfet $load [load_origin $load $qn_side $qn_x] $qn_side]
        column_to $pair [lindex $qn_columns 0] [dict get $drain bottom]
        set drain [load_pfet $load [load_origin $load $q_side $g_q] $q_side]
        vwire li $q_y [dict get $drain bottom] $g_q $li_w
        set wells {}
        foreach side [list $qn_side $q_side] x [list $qn_x $g_q] {
            lassign [load_reach $load $side] reach_left reach_right
            lappend wells [list [expr {$x - $reach_left}] [expr {$x + $reach_right}]]
        }

        set q_x [dict get $column $q_column]
        return [dict create left $x0 right $right \
            terminal [dict create D [list $at(D) $in_y] D_N [list $at(D_N) $in_y] \
                Q [list $q_x $q_y] Q_N [list $qn_x $q_y]] \
            output [dict create Q $q_x Q_N [dict get $column [lindex $qn_columns end]]] \
            clock $rows wells $wells]
    }

    # x0 of a load whose drain column stands at x
    proc load_origin {load side x} {
        set enclose [rule_nm difftap.8]
        return [expr {$x - [lindex [load_reach $load $side] 0] + $enclose}]
    }

    # columns at xs joined by a metal1 run at y
    proc join_columns {xs y} {
        if {[llength $xs] < 2} {
            error "a metal1 run joins two columns or more, not [llength $xs]"
        }
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        foreach x $xs {
            vias $x $y li m1 h
        }
        set xs [lsort -integer $xs]
        hwire m1 [lindex $xs 0] [lindex $xs end] $y $wire
    }

    # a metal2 pin from 0.14 above the VP track to the top edge, centred on
    # a site's centre line at x, as IBIAS and VREF of stscl_bias
    proc top_pin {x} {
        set site [frame site]
        if {($x - $site / 2) % $site} {
            error "a top pin at $x nm is off the centre lines of the $site nm sites"
        }
        set low [expr {[frame vp] + [frame track] / 2 + [rule_nm met2.2]}]
        vwire m2 $low [frame height] $x [frame track]
        return $low
    }

    # the site centre line nearest the middle of xs
    proc nearest_line {xs} {
        set site [frame site]
        set xs [lsort -integer $xs]
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        return [expr {$site / 2 + int(round(($middle - $site / 2.0) / $site)) * $site}]
    }

    # the site centre line nearest the middle of xs, within them
    proc centre_line {xs} {
        set xs [lsort -integer $xs]
        set x [nearest_line $xs]
        if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
            error "no site centre line between [lindex $xs 0] and [lindex $xs end] nm"
        }
        return $x
    }

    # =======================================================================
    #  The slice
    # =======================================================================

    # One latch body of drive 1. D and D_N come in on the left chain pieces
    # down the input gates in li, as in stscl_buf; Q and Q_N leave on the
    # right pieces from their columns. CLK and CLK_N rise in metal1 from
    # their gate rows to metal2 pins at the top edge.
    proc stscl_latch {} {
        set cell stscl_latch
        begin_cell $cell
        set keepout [frame keepout]
        set height  [frame height]
        set half    [expr {[rule_nm licon.1] / 2}]
        set wire    [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set via_half [expr {[lindex [pad_size m2 via1 h] 0] / 2}]

        set body [latch_body $cell [latch_x0 $cell [frame well_side] $keepout]]
        set width [sites_for [expr {[dict get $body right] + $keepout}]]

        # inputs: li over each input gate from its contact to its chain track
        foreach net {D D_N} track {chain_hi chain_lo} {
            lassign [dict get $body terminal $net] gx pcy
            set ty [track_y $track]
            vwire li [expr {$ty - $half}] [expr {$pcy + $half + [rule_nm li.5]}] $gx [rule_nm li.1]
            vias $gx $ty li m2 h
            set end($net) [expr {$gx + $via_half}]
        }

        # outputs from their columns
        foreach net {Q Q_N} track {chain_hi chain_lo} {
            set x [dict get $body output $net]
            vias $x [track_y $track] li m2 h
            set start($net) [expr {$x - $via_half}]
        }

        # Clocks: a metal1 riser from the gate row to a pin at the top edge.
        # A row that spans no site centre line, as the lone CLK gate does,
        # runs on in li to the nearest one.
        foreach net {CLK CLK_N} {
            set row [dict get $body clock $net]
            set gates [lsort -integer [dict get $row gates]]
            set x [nearest_line $gates]
            set y [dict get $row y]
            if {$x < [lindex $gates 0] || $x > [lindex $gates end]} {
                hwire li [expr {min($x, [lindex $gates 0])}] [expr {max($x, [lindex $gates end])}] $y [rule_nm li.1]
            }
            set low [top_pin $x]
            set via_y [expr {$low + [lindex [pad_size m2 via1 v] 1] / 2}]
            vias $x $y li m1 v
            vwire m1 $y $via_y $x $wire
            vias $x $via_y m1 m2 v 1
            set pin($net) $x
        }

        # frame
        frame_rails 0 $width
        frame_taps $keepout [expr {$width - $keepout}]
        frame_track vn 0 $width
        frame_track vp 0 $width
        frame_track chain_hi 0 $end(D)
        frame_track chain_lo 0 $end(D_N)
        frame_track chain_hi $start(Q) $width
        frame_track chain_lo $start(Q_N) $width

        # ports, in the schematic's order
        track_port D   chain_hi 0 $end(D) 1 signal input
        track_port D_N chain_lo 0 $end(D_N) 2 signal input
        set pin_half [expr {[frame track] / 2}]
        foreach net {CLK CLK_N} order {3 4} {
            port_label $net m2 [expr {$pin($net) - $pin_half}] $low [expr {$pin($net) + $pin_half}] $height \
                $order signal input
        }
        track_port Q   chain_hi $start(Q) $width 5 signal output
        track_port Q_N chain_lo $start(Q_N) $width 6 signal output
        track_port VN  vn 0 $width 7 signal input
        track_port VP  vp 0 $width 8 signal input
        rail_ports 0 $width 9 10

        frame_check $width
        return [end_cell $cell $width]
    }
}
