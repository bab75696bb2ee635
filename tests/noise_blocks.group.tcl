# Noise contributors summed by block

# A wrdata table at 2.40 and 2.44 GHz with F - 1 = 1: eight extracted pair fingers of 1.5 nV/rtHz
# (1.2 of it id), gate inductors of LG nV/rtHz a side, R_D as rbody 2 and rhead 1 nV/rtHz a side,
# followers 1 and sinks 0.5 nV/rtHz a side. Returns the table's path.
proc finger_table {name lg} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set table [file join $folder table.txt]
    set names {frequency inoise_spectrum}
    set values {}
    for {set k 0} {$k < 8} {incr k} {
        set device onoise.m.xlna.xcore.x$k.msky130_fd_pr__nfet_01v8
        lappend names $device $device.id
        lappend values 1.5e-9 1.2e-9
    }
    foreach side {p n} {
        lappend names onoise_r.xlna.xlg$side.r1 onoise_r.xlna.xlg$side.r1_thermal
        lappend values ${lg}e-9 ${lg}e-9
        lappend names onoise_r.xlna.xload.xr[expr {$side eq "p" ? 2 : 3}].rbody onoise_r.xlna.xload.xr[expr {$side eq "p" ? 2 : 3}].rhead
        lappend values 2e-9 1e-9
        lappend names onoise.m.xlna.xbuf$side.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xlna.xbuf$side.xm2.msky130_fd_pr__nfet_01v8
        lappend values 1e-9 0.5e-9
    }
    set total [expr {8 * 2.25 + 2 * $lg ** 2 + 2 * 5 + 2 * 1 + 2 * 0.25}]
    lappend names onoise_spectrum
    lappend values [expr {sqrt($total) * 1e-9}]
    set in [expr {sqrt(4 * 1.380649e-23 * 290 * 100)}]
    set out [open $table w]
    puts $out " [join $names]"
    foreach f {2.40e9 2.44e9} { puts $out " $f $in [join [lrange $values 0 end]]" }
    close $out
    return $table
}

proc rank_blocks {table} {
    set failed [catch {exec tclsh [file join $::root benches rfmeas.tcl] $table 2.44e9 5 2>@1} output]
    if {$failed} { problem "rfmeas.tcl failed: $output" }
    dict create deck rfmeas.tcl lines [split $output "\n"] output $output
}

