# Settled supply current tests

group idd {
    # ---- final-window mean: benches/iddmeas.ctl ----
    test idd_step {
        # 7 mA until 3 us, 5 mA from 3.5 us: the last microsecond reads 5 mA
        set r [spice idd_step]
        clean $r
        near $r idd_ma 5 1e-6
    }

    test idd_drift {
        # 5 to 5.01 mA over the last microsecond, within the band: its mean, 5.005 mA
        set r [spice idd_drift]
        clean $r
        near $r idd_ma 5.005 1e-5
    }

    # ---- missing or garbled inputs: each must fail loudly and print no figure ----
    foreach {name why} {
        idd_fail_drift "1 % over the last microsecond: not settled"
        idd_fail_short "the run ends 0.5 us after the ramp"
        idd_fail_sign "the current's sign swapped"
        idd_fail_no_vector "no im_idd"
        idd_fail_nan "one NaN in im_idd"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] idd_ma
        }]
    }

    test bench_sources {
        # benches/idd.sp sets every input of iddmeas.ctl and sources it
        set text [read_file [file join $::root benches idd.sp]]
        set names [ctl_inputs [read_file [file join $::root benches iddmeas.ctl]] im]
        check {[llength $names] == 2} "iddmeas.ctl reads [llength $names] inputs, expected 2: $names"
        foreach name $names {
            check {[regexp -line "^let $name = " $text]} "idd.sp does not set $name"
        }
        check {[regexp -line {^source \$ROOT/benches/iddmeas.ctl$} $text]} "idd.sp does not source iddmeas.ctl"
    }
}
