# ---------------------------------------------------------------------------
#  frame.tcl    slice frame: outline, rails, taps, tracks and keep-outs
# ---------------------------------------------------------------------------

namespace eval slice {

    # frame dimensions in nm
    variable frame [dict create \
        height        13600 \
        site          460   \
        rail          480   \
        track         280   \
        vn            885   \
        vp            12280 \
        chain_centre  3160  \
        chain_hi      3510  \
        chain_lo      2810  \
        tap_bottom    315   \
        tap_top       565   \
        vss_contact   360   \
        vdd_contact   13240 \
        keepout       500   \
        well_side     640   \
        well_outer    1460  \
        end_margin    920   \
    ]

    # frame lookup
    proc frame {name} {
        variable frame
        if {![dict exists $frame $name]} {
            error "no $name in the slice frame"
        }
        return [dict get $frame $name]
    }

    # the chain pair stands symmetric about the strip's centre line
    if {[frame chain_hi] + [frame chain_lo] != 2 * [frame chain_centre]} {
        error "the chain tracks are not symmetric about [frame chain_centre] nm"
    }

    # least width in whole sites
    proc sites_for {width} {
        set site [frame site]
        return [expr {(($width + $site - 1) / $site) * $site}]
    }

    # ---- rails, taps and tracks --------------------------------------------

    # VSS and VDD rails
    proc frame_rails {x1 x2} {
        set rail [frame rail]
        set height [frame height]
        rect m1 $x1 0 $x2 $rail
        rect m1 $x1 [expr {$height - $rail}] $x2 $height
    }

    # Substrate tap row along the VSS rail, from x1 to x2. Its contacts to
    # the rail sit lower than the tap's own, at the rail contact height.
    proc frame_taps {x1 x2} {
        lassign [tap ptap $x1 [frame tap_bottom] $x2 [frame tap_top]] s1 t1 s2 t2
        set size [cut_size mcon]
        set pitch [expr {2 * ($size + [rule_nm ct.2])}]
        set cy [frame vss_contact]
        rect li $s1 [expr {$cy - $size / 2}] $s2 $t2

        # each contact's metal1 pad stays inside x1 to x2
        set reach [expr {[lindex [pad_size m1 mcon h] 0] / 2}]
        set first [expr {max($s1 + $size / 2, $x1 + $reach)}]
        for {set x $first} {$x + $size / 2 <= $s2 && $x + $reach <= $x2} {incr x $pitch} {
            vias $x $cy li m1 h
        }
    }

    # li from a VSS column's strap down into the tap row
    proc vss_drop {x strap_bottom} {
        set tap_y [expr {([frame tap_bottom] + [frame tap_top]) / 2}]
        vwire li $tap_y $strap_bottom $x [rule_nm li.1]
    }

    # One side of a strip, from the pair's source column to the centre VSS
    # column. Stack fingers alternate between the nets source and middle,
    # tail fingers between middle and VSS, so odd counts end on VSS.
    proc strip_side {source middle stack_fingers tail_fingers} {
        if {$stack_fingers % 2 == 0 || $tail_fingers % 2 == 0} {
            error "a strip side needs odd stack and tail finger counts, not $stack_fingers and $tail_fingers"
        }
        set items [list $source]
        for {set n 1} {$n <= $stack_fingers} {incr n} {
            lappend items VDD [expr {$n % 2 ? $middle : $source}]
        }
        for {set n 1} {$n <= $tail_fingers} {incr n} {
            lappend items VN [expr {$n % 2 ? "VSS" : $middle}]
        }
        return $items
    }

    # Leading items, a side and its mirror image about the centre column.
    # Returns the items and the centre column's index.
    proc mirrored {lead side} {
        set items [concat $lead $side [lreverse [lrange $side 0 end-1]]]
        return [list $items [expr {[llength $lead] + [llength $side] - 1}]]
    }

    # indices of a strip's columns (parity 0) or gates (parity 1) on a net
    proc strip_where {items net parity} {
        set found {}
        for {set index $parity} {$index < [llength $items]} {incr index 2} {
            if {[lindex $items $index] eq $net} {
                lappend found $index
            }
        }
        return $found
    }

    # A strip's tail gates onto the VN track and its VSS columns down to the
    # tap row.
    proc strip_tails {strip items type l y0} {
        set gate [dict get $strip gate]
        foreach index [strip_where $items VN 1] {
            set pcy [gate_contact $type [dict get $gate $index] $l $y0 bottom]
            if {$pcy != [frame vn]} {
                error "a tail's gate contact sits at $pcy nm, off the VN track"
            }
            vias [dict get $gate $index] $pcy li m2 h
        }
        foreach index [strip_where $items VSS 0] {
            vss_drop [dict get $strip column $index] [lindex [dict get $strip strap $index] 0]
        }
    }

