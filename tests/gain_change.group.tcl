# Gain change measurement tests

set gain_figures {settle_ns change_db vmax_v vgs_a_v vds_a_v vgd_a_v}

# The device and kind that a run names as the largest voltage.
proc largest_voltage {result} {
    if {[regexp -line {^gainmeas: largest voltage: (\S+) of (\S+)$} [dict get $result output] -> kind device]} {
        return [list $kind $device]
    }
    return {}
}

group gain_change {
    # ---- settling and peaks: benches/gainmeas.ctl ----
    test gain_down {
        # falling step: within 0.5 dB from 106.9 ns after the edge; half or twice that, or a time read
        # from the run's start (206.9 ns), fails; -12.04 dB; the largest voltage is V_DS of b, 1.7 V
        set r [spice gain_down]
        clean $r
        near $r settle_ns 106.9 0.5
        near $r change_db [expr {20 * log10(0.25)}] 0.05
        picks $r vds_b_v 1.7 1.3 1e-3
        picks $r vgs_a_v 1.4 1.1 1e-3
        near $r vgd_a_v 0.5 1e-3
        picks $r vmax_v 1.7 1.4 1e-3
        check {[largest_voltage $r] eq {vds b}} "largest voltage [largest_voltage $r], expected vds of b"
    }

    test gain_up {
        # rising step: within 0.5 dB from 34.1 ns after the edge, +12.04 dB; the largest voltage is
        # V_GD of a (a PMOS-like negative swing, 1.8 V), listed before b's 1.6 V
        set r [spice gain_up]
        clean $r
        near $r settle_ns 34.1 0.3
        near $r change_db [expr {20 * log10(4)}] 0.05
        picks $r vgd_a_v 1.8 0.1 1e-3
        near $r vds_a_v 0.7 1e-3
        picks $r vmax_v 1.8 1.6 1e-3
        check {[largest_voltage $r] eq {vgd a}} "largest voltage [largest_voltage $r], expected vgd of a"
    }

    # ---- missing or garbled inputs: each must fail loudly and print no figure ----
    foreach {name why} {
        gain_fail_no_vout "no gm_vout"
        gain_fail_no_vector "no gm_vgd_a for a listed device"
        gain_fail_no_list "no gm_devices"
        gain_fail_nan "one NaN in gm_vds_a"
        gain_fail_edge "the edge after the run's end"
        gain_fail_coarse "10 points a cycle"
        gain_fail_fraction "43.48 points a cycle"
        gain_fail_short_before "less than 20 ns of tone before the edge"
        gain_fail_short_after "the run ends 15 ns after the edge"
        gain_fail_moving "the tone still grows before the edge"
        gain_fail_late "the envelope still moves at the run's end"
        gain_fail_dead "no tone at the output after the edge"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::gain_figures
        }]
    }

    # ---- the bench runs this code ----
    test bench_sources {
        # benches/gainchange.sp sets every input of gainmeas.ctl, gives V_GS, V_DS and V_GD of every
        # device that it lists, and sources the file; doc/measurements.md names every input
        set program [read_file [file join $::root benches gainmeas.ctl]]
        set text [read_file [file join $::root benches gainchange.sp]]
        set page [read_file [file join $::root doc measurements.md]]
        check {[string match {\*ng_script*} $program]} "gainmeas.ctl does not begin with *ng_script"
        foreach name {gm_fin gm_edge gm_vout} {
            check {[regexp -line "^let $name = " $text]} "gainchange.sp does not set $name"
            check {[string first "`$name`" $page] >= 0} "doc/measurements.md does not name $name"
        }
        check {[regexp -line {^set gm_devices = \( (.*) \)$} $text -> devices]} "gainchange.sp sets no gm_devices"
        foreach device $devices {
            foreach kind {vgs vds vgd} {
                check {[regexp -line "^let gm_${kind}_$device = " $text]} "gainchange.sp does not set gm_${kind}_$device"
            }
        }
        check {[string first "`gm_devices`" $page] >= 0} "doc/measurements.md does not name gm_devices"
        check {[regexp -line {^source \$ROOT/benches/gainmeas.ctl$} $text]} "gainchange.sp does not source gainmeas.ctl"
    }
}
