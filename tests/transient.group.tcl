# Transient measurement tests

set tran_figures {vin_pk_v gain_db power_mw vds_max_v idd_tone_pct}
set start_figures {settle_us idd_ma isink_ma tlast}

# A line printed by meas, "name = value from= ... to= ...", which the figure parser skips.
proc measured {result name} {
    regexp -line "^\\s*$name\\s*=" [dict get $result output]
}

group transient {
    # ---- tone fit, power and V_DS: benches/tranmeas.ctl ----
    test tran_half {
        # output at half the input: 20 log10(1/2); the 20 mV offset and the second harmonic
        # drop out of a DFT over whole cycles; power 1.81 x 5 mA; V_DS peaks 1.5 V (P), 1.4 V (N)
        set r [spice tran_half]
        clean $r
        near $r gain_db [expr {20 * log10(0.5)}] 0.01
        near $r vin_pk_v 0.02 2e-4
        near $r power_mw [expr {1e3 * 1.81 * 5e-3}] 0.002
        picks $r vds_max_v 1.5 1.4 1e-6
        near $r idd_tone_pct 0 0.01
    }

    test tran_twice {
        # output at twice the input: 20 log10(2); V_DS peaks 1.3 V (P), 1.6 V (N)
        set r [spice tran_twice]
        clean $r
        near $r gain_db [expr {20 * log10(2)}] 0.01
        near $r power_mw [expr {1e3 * 1.81 * 5e-3}] 0.002
        picks $r vds_max_v 1.6 1.3 1e-6
    }

    test tran_swap {
        # tran_half with input and output exchanged in the measure: the opposite sign
        set half [spice tran_half]
        set swap [spice tran_swap]
        clean $swap
        near $swap gain_db [expr {20 * log10(2)}] 0.01
        near $swap vin_pk_v 0.01 1e-4
        set a [figure $half gain_db]
        set b [figure $swap gain_db]
        if {[finite $a] && [finite $b]} {
            check {abs($a + $b) < 0.01} "gain_db $a forward, $b exchanged: not opposite"
        } else {
            problem "gain_db not printed: '$a' forward, '$b' exchanged"
        }
    }

    test tran_dead {
        # a dead bias is measured, not voided: 2 uA, 3 uA more creeping in before the tone,
        # a drift judged against 1 mA; power (1.81 x 2 + 1.8 x 3) uW
        set r [spice tran_dead]
        clean $r
        near $r gain_db [expr {20 * log10(0.5)}] 0.01
        near $r power_mw [expr {1e3 * (1.81 * 2e-6 + 1.8 * 3e-6)}] 1e-5
        near $r vds_max_v 1.5 1e-6
    }

    # ---- two-part transient: benches/twopart.ctl ----
    test twopart_rlc {
        # a series RLC (Q = 10) tuned to the tone between 50 ohm ends: half the EMF at the load,
        # 20 log10(1/2), read at the fine step; the ramp and start-up in a few hundred coarse steps
        set r [spice twopart_rlc]
        clean $r
        near $r gain_db [expr {20 * log10(0.5)}] 0.02
        set points [regexp -all -inline -line {^Transient timepoints = (\d+)$} [dict get $r output]]
        if {[llength $points] != 4} {
            problem "twopart_rlc: [expr {[llength $points] / 2}] step counts printed, expected 2"
        } else {
            check {[lindex $points 1] < 500} "twopart_rlc: [lindex $points 1] steps before the switch, expected under 500"
            check {[lindex $points 3] > 10000} "twopart_rlc: [lindex $points 3] steps in all, expected over 10000 at 10 ps"
        }
    }

    foreach name {fail_twopart_late fail_twopart_order fail_twopart_no_input} {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::tran_figures
        }]
    }

    # ---- settling time and final current: benches/startmeas.ctl ----
    test start_settle {
        # last exit from the band at 3.4 us, ramp's end at 1 us; the first entry would read 0.05 us;
        # the sinks' current is the supply current over 5
        set r [spice start_settle]
        clean $r
        picks $r settle_us 2.4 0.05 0.05
        near $r idd_ma 5 1e-6
        near $r isink_ma 1 1e-6
    }

    test start_sink {
        # the sinks' own ramp, 0.7 to 0.9 mA: the mean over the last 10 us, 0.88305 mA, not the
        # run's start (0.7 mA), and not the supply current
        set r [spice start_sink]
        clean $r
        picks $r isink_ma 0.883051 0.7 1e-4
        near $r idd_ma 5 1e-6
    }

    test start_late {
        # a late excursion: last exit at 30.36 us; the final window's triangle ends on 5.05 mA
        # and averages 5 mA
        set r [spice start_late]
        clean $r
        picks $r settle_us 29.36 0.05 0.05
        picks $r idd_ma 5 5.05 1e-4
    }

    test start_in_ramp {
        # settled at 9.8 us, before the 20 us ramp ends: 0
        set r [spice start_in_ramp]
        clean $r
        near $r settle_us 0 1e-9
        near $r idd_ma 5 1e-6
    }

    test start_dead {
        # nA that drift stay inside the band's 20 uA floor: measured, settle 0, 12.5 nA
        set r [spice start_dead]
        clean $r
        near $r settle_us 0 1e-9
        near $r idd_ma 1.25e-5 1e-8
    }

    # ---- missing or garbled inputs: each must fail loudly and print no figure ----
    foreach {name figures why} {
        fail_tran_drift tran "0.1 mA more over the microsecond before the tone, 1.8 %"
        fail_tran_no_vector tran "no tm_vdsn"
        fail_tran_nan tran "one NaN in tm_vout"
        fail_tran_window tran "a window of 100.5 cycles"
        fail_tran_grid tran "the transient not linearized"
        fail_tran_no_tone tran "the input's sides added: no tone"
        fail_tran_short tran "the run starts 0.5 us before the tone"
        fail_start_never start "5 % ripple to the end of the run"
        fail_start_no_vector start "the current under its old name, no sm_idd"
        fail_start_nan start "one NaN in sm_idd"
        fail_start_short start "the run ends 7 us after the ramp"
        fail_start_zero start "no current at the end of the run"
        fail_start_no_sink start "the sinks' current under another name, no sm_isink"
        fail_start_sink_nan start "one NaN in sm_isink"
    } {
        test $name [string map [list @NAME@ $name @FIGURES@ $figures] {
            set r [spice @NAME@]
            fails_loudly $r [set ::@FIGURES@_figures]
            check {![measured $r ifin]} "@NAME@: printed ifin although it failed"
        }]
    }

    # ---- the benches run this code ----
    test benches_source {
        # each bench sets every input that its control file reads, and sources it;
        # doc/measurements.md names every input
        foreach {deck ctl prefix} {tran.sp tranmeas tm tran.sp twopart tp startup.sp startmeas sm} {
            deck_runs_ctl $deck $ctl $prefix
        }
    }
}
