# Model characteriser tests

# Writes an ngspice output as scripts/characterise.tcl's deck prints it, for a pin voltage law
# G(u) = a1 + b u + c u^2 with u = |Vp|^2 (a pure cubic has b = (3/4) a3 and c = 0), source-to-pin
# transfer hin, and the characteriser's six levels. vds lists the pair's peak V_DS per level.
# Returns the file's path.
proc tone_log {name a1 b c hin vds {edit {}}} {
    set lines [list "setup: fin = 2.44e+09 rs = 50" "op: idd_ma = 6.9" "ac: re = [lindex $a1 0] im = [lindex $a1 1]" \
        "noise: en = 1.2e-09"]
    foreach level {-40 -34 -28 -24 -21 -18} peak $vds {
        set emf [c [expr {sqrt(8 * 100 * 1e-3 * 10 ** ($level / 10.0))}] 0]
        set pin [c* $hin $emf]
        set u [expr {[cabs $pin] ** 2}]
        set gain [c+ $a1 [c+ [c* $b [c $u]] [c* $c [c [expr {$u * $u}]]]]]
        set out [c* $gain $pin]
        lappend lines [format "tone: level = %d emf = %.12e %.12e pin = %.12e %.12e out = %.12e %.12e vds = %s points = 3280" \
            $level {*}$emf {*}$pin {*}$out $peak]
    }
    set text [join $lines \n]
    foreach {from to} $edit { set text [string map [list $from $to] $text] }
    set path [file join $::scratch $name.log]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

# Runs the fit on a saved output and reads back the parameter file it wrote.
proc fit_log {path} {
    set params [file rootname $path].params
    file delete $params
    set result [script characterise.tcl --fit $path --params $params]
    set values [dict create]
    if {[file readable $params]} {
        set in [open $params]
        foreach line [split [read $in] \n] {
            if {[regexp {^(\w+) (\S+)$} $line -> key value]} { dict set values $key $value }
        }
        close $in
    }
    dict set result params $values
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result figures $name $value }
    }
    if {![dict exists $result figures]} { dict set result figures {} }
    dict set result errors [regexp -all -inline -line {^error:.*$} [dict get $result output]]
    return $result
}

# A parameter written within a relative tolerance of the expected value.
proc param_near {result key expected rel} {
    set values [dict get $result params]
    if {![dict exists $values $key]} {
        problem "[dict get $result deck]: no $key written"
        return
    }
    set value [dict get $values $key]
    if {abs($value - $expected) > $rel * max(abs($expected), 1e-12)} {
        problem "[dict get $result deck]: $key = $value, expected [format %.6g $expected] within [expr {100 * $rel}] %"
    }
}

proc fit_failed {result pattern} {
    refused $result 1 $pattern
    if {[dict size [dict get $result params]] > 0} { problem "[dict get $result deck]: wrote a parameter file although it failed" }
}

set hin_t [c 0.45 -0.04]
set a1_t [c 5.7 7.8]

