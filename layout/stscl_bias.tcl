# ---------------------------------------------------------------------------
#  stscl_bias.tcl    replica bias slice: replicas, two amplifiers, stacked MIMs
# ---------------------------------------------------------------------------

namespace eval slice {

    # =======================================================================
    #  Replicas
    # =======================================================================

    # A gate's stack on one diffusion, mirrored about its VSS column:
    # top | pair | n1 | stack | n2 | tail | VSS | tail | n2 | stack | n1
    # with the gate's own stack and tail finger counts. The pair and stack
    # gates are tied to VDD, the tails to VN, and the inner nodes carry the
    # names n1 and n2. Returns the top column's x.
    proc replica {x0 n1 n2} {
        set strip_size [strip_size stscl_bias]
        dict with strip_size {}
        lassign [mirrored {TOP VDD} [strip_side N1 N2 $stack_sides $tail_sides]] items centre

        set y0 [expr {[frame chain_centre] - $finger / 2}]
        set strip [fet_strip $type $x0 $y0 $finger $l $items]
        set top [dict get $strip top]

        # tails on VN, VSS to the tap row, pair and stack gates to VDD
        strip_tails $strip $items $type $l $y0
        strip_vdd_gates $strip $items $centre $type $l v

        # inner nodes, joined across the strip
        strip_join $strip $items N2 [expr {$y0 + 930}]
        strip_join $strip $items N1 [expr {$top - 820}]
        column_label $n1 $strip [lindex [strip_where $items N1 0] 0]
        column_label $n2 $strip [lindex [strip_where $items N2 0] 0]
        return [dict get $strip column 0]
    }

    # =======================================================================
    #  Strip helpers
    # =======================================================================

