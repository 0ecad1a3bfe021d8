# ---------------------------------------------------------------------------
#  rules.tcl    sky130A layout rules used by the slice painters
# ---------------------------------------------------------------------------

namespace eval slice {

    # Values in um, keyed by the kit's rule name. Cut sizes are those of the
    # mask; Magic draws a via as its cut grown by the lower metal's enclosure.
    # The MIM side limits are those of the kit's cap_mim_m3_1 generator, which
    # are stricter than capm.1.
    variable rules [dict create \
        x.1b           0.005  \
        nwell.1        0.84   \
        nwell.2a       1.27   \
        difftap.1      0.15   \
        difftap.2      0.42   \
        difftap.3      0.27   \
        difftap.8      0.18   \
        difftap.9      0.34   \
        difftap.10     0.18   \
        difftap.11     0.13   \
        poly.1a        0.15   \
        poly.2         0.21   \
        poly.4         0.075  \
        poly.5         0.055  \
        poly.7         0.25   \
        poly.8         0.13   \
        licon.1        0.17   \
        licon.2        0.17   \
        licon.5a       0.04   \
        licon.5c       0.06   \
        licon.7        0.12   \
        licon.8        0.05   \
        licon.8a       0.08   \
        licon.9        0.11   \
        licon.11       0.055  \
        licon.14       0.19   \
        licon.15       0.10   \
        psd.5a         0.125  \
        nsd.5a         0.125  \
        nsdm.1         0.38   \
        lvtn.1a        0.38   \
        lvtn.2         0.38   \
        lvtn.4b        0.18   \
        li.1           0.17   \
        li.3           0.17   \
        li.5           0.08   \
        li.6           0.0561 \
        ct.1           0.17   \
        ct.2           0.19   \
        met1.1         0.14   \
        met1.2         0.14   \
        met1.3b        0.28   \
        met1.4         0.03   \
        met1.5         0.06   \
        met1.6         0.083  \
        via.1a         0.15   \
        via.2          0.17   \
        via.4a         0.055  \
        via.5a         0.085  \
        met2.1         0.14   \
        met2.2         0.14   \
        met2.4         0.055  \
        met2.5         0.085  \
        met2.6         0.0676 \
        via2.1a        0.20   \
        via2.2         0.20   \
        via2.4         0.04   \
        via2.4a        0.085  \
        met3.1         0.30   \
        met3.2         0.30   \
        met3.3d        0.40   \
        met3.4         0.065  \
        met3.6         0.24   \
        via3.1         0.20   \
        via3.2         0.20   \
        via3.4         0.06   \
        via3.5         0.09   \
        met4.1         0.30   \
        met4.2         0.30   \
        met4.3         0.065  \
        met4.4a        0.24   \
        met4.5b        0.40   \
        capm.1         1.00   \
        capm.2a        0.84   \
        capm.2b        1.20   \
        capm.3         0.14   \
        capm.4         0.14   \
        capm.5         0.14   \
        capm.8         0.14   \
        capm.11        0.50   \
        via4.1         0.80   \
        via4.2         0.80   \
        via4.4         0.19   \
        met5.1         1.60   \
        met5.2         1.60   \
        met5.3         0.31   \
        met5.4         4.00   \
        cap2m.2a       0.84   \
        cap2m.2b       1.20   \
        cap2m.3        0.14   \
        cap2m.4        0.20   \
        LU.2           15.0   \
        cap_mim_m3_1.wmin  2.00  \
        cap_mim_m3_1.wmax  30.0  \
        cap_mim_m3_2.wmin  2.00  \
        cap_mim_m3_2.wmax  30.0  \
    ]

    # rule lookup
    proc rule {name} {
        variable rules
        if {![dict exists $rules $name]} {
            error "no rule $name in the rule table"
        }
        return [dict get $rules $name]
    }

    # rule in nm
    proc rule_nm {name} {
        return [expr {int(round([rule $name] * 1000))}]
    }

    # rule names in the table
    proc rule_names {} {
        variable rules
        return [dict keys $rules]
    }
}
