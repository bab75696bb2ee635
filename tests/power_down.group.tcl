# Power-down tests: off current, burst stepping and turn-on

set off_figures {idd_ua idd_on_ma vdrep_v rfout_off_v drep_fall_us}
set turn_figures {turnon_us gain_db gain_first_db ipair_us ipair_ma isink_ma idd_ma vg_v}

group power_down {
    # ---- off current: benches/offmeas.ctl ----
    test off_known {
        # 2 nA over the last 2 us; DREP down at 2.1 us, 0.1 us after EN falls; RFOUT 1.5 and 1.6 V
        set r [spice off_known]
        clean $r
        near $r idd_ua 0.002 1e-6
        near $r idd_on_ma 6 1e-6
        near $r vdrep_v 0.001 1e-6
        near $r rfout_off_v 1.55 1e-6
        near $r drep_fall_us 0.1 1e-3
    }

    test off_late {
        # DREP falls, rises again and settles: its last time above 10 mV, 0.4 us, not its first fall
        set r [spice off_late]
        clean $r
        picks $r drep_fall_us 0.4 0.05 1e-3
    }

    foreach {name why} {
        fail_off_drep "DREP still at 20 mV at the end"
        fail_off_dead "0.5 mA before EN falls"
        fail_off_short "the run ends 8 us after EN falls"
        fail_off_no_vector "no om_idd"
        fail_off_nan "one NaN in om_idd"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::off_figures
        }]
    }

    # ---- turn-on: benches/bursts.ctl steps, benches/turnmeas.ctl measures ----
    test turn_rise {
        # gains 0.5, 0.5, 0.9, 1, 1 at the bursts: the last one out (0.9) interpolated to the next;
        # the fine step over each burst, the coarse step between
        set r [spice turn_rise]
        clean $r
        near $r turnon_us [expr {0.757049 + 0.25 * (-20 * log10(0.9) - 0.5) / (-20 * log10(0.9))}] 1e-4
        near $r gain_db 0 1e-4
        near $r gain_first_db [expr {20 * log10(0.5)}] 1e-4
        near $r ipair_us 0.401 1e-4
        near $r ipair_ma 2 1e-6
        near $r isink_ma 1 1e-6
        near $r idd_ma 5 1e-6
        near $r vg_v 0.6 1e-6
        set points [regexp -all -inline -line {^Transient timepoints = (\d+)$} [dict get $r output]]
        check {[llength $points] == 4 && [lindex $points 3] < 10000} "turn_rise: step counts [lsort -unique $points], expected under 10000 in all"
    }

    test turn_fall {
        # gains 2, 2, 1.1, 1, 1: the same from above
        set r [spice turn_fall]
        clean $r
        near $r turnon_us [expr {0.757049 + 0.25 * (20 * log10(1.1) - 0.5) / (20 * log10(1.1))}] 1e-4
        near $r gain_first_db [expr {20 * log10(2)}] 1e-4
    }

    test turn_late {
        # gains 1, 0.8, 1, 1, 1: the last exit from the band, not the first entry
        set r [spice turn_late]
        clean $r
        picks $r turnon_us [expr {0.507049 + 0.25 * (-20 * log10(0.8) - 0.5) / (-20 * log10(0.8))}] 0.257049 1e-4
    }

    test turn_early {
        # within 0.5 dB from the first burst: the first burst's time bounds the turn-on
        set r [spice turn_early]
        clean $r
        near $r turnon_us 0.257049 1e-4
    }

    test turn_dead {
        # a dead bias: every burst at -60 dB and 2 nA in the pair, measured so that its rows fail
        set r [spice turn_dead]
        clean $r
        near $r turnon_us 0.257049 1e-4
        near $r gain_db -60 1e-4
        near $r ipair_us 0 1e-9
        near $r idd_ma 1e-5 1e-9
        near $r isink_ma 1e-6 1e-9
    }

    foreach {name why} {
        fail_turn_unsettled "the burst before the last 1 dB from the last"
        fail_turn_no_vector "no tn_vg"
        fail_turn_nan "one NaN in tn_vout"
        fail_turn_drift "the pair's current rises 5 % before the last burst"
        fail_turn_coarse "a 1 ns step over the bursts"
        fail_bursts_order "the fourth burst before the third"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::turn_figures
        }]
    }

    # ---- the benches run this code ----
    test benches_source {
        # each bench sets every input that its control file reads, and sources it;
        # doc/measurements.md names every input
        foreach {deck ctl prefix} {off.sp offmeas om turnon.sp bursts bs turnon.sp turnmeas tn} {
            deck_runs_ctl $deck $ctl $prefix
        }
    }
}
