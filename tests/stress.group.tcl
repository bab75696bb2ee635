# Device stress measurement tests

set stress_figures {vds_pair_max_v bias_vgs_max_v bias_vds_max_v}

# The device that a run names as the worst for V_GS and for V_DS.
proc worst_devices {result} {
    if {[regexp -line {^stressmeas: largest \|V_GS\| in (\S+), largest \|V_DS\| in (\S+)$} [dict get $result output] -> vgs vds]} {
        return [list $vgs $vds]
    }
    return {}
}

group stress {
    # ---- peaks within the window: benches/stressmeas.ctl ----
    test stress_known {
        # the spike at 0.5 us lies before the window; N peaks 1.9 V over P's 1.8 V; a PMOS's
        # negative V_GS counts by its magnitude
        set r [spice stress_known]
        clean $r
        picks $r vds_pair_max_v 1.9 1.8 1e-3
        picks $r bias_vgs_max_v 1.4 1.2 1e-3
        picks $r bias_vds_max_v 0.7 0.3 1e-3
        check {[worst_devices $r] eq {b a}} "worst devices [worst_devices $r], expected b for V_GS and a for V_DS"
    }

    test stress_swapped {
        # the pair's sides exchanged, and b's V_DS raised to 1.1 V: the other ends win
        set r [spice stress_swapped]
        clean $r
        picks $r vds_pair_max_v 1.9 1.8 1e-3
        picks $r bias_vds_max_v 1.1 0.7 1e-3
        check {[worst_devices $r] eq {b b}} "worst devices [worst_devices $r], expected b for both"
    }

    # ---- missing or garbled inputs: each must fail loudly and print no figure ----
    foreach {name why} {
        stress_fail_no_vector "no st_vds_b for a listed device"
        stress_fail_window "st_t0 after the run's end"
        stress_fail_nan "one NaN in st_vdsn"
        stress_fail_no_list "no st_devices"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::stress_figures
        }]
    }

    test bench_sources {
        # benches/blocker.sp gives both V_GS and V_DS of every device that it lists
        set text [read_file [file join $::root benches blocker.sp]]
        check {[regexp -line {^set st_devices = \( (.*) \)$} $text -> devices]} "blocker.sp sets no st_devices"
        foreach device $devices {
            foreach kind {vgs vds} {
                check {[regexp -line "^let st_${kind}_$device = " $text]} "blocker.sp does not set st_${kind}_$device"
            }
        }
        foreach name {st_t0 st_vdsp st_vdsn} {
            check {[regexp -line "^let $name = " $text]} "blocker.sp does not set $name"
        }
        check {[regexp -line {^source \$ROOT/benches/stressmeas.ctl$} $text]} "blocker.sp does not source stressmeas.ctl"
    }
}
