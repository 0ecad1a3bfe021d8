# ---------------------------------------------------------------------------
#  build.tcl    batch driver: GDS and LEF of every slice
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {rules paint sizes frame stscl_buf stscl_bias stscl_dly4 stscl_latch stscl_div2} {
    source [file join $here $part.tcl]
}

namespace eval slice {

    # LEF names of Magic's metals
    variable lef_layers [dict create li li1 m1 met1 m2 met2 m3 met3 m4 met4]

    # rectangles that touch or overlap
    proc touching {a b} {
        lassign $a x1 y1 x2 y2
        lassign $b u1 v1 u2 v2
        return [expr {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2}]
    }

    # The rectangles that join the label's rectangle on its own metal.
    proc joined {label rects} {
        set found [list $label]
        set kept {}
        set grown 1
        while {$grown} {
            set grown 0
            set left {}
            foreach rect $rects {
                set hit 0
                foreach one $found {
                    if {[touching $rect $one]} { set hit 1; break }
                }
                if {$hit} {
                    lappend found $rect
                    lappend kept $rect
                    set grown 1
                } else {
                    lappend left $rect
                }
            }
            set rects $left
        }
        return $kept
    }

    # Rewrite Magic's abstract: each PIN keeps only the metal that joins its
    # label on the label's own layer, and OBS covers li1, met1 and met2 over
    # the whole cell and each higher metal over the extent that the cell uses.
    proc abstract {path width height ports} {
        variable lef_layers
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel

        set kept {}
        set rects {}
        set extent [dict create]
        set block ""
        set pin ""
        set layer ""
        set pending ""
        foreach line $lines {
            set words [regexp -inline -all {\S+} $line]
            set first [lindex $words 0]
            if {$block eq "" && $first eq "PIN"} {
                set block pin
                set pin [lindex $words 1]
                if {![dict exists $ports $pin]} {
                    error "Magic wrote PIN $pin, which is no labelled port"
                }
                lappend kept $line
                continue
            }
            if {$block eq "" && $first eq "OBS"} {
                set block obs
                continue
            }
            if {$block eq "" && $first eq "END" && [lindex $words 1] eq "LIBRARY"} {
                lappend kept $line
                continue
            }
            if {$block eq "" && $first eq "END"} {
                lappend kept {*}[obstructions $width $height $extent]
                lappend kept $line
                continue
            }
            if {$first eq "LAYER"} {
                set layer [lindex $words 1]
                set pending $line
                continue
            }
            if {$first eq "RECT"} {
                set rect [lrange $words 1 4]
                if {[regexp {^met[3-9]$} $layer]} {
                    if {[dict exists $extent $layer]} {
                        lassign [dict get $extent $layer] a1 b1 a2 b2
                        lassign $rect x1 y1 x2 y2
                        set rect [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
                    }
                    dict set extent $layer $rect
                }
                if {$block eq "pin" && $layer eq [dict get $lef_layers [lindex [dict get $ports $pin] 0]]} {
                    if {$pending ne ""} {
                        lappend kept $pending
                        set pending ""
                        set start [llength $kept]
                    }
                    lappend kept $line
                    lappend rects [lrange $words 1 4]
                }
                continue
            }
            if {$block eq "pin" && $words eq "END" && ![info exists start]} {
                error "Magic wrote PIN $pin with no shape on its label's metal"
            }
            if {$block eq "pin" && $words eq "END"} {
                set label {}
                foreach value [lrange [dict get $ports $pin] 1 4] {
                    lappend label [expr {$value / 1000.0}]
                }
                set own [joined $label $rects]
                set kept [lreplace $kept $start end]
                foreach rect $own {
                    lappend kept [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$rect]
                }
                unset start
                set rects {}
            }
            if {$block eq "obs"} {
                if {$first eq "END"} { set block "" }
                continue
            }
            if {$block eq "pin" && $first eq "END" && [lindex $words 1] eq $pin} {
                set block ""
            }
            set pending ""
            lappend kept $line
        }

        set channel [open $path w]
        puts -nonewline $channel [join $kept \n]
        close $channel
    }

    # the OBS block
    proc obstructions {width height extent} {
        set box [format "%.3f %.3f %.3f %.3f" 0 0 [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
        set block [list "  OBS"]
        foreach layer {li1 met1 met2} {
            lappend block "      LAYER $layer ;" "        RECT $box ;"
        }
        foreach layer [lsort [dict keys $extent]] {
            lappend block "      LAYER $layer ;" [format "        RECT %.3f %.3f %.3f %.3f ;" {*}[dict get $extent $layer]]
        }
        lappend block "  END"
        return $block
    }

    # one cell's views
    proc write_views {cell root} {
        variable made
        set width [dict get $made $cell width]
        load $cell
        select top cell
        set gds [file join $root build gds $cell.gds]
        set lef [file join $root build lef $cell.lef]
        gds write $gds
        lef write $lef
        abstract $lef $width [frame height] [dict get $made $cell ports]
        puts "wrote $gds and $lef ($width nm wide)"
    }
}

if {[catch {
    set generators {stscl_buf stscl_bias stscl_dly4 stscl_latch stscl_div2}
    set cells $generators
    if {[info exists env(CELLS)] && [string trim $env(CELLS)] ne ""} {
        set cells [string trim $env(CELLS)]
    }
    foreach cell $cells {
        if {$cell ni $generators} {
            error "no generator for $cell"
        }
    }
    file mkdir [file join $root build gds] [file join $root build lef]
    drc off
    foreach cell $cells {
        if {![dict exists $slice::made $cell]} {
            slice::$cell
        }
        slice::write_views $cell $root
    }
} problem]} {
    puts "Error: $problem"
    puts $errorInfo
    exit 1
}
quit -noprompt
