# Loop-gain measurement tests

set loop_figures {t0_db ugf_mhz pm_deg}

# The deck sets the four vectors and both plots of loopmeas.ctl and sources it; returns its text.
proc loop_deck_sources {deck} {
    set text [read_file [file join $::root benches $deck]]
    foreach name {lm_vx lm_vy lm_ix lm_iy} {
        check {[regexp -line "^let $name = " $text]} "$deck does not set $name"
    }
    foreach name {loopmeas_v loopmeas_i} {
        check {[regexp -line "^set $name = \\\$curplot\$" $text]} "$deck does not set $name"
    }
    check {[regexp -line {^source \$ROOT/benches/loopmeas.ctl$} $text]} "$deck does not source loopmeas.ctl"
    return $text
}

# Unity crossing and phase margin of T = 100 / ((1 + jf/10 kHz)(1 + jf/1 MHz)(1 + jf/3 MHz)),
# the loop of tests/cases/loop_known_*.sp, by bisection: {ugf_hz pm_deg}
proc two_pole_loop {} {
    set lo 1e4
    set hi 1e8
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set gain 100.0
        foreach pole {10e3 1e6 3e6} { set gain [expr {$gain / hypot(1, $f / $pole)}] }
        if {$gain > 1} { set lo $f } else { set hi $f }
    }
    set phase 0.0
    foreach pole {10e3 1e6 3e6} { set phase [expr {$phase - atan($lo / $pole)}] }
    list $lo [expr {180 + $phase * 180 / acos(-1)}]
}

group loop {
    # ---- Middlebrook's double injection: benches/loopmeas.ctl ----
    foreach {name why} {
        loop_known_a "driver 5 kohm, load 50 kohm"
        loop_known_b "driver 50 kohm, load 5 kohm"
    } {
        test $name [string map [list @NAME@ $name] {
            # 40 dB at 100 Hz, crossing near 0.768 MHz with 38.9 deg of margin; either injection
            # alone reads the impedance ratio into the gain
            lassign [two_pole_loop] ugf pm
            set r [spice @NAME@]
            clean $r
            near $r t0_db 40 0.001
            near $r ugf_mhz [expr {$ugf / 1e6}] [expr {1e-3 * $ugf / 1e6}]
            near $r pm_deg $pm 0.05
        }]
    }

    test closed_form {
        # the bisection itself: 0.7682 MHz and 38.85 deg
        lassign [two_pole_loop] ugf pm
        check {abs($ugf - 0.76818e6) < 100} "two_pole_loop crosses at $ugf Hz, expected 0.76818 MHz"
        check {abs($pm - 38.853) < 0.01} "two_pole_loop margin $pm deg, expected 38.853"
    }

    # ---- missing or garbled inputs: each must fail loudly and print no figure ----
    foreach {name why} {
        loop_fail_swapped "the feedback's sign swapped: positive feedback"
        loop_fail_short "the sweep ends at 100 kHz, above unity"
        loop_fail_grid "the two injections on different sweeps"
        loop_fail_no_vector "no lm_iy"
        loop_fail_nan "a zero load-side voltage: a division by zero"
        loop_fail_one_plot "no current injection plot named"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::loop_figures
        }]
    }

    # ---- the bench runs this code ----
    test bench_sources {
        # benches/loop.sp sets the four vectors and both plots, and sources the file; the probe it
        # alters is in spice/lna.spice
        loop_deck_sources loop.sp
        set top [read_file [file join $::root spice lna.spice]]
        check {[regexp -line {^Vrep_probe VREP VREPF 0$} $top]} "spice/lna.spice has no zero-valued probe Vrep_probe from VREP to VREPF"
    }

    test sink_bench_sources {
        # benches/sinkloop.sp does the same at the sink bias's break, the probe VSLP of lna_bias
        # from VFG (the follower's gate) to VF (the V_GS device's drain)
        set text [loop_deck_sources sinkloop.sp]
        check {[regexp -line {^alter @v\.xlna\.xbias\.vslp\[acmag\]=1$} $text]} "sinkloop.sp does not drive the probe vslp"
        set cell [read_file [file join $::root xschem lna_bias.sch]]
        check {[regexp -line {^C \{devices/vsource\.sym\} (\S+) (\S+) 0 0 \{name=VSLP value=0\}$} $cell]} "xschem/lna_bias.sch has no zero-valued probe VSLP"
        foreach {node} {VFG VF} {
            check {[regexp -line "lab=$node\\\}\$" $cell]} "xschem/lna_bias.sch has no net $node"
        }
    }
}
