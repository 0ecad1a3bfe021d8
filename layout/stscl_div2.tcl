# ---------------------------------------------------------------------------
#  stscl_div2.tcl    divide-by-two: master and slave latch bodies, lanes between them
# ---------------------------------------------------------------------------

namespace eval slice {

    # Nets of each latch by role, {D D_N} {CLK CLK_N} {Q Q_N}, as on the
    # XMASTER and XSLAVE lines of cells/stscl_div2.cdl. The wiring follows
    # these names alone, so exchanging two of them redraws the divider.
    variable div2_latches {
        {master  {Q_N Q}  {CLK_N CLK}  {M M_N}}
        {slave   {M M_N}  {CLK CLK_N}  {Q Q_N}}
    }

    # one metal2 lane per net above the chain tracks, the lowest first
    variable div2_lanes {CLK CLK_N Q Q_N M M_N}

    # ports on chain pieces, in the schematic's order: net, track and edge
    variable div2_ports {
        {CLK    chain_hi  left}
        {CLK_N  chain_lo  left}
        {Q      chain_hi  right}
        {Q_N    chain_lo  right}
    }

    # lanes: the lowest lane's centre and the pitch, in nm
    variable lane_low   6600
    variable lane_pitch 560

    # roles of a latch's nets, in the order of its entry
    variable latch_roles {D D_N CLK CLK_N Q Q_N}

    # =======================================================================
    #  Nets and lanes, free of Magic
    # =======================================================================

    # Centre of lane index, which keeps met2.2 to the VP track.
    proc lane_y {index} {
        variable lane_low
        variable lane_pitch
        if {![string is integer -strict $index] || $index < 0} {
            error "a lane index is a whole number of at least 0, not '$index'"
        }
        set y [expr {$lane_low + $index * $lane_pitch}]
        set half [expr {[frame track] / 2}]
        set ceiling [expr {[frame vp] - $half - [rule_nm met2.2] - $half}]
        if {$y > $ceiling} {
            error "lane $index at $y nm is above [expr {$ceiling / 1000.0}] um, within met2.2 of the VP track"
        }
        return $y
    }

