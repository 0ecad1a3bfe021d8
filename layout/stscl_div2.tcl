# ---------------------------------------------------------------------------
#  stscl_div2.tcl    divide-by-two: two latch bodies face to face, short joins
# ---------------------------------------------------------------------------

namespace eval slice {

    # Nets of each latch by role, {D D_N} {CLK CLK_N} {Q Q_N}, as on the
    # XMASTER and XSLAVE lines of cells/stscl_div2.cdl. The wiring follows
    # these names alone, so exchanging two of them redraws the divider.
    variable div2_latches {
        {master  {Q_N Q}  {CLK_N CLK}  {M M_N}}
        {slave   {M M_N}  {CLK CLK_N}  {Q Q_N}}
    }

    # metal2 lanes, net and centre height in um, the lowest first: the
    # joins between the pair strips low, the clock lanes well above them
    variable div2_lanes {
        {M      5.775}
        {Q_N    6.335}
        {M_N    6.895}
        {Q      7.735}
        {CLK    10.50}
        {CLK_N  11.60}
    }

    # Ports on chain pieces, in the schematic's order: net, track, edge and
    # how the piece meets its net. A lane piece ends at a riser up to the
    # net's lane; a column piece runs from the right edge to the output
    # column of the latch that drives the net, as in stscl_latch.
    variable div2_ports {
        {CLK    chain_hi  left   lane}
        {CLK_N  chain_lo  left   lane}
        {Q      chain_hi  right  lane}
        {Q_N    chain_lo  right  column}
    }

    # roles of a latch's nets, in the order of its entry
    variable latch_roles {D D_N CLK CLK_N Q Q_N}

    # =======================================================================
    #  Nets and lanes, free of Magic
    # =======================================================================