group characterise {
    test cubic_compressive {
        # pure cubic, a3 = -200 + 60j: the fit returns a1, a3 and hin exactly
        set a3 [c -200 60]
        set r [fit_log [tone_log cubic_neg $::a1_t [c* [c 0.75] $a3] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]]
        clean $r
        param_near $r a1_re 5.7 1e-6
        param_near $r a1_im 7.8 1e-6
        param_near $r a3_re -200 1e-4
        param_near $r a3_im 60 1e-4
        param_near $r hin_re 0.45 1e-6
        param_near $r hin_im -0.04 1e-6
        near $r fit_gain_db [expr {20 * log10([cabs $::a1_t])}] 1e-4
        near $r a3_mag [cabs $a3] 0.01
    }

    test cubic_expansive {
        # the same law with a3's sign turned: a3 = +200 - 60j
        set a3 [c 200 -60]
        set r [fit_log [tone_log cubic_pos $::a1_t [c* [c 0.75] $a3] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]]
        clean $r
        param_near $r a3_re 200 1e-4
        param_near $r a3_im -60 1e-4
    }

    test fifth_order {
        # a fifth-order term as large as the cubic's at the top level does not leak into a3
        set a3 [c -200 60]
        set r [fit_log [tone_log fifth $::a1_t [c* [c 0.75] $a3] [c 40000 -9000] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]]
        clean $r
        param_near $r a3_re -200 1e-3
        param_near $r a3_im 60 1e-3
    }

    test ac_gain_and_noise {
        # ac_gain_db is the .ac line's gain and en the noise line's, as written
        set r [fit_log [tone_log ac_noise $::a1_t [c -150 45] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]]
        clean $r
        param_near $r ac_gain_db [expr {20 * log10([cabs $::a1_t])}] 1e-6
        param_near $r en_v_rthz 1.2e-9 1e-6
        # the tone frequency and the differential source resistance, twice the deck's rs
        param_near $r freq_hz 2.44e9 1e-9
        param_near $r rs_ohm 100 1e-9
    }

    test vds_drop_rising {
        # the top tone's pair V_DS passes 1.95 V: it is dropped, and vds_max_v is the largest kept
        set r [fit_log [tone_log vds_rising $::a1_t [c -150 45] [c 0] $::hin_t {1.40 1.50 1.55 1.70 1.90 2.10}]]
        clean $r
        near $r vds_max_v 1.90 1e-9
        near $r vds_all_v 2.10 1e-9
        param_near $r a3_re -200 1e-4
        if {![regexp {tone at -18 dBm dropped} [dict get $r output]]} { problem "vds_rising: the -18 dBm tone was not dropped" }
    }

    test vds_drop_falling {
        # the same peaks in the other order: the largest kept is still found
        set r [fit_log [tone_log vds_falling $::a1_t [c -150 45] [c 0] $::hin_t {1.90 1.70 1.55 1.50 1.40 2.10}]]
        clean $r
        near $r vds_max_v 1.90 1e-9
    }

    test compressed_tone_dropped {
        # a3 large enough that the top tone's gain has moved over 15 %: it is dropped
        set r [fit_log [tone_log strong $::a1_t [c* [c 0.75] [c -2000 0]] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]]
        clean $r
        param_near $r a3_re -2000 1e-4
        if {![regexp {tone at -18 dBm dropped, its gain moved} [dict get $r output]]} { problem "strong: the -18 dBm tone was not dropped" }
    }

    test refuses_too_few_tones {
        # four tones over 1.95 V leave two: no fit
        fit_failed [fit_log [tone_log few $::a1_t [c -150 45] [c 0] $::hin_t {1.4 1.5 2.0 2.0 2.0 2.0}]] {only 2 tones are kept}
    }

    test refuses_linear {
        # no compression at all: a3 cannot be told from the fit's noise
        fit_failed [fit_log [tone_log linear $::a1_t [c 0] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]] {too little to fit a3}
    }

    test refuses_garbled {
        set cases {
            no_ac {{ac: re} {ac: ree}} {unparsed line}
            nan_noise {{noise: en = 1.2e-09} {noise: en = nan}} {where a number belongs}
            no_noise {{noise: en = 1.2e-09} {}} {no en line}
            nan_tone {{vds = 1.6} {vds = NaN}} {holds 'NaN'}
            short_window {{points = 3280} {points = 12}} {too few window points}
            zero_noise {{noise: en = 1.2e-09} {noise: en = 0}} {noise is not positive}
            no_setup {{setup: fin = 2.44e+09 rs = 50} {}} {no fin line}
            nan_rs {{rs = 50} {rs = nan}} {where a number belongs}
            level_out_of_place {{level = -28} {level = -29}} {tone at -29 dBm stands where -28 dBm belongs}
        }
        foreach {name edit pattern} $cases {
            fit_failed [fit_log [tone_log garbled_$name $::a1_t [c -150 45] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6} $edit]] $pattern
        }
    }

    test refuses_missing_tone {
        # five tone lines for six levels
        set path [tone_log missing_tone $::a1_t [c -150 45] [c 0] $::hin_t {1.4 1.4 1.5 1.5 1.5 1.6}]
        set in [open $path]
        set lines [lrange [split [string trimright [read $in] \n] \n] 0 end-1]
        close $in
        set out [open $path w]
        puts $out [join $lines \n]
        close $out
        fit_failed [fit_log $path] {5 tone lines for 6 levels}
    }

    test refuses_missing_file {
        fit_failed [fit_log [file join $::scratch no_such_output.log]] {cannot read}
    }

    test refuses_outside_signoff {
        # as a bench, with none of signoff's variables set
        set saved [array get ::env SIGNOFF_*]
        foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
        set r [script characterise.tcl]
        array set ::env $saved
        refused $r 1 {SIGNOFF_HEADER is not set}
    }
}