# A wrdata table over 2.40, 2.44 and 2.48 GHz: one extracted pair finger of 2 nV/rtHz and gate
# inductors of 1 nV/rtHz a side (F - 1 = 1) at each point but WORST, where the gate inductors make
# 2 nV/rtHz a side and F - 1 is 2. BAD, if given, replaces the input noise at 2.40 GHz.
proc band_table {name worst {bad ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set table [file join $folder table.txt]
    set in [expr {sqrt(4 * 1.380649e-23 * 290 * 100)}]
    set out [open $table w]
    puts $out " frequency inoise_spectrum onoise.m.xlna.xcore.x0.msky130_fd_pr__nfet_01v8 onoise_r.xlna.xlgp.r1 onoise_r.xlna.xlgn.r1 onoise_spectrum"
    foreach f {2.40e9 2.44e9 2.48e9} {
        set lg [expr {$f == $worst ? 2e-9 : 1e-9}]
        set total [expr {4e-18 + 2 * $lg ** 2}]
        set input [expr {$in * sqrt($total / 6e-18)}]
        if {$bad ne "" && $f == 2.40e9} { set input $bad }
        puts $out " $f $input 2e-9 $lg $lg [expr {sqrt($total)}]"
    }
    close $out
    return $table
}

proc rank_at {table args} {
    set failed [catch {exec tclsh [file join $::root benches rfmeas.tcl] $table {*}$args 2>@1} output]
    if {$failed} { problem "rfmeas.tcl failed: $output" }
    dict create deck rfmeas.tcl lines [split $output "\n"] output $output
}

proc rank_fails {table freq} {
    set failed [catch {exec tclsh [file join $::root benches rfmeas.tcl] $table $freq 5 2>@1} output]
    if {!$failed} { problem "rfmeas.tcl passed, expected a failure: $output" }
    check {[regexp -line {^Error: rfmeas.tcl: } $output]} "no line starting with Error: $output"
    check {![regexp {adds} $output]} "ranked although it failed: $output"
}

group noise_blocks {
    test pair_fingers_first {
        # powers 18 (pair, eight fingers), 12.5 (Lg), 10 (R_D), 2 (followers), 0.5 (sinks) of 43:
        # each gate inductor (6.25) outranks each finger (2.25), the pair's sum outranks both
        set r [rank_blocks [finger_table pair_fingers_first 2.5]]
        near_contributors $r [list {pair 0.4186} {Lg 0.2907} {R_D 0.2326} {followers 0.0465} {sinks 0.0116}] 0.0001
        set out [dict get $r output]
        check {[regexp {from 16 devices in 5 blocks} $out]} "not 16 devices in 5 blocks: $out"
        check {[regexp {pair adds 0.4186 to F \(41.9 % of the output noise\), mostly id \(64 %\)} $out]} "pair not mostly id: $out"
        check {[regexp {R_D adds 0.2326 to F \(23.3 % of the output noise\), mostly rbody \(80 %\)} $out]} "R_D not mostly rbody: $out"
        check {[regexp -line {^noise by block: pair 41.9 %, Lg 29.1 %, R_D 23.3 %, followers 4.7 %, sinks 1.2 %$} $out]} \
            "block shares: $out"
    }

    test schematic_groups {
        # the schematic core's groups xm1a to xm2d (1 nV/rtHz each, power 8 of 12.5) make the pair,
        # the drawn source path rsp and rsn (1.5 nV/rtHz each, power 4.5) makes R_s, and the replica's
        # halves stay apart from the pair
        set folder [file join $::scratch schematic_groups]
        file mkdir $folder
        set table [file join $folder table.txt]
        set names {frequency inoise_spectrum}
        set values {}
        foreach device {xm1a xm1b xm1c xm1d xm2a xm2b xm2c xm2d} {
            lappend names onoise.m.xlna.xcore.$device.msky130_fd_pr__nfet_01v8
            lappend values 1e-9
        }
        lappend names onoise.m.xlna.xcore.xmra.msky130_fd_pr__nfet_01v8 onoise_r.xlna.rsp onoise_r.xlna.rsn onoise_spectrum
        lappend values 0 1.5e-9 1.5e-9 [expr {sqrt(12.5) * 1e-9}]
        set out [open $table w]
        puts $out " [join $names]"
        puts $out " 2.44e9 [expr {sqrt(4 * 1.380649e-23 * 290 * 100)}] [join $values]"
        close $out
        set r [rank_blocks $table]
        near_contributors $r [list {pair 0.64} {R_s 0.36} {replica 0}] 0.0001
    }

    test inductors_first {
        # gate inductors of 3.5 nV/rtHz a side: Lg 24.5 of 55 ahead of the pair's 18
        set r [rank_blocks [finger_table inductors_first 3.5]]
        near_contributors $r [list {Lg 0.4455} {pair 0.3273} {R_D 0.1818} {followers 0.0364} {sinks 0.0091}] 0.0001
    }

    # the ranking is read at the band's worst noise figure, wherever in the band it lies:
    # there the gate inductors (power 8 of 12) add 1.3333 and the pair 0.6667 to F - 1 = 2; at the
    # centre the pair (4 of 6) would lead with 0.6667 of F - 1 = 1
    foreach {name worst} {worst_high 2.48e9 worst_low 2.40e9} {
        test $name [string map [list @NAME@ $name @WORST@ $worst] {
            set r [rank_at [band_table @NAME@ @WORST@] worst 5]
            near_contributors $r [list {Lg 1.3333} {pair 0.6667}] 0.0001
            set at [format %.4g [expr {@WORST@ / 1e9}]]
            check {[regexp "noise at $at GHz, the band's worst noise figure: F - 1 is 2.0000" [dict get $r output]]} \
                "not read at $at GHz: [dict get $r output]"
        }]
    }

    test worst_by_default {
        set r [rank_at [band_table worst_by_default 2.48e9]]
        near_contributors $r [list {Lg 1.3333} {pair 0.6667}] 0.0001
    }

    test named_frequency {
        set r [rank_at [band_table named_frequency 2.48e9] 2.44e9 5]
        near_contributors $r [list {pair 0.6667} {Lg 0.3333}] 0.0001
        check {[regexp {noise at 2.44 GHz: F - 1 is 1.0000} [dict get $r output]]} "not read at 2.44 GHz: [dict get $r output]"
    }

    # ---- garbled inputs: each must fail and rank nothing ----
    test worst_nan_elsewhere {
        # a NaN away from the worst point still voids the search for the worst
        rank_fails [band_table worst_nan_elsewhere 2.48e9 nan] worst
    }

    test worst_zero_input {
        rank_fails [band_table worst_zero_input 2.48e9 0] worst
    }

    test garbled_frequency {
        rank_fails [band_table garbled_frequency 2.48e9] 2.44GHz
    }
}
