# Two-tone measurement tests

# Figures of one level, tagged m27, and the figures printed once for the whole run.
set two_tone_figures {pin_dbm_m27 vin_dbv_m27 fund_dbv_m27 im3_lo_dbv_m27 im3_hi_dbv_m27 im3_dbv_m27
    iip3_dbm_m27 vds_max_v_m27 iip3_dbm vds_max_v}

proc dbv {volts} { expr {20 * log10($volts)} }

# Closed form of tests/cases/two_tone_cubic.spice: y = a1 x + a2 x^2 + a3 x^3 of tones A1 = va
# and A2 = k2 va at f1 and f2. Each fundamental is a1 Ai + a3 (3/4 Ai^3 + 3/2 Ai Aj^2); the
# products are 3/4 |a3| A1^2 A2 at 2 f1 - f2 and 3/4 |a3| A1 A2^2 at 2 f2 - f1; a2 adds to neither.
proc cubic {pin k2 a1 a3} {
    set a [expr {sqrt(0.2 * 10 ** ($pin / 10.0))}]
    set b [expr {$k2 * $a}]
    set f1 [expr {abs($a1 * $a + $a3 * (0.75 * $a ** 3 + 1.5 * $a * $b ** 2))}]
    set f2 [expr {abs($a1 * $b + $a3 * (0.75 * $b ** 3 + 1.5 * $b * $a ** 2))}]
    set fund [expr {([dbv $f1] + [dbv $f2]) / 2}]
    set lo [dbv [expr {0.75 * abs($a3) * $a ** 2 * $b}]]
    set hi [dbv [expr {0.75 * abs($a3) * $a * $b ** 2}]]
    set im3 [expr {max($lo, $hi)}]
    dict create pin_dbm $pin vin_dbv [expr {([dbv $a] + [dbv $b]) / 2}] fund_dbv $fund \
        im3_lo_dbv $lo im3_hi_dbv $hi im3_dbv $im3 iip3_dbm [expr {$pin + ($fund - $im3) / 2}]
}

# Small-signal IIP3: A^2 = 4/3 |a1/a3| peak volts in 100 ohm.
proc cubic_iip3 {a1 a3} { expr {10 * log10(4.0 / 3 * abs($a1 / $a3) / 200 / 1e-3)} }

# A two-level deck (-32 then -27 dBm, the headline at -32): every figure against the closed form.
# Levels within 0.01 dB: the 5 ps grid's linear interpolation costs 0.006 dB at 2.46 GHz and
# nearly alike at the products, so the IIP3 holds to 0.002 dB.
proc two_levels {deck a3 vds} {
    set r [spice $deck]
    clean $r
    foreach level {32 27} {
        set want [cubic -$level 1 4 $a3]
        dict for {name value} $want {
            near $r ${name}_m$level $value [expr {$name eq "iip3_dbm" ? 0.002 : 0.01}]
        }
    }
    set low [cubic -32 1 4 $a3]
    set high [cubic -27 1 4 $a3]
    near $r im3_slope_m27 3 0.001
    near $r fund_slope_m27 [expr {([dict get $high fund_dbv] - [dict get $low fund_dbv]) / 5}] 0.002
    near $r iip3_dbm [dict get $low iip3_dbm] 0.002
    near $r vds_max_v $vds 1e-6
    return $r
}

