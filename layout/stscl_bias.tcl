# ---------------------------------------------------------------------------
#  stscl_bias.tcl    replica bias slice: two replicas, two amplifiers, MIM caps
# ---------------------------------------------------------------------------

namespace eval slice {

    # A gate's stack on one diffusion, mirrored about its VSS column:
    # top | pair | n1 | stack | n2 | tail | VSS | tail | n2 | stack | n1
    # with the gate's own stack and tail finger counts. The pair and stack
    # gates are tied to VDD, the tails to VN. Returns the top column's x.
    proc replica {x0} {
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
        return [dict get $strip column 0]
    }

    # gates of a replica's strip
    proc replica_gates {} {
        set strip_size [strip_size stscl_bias]
        return [expr {1 + 2 * ([dict get $strip_size stack_sides] + [dict get $strip_size tail_sides])}]
    }

    # An amplifier: two PMOS inputs in a VDD well over an NMOS mirror.
    #   PMOS: OUT | VREF | VDD   tap   VDD | IN | ND
    #   NMOS: OUT | ND | VSS | ND | ND
    # Returns the OUT column's x and strap bottom, and the gate contacts of
    # VREF and IN.
    proc amplifier {x0} {
        set amp_p [size stscl_bias amp_p]
        set amp_n [size stscl_bias amp_n]
        set ntype [dict get $amp_n type]
        set ptype [dict get $amp_p type]
        if {[dict get $amp_p nf] != 1 || [dict get $amp_n nf] != 1} {
            error "an amplifier's devices are drawn as one finger each"
        }
        set height [frame height]
        set half   [expr {[rule_nm licon.1] / 2}]
        set ligap  [rule_nm li.3]
        set liw    [rule_nm li.1]
        set wire   [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]

        # NMOS mirror, level with the replicas' bottom
        set finger_y0 [expr {[frame chain_centre] - [dict get [size stscl_bias tail] finger] / 2}]
        set nmos [fet_strip $ntype $x0 $finger_y0 [dict get $amp_n finger] [dict get $amp_n l] {OUT ND VSS ND ND}]
        set ntop [dict get $nmos top]
        set nl [dict get $amp_n l]
        foreach index {1 3} {
            set gate_y [gate_contact $ntype [dict get $nmos gate $index] $nl $ntop top "" 0 h]
        }
        hwire li [dict get $nmos gate 1] [dict get $nmos column 4] $gate_y $liw
        vwire li [lindex [dict get $nmos strap 4] 1] [expr {$gate_y + $half}] [dict get $nmos column 4] $liw
        vss_drop [dict get $nmos column 2] [lindex [dict get $nmos strap 2] 0]

        # PMOS pair, its outer columns over the mirror's
        set pw [dict get $amp_p finger]
        set pl [dict get $amp_p l]
        set plen [strip_length 1 $pl]
        set enclose [rule_nm difftap.8]
        set p_y0 [expr {max($ntop + [rule_nm difftap.9] + $enclose, $gate_y + $half + [contact_clearance p],
                            $gate_y + $half + [rule_nm licon.8a] + [rule_nm poly.2] + [rule_nm poly.8])}]
        set p_top [expr {$p_y0 + $pw}]
        set pc_y [expr {$p_top + [contact_clearance p] + $half}]
        set drain_top [expr {$pc_y - $half - [rule_nm li.5] - $ligap - [rule_nm li.5]}]
        set span [list [expr {$p_y0 + [rule_nm licon.5c]}] $drain_top]
        set right_x0 [expr {[dict get $nmos right] - $plen}]
        set b [fet_strip $ptype $x0 $p_y0 $pw $pl {OUT VREF VDD} [list 0 $span]]
        set a [fet_strip $ptype $right_x0 $p_y0 $pw $pl {VDD IN ND} [list 2 $span]]
        well [expr {$x0 - $enclose}] [expr {$p_y0 - $enclose}] [expr {[dict get $nmos right] + $enclose}] [expr {$p_top + $enclose}]

        # n-tap between the two, tied to the sources
        set tap_x [dict get $nmos column 2]
        set tap_half [expr {$half + [rule_nm licon.5a]}]
        set strap [tap ntap [expr {$tap_x - $tap_half}] $p_y0 [expr {$tap_x + $tap_half}] $p_top]

        # gate contacts over the drains, clear of the source straps
        set b_x [expr {[dict get $b column 2] - 2 * $half - $ligap}]
        set a_x [expr {[dict get $a column 0] + 2 * $half + $ligap}]
        gate_contact $ptype [dict get $b gate 1] $pl $p_top top $b_x
        gate_contact $ptype [dict get $a gate 1] $pl $p_top top $a_x

        # sources and tap to VDD
        foreach x [list [dict get $b column 2] [dict get $a column 0]] s1 [list [lindex [dict get $b strap 2] 1] [lindex [dict get $a strap 0] 1]] {
            vwire li $s1 [expr {$pc_y + $half}] $x $liw
        }
        vwire li [lindex $strap 3] [expr {$pc_y + $half}] $tap_x $liw
        hwire li [dict get $b column 2] [dict get $a column 0] $pc_y $liw
        vias $tap_x $pc_y li m1 v
        vwire m1 $pc_y [expr {$height - [frame rail]}] $tap_x $wire

        # drains down to the mirror
        foreach index {0 4} device [list $b $a] column {0 2} {
            vwire li [lindex [dict get $nmos strap $index] 1] [lindex [dict get $device strap $column] 0] [dict get $nmos column $index] $liw
        }
        return [dict create out [dict get $nmos column 0] out_bottom [lindex [dict get $nmos strap 0] 0] \
            vref [list $b_x $pc_y] in [list $a_x $pc_y]]
    }