    # Columns of one net joined by a metal1 run at y
    proc strip_join {strip items net y} {
        set columns [strip_where $items $net 0]
        set wire [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        foreach index $columns {
            vias [dict get $strip column $index] $y li m1 h
        }
        hwire m1 [dict get $strip column [lindex $columns 0]] [dict get $strip column [lindex $columns end]] $y $wire
    }

    # Gates on VDD contacted along the top and joined in li, which the
    # centre column carries up to the VDD rail in metal1.
    proc strip_vdd_gates {strip items centre type l {lialong h}} {
        set gate [dict get $strip gate]
        set top  [dict get $strip top]
        set indices [strip_where $items VDD 1]
        foreach index $indices {
            set y [gate_contact $type [dict get $gate $index] $l $top top "" 0 $lialong]
        }
        hwire li [dict get $gate [lindex $indices 0]] [dict get $gate [lindex $indices end]] $y [rule_nm li.1]
        if {[lindex $items $centre] ne "VSS"} {
            error "the strip's centre column is not VSS"
        }
        set x [dict get $strip column $centre]
        vias $x $y li m1 v
        vwire m1 $y [expr {[frame height] - [frame rail]}] $x [expr {[rule_nm ct.1] + 2 * [rule_nm met1.4]}]
        return $y
    }

    # y of a track's centre
    proc track_y {name} {
        if {$name ni {vn vp chain_hi chain_lo}} {
            error "no frame track $name"
        }
        return [frame $name]
    }

    # a piece of a frame track
    proc frame_track {name x1 x2} {
        hwire m2 $x1 $x2 [track_y $name] [frame track]
    }

    # The outline, which Magic writes as the boundary and as the LEF's SIZE.
    # Magic reads FIXED_BBOX in units of 10 nm under the kit's magicrc.
    proc frame_outline {width} {
        set site [frame site]
        if {$width % $site} {
            error "slice width $width nm is no whole number of $site nm sites"
        }
        property FIXED_BBOX [format "0 0 %d %d" [expr {$width / 10}] [expr {[frame height] / 10}]]
    }

    # close a cell: its outline, and its width and ports for later use
    proc end_cell {name width} {
        variable made
        variable ports
        frame_outline $width
        dict set made $name [dict create width $width ports $ports]
        return $width
    }

    # ---- loads ---------------------------------------------------------------

    # A load pfet in its own n-well, as high as the outer well margin allows,
    # its gate contact on the VP track and its source strapped up to the VDD
    # rail. One finger has its drain on side (left or right), two fingers
    # share a drain in the centre between their sources, with one gate
    # contact over the drain on a poly bar that joins both gates. The well's
    # n-tap lies under the drain. Returns the drain column's x and the bottom
    # of its li.
    proc load_pfet {size x0 side} {
        set type   [dict get $size type]
        set w      [dict get $size finger]
        set l      [dict get $size l]
        set nf     [dict get $size nf]
        set height [frame height]
        set half   [expr {[rule_nm licon.1] / 2}]
        set ligap  [rule_nm li.3]
        set enclose [rule_nm difftap.8]
        if {!($nf == 1 && $side in {left right}) && !($nf == 2 && $side eq "centre")} {
            error "a load is one finger with its drain left or right, or two that share a drain in the centre, not $nf on side '$side'"
        }

        set well_top [expr {$height - [frame well_outer]}]
        set top      [expr {$well_top - $enclose}]
        set y0       [expr {$top - $w}]
        set tap_h    [expr {[rule_nm licon.1] + 2 * [rule_nm licon.7]}]
        set tap_top  [expr {$y0 - [rule_nm difftap.3]}]
        set tap_y0   [expr {$tap_top - $tap_h}]
        set well_y0  [expr {$tap_y0 - [rule_nm difftap.10]}]
        set pc_y     [expr {$top + [contact_clearance p] + $half}]
        if {$pc_y != [frame vp]} {
            error "the load's gate contact sits at $pc_y nm, off the VP track"
        }

        # drain contacts stop short of the gate contact's li
        set pc_li [expr {$pc_y - $half - [rule_nm li.5]}]
        set drain_top [expr {$pc_li - $ligap - [rule_nm li.5]}]
        set span [list [expr {$y0 + [rule_nm licon.5c]}] $drain_top]
        switch -- $side {
            left {
                set device [fet_strip $type $x0 $y0 $w $l {D VP VDD} [list 0 $span]]
                lassign {0 2 1} drain source sign
            }
            right {
                set device [fet_strip $type $x0 $y0 $w $l {VDD VP D} [list 2 $span]]
                lassign {2 0 -1} drain source sign
            }
            centre {
                set device [fet_strip $type $x0 $y0 $w $l {VDD VP D VP VDD} [list 2 $span]]
                lassign {2 0 0} drain source sign
            }
        }
        set dx [dict get $device column $drain]
        set sx [dict get $device column $source]
        well [expr {$x0 - $enclose}] $well_y0 [expr {[dict get $device right] + $enclose}] $well_top

        # n-tap under the drain
        set tap_half [expr {$half + [rule_nm licon.5a]}]
        tap ntap [expr {$dx - $tap_half}] $tap_y0 [expr {$dx + $tap_half}] $tap_top

        # gate contact on VP, clear of the source straps
        if {$nf == 1} {
            set pcx [expr {$sx - $sign * (2 * $half + $ligap)}]
            gate_contact $type [dict get $device gate 1] $l $top top $pcx
            set sources [list $source]
        } else {
            set pcx $dx
            set pcy [gate_contact $type [dict get $device gate 1] $l $top top $pcx]
            set along [expr {$half + [rule_nm licon.8a]}]
            set g1 [dict get $device gate 1]
            set g3 [dict get $device gate 3]
            rect poly [expr {$g3 - $l / 2}] $top [expr {$g3 + $l / 2}] [expr {$pcy + $along}]
            rect poly [expr {$g1 - $l / 2}] [expr {$pcy - $along}] [expr {$g3 + $l / 2}] [expr {$pcy + $along}]
            set sources {0 4}
        }
        vias $pcx $pc_y li m2 h

        # sources up to VDD
        set rail_y [frame vdd_contact]
        foreach source $sources {
            set sx [dict get $device column $source]
            vwire li [lindex [dict get $device strap $source] 1] [expr {$rail_y + $half}] $sx [rule_nm li.1]
            vias $sx $rail_y li m1 h
        }

        # drain strap down to the tap and beyond
        set bottom [expr {$tap_y0 + [rule_nm licon.7] - [rule_nm li.5]}]
        vwire li $bottom [lindex [dict get $device strap $drain] 0] $dx [rule_nm li.1]
        return [dict create x $dx bottom $bottom]
    }

    # ---- ports ---------------------------------------------------------------

    # port label on a track piece
    proc track_port {name track x1 x2 order use class} {
        set half [expr {[frame track] / 2}]
        set y [track_y $track]
        port_label $name m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $order $use $class
    }

    # port labels on the rails
    proc rail_ports {x1 x2 vdd_order vss_order} {
        set rail [frame rail]
        set height [frame height]
        port_label VDD m1 $x1 [expr {$height - $rail}] $x2 $height $vdd_order power inout
        port_label VSS m1 $x1 0 $x2 $rail $vss_order ground inout
    }

    # ---- keep-outs -------------------------------------------------------------

    # Check the shapes painted in a slice of the given width: devices and
    # inner wiring stay off the side strips, n-wells stay clear of the edges.
    # left_margin and right_margin are the least distances of a well from
    # the left and right edges.
    proc frame_check {width {left_margin ""} {right_margin ""}} {
        variable shapes
        if {$left_margin eq ""} { set left_margin [frame well_side] }
        if {$right_margin eq ""} { set right_margin [frame well_side] }
        set keepout [frame keepout]
        set height [frame height]
        set inner {ndiff pdiff psd nsd nfet nfetlvt pfet poly pc ndc pdc psc nsc li mcon m1 via1}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$x1 < 0 || $y1 < 0 || $x2 > $width || $y2 > $height} {
                error "$layer $x1 $y1 $x2 $y2 lies outside the slice"
            }
            if {$layer in $inner && !($layer eq "m1" && $x1 == 0 && $x2 == $width)} {
                if {$x1 < $keepout || $x2 > $width - $keepout} {
                    error "$layer $x1 $y1 $x2 $y2 lies within $keepout nm of a side"
                }
            }
            if {$layer eq "nwell"} {
                if {$x1 < $left_margin || $x2 > $width - $right_margin} {
                    error "n-well $x1 $y1 $x2 $y2 is too near a side"
                }
                if {$y1 < [frame well_outer] || $y2 > $height - [frame well_outer]} {
                    error "n-well $x1 $y1 $x2 $y2 is within [frame well_outer] nm of the top or bottom"
                }
            }
        }
    }
}