group two_tone {
    # ---- intermodulation, IIP3 and V_DS: benches/twotone.ctl ----
    test neg {
        # compressive cubic: the extrapolated IIP3 lies below the small-signal -6.99 dBm, and
        # further below at the higher level; V_DS peaks 1.5 V (P) over 1.4 V (N)
        set r [two_levels two_tone_neg [expr {-400.0 / 3}] 1.5]
        set small [cubic_iip3 4 [expr {-400.0 / 3}]]
        check {abs($small - 10 * log10(0.2)) < 1e-9} "small-signal IIP3 $small, expected 10 log10(0.2) dBm"
        set a [figure $r iip3_dbm_m32]
        set b [figure $r iip3_dbm_m27]
        if {[finite $a] && [finite $b]} {
            check {$b < $a && $a < $small && $small - $a < 0.1} "compressive IIP3 $a at -32 dBm, $b at -27 dBm, small-signal $small"
        }
    }

    test pos {
        # expanding cubic: the same products, the IIP3 above the small-signal value;
        # V_DS peaks 1.6 V (N) over 1.5 V (P)
        set r [two_levels two_tone_pos [expr {400.0 / 3}] 1.6]
        set small [cubic_iip3 4 [expr {400.0 / 3}]]
        set a [figure $r iip3_dbm_m32]
        if {[finite $a]} {
            check {$a > $small && $a - $small < 0.1} "expanding IIP3 $a at -32 dBm, small-signal $small"
        }
        picks $r vds_max_v 1.6 1.5 1e-6
    }

    test double_a3 {
        # twice the a3: the IIP3 falls by 10 log10(2) dB and a little more from compression
        set r [two_levels two_tone_double [expr {-800.0 / 3}] 1.5]
        set neg [spice two_tone_neg]
        set a [figure $neg iip3_dbm_m32]
        set b [figure $r iip3_dbm_m32]
        if {[finite $a] && [finite $b]} {
            set want [expr {[dict get [cubic -32 1 4 [expr {-800.0 / 3}]] iip3_dbm] - [dict get [cubic -32 1 4 [expr {-400.0 / 3}]] iip3_dbm]}]
            check {abs($want + 10 * log10(2)) < 0.1} "closed forms differ by $want dB, expected near -3.01"
            check {abs($b - $a - $want) < 0.003} "IIP3 $b with twice the a3, $a without: differ by [expr {$b - $a}], expected $want"
        } else {
            problem "iip3_dbm_m32 not printed: '$a' and '$b'"
        }
    }

    # the worse product in either order: 3.52 dB between them
    foreach {name k2 worst other} {two_tone_lo 2.0/3 im3_lo_dbv im3_hi_dbv two_tone_hi 1.5 im3_hi_dbv im3_lo_dbv} {
        test [string range $name 9 end] [string map [list @NAME@ $name @K2@ $k2 @WORST@ $worst @OTHER@ $other] {
            set r [spice @NAME@]
            clean $r
            set want [cubic -27 [expr {@K2@}] 4 [expr {-400.0 / 3}]]
            picks $r im3_dbv_m27 [dict get $want @WORST@] [dict get $want @OTHER@] 0.01
            near $r @WORST@_m27 [dict get $want @WORST@] 0.01
            near $r @OTHER@_m27 [dict get $want @OTHER@] 0.01
            near $r fund_dbv_m27 [dict get $want fund_dbv] 0.01
            near $r iip3_dbm_m27 [dict get $want iip3_dbm] 0.002
            near $r iip3_dbm [dict get $want iip3_dbm] 0.002
            check {![dict exists [dict get $r figures] im3_slope_m27]} "@NAME@: printed a slope for its only level"
        }]
    }

    # ---- missing or garbled inputs: each must fail loudly and print no figure ----
    foreach {name why} {
        two_tone_fail_no_tone "the input's sides added: no tone"
        two_tone_fail_one_tone "no second tone"
        two_tone_fail_no_vector "no im_vdsn"
        two_tone_fail_short "a 25 ns window, half a period of the spacing"
        two_tone_fail_run "the run ends inside the window"
        two_tone_fail_grid "the transient not linearized"
        two_tone_fail_steps "breakpoints that cut the simulator's steps in the window"
        two_tone_fail_no_simplot "no im_simplot"
        two_tone_fail_nan "one NaN in im_vout"
        two_tone_fail_no_tag "no im_tag"
        two_tone_fail_no_headline "the final level with no headline level"
    } {
        test [string range $name 9 end] [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] $::two_tone_figures
        }]
    }

    # ---- the bench runs this code ----
    test bench_source {
        # sweeps/two_tone.sp sets every input that twotone.ctl reads, and sources it
        set program [read_file [file join $::root benches twotone.ctl]]
        set text [read_file [file join $::root sweeps two_tone.sp]]
        check {[string match {\*ng_script*} $program]} "twotone.ctl does not begin with *ng_script"
        set names [ctl_inputs $program im]
        check {[llength $names] > 0} "twotone.ctl reads no inputs"
        foreach name $names {
            # the variables the file keeps between levels are its own
            if {[regexp {^im_(last_|vds_peak|headline_iip3)} $name]} { continue }
            check {[regexp -line "^\\s*(let|set) $name\\M" $text]} "two_tone.sp does not set $name"
        }
        check {[regexp -line {^\s*source \$ROOT/benches/twotone.ctl$} $text]} "two_tone.sp does not source twotone.ctl"
    }
}
