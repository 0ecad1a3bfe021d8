# ---------------------------------------------------------------------------
#  paint.tcl    device and wire painters for the slice generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] rules.tcl]

namespace eval slice {

    # Magic layers of each device
    variable devices [dict create \
        nfet_01v8     {gate nfet    diff ndiff contact ndc kind n} \
        nfet_01v8_lvt {gate nfetlvt diff ndiff contact ndc kind n} \
        pfet_01v8     {gate pfet    diff pdiff contact pdc kind p} \
        pfet_01v8_lvt {gate pfetlvt diff pdiff contact pdc kind p} \
    ]

    # Magic layers of each tap
    variable taps [dict create \
        ptap {diff psd contact psc} \
        ntap {diff nsd contact nsc} \
    ]

    # metal levels and the cuts between them
    variable levels {li m1 m2 m3 m4 m5}
    variable cuts   {mcon via1 via2 via3 via4}

    # shapes painted in the current cell, as {layer x1 y1 x2 y2} in nm, its
    # port labels as {layer x1 y1 x2 y2}, and each finished cell's width and
    # port labels
    variable shapes {}
    variable ports [dict create]
    variable made [dict create]

    # =======================================================================
    #  Validation, free of Magic
    # =======================================================================

    # number check
    proc check_number {what value} {
        if {![string is double -strict $value]} {
            error "$what must be a number, not '$value'"
        }
        if {$value <= 0} {
            error "$what must be positive, not $value"
        }
    }

    # grid check
    proc check_grid {what value} {
        set grid [rule_nm x.1b]
        set scaled [expr {$value * 1000.0}]
        if {abs($scaled - round($scaled)) > 1e-6 || int(round($scaled)) % $grid} {
            error "$what $value um is off the [rule x.1b] um grid"
        }
    }

    # um to nm
    proc nm {value} {
        return [expr {int(round($value * 1000.0))}]
    }

    # nm to Magic's um
    proc um {value} {
        return [format %.3fum [expr {$value / 1000.0}]]
    }

    # transistor size check
    proc check_fet {type w l nf} {
        variable devices
        if {![dict exists $devices $type]} {
            error "unknown transistor $type (known: [dict keys $devices])"
        }
        check_number "$type W" $w
        check_number "$type L" $l
        if {![string is integer -strict $nf] || $nf < 1} {
            error "$type fingers must be a whole number of at least 1, not '$nf'"
        }
        check_grid "$type W" $w
        check_grid "$type L" $l
        if {[nm $w] % ($nf * [rule_nm x.1b])} {
            error "$type W $w um does not split into $nf fingers on the [rule x.1b] um grid"
        }
        set finger [expr {[nm $w] / $nf}]
        if {$finger < [rule_nm difftap.2]} {
            error "$type finger W [expr {$finger / 1000.0}] um is under the minimum of [rule difftap.2] um (difftap.2)"
        }
        if {[nm $l] < [rule_nm poly.1a]} {
            error "$type L $l um is under the minimum of [rule poly.1a] um (poly.1a)"
        }
        return [dict create w [nm $w] l [nm $l] nf $nf finger $finger]
    }

    # MIM capacitor size check
    proc check_mim {w l} {
        foreach side {W L} value [list $w $l] {
            check_number "MIM $side" $value
            check_grid "MIM $side" $value
            if {[nm $value] < [rule_nm cap_mim_m3_1.wmin]} {
                error "MIM $side $value um is under the minimum of [rule cap_mim_m3_1.wmin] um"
            }
            if {[nm $value] > [rule_nm cap_mim_m3_1.wmax]} {
                error "MIM $side $value um is over the maximum of [rule cap_mim_m3_1.wmax] um"
            }
        }
        return [dict create w [nm $w] l [nm $l]]
    }

    # Size check of one MIM piece of a named model, whose side limits are
    # those of the kit's generator for that model.
    proc check_mim_piece {model w l} {
        if {$model ni {cap_mim_m3_1 cap_mim_m3_2}} {
            error "unknown MIM model $model (known: cap_mim_m3_1 cap_mim_m3_2)"
        }
        foreach side {W L} value [list $w $l] {
            check_number "$model $side" $value
            check_grid "$model $side" $value
            if {[nm $value] < [rule_nm $model.wmin]} {
                error "$model $side $value um is under the minimum of [rule $model.wmin] um"
            }
            if {[nm $value] > [rule_nm $model.wmax]} {
                error "$model $side $value um is over the maximum of [rule $model.wmax] um"
            }
        }
        return [dict create model $model w [nm $w] l [nm $l]]
    }

