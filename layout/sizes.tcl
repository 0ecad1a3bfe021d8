# ---------------------------------------------------------------------------
#  sizes.tcl    device sizes of every slice, as in the CDL
# ---------------------------------------------------------------------------

namespace eval slice {

    # W and L in um, W over all nf fingers. In stscl_bias, pair, stack, tail
    # and load are the replicas' MNP and MPP, MNS and MPS, MNT and MPT, MPL.
    variable sizes [dict create \
        stscl_buf [dict create \
            pair    {type nfet_01v8_lvt  w 4   l 0.6   nf 1} \
            stack   {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            tail    {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            load    {type pfet_01v8      w 5   l 0.15  nf 1} \
        ] \
        stscl_bias [dict create \
            pair    {type nfet_01v8_lvt  w 4   l 0.6   nf 1} \
            stack   {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            tail    {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            load    {type pfet_01v8      w 5   l 0.15  nf 1} \
            amp_p   {type pfet_01v8      w 1   l 0.15  nf 1} \
            amp_n   {type nfet_01v8_lvt  w 1   l 1     nf 1} \
            cap_cc  {w 10  l 10} \
            cap_ct  {w 5   l 5} \
            cap_cp  {w 10  l 10} \
        ] \
    ]

    # One entry, checked. A transistor gets its size in nm and its finger
    # width; a capacitor its W and L in nm.
    proc size {cell role} {
        variable sizes
        if {![dict exists $sizes $cell $role]} {
            error "no size of $role in $cell"
        }
        set entry [dict get $sizes $cell $role]
        if {[dict exists $entry type]} {
            dict with entry {
                return [dict merge [dict create type $type] [check_fet $type $w $l $nf]]
            }
        }
        return [check_mim [dict get $entry w] [dict get $entry l]]
    }

    # One finger size for a strip of pair, stack and tail, which share a
    # diffusion: one pair finger on each side, and an odd number of stack
    # fingers and of tail fingers on each side of the centre column.
    proc strip_size {cell} {
        set pair   [size $cell pair]
        set stack  [size $cell stack]
        set tail   [size $cell tail]
        set type   [dict get $pair type]
        set finger [dict get $pair finger]
        set l      [dict get $pair l]
        foreach part [list $stack $tail] {
            if {[dict get $part finger] != $finger || [dict get $part l] != $l || [dict get $part type] ne $type} {
                error "the strip of $cell needs one finger size for pair, stack and tail"
            }
        }
        if {[dict get $pair nf] != 1} {
            error "the strip of $cell holds one pair finger on each side"
        }
        foreach role {stack tail} part [list $stack $tail] {
            if {[dict get $part nf] % 4 != 2} {
                error "the strip of $cell needs an odd number of $role fingers on each side, not [dict get $part nf] in all"
            }
        }
        return [dict create type $type finger $finger l $l \
            stack_sides [expr {[dict get $stack nf] / 2}] tail_sides [expr {[dict get $tail nf] / 2}]]
    }
}
