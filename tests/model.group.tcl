# Complex-envelope model tests

set model_figures {iip3_dbm gain_db gain_err_db nf_db}

# Runs build/model/lna_model_tb (make model-bench) on tests/cases/CASE.params ("" names no file) with
# further plusargs. Returns a dict as spice does: deck, code, output, figures, errors (lines starting
# with error:), lines.
proc model_bench {case args} {
    set binary [file join $::root build model lna_model_tb]
    if {![file executable $binary]} { error "no bench binary $binary (make model-bench)" }
    if {$case ne ""} { set args [linsert $args 0 +lna_params=[file join $::cases $case.params]] }
    set run [run_program "lna_model_tb on '$case'" 60 $binary {*}$args]
    dict merge [dict create deck "lna_model_tb $case $args"] $run [figures_of [dict get $run output] {^error:}]
}

# The run ended normally, printed no error and every figure once.
proc model_clean {result} {
    set deck [dict get $result deck]
    if {[dict get $result code] != 0} { problem "$deck: exit code [dict get $result code]: [dict get $result output]" }
    foreach line [dict get $result errors] { problem "$deck: $line" }
    foreach name $::model_figures {
        if {[figure $result $name] eq ""} { problem "$deck: no $name printed" }
    }
}

# The run failed with a non-zero exit and an error line matching PATTERN, and printed no figure.
proc model_refused {result pattern} {
    set deck [dict get $result deck]
    if {[dict get $result code] == 0} { problem "$deck: exit code 0, expected a failure" }
    if {![regexp -line "^error: .*$pattern" [dict get $result output]]} {
        problem "$deck: no error line matching '$pattern': [dict get $result output]"
    }
    if {[dict size [dict get $result figures]] > 0} {
        problem "$deck: printed [dict keys [dict get $result figures]] although it failed"
    }
}

# Closed-form IIP3 of Y = a1 Vp + (3/4) a3 |Vp|^2 Vp, Vp = hin E: |Vp|^2 = (4/3)|a1/a3|,
# E = Vp/|hin|, P = |E|^2/(8 rs) in dBm; hin, a1, a3 as {re im}.
proc model_iip3_dbm {hin a1 a3 rs} {
    set vp2 [expr {4.0 / 3.0 * [cabs $a1] / [cabs $a3]}]
    set e2 [expr {$vp2 / [cabs $hin] ** 2}]
    expr {10 * log10($e2 / (8.0 * $rs) / 1e-3)}
}

# F = 1 + en^2 / (4 k 290 K rs), in dB.
proc model_nf_db {en rs} {
    expr {10 * log10(1 + $en ** 2 / (4 * 1.380649e-23 * 290.0 * $rs))}
}

proc model_rows {path} {
    set in [open $path]
    set rows [split [string trimright [read $in] "\n"] "\n"]
    close $in
    return $rows
}