    # rectangle check, in nm
    proc check_rect {layer x1 y1 x2 y2} {
        set grid [rule_nm x.1b]
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $value]} {
                error "$layer rectangle corner '$value' is not a whole number of nm"
            }
            if {$value % $grid} {
                error "$layer rectangle corner $value nm is off the $grid nm grid"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$layer rectangle $x1 $y1 $x2 $y2 is empty"
        }
    }

    # grid rounding, down
    proc snap {value} {
        set grid [rule_nm x.1b]
        return [expr {int(floor(double($value) / $grid)) * $grid}]
    }

    # =======================================================================
    #  Primitives
    # =======================================================================

    # new cell
    proc begin_cell {name} {
        variable shapes
        variable ports
        set shapes {}
        set ports [dict create]
        load $name
    }

    # one rectangle
    proc rect {layer x1 y1 x2 y2} {
        variable shapes
        check_rect $layer $x1 $y1 $x2 $y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
        lappend shapes [list $layer $x1 $y1 $x2 $y2]
    }

    # centred rectangle
    proc pad {layer cx cy w h} {
        set x1 [snap [expr {$cx - $w / 2}]]
        set y1 [snap [expr {$cy - $h / 2}]]
        rect $layer $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $h}]
    }

    # horizontal wire
    proc hwire {layer x1 x2 cy width} {
        set y1 [snap [expr {$cy - $width / 2}]]
        rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] [expr {$y1 + $width}]
    }

    # vertical wire
    proc vwire {layer y1 y2 cx width} {
        set x1 [snap [expr {$cx - $width / 2}]]
        rect $layer $x1 [expr {min($y1, $y2)}] [expr {$x1 + $width}] [expr {max($y1, $y2)}]
    }

    # =======================================================================
    #  Vias
    # =======================================================================

    # drawn cut sizes
    proc cut_size {cut} {
        switch -- $cut {
            licon { return [rule_nm licon.1] }
            mcon  { return [rule_nm ct.1] }
            via1  { return [expr {[rule_nm via.1a] + 2 * [rule_nm via.4a]}] }
            via2  { return [expr {[rule_nm via2.1a] + 2 * [rule_nm via2.4]}] }
            via3  -
            mimcc { return [expr {[rule_nm via3.1] + 2 * [rule_nm via3.4]}] }
            via4   -
            mim2cc { return [expr {[rule_nm via4.1] + 2 * [rule_nm via4.4]}] }
        }
        error "no cut $cut"
    }

    # Pad that a level needs around a drawn cut, as {all along}: the margin on
    # every side, and the larger margin on the two sides that run along.
    proc cut_margin {cut level} {
        switch -- $cut,$level {
            mcon,li { return {0 0} }
            mcon,m1 { return [list [rule_nm met1.4] [rule_nm met1.5]] }
            via1,m1 { return [list 0 [expr {[rule_nm via.5a] - [rule_nm via.4a]}]] }
            via1,m2 { return [list 0 [expr {[rule_nm met2.5] - [rule_nm met2.4]}]] }
            via2,m2 { return [list 0 [expr {[rule_nm via2.4a] - [rule_nm via2.4]}]] }
            via2,m3 { return [list [expr {[rule_nm met3.4] - [rule_nm via2.4]}] [expr {[rule_nm met3.4] - [rule_nm via2.4]}]] }
            via3,m3 { return [list 0 [expr {[rule_nm via3.5] - [rule_nm via3.4]}]] }
            via3,m4 { return [list [expr {[rule_nm met4.3] - [rule_nm via3.4]}] [expr {[rule_nm met4.3] - [rule_nm via3.4]}]] }
            via4,m4 { return {0 0} }
            via4,m5 { return [list [expr {[rule_nm met5.3] - [rule_nm via4.4]}] [expr {[rule_nm met5.3] - [rule_nm via4.4]}]] }
        }
        error "no margin of $level around $cut"
    }

    # least area of a level, in nm2
    proc least_area {level} {
        switch -- $level {
            li { return [expr {int([rule li.6] * 1e6)}] }
            m1 { return [expr {int([rule met1.6] * 1e6)}] }
            m2 { return [expr {int([rule met2.6] * 1e6)}] }
            m3 { return [expr {int([rule met3.6] * 1e6)}] }
            m4 { return [expr {int([rule met4.4a] * 1e6)}] }
            m5 { return [expr {int([rule met5.4] * 1e6)}] }
        }
    }

    # least width of a level
    proc least_width {level} {
        switch -- $level {
            li { return [rule_nm li.1] }
            m1 { return [rule_nm met1.1] }
            m2 { return [rule_nm met2.1] }
            m3 { return [rule_nm met3.1] }
            m4 { return [rule_nm met4.1] }
            m5 { return [rule_nm met5.1] }
        }
    }

    # The pad of one level around the cuts that touch it: {w h}. along is h
    # or v, the direction of the larger margin. The pad grows along that
    # direction until it has the level's least area.
    proc pad_size {level cuts along} {
        set w [least_width $level]
        set h $w
        foreach cut $cuts {
            lassign [cut_margin $cut $level] all long
            set size [cut_size $cut]
            set across [expr {$size + 2 * $all}]
            set lengthwise [expr {$size + 2 * $long}]
            if {$along eq "h"} {
                set w [expr {max($w, $lengthwise)}]
                set h [expr {max($h, $across)}]
            } else {
                set w [expr {max($w, $across)}]
                set h [expr {max($h, $lengthwise)}]
            }
        }
        set area [least_area $level]
        if {$w * $h < $area} {
            set grid [rule_nm x.1b]
            if {$along eq "h"} {
                set w [expr {int(ceil(double($area) / $h / (2 * $grid))) * 2 * $grid}]
            } else {
                set h [expr {int(ceil(double($area) / $w / (2 * $grid))) * 2 * $grid}]
            }
        }
        return [list $w $h]
    }

    # Stacked cuts at one point from level "from" up to level "to", with the
    # pads of the levels between them and of the top level. The bottom level
    # is the caller's (a strap or a plate), unless bottom is set.
    proc vias {x y from to {along v} {bottom 0}} {
        variable levels
        variable cuts
        set first [lsearch $levels $from]
        set last [lsearch $levels $to]
        if {$first < 0 || $last <= $first} {
            error "no via stack from $from to $to"
        }
        for {set n $first} {$n < $last} {incr n} {
            set cut [lindex $cuts $n]
            set size [cut_size $cut]
            pad $cut $x $y $size $size
        }
        for {set n [expr {$bottom ? $first : $first + 1}]} {$n <= $last} {incr n} {
            set level [lindex $levels $n]
            set touching {}
            if {$n > $first} { lappend touching [lindex $cuts [expr {$n - 1}]] }
            if {$n < $last} { lappend touching [lindex $cuts $n] }
            lassign [pad_size $level $touching $along] w h
            pad $level $x $y $w $h
        }
    }

    # =======================================================================
    #  Transistors
    # =======================================================================

    # width of the diffusion between two gates, and at either end
    proc inner_diffusion {} {
        return [expr {2 * [rule_nm licon.11] + [rule_nm licon.1]}]
    }
    proc end_diffusion {} {
        set end [expr {[rule_nm licon.5c] + [rule_nm licon.1] + [rule_nm licon.11]}]
        return [expr {max($end, [rule_nm poly.7])}]
    }

    # length of a strip of gates
    proc strip_length {gates l} {
        return [expr {2 * [end_diffusion] + $gates * $l + ($gates - 1) * [inner_diffusion]}]
    }

    # Contact squares in a line along h or v, centred at "at" across it,
    # between low and high (outer edges). Returns the first and last edge.
    proc cut_row {layer along at low high} {
        set size [cut_size licon]
        set half [expr {$size / 2}]
        set space [rule_nm licon.2]
        set count [expr {($high - $low + $space) / ($size + $space)}]
        if {$count < 1} {
            error "no room for a contact between $low and $high nm"
        }
        set used [expr {$count * $size + ($count - 1) * $space}]
        set start [expr {$low + [snap [expr {($high - $low - $used) / 2}]]}]
        for {set n 0} {$n < $count} {incr n} {
            set near [expr {$start + $n * ($size + $space)}]
            if {$along eq "h"} {
                rect $layer $near [expr {$at - $half}] [expr {$near + $size}] [expr {$at + $half}]
            } else {
                rect $layer [expr {$at - $half}] $near [expr {$at + $half}] [expr {$near + $size}]
            }
        }
        return [list $start [expr {$start + $used}]]
    }

    # a column of contact squares at x between y1 and y2
    proc cut_column {layer x y1 y2} {
        return [cut_row $layer v $x $y1 $y2]
    }

    # A row of transistors sharing one diffusion, gates vertical. items
    # alternates diffusion nets and gate nets, starting and ending with a
    # diffusion. x0, y0 is the lower left corner of the diffusion, finger the
    # width of every gate. span narrows the contacts of some diffusions:
    # {index {y1 y2}}. Returns a dict: column {index x}, gate {index x},
    # strap {index {y1 y2}}, left, right, bottom, top.
    proc fet_strip {type x0 y0 finger l items {span {}}} {
        variable devices
        check_fet $type [expr {$finger / 1000.0}] [expr {$l / 1000.0}] 1
        if {[llength $items] % 2 == 0 || [llength $items] < 3} {
            error "a strip alternates diffusions and gates, ending on a diffusion: $items"
        }
        set layers [dict get $devices $type]
        set gates [expr {[llength $items] / 2}]
        set length [strip_length $gates $l]
        set top [expr {$y0 + $finger}]
        rect [dict get $layers diff] $x0 $y0 [expr {$x0 + $length}] $top

        set result [dict create left $x0 right [expr {$x0 + $length}] bottom $y0 top $top \
            column {} gate {} strap {}]
        set half [expr {[rule_nm licon.1] / 2}]
        set x [expr {$x0 + [end_diffusion] - [rule_nm licon.11] - $half}]
        set edge [rule_nm licon.5c]
        for {set index 0} {$index < [llength $items]} {incr index} {
            if {$index % 2 == 0} {
                set y1 [expr {$y0 + $edge}]
                set y2 [expr {$top - $edge}]
                if {[dict exists $span $index]} {
                    lassign [dict get $span $index] y1 y2
                }
                lassign [cut_column [dict get $layers contact] $x $y1 $y2] c1 c2
                set s1 [expr {$c1 - [rule_nm li.5]}]
                set s2 [expr {$c2 + [rule_nm li.5]}]
                rect li [expr {$x - $half}] $s1 [expr {$x + $half}] $s2
                dict set result column $index $x
                dict set result strap $index [list $s1 $s2]
                set x [expr {$x + $half + [rule_nm licon.11]}]
            } else {
                set gx [expr {$x + $l / 2}]
                rect [dict get $layers gate] $x $y0 [expr {$x + $l}] $top
                rect poly $x [expr {$y0 - [rule_nm poly.8]}] [expr {$x + $l}] $y0
                rect poly $x $top [expr {$x + $l}] [expr {$top + [rule_nm poly.8]}]
                dict set result gate $index $gx
                set x [expr {$x + $l + [rule_nm licon.11] + $half}]
            }
        }
        return $result
    }

    # distance from a diffusion edge to the nearest gate contact
    proc contact_clearance {kind} {
        set clearance [rule_nm licon.14]
        if {$kind eq "p"} {
            set clearance [expr {max($clearance, [rule_nm licon.9] + [rule_nm psd.5a])}]
        }
        return $clearance
    }

    # A gate contact on the gate at gx (length l), beyond the diffusion edge
    # at edge on side top or bottom. The contact sits at pcx (default gx),
    # farther out by extra. lialong is the direction of the li pad's margin.
    # Returns the contact's centre y.
    proc gate_contact {type gx l edge side {pcx ""} {extra 0} {lialong v}} {
        variable devices
        set kind [dict get $devices $type kind]
        if {$pcx eq ""} { set pcx $gx }
        set size [rule_nm licon.1]
        set half [expr {$size / 2}]
        set clearance [expr {[contact_clearance $kind] + $extra}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set pcy [expr {$edge + $sign * ($clearance + $half)}]
        set across [expr {$half + [rule_nm licon.8]}]
        set along [expr {$half + [rule_nm licon.8a]}]

        rect pc [expr {$pcx - $half}] [expr {$pcy - $half}] [expr {$pcx + $half}] [expr {$pcy + $half}]
        rect poly [expr {$pcx - $across}] [expr {$pcy - $along}] [expr {$pcx + $across}] [expr {$pcy + $along}]
        set outer [expr {$pcy + $sign * $along}]
        rect poly [expr {$gx - $l / 2}] [expr {min($edge, $outer)}] [expr {$gx + $l / 2}] [expr {max($edge, $outer)}]
        set margin [rule_nm li.5]
        if {$lialong eq "v"} {
            rect li [expr {$pcx - $half}] [expr {$pcy - $half - $margin}] [expr {$pcx + $half}] [expr {$pcy + $half + $margin}]
        } else {
            rect li [expr {$pcx - $half - $margin}] [expr {$pcy - $half}] [expr {$pcx + $half + $margin}] [expr {$pcy + $half}]
        }
        return $pcy
    }

    # =======================================================================
    #  Taps and wells
    # =======================================================================

    # A tap of kind ptap or ntap over x1 y1 x2 y2, contacted along its longer
    # side, with an li strap over the contacts. Returns the strap.
    proc tap {kind x1 y1 x2 y2} {
        variable taps
        if {![dict exists $taps $kind]} {
            error "unknown tap $kind (known: [dict keys $taps])"
        }
        set layers [dict get $taps $kind]
        set size [rule_nm licon.1]
        set half [expr {$size / 2}]
        set across [expr {$size + 2 * [rule_nm licon.5a]}]
        if {min($x2 - $x1, $y2 - $y1) < $across} {
            error "$kind $x1 $y1 $x2 $y2 is narrower than $across nm"
        }
        rect [dict get $layers diff] $x1 $y1 $x2 $y2
        set end [rule_nm licon.7]
        set margin [rule_nm li.5]
        set contact [dict get $layers contact]
        if {$x2 - $x1 >= $y2 - $y1} {
            set cy [expr {($y1 + $y2) / 2}]
            lassign [cut_row $contact h $cy [expr {$x1 + $end}] [expr {$x2 - $end}]] start stop
            set strap [list [expr {$start - $margin}] [expr {$cy - $half}] [expr {$stop + $margin}] [expr {$cy + $half}]]
        } else {
            set cx [expr {($x1 + $x2) / 2}]
            lassign [cut_row $contact v $cx [expr {$y1 + $end}] [expr {$y2 - $end}]] start stop
            set strap [list [expr {$cx - $half}] [expr {$start - $margin}] [expr {$cx + $half}] [expr {$stop + $margin}]]
        }
        rect li {*}$strap
        return $strap
    }

    # an n-well
    proc well {x1 y1 x2 y2} {
        if {min($x2 - $x1, $y2 - $y1) < [rule_nm nwell.1]} {
            error "n-well $x1 $y1 $x2 $y2 is narrower than [rule nwell.1] um (nwell.1)"
        }
        rect nwell $x1 $y1 $x2 $y2
    }

    # =======================================================================
    #  MIM capacitors
    # =======================================================================

    # The bottom plate (metal3) is the caller's, since two capacitors may
    # share one. This paints capm at x0 y0, its contacts to metal4 and the
    # metal4 top plate over it. Returns {x1 y1 x2 y2} of the capm.
    proc mim_cap {x0 y0 w l} {
        set size [check_mim $w $l]
        set x1 [expr {$x0 + [dict get $size w]}]
        set y1 [expr {$y0 + [dict get $size l]}]
        rect mimcap $x0 $y0 $x1 $y1

        # contacts, every other place of the least pitch
        set cut [cut_size mimcc]
        set inset [expr {[rule_nm capm.4] - [rule_nm via3.4]}]
        set pitch [expr {2 * ($cut + [rule_nm via3.2] - 2 * [rule_nm via3.4])}]
        foreach {low high} [list $x0 $x1 $y0 $y1] axis {x y} {
            set room [expr {$high - $low - 2 * $inset - $cut}]
            set count($axis) [expr {$room / $pitch + 1}]
            set start($axis) [expr {$low + $inset + [snap [expr {($room - ($count($axis) - 1) * $pitch) / 2}]]}]
        }
        for {set i 0} {$i < $count(x)} {incr i} {
            for {set j 0} {$j < $count(y)} {incr j} {
                set cx [expr {$start(x) + $i * $pitch}]
                set cy [expr {$start(y) + $j * $pitch}]
                rect mimcc $cx $cy [expr {$cx + $cut}] [expr {$cy + $cut}]
            }
        }
        rect m4 $x0 $y0 $x1 $y1
        return [list $x0 $y0 $x1 $y1]
    }

    # Contacts of a stacked pair, capm and capm2 over one rectangle: mim2cc
    # squares on their least pitch, inset from the edges by inset, and mimcc
    # squares along the channels between their rows, so that no cut of one
    # plate crosses a cut of the other. Returns {x1 y1 x2 y2} of the mim2cc.
    proc mim_stack_contacts {x0 y0 x1 y1 inset} {
        set upper [cut_size mim2cc]
        set lower [cut_size mimcc]
        set channel [expr {[rule_nm via4.2] - 2 * [rule_nm via4.4]}]
        set pitch [expr {$upper + $channel}]
        set edge [expr {[rule_nm capm.4] - [rule_nm via3.4]}]
        set gap [expr {($channel - $lower) / 2}]
        if {$inset < $edge + $lower + $gap || $inset < [rule_nm cap2m.4] - [rule_nm via4.4]} {
            error "an inset of $inset nm leaves no room for a mimcc row below the mim2cc rows"
        }
        foreach {low high} [list $x0 $x1 $y0 $y1] axis {x y} {
            set room [expr {$high - $low - 2 * $inset - $upper}]
            if {$room < 0} {
                error "no room for a mim2cc square between $low and $high nm"
            }
            set count($axis) [expr {$room / $pitch + 1}]
            set start($axis) [expr {$low + $inset + [snap [expr {($room - ($count($axis) - 1) * $pitch) / 2}]]}]
        }
        set rows {}
        for {set j 0} {$j < $count(y)} {incr j} {
            set cy [expr {$start(y) + $j * $pitch}]
            for {set i 0} {$i < $count(x)} {incr i} {
                set cx [expr {$start(x) + $i * $pitch}]
                rect mim2cc $cx $cy [expr {$cx + $upper}] [expr {$cy + $upper}]
            }
            lappend rows [expr {$cy - $gap - $lower}]
        }
        set last [expr {$start(y) + ($count(y) - 1) * $pitch + $upper + $gap}]
        if {$last + $lower <= $y1 - $edge} {
            lappend rows $last
        }

        # mimcc rows, every other place of the least pitch
        set step [expr {2 * ($lower + [rule_nm via3.2] - 2 * [rule_nm via3.4])}]
        set room [expr {$x1 - $x0 - 2 * $edge - $lower}]
        set across [expr {$room / $step + 1}]
        set first [expr {$x0 + $edge + [snap [expr {($room - ($across - 1) * $step) / 2}]]}]
        foreach cy $rows {
            for {set i 0} {$i < $across} {incr i} {
                set cx [expr {$first + $i * $step}]
                rect mimcc $cx $cy [expr {$cx + $lower}] [expr {$cy + $lower}]
            }
        }
        set x2 [expr {$start(x) + ($count(x) - 1) * $pitch + $upper}]
        set y2 [expr {$start(y) + ($count(y) - 1) * $pitch + $upper}]
        return [list $start(x) $start(y) $x2 $y2]
    }

    # A stacked pair over x0 y0: capm for cap_mim_m3_1 and capm2 for
    # cap_mim_m3_2 on one rectangle, with their contacts. The metal3, metal4
    # and metal5 plates are the caller's. Returns {x1 y1 x2 y2} of the mim2cc.
    proc mim_stack {x0 y0 w l inset} {
        set lower [check_mim_piece cap_mim_m3_1 $w $l]
        check_mim_piece cap_mim_m3_2 $w $l
        set x1 [expr {$x0 + [dict get $lower w]}]
        set y1 [expr {$y0 + [dict get $lower l]}]
        rect mimcap $x0 $y0 $x1 $y1
        rect mimcap2 $x0 $y0 $x1 $y1
        return [mim_stack_contacts $x0 $y0 $x1 $y1 $inset]
    }

    # =======================================================================
    #  Labels
    # =======================================================================

    # A net name over a rectangle of one layer, so that extraction keeps it.
    proc net_label {name layer x1 y1 x2 y2} {
        check_rect $layer $x1 $y1 $x2 $y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
    }

    # A port label over a rectangle of metal, with its order, use and class.
    proc port_label {name layer x1 y1 x2 y2 order use class} {
        variable ports
        check_rect $layer $x1 $y1 $x2 $y2
        dict set ports $name [list $layer $x1 $y1 $x2 $y2]
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $order
        port use $use
        port class $class
    }
}