    # a net name on a column's li strap
    proc column_label {name strip index} {
        set x [dict get $strip column $index]
        set half [expr {[rule_nm li.1] / 2}]
        lassign [dict get $strip strap $index] y1 y2
        net_label $name li [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # Fingers of one device in a strip, a device being its size's role and
    # its gate and two diffusion nets: their count must be the role's nf.
    proc strip_fingers {cell device items} {
        return [rows_fingers $cell $device [list $items]]
    }

    # The same over the item lists of several rows, which hold the role's
    # nf fingers between them.
    proc rows_fingers {cell device rows} {
        lassign $device role gate source drain
        set size [size $cell $role]
        set found 0
        foreach items $rows {
            for {set index 1} {$index < [llength $items]} {incr index 2} {
                set ends [list [lindex $items [expr {$index - 1}]] [lindex $items [expr {$index + 1}]]]
                if {[lindex $items $index] eq $gate && [lsort $ends] eq [lsort [list $source $drain]]} {
                    incr found
                }
            }
        }
        if {$found != [dict get $size nf]} {
            set where [expr {[llength $rows] == 1 ? "the strip holds" : "the rows hold"}]
            error "$where $found fingers of $role on $gate, $source and $drain, not [dict get $size nf]"
        }
        return $size
    }

    # a device's finger against the first device's, in one strip or array
    proc shared_finger {first device size name where} {
        foreach key {type finger l} {
            if {[dict get $size $key] ne [dict get $first $key]} {
                error "[lindex $device 0] does not share the $key of $name in one $where"
            }
        }
    }

    # A strip of one device's fingers, or of several devices' that share the
    # strip's transistor type, finger width and length.
    proc role_strip {cell devices x0 y0 items} {
        set first [size $cell [lindex $devices 0 0]]
        foreach device $devices {
            shared_finger $first $device [strip_fingers $cell $device $items] [lindex $devices 0 0] strip
        }
        set strip [fet_strip [dict get $first type] $x0 $y0 [dict get $first finger] [dict get $first l] $items]
        return [dict merge $strip [dict create type [dict get $first type] l [dict get $first l] items $items]]
    }

    # Rows of fingers stacked upwards from y0, diffusion spacing apart, each
    # row {offset items} with offset the number of leading gates it lacks
    # against x0. The devices must share one finger size over all the rows.
    # Returns the rows' strips, the lowest first.
    proc role_rows {cell devices x0 y0 rows} {
        set lists {}
        foreach row $rows {
            lassign $row offset items
            if {![string is integer -strict $offset] || $offset < 0} {
                error "a row's offset must be a whole number of gates, not '$offset'"
            }
            lappend lists $items
        }
        set first [size $cell [lindex $devices 0 0]]
        foreach device $devices {
            shared_finger $first $device [rows_fingers $cell $device $lists] [lindex $devices 0 0] array
        }
        dict with first {}
        set pitch [expr {$l + [inner_diffusion]}]
        set strips {}
        set y $y0
        foreach row $rows {
            lassign $row offset items
            set strip [fet_strip $type [expr {$x0 + $offset * $pitch}] $y $finger $l $items]
            set strip [dict merge $strip [dict create type $type l $l items $items offset $offset]]
            if {[llength $strips]} {
                stack_join [lindex $strips end] $strip
            }
            lappend strips $strip
            set y [expr {$y + $finger + [rule_nm difftap.3]}]
        }
        return $strips
    }

    # An upper row's gates run on in poly to the gates below them, which
    # must carry the same net, and its columns are joined in li to those
    # below them of the same net.
    proc stack_join {lower upper} {
        set shift [expr {2 * ([dict get $upper offset] - [dict get $lower offset])}]
        set below_items [dict get $lower items]
        set items [dict get $upper items]
        set half_l [expr {[dict get $upper l] / 2}]
        set half [expr {[rule_nm li.1] / 2}]
        for {set index 0} {$index < [llength $items]} {incr index} {
            set below [expr {$index + $shift}]
            if {$below < 0 || $below >= [llength $below_items]} {
                continue
            }
            set net [lindex $items $index]
            set under [lindex $below_items $below]
            if {$index % 2} {
                if {$under ne $net} {
                    error "gate $net of an upper row stands over gate $under"
                }
                set gx [dict get $upper gate $index]
                if {$gx != [dict get $lower gate $below]} {
                    error "gate $index of an upper row is off the gate below it"
                }
                rect poly [expr {$gx - $half_l}] [dict get $lower top] [expr {$gx + $half_l}] [dict get $upper bottom]
            } elseif {$under eq $net} {
                set x [dict get $upper column $index]
                rect li [expr {$x - $half}] [lindex [dict get $lower strap $below] 1] \
                    [expr {$x + $half}] [lindex [dict get $upper strap $index] 0]
            }
        }
    }

    # Gates of one net contacted on one side and joined in li from x1 to x2
    # (default: the first and the last of them). Returns the contacts' y.
    proc gate_row {strip net side {x1 ""} {x2 ""}} {
        set items [dict get $strip items]
        set edge [dict get $strip [expr {$side eq "top" ? "top" : "bottom"}]]
        set xs {}
        foreach index [strip_where $items $net 1] {
            set gx [dict get $strip gate $index]
            set y [gate_contact [dict get $strip type] $gx [dict get $strip l] $edge $side "" 0 h]
            lappend xs $gx
        }
        if {$x1 eq ""} { set x1 [lindex $xs 0] }
        if {$x2 eq ""} { set x2 [lindex $xs end] }
        if {$x1 != $x2} {
            hwire li $x1 $x2 $y [rule_nm li.1]
        }
        return $y
    }

    # the highest diffusion edge of some strips
    proc highest_top {strips} {
        if {![llength $strips]} {
            error "no strips to take the highest top of"
        }
        set top ""
        foreach strip $strips {
            if {![dict exists $strip top] || ![string is integer -strict [dict get $strip top]]} {
                error "a strip has no top edge in nm: $strip"
            }
            if {$top eq "" || [dict get $strip top] > $top} {
                set top [dict get $strip top]
            }
        }
        return $top
    }

    # x of a strip's column
    proc column_x {strip index} {
        return [dict get $strip column $index]
    }

    # li from a column's strap to y, above or below the strap
    proc column_to {strip index y} {
        lassign [dict get $strip strap $index] s1 s2
        set x [column_x $strip $index]
        set half [expr {[rule_nm licon.1] / 2}]
        if {$y > $s2} {
            vwire li $s2 [expr {$y + $half}] $x [rule_nm li.1]
        } elseif {$y < $s1} {
            vwire li [expr {$y - $half}] $s1 $x [rule_nm li.1]
        }
        return $x
    }

    # li from a column up to the VDD rail, with its contacts to the rail
    proc column_vdd {strip index} {
        set y [frame vdd_contact]
        set x [column_to $strip $index $y]
        vias $x $y li m1 h
    }

    # an mcon on a column at y, with its metal1 pad
    proc column_contact {strip index y} {
        set x [column_x $strip $index]
        vias $x $y li m1 v
        return $x
    }

    # A vertical n-tap of the VDD well at x, strapped up to the VDD rail.
    proc well_tap {x y1 y2} {
        set half [expr {([rule_nm licon.1] + 2 * [rule_nm licon.5a]) / 2}]
        lassign [tap ntap [expr {$x - $half}] $y1 [expr {$x + $half}] $y2] s1 t1 s2 t2
        set rail_y [frame vdd_contact]
        vwire li $t2 [expr {$rail_y + [rule_nm licon.1] / 2}] $x [rule_nm li.1]
        vias $x $rail_y li m1 h
    }

    # A metal1 route through the points given, each leg horizontal or vertical.
    proc m1_route {points} {
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set half [expr {$wire / 2}]
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            if {$y1 == $y2} {
                rect m1 [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
            } elseif {$x1 == $x2} {
                rect m1 [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
            } else {
                error "metal1 leg from $x1 $y1 to $x2 $y2 is not straight"
            }
        }
    }

    # =======================================================================
    #  Capacitor helpers
    # =======================================================================

    # via4 between a metal4 island and metal5 at x y, without the metal5 pad
    proc via4_at {x y} {
        set size [cut_size via4]
        pad via4 $x $y $size $size
    }

    # The metal4 island, via4 and metal5 tab that join a top plate of metal5
    # to the metal3 below it at x y, with the stack down to metal1. The
    # metal5 tab runs from x_plate to the island.
    proc bottom_link {x y x_plate} {
        vias $x $y m1 m4 h 1
        via4_at $x $y
        set reach [expr {[cut_size via4] / 2 + [rule_nm met5.3] - [rule_nm via4.4]}]
        set half [expr {[rule_nm met5.1] / 2}]
        set x1 [expr {min($x_plate, $x - $reach)}]
        set x2 [expr {max($x_plate, $x + $reach)}]
        rect m5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # =======================================================================
    #  The slice
    # =======================================================================

    # Device rows, from the left. NMOS strips of 4 um fingers, level with a
    # buffer's strip, and the start-up mirror's 1 um fingers at the foot:
    #   VP replica | VP output and mirror | VN copy and diode | start-up mirror
    #   | VN mirror | VN replica
    # PMOS in one VDD well above them, gates contacted below:
    #   VP pair | XAPT | XAPS | XMBD | XANZ | XANT | XANP and XANQ | start-up
    #   | VN pair
    # with XANP and XANQ in two rows of one finger size, and the VP load in
    # its own well over the VP replica's top column.
    # Drains go down to the NMOS in metal1 and up to metal1 tracks over the
    # PMOS, which also reach the capacitors' via stacks.
    proc stscl_bias {} {
        set cell    stscl_bias
        set load    [size $cell load]

        begin_cell $cell
        set height  [frame height]
        set keepout [frame keepout]
        set half    [expr {[rule_nm licon.1] / 2}]
        set liw     [rule_nm li.1]
        set plate   [rule_nm capm.3]

        # ---- positions ------------------------------------------------------

        # lower left corners of the strips, in nm
        set x_vp_replica  1640
        set x_vp_amp      13900
        set x_copy        30100
        set x_start_nmos  50100
        set x_vn_amp      59700
        set x_vn_replica  68240
        set x_vp_pair     4900
        set x_xapt        23500
        set x_xaps        26500
        set x_xmbd        36400
        set x_xanz        39450
        set x_xant        42500
        set x_mirror      45860
        set x_start       57440
        set x_vn_pair     60540

        # n-taps of the VDD well, and its extent
        set taps          {4425 23075 45465 56785 78345}
        set well_x        {4120 78650}

        # metal1 lines in the channel between the rows, the PMOS drains'
        # contacts, li joins over the PMOS and metal1 lines above them
        set channel_a     5400
        set channel_b     5850
        set low           6600
        set line_zn       9900
        set join_y        10600
        set line_a        10750
        set line_on       11150
        set line_vref     11850
        set line_ibias    12750

        # P2's li run over the start-up mirror
        set p2_bridge     4500

        # ---- NMOS row -------------------------------------------------------

        set n_finger [dict get [size $cell tail] finger]
        set n_y0 [expr {[frame chain_centre] - $n_finger / 2}]

        # VP replica with its load over its top column
        set nx_x [replica $x_vp_replica NP1 NP2]
        set drain [load_pfet $load $x_vp_replica left]
        if {[dict get $drain x] != $nx_x} {
            error "the VP replica's load does not stand over its top column"
        }
        vwire li [frame chain_centre] [dict get $drain bottom] $nx_x $liw
        net_label NX li [expr {$nx_x - $liw / 2}] [frame chain_centre] [expr {$nx_x + $liw / 2}] [dict get $drain bottom]

        # VP output XAPO and mirror XAPM, XAPD on one diffusion
        set items {VSS}
        for {set n 1} {$n <= 8} {incr n} {
            lappend items OP [expr {$n % 2 ? "VP" : "VSS"}]
        }
        lappend items DP OP DP VSS DP DP DP VSS
        set vp_amp [role_strip $cell {{vp_sink OP VP VSS} {amp_mirror DP OP VSS} {amp_mirror DP DP VSS}} \
                        $x_vp_amp $n_y0 $items]

        # VN copy XMBS, XMBT and VN diode XANL on one diffusion
        set items {VSS VN BC VDD PB VDD BC VN VSS}
        for {set n 1} {$n <= 18} {incr n} {
            lappend items VN [expr {$n % 2 ? "VN" : "VSS"}]
        }
        set copy [role_strip $cell {{copy_stack VDD PB BC} {copy_tail VN BC VSS} {vn_diode VN VN VSS}} \
                      $x_copy $n_y0 $items]

        # start-up mirror XSUD, XSUK on one diffusion, at the foot of the row
        set start_nmos [role_strip $cell {{start_diode KD KD VSS} {start_sink KD PB VSS}} \
                            $x_start_nmos $n_y0 {KD KD VSS KD PB KD VSS KD PB KD VSS}]

        # VN mirror XAND, XANM and VN sink XANO on one diffusion
        set items {P2 ON VSS DN DN DN VSS DN ON DN VSS ON P2}
        set vn_amp [role_strip $cell {{amp_mirror DN DN VSS} {amp_mirror DN ON VSS} {vn_sink ON P2 VSS}} \
                        $x_vn_amp $n_y0 $items]

        # VN replica
        set ibias_x [replica $x_vn_replica NN1 NN2]

        # ---- PMOS row -------------------------------------------------------

        # The PMOS gate contacts below the row keep poly.2 to the NMOS gate
        # contacts above the strips, with 15 nm to spare.
        set n_top [expr {$n_y0 + $n_finger}]
        set p_y0 [expr {$n_top + [contact_clearance n] + 4 * $half + 2 * [rule_nm licon.8a] + [rule_nm poly.2] \
                        + [contact_clearance p] + 15}]

        set vp_pair [role_strip $cell {{amp_input NX OP TP} {amp_input VREF DP TP}} \
                         $x_vp_pair $p_y0 {TP NX OP NX TP VREF DP VREF TP}]
        set xapt    [role_strip $cell {{reference PB TP VDD}} $x_xapt $p_y0 {TP PB VDD}]
        set xaps    [role_strip $cell {{vp_source PB VP VDD}} $x_xaps $p_y0 {VDD PB VP PB VDD PB VP PB VDD}]
        set xmbd    [role_strip $cell {{reference PB PB VDD}} $x_xmbd $p_y0 {VDD PB PB}]
        set xanz    [role_strip $cell {{zero PB ZN VDD}} $x_xanz $p_y0 {VDD PB ZN}]
        set xant    [role_strip $cell {{reference PB TN VDD}} $x_xant $p_y0 {VDD PB TN}]

        # XANP and XANQ: the lower row holds XANP and seven XANQ fingers,
        # the upper row the other seven, on the same gates
        set mirror_low {P2 P2 VDD}
        for {set n 1} {$n <= 7} {incr n} {
            lappend mirror_low P2 [expr {$n % 2 ? "VN" : "VDD"}]
        }
        set mirror_high [lrange $mirror_low 2 end]
        set mirror  [role_rows $cell {{vn_mirror P2 P2 VDD} {vn_source P2 VN VDD}} $x_mirror $p_y0 \
                         [list [list 0 $mirror_low] [list 1 $mirror_high]]]
        lassign $mirror mirror_lower mirror_upper

        set start   [role_strip $cell {{precharge IBIAS IBIAS VREF} {start_feed VREF IBIAS KM} {start_feed VREF KM KD}} \
                         $x_start $p_y0 {VREF IBIAS IBIAS VREF KM VREF KD VREF KM VREF IBIAS}]
        set vn_pair [role_strip $cell {{amp_input VREF ON TN} {amp_input IBIAS DN TN}} \
                         $x_vn_pair $p_y0 {TN VREF ON VREF TN IBIAS DN IBIAS TN}]

        # VDD well, with its taps in the upper part of the row
        set enclose [rule_nm difftap.8]
        set p_top [highest_top [list $vp_pair $xapt $xaps $xmbd $xanz $xant {*}$mirror $start $vn_pair]]
        well [lindex $well_x 0] [expr {$p_y0 - $enclose}] [lindex $well_x 1] [expr {$p_top + $enclose}]
        foreach x $taps {
            well_tap $x [expr {$p_top - 1200}] [expr {$p_top - 200}]
        }

        # sources to the VDD rail
        foreach strip [list $xapt $xaps $xmbd $xanz $xant $mirror_upper] {
            foreach index [strip_where [dict get $strip items] VDD 0] {
                column_vdd $strip $index
            }
        }

        # ---- gate rows ------------------------------------------------------

        # NX: the VP pair's X gates out to the replica's top column
        gate_row $vp_pair NX bottom $nx_x

        # PB: every reference, XAPS and XANZ gate, and the XMBD diode
        set row_y [gate_row $xapt PB bottom "" [dict get $xant gate 1]]
        foreach strip [list $xaps $xmbd $xanz $xant] {
            gate_row $strip PB bottom
        }
        column_to $xmbd 2 $row_y

        # P2: XANP and XANQ gates and the XANP diode, out to a tie point
        # clear of the start-up's VREF column
        set p2_x [expr {[column_x $start 0] - 2 * $liw - [rule_nm li.3]}]
        gate_row $mirror_lower P2 bottom [column_x $mirror_lower 0] $p2_x
        column_to $mirror_lower 0 $row_y

        # VREF: the VP pair's R gates out to a riser beside the pair, the
        # start-up and VN pair R gates on one row with the start-up's VREF
        # column. The start-up's gate contacts lie closer than poly.2, so
        # one poly bar joins them.
        set vref_x [expr {[dict get $vp_pair right] + 300}]
        gate_row $vp_pair VREF bottom "" [expr {$vref_x + $half}]
        gate_row $start VREF bottom [column_x $start 0] [dict get $vn_pair gate 3]
        set poly_half [expr {$half + [rule_nm licon.8a]}]
        rect poly [expr {[dict get $start gate 3] - $half - [rule_nm licon.8]}] [expr {$row_y - $poly_half}] \
            [expr {[dict get $start gate 9] + $half + [rule_nm licon.8]}] [expr {$row_y + $poly_half}]
        gate_row $vn_pair VREF bottom
        column_to $start 0 $row_y

        # IBIAS: the VN pair's I gates out to the replica's top column, and
        # the start-up's precharge gate from above, beside its drain
        gate_row $vn_pair IBIAS bottom $ibias_x
        vwire li [frame chain_centre] [expr {$row_y + $half}] $ibias_x $liw
        set start_gate [dict get $start gate 1]
        set pc_y [gate_contact [dict get $start type] $start_gate [dict get $start l] [dict get $start top] top "" 0 h]
        column_to $start 2 $pc_y

        # ---- VP amplifier wiring --------------------------------------------

        set vp_items [dict get $vp_amp items]

        # VSS to the tap row, OP gates below the strip in metal1
        foreach index [strip_where $vp_items VSS 0] {
            vss_drop [column_x $vp_amp $index] [lindex [dict get $vp_amp strap $index] 0]
        }
        set op_index [lindex [strip_where $vp_items OP 0] 0]
        set op_x [column_x $vp_amp $op_index]
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set bottom_y [expr {$n_y0 - [contact_clearance n] - $half}]
        foreach index [strip_where $vp_items OP 1] {
            gate_contact [dict get $vp_amp type] [dict get $vp_amp gate $index] [dict get $vp_amp l] $n_y0 bottom
            vias [dict get $vp_amp gate $index] $bottom_y li m1 h
        }
        column_to $vp_amp $op_index $bottom_y
        vias $op_x $bottom_y li m1 h
        hwire m1 [dict get $vp_amp gate 1] $op_x $bottom_y $wire

        # DP gates above, tied to the DP column
        set dp_index [lindex [strip_where $vp_items DP 0] 0]
        set dp_tie [dict get $vp_amp gate [lindex [strip_where $vp_items DP 1] end-1]]
        set top_y [gate_row $vp_amp DP top]
        column_to $vp_amp $dp_index $top_y

        # VP columns joined, and up to an XAPS drain
        set vp_up [column_x $xaps 2]
        strip_join $vp_amp $vp_items VP [expr {$n_y0 + 930}]
        m1_route [list [column_x $vp_amp [lindex [strip_where $vp_items VP 0] end]] [expr {$n_y0 + 930}] \
            $vp_up [expr {$n_y0 + 930}] $vp_up $low]
        column_contact $xaps 2 $low

        # OP: mirror drain up to the VP pair's drain and on to the OP track
        set high [expr {[lindex [dict get $vp_amp strap $op_index] 1] - [rule_nm li.5] - $half}]
        column_contact $vp_amp $op_index $high
        set op_top [column_x $vp_pair 2]
        column_contact $vp_pair 2 $low
        m1_route [list $op_x $high $op_x $channel_a $op_top $channel_a $op_top $line_a]

        # DP: the VP pair's drain down to the mirror's gate row
        column_contact $vp_pair 6 $low
        set dp_pair [column_x $vp_pair 6]
        vias $dp_tie $top_y li m1 v
        m1_route [list $dp_pair $low $dp_pair $channel_b $dp_tie $channel_b $dp_tie $top_y]

        # TP: the VP pair's sources joined above, with the XAPT drain
        set tp_columns [strip_where [dict get $vp_pair items] TP 0]
        foreach index $tp_columns {
            column_to $vp_pair $index $join_y
        }
        hwire li [column_x $vp_pair 0] [column_x $vp_pair [lindex $tp_columns end]] $join_y $liw
        set tp_last [column_x $vp_pair [lindex $tp_columns end]]
        column_to $vp_pair [lindex $tp_columns end] $line_a
        vias $tp_last $line_a li m1 h
        column_to $xapt 0 $line_a
        vias [column_x $xapt 0] $line_a li m1 h
        m1_route [list $tp_last $line_a [column_x $xapt 0] $line_a]

        # VREF riser to its track
        vwire li [expr {$row_y - $half}] [expr {$line_vref + $half}] $vref_x $liw
        vias $vref_x $line_vref li m1 h

        # VP: XAPS drains up to the VP track
        set vp_track [track_y vp]
        foreach index [strip_where [dict get $xaps items] VP 0] {
            column_to $xaps $index $vp_track
            vias [column_x $xaps $index] $vp_track li m2 h
        }

        # ---- copy and diode wiring ------------------------------------------

        set copy_items [dict get $copy items]
        strip_tails $copy $copy_items [dict get $copy type] [dict get $copy l] $n_y0

        # VN diode drains onto their own gates' contacts below the strip
        set vn_y [track_y vn]
        foreach index [strip_where $copy_items VN 0] {
            column_to $copy $index $vn_y
            hwire li [dict get $copy gate [expr {$index - 1}]] [dict get $copy gate [expr {$index + 1}]] $vn_y $liw
        }

        # XMBS gates to VDD through an XAPS source
        set vdd_up [column_x $xaps 4]
        set copy_vdd [gate_row $copy VDD top $vdd_up]
        vias $vdd_up $copy_vdd li m1 v
        column_contact $xaps 4 $low
        m1_route [list $vdd_up $copy_vdd $vdd_up $low]

        # BC joined, PB up to the PB gate row
        strip_join $copy $copy_items BC [expr {$n_y0 + 930}]
        set pb_index [lindex [strip_where $copy_items PB 0] 0]
        set pb_x [column_x $copy $pb_index]
        column_contact $copy $pb_index $high
        vias $pb_x $row_y li m1 v
        m1_route [list $pb_x $high $pb_x $row_y]

        # ---- VN amplifier wiring --------------------------------------------

        set vn_items [dict get $vn_amp items]
        foreach index [strip_where $vn_items VSS 0] {
            vss_drop [column_x $vn_amp $index] [lindex [dict get $vn_amp strap $index] 0]
        }

        # ON gates below the strip in metal1, with the ON column
        set on_index [lindex [strip_where $vn_items ON 0] 0]
        set on_x [column_x $vn_amp $on_index]
        foreach index [strip_where $vn_items ON 1] {
            gate_contact [dict get $vn_amp type] [dict get $vn_amp gate $index] [dict get $vn_amp l] $n_y0 bottom
            vias [dict get $vn_amp gate $index] $bottom_y li m1 h
        }
        column_to $vn_amp $on_index $bottom_y
        vias $on_x $bottom_y li m1 h
        hwire m1 [dict get $vn_amp gate 1] [dict get $vn_amp gate 11] $bottom_y $wire

        # DN gates above, with the DN column, tied on the last DN gate
        set dn_tie [dict get $vn_amp gate [lindex [strip_where $vn_items DN 1] end]]
        set dn_y [gate_row $vn_amp DN top]
        column_to $vn_amp [lindex [strip_where $vn_items DN 0] 0] $dn_y
        vias $dn_tie $dn_y li m1 v
        column_contact $vn_pair 6 $low
        set dn_pair [column_x $vn_pair 6]
        m1_route [list $dn_pair $low $dn_pair $channel_a $dn_tie $channel_a $dn_tie $dn_y]

        # ON up through the VN pair's drain to the ON track
        column_contact $vn_amp $on_index $high
        column_contact $vn_pair 2 $low
        if {[column_x $vn_pair 2] != $on_x} {
            error "the VN pair's ON drain does not stand over the mirror's"
        }
        m1_route [list $on_x $high $on_x $line_on]

        # P2 columns joined, and in li from the tie point down and across to
        # the first P2 column, under the start-up's KD run in metal1
        strip_join $vn_amp $vn_items P2 [expr {$n_y0 + 930}]
        set p2_low [column_x $vn_amp 0]
        vwire li [expr {$p2_bridge - $half}] [expr {$row_y + $half}] $p2_x $liw
        hwire li [expr {$p2_x - $half}] $p2_low $p2_bridge $liw

        # VN: XANQ drains joined, down to a VN diode drain
        set vn_drop [column_x $copy [lindex [strip_where $copy_items VN 0] end]]
        set vn_xs {}
        foreach index [strip_where $mirror_low VN 0] {
            lappend vn_xs [column_contact $mirror_lower $index $low]
        }
        m1_route [list [lindex $vn_xs 0] $low [lindex $vn_xs end] $low]
        set xanq_vn [lindex $vn_xs 0]
        column_contact $copy [lindex [strip_where $copy_items VN 0] end] $high
        m1_route [list $xanq_vn $low $xanq_vn $channel_b $vn_drop $channel_b $vn_drop $high]

        # ---- start-up mirror wiring -----------------------------------------

        set kd_items [dict get $start_nmos items]
        foreach index [strip_where $kd_items VSS 0] {
            vss_drop [column_x $start_nmos $index] [lindex [dict get $start_nmos strap $index] 0]
        }

        # KD gates above with the XSUD diode, and down from the start-up's
        # KD column
        set kd_y [gate_row $start_nmos KD top [column_x $start_nmos 0]]
        column_to $start_nmos 0 $kd_y
        set kd_tie [dict get $start_nmos gate [lindex [strip_where $kd_items KD 1] end]]
        vias $kd_tie $kd_y li m1 h
        set kd_up [column_contact $start [lindex [strip_where [dict get $start items] KD 0] 0] $low]
        m1_route [list $kd_up $low $kd_up $kd_y $kd_tie $kd_y]

        # PB: XSUK drains joined, out to the PB gate row at XANT
        set pb_y [expr {$n_y0 + [dict get [size $cell start_sink] finger] / 2}]
        strip_join $start_nmos $kd_items PB $pb_y
        set pb_tie [dict get $xant gate 1]
        vias $pb_tie $row_y li m1 v
        m1_route [list [column_x $start_nmos [lindex [strip_where $kd_items PB 0] 0]] $pb_y $pb_tie $pb_y $pb_tie $row_y]

        # KM joined, IBIAS columns up to the IBIAS track
        strip_join $start [dict get $start items] KM [expr {$p_y0 + 1600}]
        foreach index {2 10} {
            column_to $start $index $line_ibias
            vias [column_x $start $index] $line_ibias li m1 h
        }

        # VREF riser from the R gate row
        set vref_up [dict get $vn_pair gate 3]
        vias $vref_up $row_y li m1 v
        m1_route [list $vref_up $row_y $vref_up $line_vref]

        # IBIAS riser from the I gate row
        set ibias_up [dict get $vn_pair gate 5]
        vias $ibias_up $row_y li m1 v
        m1_route [list $ibias_up $row_y $ibias_up $line_ibias]

        # TN: XANT drain and the VN pair's sources
        set tn_columns [strip_where [dict get $vn_pair items] TN 0]
        foreach index $tn_columns {
            column_to $vn_pair $index $join_y
        }
        hwire li [column_x $vn_pair 0] [column_x $vn_pair [lindex $tn_columns end]] $join_y $liw
        column_to $vn_pair 0 $line_a
        vias [column_x $vn_pair 0] $line_a li m1 h
        column_to $xant 2 $line_a
        vias [column_x $xant 2] $line_a li m1 h
        m1_route [list [column_x $xant 2] $line_a [column_x $vn_pair 0] $line_a]

        # ZN up to its line
        column_to $xanz 2 $line_zn
        vias [column_x $xanz 2] $line_zn li m1 h

        # ---- capacitors -----------------------------------------------------

        set cap_cm  [size $cell cap_cm]
        set cap_cp  [size $cell cap_cp]
        set cap_ct  [size $cell cap_ct]
        set cap_cn  [size $cell cap_cn]
        foreach {lower upper} {cap_cm cap_cm_upper cap_ct cap_ct_upper cap_cn cap_cn_upper} {
            set a [size $cell $lower]
            set b [size $cell $upper]
            if {[dict get $a w] != [dict get $b w] || [dict get $a l] != [dict get $b l]} {
                error "$upper does not cover $lower exactly"
            }
        }
        set cap_l [dict get $cap_cm l]
        foreach cap [list $cap_cp $cap_ct $cap_cn] {
            if {[dict get $cap l] != $cap_l} {
                error "the capacitors are not all [expr {$cap_l / 1000.0}] um tall"
            }
        }

        # Plates from the left: CM (OP under VP under OP), a lane, CP and
        # CT on one VDD plate (CT: VDD under IBIAS under VDD), a lane, the
        # two CN pieces (ZN under ON under ZN). Magic keeps unrelated metal3
        # and metal4 1.34 um (capm.2b and capm.3) from a capm or capm2, so a
        # lane holds one via4 island between two such clearances, and CP's
        # own metal4 keeps that distance from CT's capm2. The plates keep
        # half of capm.2b from the slice's left and right edges.
        set clear  [expr {max([rule_nm capm.2b] + $plate, [rule_nm cap2m.2b] + [rule_nm cap2m.3])}]
        set island [cut_size via4]
        set lane   [expr {2 * $clear + $island + 140}]
        set cap_y  600
        set edge   [expr {[rule_nm capm.2b] / 2}]
        set cm_x   [expr {$edge + $plate}]
        set cp_x   [expr {$cm_x + [dict get $cap_cm w] + $lane}]
        set ct_x   [expr {$cp_x + [dict get $cap_cp w] + $clear + 5}]
        set cn_x   [expr {$ct_x + [dict get $cap_ct w] + $lane}]
        set cn2_x  [expr {$cn_x + [dict get $cap_cn w] + max([rule_nm capm.2a], [rule_nm cap2m.2a])}]
        set cap_top  [expr {$cap_y + $cap_l}]
        set plate_y1 [expr {$cap_y - $plate}]
        set plate_y2 [expr {$cap_top + $plate}]
        set cn_end [expr {$cn2_x + [dict get $cap_cn w]}]
        set width  [sites_for [expr {$cn_end + $plate + $edge}]]
        set lane_1 [expr {$cp_x - $lane / 2}]
        set lane_2 [expr {$cn_x - $lane / 2}]

        # capm and capm2 with their contacts, and the plates
        set inset 450
        set m5_grow [expr {[rule_nm met5.3] - [rule_nm via4.4]}]
        set extents {}
        foreach x [list $cm_x $ct_x $cn_x $cn2_x] cap [list $cap_cm $cap_ct $cap_cn $cap_cn] {
            lappend extents [mim_stack $x $cap_y [expr {[dict get $cap w] / 1000.0}] [expr {$cap_l / 1000.0}] $inset]
        }
        mim_cap $cp_x $cap_y [expr {[dict get $cap_cp w] / 1000.0}] [expr {$cap_l / 1000.0}]

        set cm_end [expr {$cm_x + [dict get $cap_cm w]}]
        set ct_end [expr {$ct_x + [dict get $cap_ct w]}]
        foreach {x1 x2} [list $cm_x $cm_end $cp_x $ct_end $cn_x $cn_end] {
            rect m3 [expr {$x1 - $plate}] $plate_y1 [expr {$x2 + $plate}] $plate_y2
        }
        foreach {x1 x2} [list $cm_x $cm_end $ct_x $ct_end $cn_x $cn_end] {
            rect m4 [expr {$x1 - $plate}] $plate_y1 [expr {$x2 + $plate}] $plate_y2
        }
        # metal5 plates over the mim2cc, one over both CN pieces
        set m5_plates {}
        foreach extent $extents {
            lassign $extent x1 y1 x2 y2
            lappend m5_plates [list [expr {$x1 - $m5_grow}] [expr {$y1 - $m5_grow}] [expr {$x2 + $m5_grow}] [expr {$y2 + $m5_grow}]]
        }
        lassign [lindex $m5_plates 2] a1 b1
        lassign [lindex $m5_plates 3] c1 d1 c2 d2
        set m5_plates [list [lindex $m5_plates 0] [lindex $m5_plates 1] [list $a1 $b1 $c2 $d2]]
        foreach m5 $m5_plates {
            rect m5 {*}$m5
        }

        # each metal5 tab in lane 2 keeps met5.2 to the other side's plate
        set reach [expr {$island / 2 + [rule_nm met5.3] - [rule_nm via4.4]}]
        if {[lindex $m5_plates 2 0] - ($lane_2 + $reach) < [rule_nm met5.2]
            || ($lane_2 - $reach) - [lindex $m5_plates 1 2] < [rule_nm met5.2]} {
            error "a metal5 tab in lane 2 comes nearer than met5.2 to the other plate"
        }

        # metal3 tabs from a plate to a stack in a lane
        lassign [pad_size m3 {via2 via3} h] stack_w stack_h
        set tab_half [expr {$stack_h / 2 + 60}]
        set stack_half [expr {$stack_w / 2}]

        # lane 1: OP's bottom link on the OP line, and the VP bridge from
        # CM's metal4 to CP's, down onto the VP track
        rect m3 $cm_end [expr {$line_a - $tab_half}] [expr {$lane_1 + $stack_half}] [expr {$line_a + $tab_half}]
        bottom_link $lane_1 $line_a [lindex $m5_plates 0 2]
        m1_route [list $op_top $line_a $lane_1 $line_a]
        rect m4 [expr {$cm_end + $plate}] [expr {$vp_track - 480}] $cp_x [expr {$vp_track + 420}]
        vias $lane_1 $vp_track m2 m4 h

        # lane 2: VDD's bottom link to an XAPS source, ZN's to XANZ, the ON
        # island to the ON track and the IBIAS island onto the pin
        set vdd_link $low
        rect m3 $ct_end [expr {$vdd_link - $tab_half}] [expr {$lane_2 + $stack_half}] [expr {$vdd_link + $tab_half}]
        bottom_link $lane_2 $vdd_link [lindex $m5_plates 1 2]
        set vdd_x [column_x $xaps 8]
        column_contact $xaps 8 $low
        m1_route [list $lane_2 $vdd_link $vdd_x $vdd_link]

        rect m3 [expr {$lane_2 - $stack_half}] [expr {$line_zn - $tab_half}] $cn_x [expr {$line_zn + $tab_half}]
        bottom_link $lane_2 $line_zn [lindex $m5_plates 2 0]
        m1_route [list $lane_2 $line_zn [column_x $xanz 2] $line_zn]

        vias $lane_2 $line_on m1 m4 h 1
        rect m4 $lane_2 [expr {$line_on - $tab_half}] [expr {$cn_x - $plate}] [expr {$line_on + $tab_half}]
        m1_route [list $lane_2 $line_on $on_x $line_on]

        # ---- pins -----------------------------------------------------------

        set site [frame site]
        set pin_low [expr {[frame vp] + [frame track] / 2 + [rule_nm met2.2]}]
        set pins [dict create IBIAS 74 VREF 65]
        dict for {name k} $pins {
            set x [expr {$site / 2 + $k * $site}]
            dict set pins $name $x
            vwire m2 $pin_low $height $x [frame track]
            vias $x $line_ibias m1 m2 v 1
        }
        set ibias_pin [dict get $pins IBIAS]
        set vref_pin [dict get $pins VREF]
        if {abs($ibias_pin - $lane_2) > 300} {
            error "the IBIAS pin at $ibias_pin nm misses lane 2 at $lane_2 nm"
        }
        m1_route [list $ibias_pin $line_ibias $ibias_up $line_ibias]
        m1_route [list $vref_pin $line_ibias $vref_pin $line_vref]
        m1_route [list $vref_x $line_vref $vref_up $line_vref]

        # IBIAS island: CT's metal4 out to the pin, above the VP track
        set island_y [expr {$pin_low + 390}]
        vias $ibias_pin $island_y m2 m4 v
        rect m4 [expr {$ct_end + $plate}] [expr {$island_y - 350}] $ibias_pin $plate_y2

        # ---- labels ---------------------------------------------------------

        column_label OP $vp_amp $op_index
        column_label DP $vp_amp $dp_index
        column_label BC $copy [lindex [strip_where $copy_items BC 0] 0]
        column_label PB $copy $pb_index
        column_label P2 $vn_amp 0
        column_label ON $vn_amp $on_index
        column_label DN $vn_amp [lindex [strip_where $vn_items DN 0] 0]
        column_label TP $xapt 0
        column_label TN $xant 2
        column_label ZN $xanz 2
        column_label KM $start 4
        column_label KD $start_nmos 0

        # ---- frame ----------------------------------------------------------

        frame_rails 0 $width
        frame_taps $keepout [expr {$width - $keepout}]
        frame_track vn 0 $width
        frame_track vp 0 $width

        # ports, in the schematic's order
        set pin_half [expr {[frame track] / 2}]
        foreach name {IBIAS VREF} order {1 2} {
            set x [dict get $pins $name]
            port_label $name m2 [expr {$x - $pin_half}] $pin_low [expr {$x + $pin_half}] $height $order signal input
        }
        track_port VN vn 0 $width 3 signal output
        track_port VP vp 0 $width 4 signal output
        rail_ports 0 $width 5 6

        frame_check $width [frame well_outer]
        return [end_cell $cell $width]
    }
}