    # The table's nets checked against the lanes and the ports. Returns
    # {latch role net} for every role of every latch.
    proc div2_nets {latches lanes ports} {
        variable latch_roles
        if {![llength $latches]} {
            error "the divider has no latches"
        }
        if {[llength [lsort -unique $lanes]] != [llength $lanes]} {
            error "a net has two lanes in {$lanes}"
        }
        set found {}
        set names {}
        set count [dict create]
        foreach entry $latches {
            if {[llength $entry] != 4} {
                error "a latch entry is {name {D D_N} {CLK CLK_N} {Q Q_N}}, not {$entry}"
            }
            set name [lindex $entry 0]
            if {$name in $names} {
                error "two latches are named $name"
            }
            lappend names $name
            set nets {}
            foreach pair [lrange $entry 1 end] {
                if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
                    error "latch $name has {$pair} where it needs two different nets"
                }
                lappend nets {*}$pair
            }
            foreach role $latch_roles net $nets {
                if {$net ni $lanes} {
                    error "net $net of latch $name has no lane"
                }
                lappend found [list $name $role $net]
                dict incr count $net
            }
        }
        foreach port $ports {
            lassign $port net track side
            if {[llength $port] != 3 || $net ni $lanes || $track ni {chain_hi chain_lo} || $side ni {left right}} {
                error "a port is {net chain_hi|chain_lo left|right} with a net that has a lane, not {$port}"
            }
            dict incr count $net
        }
        foreach net $lanes {
            if {![dict exists $count $net] || [dict get $count $net] < 2} {
                error "net $net joins fewer than two points"
            }
        }
        return $found
    }

    # =======================================================================
    #  Wiring
    # =======================================================================

    # A net's lane and its drops. Each point is {x y kind}: an li point of a
    # latch (kind li) or a chain piece's via (kind m2). Each drop rises or
    # falls in metal1 from its point to the lane, which joins the drops in
    # metal2. Returns the lane's rectangle.
    proc lane_net {y points} {
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set via_half [expr {[lindex [pad_size m2 via1 h] 0] / 2}]
        set xs {}
        foreach point $points {
            lassign $point x py kind
            switch -- $kind {
                li { vias $x $py li m1 v }
                m2 { vias $x $py m1 m2 h 1 }
                default { error "no drop from a point of kind '$kind'" }
            }
            vwire m1 $py $y $x $wire
            vias $x $y m1 m2 h 1
            lappend xs $x
        }
        set xs [lsort -integer $xs]
        set half [expr {[frame track] / 2}]
        set rect [list [expr {[lindex $xs 0] - $via_half}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + $via_half}] [expr {$y + $half}]]
        rect m2 {*}$rect
        return $rect
    }

    # =======================================================================
    #  The slice
    # =======================================================================

    # Two latch bodies of stscl_div2's sizes side by side, in the table's
    # order, with the port drops outside them: on the left the risers from
    # the left chain pieces, on the right those from the right pieces. Every
    # net of the table runs on its own lane; each latch's D, D_N, Q and Q_N
    # drop to their lanes from their li points, CLK and CLK_N from the middle
    # gate of their rows. The wells keep the outer margin from both edges,
    # since dividers end rows beside kit cells.
    proc stscl_div2 {} {
        variable div2_latches
        variable div2_lanes
        variable div2_ports
        set cell stscl_div2
        set nets [div2_nets $div2_latches $div2_lanes $div2_ports]

        begin_cell $cell
        set keepout [frame keepout]
        set via_half [expr {[lindex [pad_size m1 via1 h] 0] / 2}]
        set pad_half [expr {[lindex [pad_size m1 mcon h] 0] / 2}]
        set space [rule_nm met1.2]
        set step [expr {2 * $via_half + $space}]
        set points [dict create]
        set piece [dict create]

        # risers of the left ports, the first at the keep-out
        set x [expr {$keepout + $via_half}]
        set m1_left $keepout
        foreach port $div2_ports {
            lassign $port net track side
            if {$side eq "left"} {
                dict lappend points $net [list $x [track_y $track] m2]
                dict set piece $net [list $track 0 [expr {$x + $via_half}]]
                set m1_left [expr {$x + $via_half + $space}]
                incr x $step
            }
        }

        # latch bodies
        set x0 [latch_x0 $cell [frame well_outer] $m1_left]
        foreach entry $div2_latches {
            set body [latch_body $cell $x0]
            foreach role {D D_N Q Q_N} net [concat [lindex $entry 1] [lindex $entry 3]] {
                dict lappend points $net [concat [dict get $body terminal $role] li]
            }
            foreach role {CLK CLK_N} net [lindex $entry 2] {
                set row [dict get $body clock $role]
                set gates [dict get $row gates]
                dict lappend points $net [list [lindex $gates [expr {[llength $gates] / 2}]] [dict get $row y] li]
            }
            set right [dict get $body right]
            set x0 [expr {$right + [rule_nm difftap.3]}]
        }

        # risers of the right ports, clear of the last body's column pads
        set column_offset [expr {[end_diffusion] - [rule_nm licon.11] - [rule_nm licon.1] / 2}]
        set x [expr {$right - $column_offset + $pad_half + $space + $via_half}]
        set last [expr {$right - $via_half}]
        foreach port $div2_ports {
            lassign $port net track side
            if {$side eq "right"} {
                dict lappend points $net [list $x [track_y $track] m2]
                dict set piece $net [list $track [expr {$x - $via_half}] right]
                set last $x
                incr x $step
            }
        }
        set width [sites_for [expr {$last + $via_half + $keepout}]]

        # lanes, and the master's outputs named
        set lane [dict create]
        set index 0
        foreach net $div2_lanes {
            dict set lane $net [lane_net [lane_y $index] [dict get $points $net]]
            incr index
        }
        foreach net {M M_N} {
            net_label $net m2 {*}[dict get $lane $net]
        }

        # frame
        frame_rails 0 $width
        frame_taps $keepout [expr {$width - $keepout}]
        frame_track vn 0 $width
        frame_track vp 0 $width
        foreach port $div2_ports {
            lassign [dict get $piece [lindex $port 0]] track x1 x2
            if {$x2 eq "right"} { set x2 $width }
            frame_track $track $x1 $x2
        }

        # ports, in the schematic's order
        set order 0
        foreach port $div2_ports {
            lassign [dict get $piece [lindex $port 0]] track x1 x2
            if {$x2 eq "right"} { set x2 $width }
            set direction [expr {[lindex $port 2] eq "left" ? "input" : "output"}]
            track_port [lindex $port 0] $track $x1 $x2 [incr order] signal $direction
        }
        track_port VN vn 0 $width [incr order] signal input
        track_port VP vp 0 $width [incr order] signal input
        rail_ports 0 $width [incr order] [incr order]

        frame_check $width [frame well_outer] [frame well_outer]
        return [end_cell $cell $width]
    }
}
