# ---------------------------------------------------------------------------
#  sizes.tcl    device sizes of every slice, as in the CDL
# ---------------------------------------------------------------------------

namespace eval slice {

    # W and L in um, W over all nf fingers; a MIM piece's model, W and L. In
    # stscl_bias, pair, stack, tail and load are the replicas' MNP and MPP,
    # MNS and MPS, MNT and MPT, MPL; the upper pieces are cap_mim_m3_2 over
    # the cap_mim_m3_1 pieces of the same capacitor. In stscl_latch, and in
    # each latch of stscl_div2 (two instances of stscl_latch), pair, hold,
    # track_clock, hold_clock, tail and load are XMDA and XMDB, XMHA and
    # XMHB, XMCA, XMCB, XMTL, XMLA and XMLB.
    variable sizes [dict create \
        stscl_buf [dict create \
            pair    {type nfet_01v8_lvt  w 4   l 0.6   nf 1} \
            stack   {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            tail    {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            load    {type pfet_01v8      w 5   l 0.15  nf 1} \
        ] \
        stscl_bias [dict create \
            pair          {type nfet_01v8_lvt  w 4     l 0.6   nf 1} \
            stack         {type nfet_01v8_lvt  w 24    l 0.6   nf 6} \
            tail          {type nfet_01v8_lvt  w 24    l 0.6   nf 6} \
            load          {type pfet_01v8      w 5     l 0.15  nf 1} \
            copy_stack    {type nfet_01v8_lvt  w 8     l 0.6   nf 2} \
            copy_tail     {type nfet_01v8_lvt  w 8     l 0.6   nf 2} \
            vn_diode      {type nfet_01v8_lvt  w 72    l 0.6   nf 18} \
            reference     {type pfet_01v8_lvt  w 2     l 2     nf 1} \
            amp_input     {type pfet_01v8_lvt  w 8     l 4     nf 2} \
            amp_mirror    {type nfet_01v8_lvt  w 8     l 1     nf 2} \
            zero          {type pfet_01v8_lvt  w 0.6   l 2     nf 1} \
            vn_sink       {type nfet_01v8_lvt  w 8     l 1     nf 2} \
            vn_mirror     {type pfet_01v8_lvt  w 0.5   l 1     nf 1} \
            vn_source     {type pfet_01v8_lvt  w 7     l 1     nf 14} \
            vp_source     {type pfet_01v8_lvt  w 16    l 2     nf 4} \
            vp_sink       {type nfet_01v8_lvt  w 32    l 1     nf 8} \
            precharge     {type pfet_01v8      w 2     l 0.15  nf 1} \
            start_feed    {type pfet_01v8      w 4     l 0.15  nf 2} \
            start_diode   {type nfet_01v8_lvt  w 1     l 1     nf 1} \
            start_sink    {type nfet_01v8_lvt  w 4     l 1     nf 4} \
            cap_cn        {model cap_mim_m3_1  w 26.34   l 12.3} \
            cap_cn_upper  {model cap_mim_m3_2  w 26.34   l 12.3} \
            cap_ct        {model cap_mim_m3_1  w 16.26   l 12.3} \
            cap_ct_upper  {model cap_mim_m3_2  w 16.26   l 12.3} \
            cap_cm        {model cap_mim_m3_1  w 7.965   l 12.3} \
            cap_cm_upper  {model cap_mim_m3_2  w 7.965   l 12.3} \
            cap_cp        {model cap_mim_m3_1  w 2.035   l 12.3} \
        ] \
        stscl_latch [dict create \
            pair        {type nfet_01v8_lvt  w 4   l 0.6   nf 1} \
            hold        {type nfet_01v8_lvt  w 4   l 0.6   nf 1} \
            track_clock {type nfet_01v8_lvt  w 4   l 0.6   nf 1} \
            hold_clock  {type nfet_01v8_lvt  w 8   l 0.6   nf 2} \
            tail        {type nfet_01v8_lvt  w 24  l 0.6   nf 6} \
            load        {type pfet_01v8      w 5   l 0.15  nf 1} \
        ] \
    ]

    # stscl_div2 holds two stscl_latch
    dict set sizes stscl_div2 [dict get $sizes stscl_latch]

    # One entry, checked. A transistor gets its size in nm and its finger
    # width; a capacitor its model, W and L in nm.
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
        if {![dict exists $entry model]} {
            error "the $role entry of $cell names no transistor type or MIM model"
        }
        return [check_mim_piece [dict get $entry model] [dict get $entry w] [dict get $entry l]]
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

    # One finger size for the two strips of a latch: the pair strip holds one
    # finger of each pair and hold device, the clock strip the tail fingers
    # in groups of two, which share a column between them, with the track
    # and hold clock fingers on either side. A load is one finger, or two
    # that share a drain.
    proc latch_size {cell} {
        set first [size $cell pair]
        set parts [dict create]
        foreach role {hold track_clock hold_clock tail} {
            set part [size $cell $role]
            foreach key {type finger l} {
                if {[dict get $part $key] ne [dict get $first $key]} {
                    error "the strips of $cell need one finger size for pair, hold, clocks and tail"
                }
            }
            dict set parts $role $part
        }
        foreach role {pair hold} part [list $first [dict get $parts hold]] {
            if {[dict get $part nf] != 1} {
                error "the pair strip of $cell holds one finger of each $role device, not [dict get $part nf]"
            }
        }
        set nf [dict get $parts tail nf]
        if {$nf % 2} {
            error "the clock strip of $cell holds tail fingers in groups of two, not $nf in all"
        }
        set load [size $cell load]
        if {[dict get $load nf] ni {1 2}} {
            error "a load of $cell is one finger or two that share a drain, not [dict get $load nf]"
        }
        return [dict create type [dict get $first type] finger [dict get $first finger] l [dict get $first l] \
            track_fingers [dict get $parts track_clock nf] hold_fingers [dict get $parts hold_clock nf] \
            tail_groups [expr {$nf / 2}] load $load]
    }
}