    # The lane table checked: every height on the grid, the lanes a
    # track's width and met2.2 apart, the lowest clear of the chain high
    # track, the highest clear of the VP track. Returns {net y} in nm.
    proc lane_heights {lanes} {
        set half [expr {[frame track] / 2}]
        set pitch [expr {[frame track] + [rule_nm met2.2]}]
        set floor [expr {[frame chain_hi] + $pitch}]
        set ceiling [expr {[frame vp] - $pitch}]
        if {![llength $lanes]} {
            error "the divider has no lanes"
        }
        set heights [dict create]
        set below ""
        foreach lane $lanes {
            if {[llength $lane] != 2} {
                error "a lane is {net height}, not {$lane}"
            }
            lassign $lane net height
            if {[dict exists $heights $net]} {
                error "a net has two lanes: $net"
            }
            check_number "the height of lane $net" $height
            check_grid "the height of lane $net" $height
            set y [nm $height]
            if {$y < $floor} {
                error "lane $net at $height um is below [expr {$floor / 1000.0}] um, within met2.2 of the chain high track"
            }
            if {$y > $ceiling} {
                error "lane $net at $height um is above [expr {$ceiling / 1000.0}] um, within met2.2 of the VP track"
            }
            if {$below ne "" && $y - $below < $pitch} {
                error "lane $net at $height um stands less than [expr {$pitch / 1000.0}] um above the lane below it"
            }
            dict set heights $net $y
            set below $y
        }
        return $heights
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
        set outputs {}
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
            lappend outputs {*}[lindex $entry 3]
        }
        if {[llength $latches] != 2} {
            error "the divider faces two latch bodies, not [llength $latches]"
        }
        foreach port $ports {
            lassign $port net track side kind
            if {[llength $port] != 4 || $net ni $lanes || $track ni {chain_hi chain_lo}
                    || $side ni {left right} || $kind ni {lane column}} {
                error "a port is {net chain_hi|chain_lo left|right lane|column} with a net that has a lane, not {$port}"
            }
            if {$kind eq "column" && ($side ne "right" || $net ni $outputs)} {
                error "port $net is a column piece, which needs the right edge and a net that a latch drives"
            }
            if {$kind eq "lane"} {
                dict incr count $net
            }
        }
        foreach net $lanes {
            if {![dict exists $count $net] || [dict get $count $net] < 2} {
                error "net $net joins fewer than two points"
            }
        }
        return $found
    }

    # Points of different nets, as {net {x y kind}}, must stand a drop's
    # pitch apart in x, so that a drop passes another's via pads at any
    # height. Returns the pitch.
    proc check_drops {points} {
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set pad [lindex [pad_size m1 via1 h] 0]
        set pitch [expr {($pad + $wire) / 2 + [rule_nm met1.2]}]
        set flat {}
        dict for {net list} $points {
            foreach point $list {
                lappend flat [list [lindex $point 0] $net]
            }
        }
        set flat [lsort -integer -index 0 $flat]
        for {set i 1} {$i < [llength $flat]} {incr i} {
            lassign [lindex $flat [expr {$i - 1}]] x1 net1
            for {set j $i} {$j < [llength $flat]} {incr j} {
                lassign [lindex $flat $j] x2 net2
                if {$x2 - $x1 >= $pitch} {
                    break
                }
                if {$net1 ne $net2} {
                    error "drops of $net1 and $net2 stand [expr {$x2 - $x1}] nm apart, under the $pitch nm pitch"
                }
            }
        }
        return $pitch
    }

    # =======================================================================
    #  Wiring
    # =======================================================================

    # A net's lane and its drops. Each point is {x y kind}: an li point of a
    # latch (kind li) or a chain piece's via (kind m2). Each drop rises in
    # metal1 from its point to the lane, which joins the drops in metal2; a
    # point at the lane's own height takes its via1 on its contact. Returns
    # the lane's rectangle.
    proc lane_net {y points} {
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set via_half [expr {[lindex [pad_size m2 via1 h] 0] / 2}]
        set xs {}
        foreach point $points {
            lassign $point x py kind
            if {$kind ni {li m2}} {
                error "no drop from a point of kind '$kind'"
            }
            if {$py > $y} {
                error "a drop from $py nm would fall to its lane at $y nm"
            }
            if {$kind eq "li"} {
                vias $x $py li m1 v
            } else {
                vias $x $py m1 m2 h 1
            }
            if {$py < $y} {
                vwire m1 $py $y $x $wire
            }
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

    # The gate of a clock row nearest x, where the row's drop stands.
    proc nearest_gate {gates x} {
        if {![llength $gates]} {
            error "a clock row has no gates"
        }
        set best [lindex $gates 0]
        foreach gate $gates {
            if {abs($gate - $x) < abs($best - $x)} {
                set best $gate
            }
        }
        return $best
    }

    # Least x0 of a plain body beside a mirrored one: diffusion spacing
    # between the strips, nwell.2a between the facing load wells, and
    # met1.2 between the facing column pads.
    proc facing_x0 {cell mirrored} {
        set offset [expr {[end_diffusion] - [rule_nm licon.11] - [rule_nm licon.1] / 2}]
        set pad_half [expr {[lindex [pad_size m1 mcon h] 0] / 2}]
        set right [dict get $mirrored right]
        set well_right [lindex [lsort -integer -index 1 [dict get $mirrored wells]] end 1]
        set m1_right [expr {$right - $offset + $pad_half + [rule_nm met1.2]}]
        set x0 [latch_x0 $cell [expr {$well_right + [rule_nm nwell.2a]}] $m1_right]
        return [expr {max($x0, $right + [rule_nm difftap.3])}]
    }

    # The table's first latch mirrored at the left, its second plain at the
    # right, so that the pair strips face each other and the joins of the
    # master's outputs and of the feedback stay between them. Every net
    # runs on its own lane, only as long as its points: each latch's D,
    # D_N, Q and Q_N drop to their lanes from their li points, CLK and
    # CLK_N from the gate of their rows nearest the middle. The risers of
    # the lane ports stand outside the bodies, the column ports run along
    # their tracks as stscl_latch's outputs do. The wells keep the outer
    # margin from both edges, since dividers end rows beside kit cells.
    proc stscl_div2 {} {
        variable div2_latches
        variable div2_lanes
        variable div2_ports
        set cell stscl_div2
        set heights [lane_heights $div2_lanes]
        div2_nets $div2_latches [dict keys $heights] $div2_ports

        begin_cell $cell
        set keepout [frame keepout]
        set via_half [expr {[lindex [pad_size m1 via1 h] 0] / 2}]
        set pad_half [expr {[lindex [pad_size m1 mcon h] 0] / 2}]
        set m2_half [expr {[lindex [pad_size m2 via1 h] 0] / 2}]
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

        # latch bodies, the pair strips face to face
        set master [latch_body $cell [latch_x0 $cell [frame well_outer] $m1_left 1] 1]
        set slave [latch_body $cell [facing_x0 $cell $master]]
        set middle [expr {([dict get $master right] + [dict get $slave left]) / 2}]
        set drivers [dict create]
        foreach entry $div2_latches body [list $master $slave] {
            foreach role {D D_N Q Q_N} net [concat [lindex $entry 1] [lindex $entry 3]] {
                dict lappend points $net [concat [dict get $body terminal $role] li]
            }
            foreach role {CLK CLK_N} net [lindex $entry 2] {
                set row [dict get $body clock $role]
                dict lappend points $net [list [nearest_gate [dict get $row gates] $middle] [dict get $row y] li]
            }
            foreach role {Q Q_N} net [lindex $entry 3] {
                dict set drivers $net [dict get $body output $role]
            }
        }
        set right [dict get $slave right]

        # right ports: risers clear of the slave's column pads, or vias on
        # the driving latch's output columns
        set column_offset [expr {[end_diffusion] - [rule_nm licon.11] - [rule_nm licon.1] / 2}]
        set x [expr {$right - $column_offset + $pad_half + $space + $via_half}]
        set last $right
        foreach port $div2_ports {
            lassign $port net track side kind
            if {$side ne "right"} {
                continue
            }
            if {$kind eq "column"} {
                set column [dict get $drivers $net]
                vias $column [track_y $track] li m2 h
                dict set piece $net [list $track [expr {$column - $m2_half}] right]
            } else {
                dict lappend points $net [list $x [track_y $track] m2]
                dict set piece $net [list $track [expr {$x - $via_half}] right]
                set last [expr {$x + $via_half}]
                incr x $step
            }
        }
        set width [sites_for [expr {$last + $keepout}]]

        # lanes, and the master's outputs named
        check_drops $points
        set lane [dict create]
        dict for {net y} $heights {
            dict set lane $net [lane_net $y [dict get $points $net]]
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