    # The slice. The capacitors lie side by side over the devices: CC on its
    # own metal3 plate (IBIAS), CT and CP on a shared one (VDD). Each top
    # plate reaches its net through a metal4 tab down to a via stack below
    # the plates, where no metal3 comes nearer than capm.2b allows.
    proc stscl_bias {} {
        set cap_cc [size stscl_bias cap_cc]
        set cap_ct [size stscl_bias cap_ct]
        set cap_cp [size stscl_bias cap_cp]
        set load   [size stscl_bias load]

        begin_cell stscl_bias
        set height  [frame height]
        set keepout [frame keepout]
        set half    [expr {[rule_nm licon.1] / 2}]
        set liw     [rule_nm li.1]
        set wire    [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        set plate   [rule_nm capm.3]

        # Devices from the left: VN amplifier under CC, VN replica with its
        # top under CT, VP amplifier's output under CP, VP replica with its
        # load at the right. The capacitors are placed as if centred in the
        # least width that holds them, so each side keeps at least half the
        # wide metal3 spacing and two such slices could abut.
        set span [expr {4 * $plate + [dict get $cap_cc w] + [rule_nm capm.2b] + [dict get $cap_ct w] \
                        + [rule_nm capm.2a] + [dict get $cap_cp w]}]
        set least [sites_for [expr {$span + [rule_nm met3.3d]}]]
        set cc_x [expr {[snap [expr {($least - $span) / 2}]] + $plate}]
        set ct_x [expr {$cc_x + [dict get $cap_cc w] + 2 * $plate + [rule_nm capm.2b]}]
        set vn_amp_x 5000
        set vn_amp [amplifier $vn_amp_x]
        set vn_x0 [expr {$ct_x + 50}]
        set vn_top [replica $vn_x0]
        set replica_length [strip_length [replica_gates] [dict get [size stscl_bias pair] l]]
        set vp_amp_x [snap [expr {max($vn_x0 + $replica_length + 1910, $ct_x + [dict get $cap_ct w] + [rule_nm capm.2a] + 310)}]]
        set cp_x [expr {$vp_amp_x - 310}]
        set vp_amp [amplifier $vp_amp_x]

        # stacks below the plates: the highest one sets the plates' floor
        set stack_y [expr {[frame vn] + [frame track] / 2 + [rule_nm met2.2] + [lindex [pad_size m2 {via1 via2} h] 1] / 2}]
        set island [lindex [pad_size m3 {via2 via3} h] 1]
        set cap_y [expr {$stack_y + $island / 2 + [rule_nm capm.2b] + $plate}]

        # VP replica beyond the VP amplifier's well, and the slice's width
        set enclose [rule_nm difftap.8]
        set amp_right [expr {$vp_amp_x + [strip_length 2 [dict get [size stscl_bias amp_n] l]]}]
        set lowest [expr {$amp_right + 2 * $enclose + [rule_nm nwell.2a]}]
        set cap_end [expr {$cp_x + [dict get $cap_cp w] + $plate + [rule_nm met3.3d] / 2}]
        set reach [expr {max(0, [lindex [pad_size m1 mcon h] 0] / 2 + [rule_nm licon.11] + [rule_nm licon.1] / 2 - [end_diffusion])}]
        set width [sites_for [expr {max($cap_end, $lowest + $replica_length + $reach + $keepout)}]]
        set highest [expr {$width - $keepout - $reach - $replica_length}]
        set vp_x0 [snap [expr {($lowest + $highest) / 2}]]
        set vp_top [replica $vp_x0]
        set drain [load_pfet $load $vp_x0 left]
        if {[dict get $drain x] != $vp_top} {
            error "the VP replica's load does not stand over its top column"
        }
        vwire li [frame chain_centre] [dict get $drain bottom] $vp_top $liw

        # amplifier inputs: IBIAS from the VN replica's top, NX from the VP replica's
        foreach amp [list $vn_amp $vp_amp] target [list $vn_top $vp_top] {
            lassign [dict get $amp in] x y
            hwire li $x $target $y $liw
        }

        # VREF joins both amplifiers in free li above the replicas' gate contacts
        set vref_y 6500
        foreach amp [list $vn_amp $vp_amp] {
            lassign [dict get $amp vref] x y
            vwire li $y [expr {$vref_y + $half}] $x $liw
        }
        hwire li [lindex [dict get $vn_amp vref] 0] [lindex [dict get $vp_amp vref] 0] $vref_y $liw

        # VN: output stack onto the VN track and up to CC's tab
        set vn_x [dict get $vn_amp out]
        vwire li [expr {[frame vn] - $half}] [dict get $vn_amp out_bottom] $vn_x $liw
        vias $vn_x [frame vn] li m4 h

        # VP: output stack up to CP's tab, and a wire to the VP track
        set vp_out [dict get $vp_amp out]
        vias $vp_out $stack_y li m4 h
        vwire m1 $stack_y [frame vp] $vp_out $wire
        vias $vp_out [frame vp] m1 m2 h 1

        # IBIAS: the VN replica's top column up to CT's tab
        vias $vn_top $stack_y li m4 h

        # plates and capacitors
        set cap_top [expr {$cap_y + [dict get $cap_cc l]}]
        rect m3 [expr {$cc_x - $plate}] [expr {$cap_y - $plate}] [expr {$cc_x + [dict get $cap_cc w] + $plate}] [expr {$cap_top + $plate}]
        rect m3 [expr {$ct_x - $plate}] [expr {$cap_y - $plate}] [expr {$cp_x + [dict get $cap_cp w] + $plate}] [expr {$cap_top + $plate}]
        mim_cap $cc_x $cap_y [expr {[dict get $cap_cc w] / 1000.0}] [expr {[dict get $cap_cc l] / 1000.0}]
        mim_cap $ct_x $cap_y [expr {[dict get $cap_ct w] / 1000.0}] [expr {[dict get $cap_ct l] / 1000.0}]
        mim_cap $cp_x $cap_y [expr {[dict get $cap_cp w] / 1000.0}] [expr {[dict get $cap_cp l] / 1000.0}]
        set tab [lindex [pad_size m4 via3 h] 1]
        foreach x [list $vn_x $vn_top $vp_out] y [list [frame vn] $stack_y $stack_y] {
            vwire m4 $y $cap_y $x $tab
        }

        # pins at the top edge, on the site grid
        set site [frame site]
        set pin_low [expr {[frame vp] + [frame track] / 2 + [rule_nm met2.2]}]
        set rail_y [expr {$height - [frame rail] / 2}]
        set pin_via [expr {$height - [frame rail] - [rule_nm met1.2] - [lindex [pad_size m1 via1 v] 1] / 2}]
        set pins [dict create IBIAS 20 VREF 23]
        dict for {name k} $pins {
            set x [expr {$site / 2 + $k * $site}]
            dict set pins $name $x
            vwire m2 $pin_low $height $x [frame track]
            vias $x $pin_via m1 m2 v 1
        }

        # IBIAS: pin down to the input wire, and up into CC's plate
        set ibias_x [dict get $pins IBIAS]
        lassign [dict get $vn_amp in] ax ay
        if {$ibias_x <= $ax || $ibias_x >= $vn_top} {
            error "the IBIAS pin at $ibias_x nm misses the amplifier's input wire"
        }
        vias $ibias_x $ay li m1 v
        vwire m1 $ay $pin_via $ibias_x $wire
        pad via2 $ibias_x $rail_y [cut_size via2] [cut_size via2]
        vwire m3 [expr {$cap_top + $plate}] [expr {$rail_y + $island / 2}] $ibias_x $island

        # VREF: pin down to the joining wire
        set vref_x [dict get $pins VREF]
        vias $vref_x $vref_y li m1 v
        vwire m1 $vref_y $pin_via $vref_x $wire

        # VDD plate up to the rail
        set vdd_x [expr {$cp_x + [dict get $cap_cp w] / 2}]
        vias $vdd_x $rail_y m1 m2 h
        pad m2 $vdd_x $rail_y {*}[pad_size m2 {via1 via2} h]
        pad via2 $vdd_x $rail_y [cut_size via2] [cut_size via2]
        vwire m3 [expr {$cap_top + $plate}] [expr {$rail_y + $island / 2}] $vdd_x $island

        # frame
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
        return [end_cell stscl_bias $width]
    }
}