group model {
    # ---- known cubics: IIP3 within 0.05 dB, gain within 0.01 dB ----
    test cubic_negative_a3 {
        # hin 0.5, a1 10, a3 -20, rs 100: |Vp|^2 = 2/3, |E|^2 = 8/3, P = 1/300 W, 5.229 dBm;
        # gain 20 dB against ac_gain_db 19.0 (model above); en 0: NF 0 dB
        set r [model_bench model_cubic_neg]
        model_clean $r
        near $r iip3_dbm [model_iip3_dbm [c 0.5] [c 10] [c -20] 100] 0.05
        near $r gain_db 20.0 0.01
        near $r gain_err_db 1.0 0.01
        near $r nf_db 0.0 1e-4
    }

    test cubic_positive_a3 {
        # a3 +20 expands instead: the same intercept; ac_gain_db 20.75 (model below)
        set r [model_bench model_cubic_pos]
        model_clean $r
        near $r iip3_dbm [model_iip3_dbm [c 0.5] [c 10] [c 20] 100] 0.05
        near $r gain_db 20.0 0.01
        near $r gain_err_db 0.75 0.01
    }

    test cubic_complex {
        # hin 0.3-0.4j, a1 8+6j, a3 12-16j, rs 50: the magnitudes count (5.229 + 3.010 dBm);
        # the real parts alone would read 13.92 dBm and 18.06 dB. ac_gain_db 20.4 (model below)
        set r [model_bench model_cubic_complex]
        model_clean $r
        near $r iip3_dbm [model_iip3_dbm [c 0.3 -0.4] [c 8 6] [c 12 -16] 50] 0.05
        near $r gain_db 20.0 0.01
        near $r gain_err_db 0.4 0.01
        near $r nf_db [model_nf_db 1.2e-9 50] 0.15
    }

    test factor_of_two {
        # a3 doubled lowers IIP3 by 3.01 dB; hin halved raises it by 6.02 dB and leaves |out/pin|
        set base [model_bench model_cubic_neg]
        set a3x2 [model_bench model_cubic_a3x2]
        set half [model_bench model_cubic_hin_half]
        model_clean $a3x2
        model_clean $half
        near $a3x2 iip3_dbm [model_iip3_dbm [c 0.5] [c 10] [c -40] 100] 0.05
        near $half iip3_dbm [model_iip3_dbm [c 0.25] [c 10] [c -20] 100] 0.05
        near $half gain_db 20.0 0.01
        set p [figure $base iip3_dbm]
        set q [figure $a3x2 iip3_dbm]
        set h [figure $half iip3_dbm]
        if {[finite $p] && [finite $q] && [finite $h]} {
            check {abs($p - $q - 10 * log10(2)) < 0.01} "a3 doubled moved iip3_dbm from $p to $q, expected -3.010 dB"
            check {abs($h - $p - 20 * log10(2)) < 0.01} "hin halved moved iip3_dbm from $p to $h, expected +6.021 dB"
        } else {
            problem "iip3_dbm not printed: '$p', '$q', '$h'"
        }
    }

    # ---- noise ----
    test noise_known_en {
        # en 2 nV/rtHz, rs 100: F = 1 + 4e-18 / 1.6016e-18 = 3.497, 5.438 dB
        set r [model_bench model_noise]
        model_clean $r
        near $r nf_db [model_nf_db 2e-9 100] 0.15
        near $r gain_db 20.0 0.01
    }

    test noise_seed {
        # one seed gives one figure on every run; another seed another draw, as good
        set a [model_bench model_noise +lna_seed=7]
        set b [model_bench model_noise +lna_seed=7]
        set c [model_bench model_noise +lna_seed=8]
        foreach r [list $a $b $c] {
            model_clean $r
            near $r nf_db [model_nf_db 2e-9 100] 0.15
        }
        check {[figure $a nf_db] eq [figure $b nf_db]} "seed 7 read [figure $a nf_db], then [figure $b nf_db]"
        check {[figure $a nf_db] ne [figure $c nf_db]} "seeds 7 and 8 both read [figure $a nf_db]: the seed is not used"
    }

    # ---- two-tone sweep table ----
    test sweep {
        # model_cubic_neg, IIP3 5.229 dBm: whole dBm from -34 to -5, 30 rows. With v = hin E per tone,
        # E = sqrt(8 rs P), the cubic gives exactly a1 v + (9/4) a3 v^3 at each tone and (3/4) a3 v^3
        # at each IM3 product, compression included
        set folder [file join $::scratch model_sweep]
        file mkdir $folder
        set table [file join $folder sweep.txt]
        set r [model_bench model_cubic_neg +lna_sweep=$table]
        model_clean $r
        if {![file exists $table]} {
            problem "no sweep table written"
            return
        }
        set rows [model_rows $table]
        check {[llength $rows] == 30} "[llength $rows] rows, expected 30"
        set k 0
        foreach row $rows {
            if {[llength $row] != 3 || ![finite [lindex $row 0]] || ![finite [lindex $row 1]] || ![finite [lindex $row 2]]} {
                problem "row '$row' is not three numbers"
                continue
            }
            lassign $row pin fund im3
            check {abs($pin - (-34 + $k)) < 1e-9} "row $k at $pin dBm, expected [expr {-34 + $k}]"
            incr k
            set v [expr {0.5 * sqrt(8 * 100 * 1e-3 * 10 ** ($pin / 10.0))}]
            set want_fund [expr {20 * log10(abs(10 * $v + 9.0 / 4 * -20 * $v ** 3))}]
            set want_im3 [expr {20 * log10(3.0 / 4 * 20 * $v ** 3)}]
            check {abs($fund - $want_fund) < 0.001} "fundamental $fund dBV at $pin dBm, expected [format %.4f $want_fund]"
            check {abs($im3 - $want_im3) < 0.001} "IM3 $im3 dBV at $pin dBm, expected [format %.4f $want_im3]"
        }
    }

    test sweep_kept_on_error {
        # a garbled file, or one the bench refuses after the model took it, leaves an older table as it was
        set folder [file join $::scratch model_sweep_kept]
        file mkdir $folder
        set table [file join $folder sweep.txt]
        set out [open $table w]
        puts $out "older table"
        close $out
        model_refused [model_bench model_bad_nan +lna_sweep=$table] {model_bad_nan\.params: key a3_re}
        model_refused [model_bench model_bad_linear +lna_sweep=$table] {model_bad_linear\.params: keys a3_re}
        check {[model_rows $table] eq {{older table}}} "the older table was changed"
    }

    # ---- garbled parameter files: each fails, names the file and key, and prints no figure ----
    foreach {case pattern why} {
        model_none {model_none\.params: cannot read} "no such file"
        model_bad_empty {model_bad_empty\.params: missing key corner} "an empty file"
        model_bad_missing {model_bad_missing\.params: missing key a3_im} "a3_im missing"
        model_bad_repeated {model_bad_repeated\.params: line \d+: key a1_re repeated} "a1_re twice"
        model_bad_unknown {model_bad_unknown\.params: line \d+: unknown key a5_re} "an unknown key"
        model_bad_text {model_bad_text\.params: key a1_re: value 'ten'} "a word for a number"
        model_bad_nan {model_bad_nan\.params: key a3_re: value 'nan'} "a NaN"
        model_bad_inf {model_bad_inf\.params: key en_v_rthz: value '1e999' is not a finite number} "an overflow"
        model_bad_extra {model_bad_extra\.params: line \d+: key rs_ohm: text after the value} "a unit after a value"
        model_bad_rs {model_bad_rs\.params: key rs_ohm: .*not a positive} "a zero source resistance"
        model_bad_linear {model_bad_linear\.params: keys a3_re, a3_im: a3 is zero} "no cubic term, no intercept"
    } {
        test $case [string map [list @CASE@ $case @PATTERN@ $pattern @WHY@ $why] {
            # @WHY@
            model_refused [model_bench @CASE@] {@PATTERN@}
        }]
    }

    test bad_plusargs {
        # no parameter file named, a seed that is not a count, a sweep table with no name
        model_refused [model_bench ""] {no parameter file}
        model_refused [model_bench model_noise +lna_seed=1x] {\+lna_seed=1x: not a whole number}
        model_refused [model_bench model_noise +lna_sweep=] {\+lna_sweep= names no file}
    }
}
