# Known-answer tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] initio-lna-tests-[pid]]
set spice_minutes 5
# Give files that decks include the project's root too, as signoff does for the decks themselves
set env(ROOT) $root
set groups {}

# ---- registry ----
proc group {name body} {
    lappend ::groups $name
    set ::tests($name) {}
    set ::group $name
    uplevel #0 $body
}

proc test {name body} {
    lappend ::tests($::group) [list $name $body]
}

# ---- checks: each failure is recorded, the test goes on ----
proc problem {text} {
    lappend ::problems $text
}

proc check {ok text} {
    if {![uplevel 1 [list expr $ok]]} { problem $text }
}

proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc figure {result name} {
    set figures [dict get $result figures]
    if {![dict exists $figures $name]} { return "" }
    return [dict get $figures $name]
}

# The run ended normally and printed no error.
proc clean {result} {
    if {[dict get $result code] != 0} { problem "[dict get $result deck]: ngspice exit code [dict get $result code]" }
    foreach line [dict get $result errors] { problem "[dict get $result deck]: $line" }
}

# A figure printed once as a finite number within tol of expected.
proc near {result name expected tol} {
    set value [figure $result $name]
    if {![finite $value]} {
        problem "[dict get $result deck]: $name printed as '$value', expected [format %.6g $expected]"
    } elseif {abs($value - $expected) > $tol} {
        problem "[dict get $result deck]: $name = $value, expected [format %.6g $expected] +- $tol"
    }
}

proc below {result name limit} {
    set value [figure $result $name]
    if {![finite $value] || $value >= $limit} {
        problem "[dict get $result deck]: $name = '$value', expected below $limit"
    }
}

# The run failed where ngspice and signoff see it (exit code, a line starting with Error),
# and printed none of the named figures.
proc fails_loudly {result names} {
    set deck [dict get $result deck]
    if {[dict get $result code] == 0} { problem "$deck: ngspice exited 0, expected a failure" }
    if {[llength [dict get $result errors]] == 0} { problem "$deck: no line starting with Error" }
    foreach name $names {
        if {[figure $result $name] ne ""} { problem "$deck: printed $name = [figure $result $name] although it failed" }
    }
}

# A figure picked from the worst end: right value, and the other end differs by over 10 tol.
proc picks {result name expected other tol} {
    if {abs($expected - $other) <= 10 * $tol} {
        problem "[dict get $result deck]: the case does not tell the ends apart for $name ([format %.6g $expected], [format %.6g $other])"
    }
    near $result $name $expected $tol
}

# Runs a program with a time limit in seconds; returns a dict: code (exit code) and output (stdout and
# stderr). A program that cannot start or runs out of time is an error, never a result.
proc run_program {name seconds args} {
    set failed [catch {exec -ignorestderr timeout $seconds {*}$args 2>@1} output options]
    set code 0
    if {$failed} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} { error "$name did not run: $output" }
        set code [lindex $reason 2]
        if {$code == 124} { error "$name timed out after $seconds s" }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    dict create code $code output $output
}

# The figures ("name = value" lines; one printed twice reads "printed twice"), the lines matching
# ERROR_PATTERN, and all lines of a program's output, as a dict: figures, errors, lines.
proc figures_of {output error_pattern} {
    set figures [dict create]
    set errors {}
    set lines [split $output "\n"]
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} { set value "printed twice" }
            dict set figures $name $value
        }
        if {[regexp $error_pattern $line]} { lappend errors [string trim $line] }
    }
    dict create figures $figures errors $errors lines $lines
}

# Reads a whole file; a missing file is an error.
proc read_file {path} {
    if {![file readable $path]} { error "no file $path" }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# The inputs that an ngspice control file reads: names starting with PREFIX_ outside comment lines.
proc ctl_inputs {program prefix} {
    set lines [lsearch -all -inline -regexp -not [split $program "\n"] {^\*}]
    lsort -unique [regexp -all -inline -line "\\m${prefix}_\\w+" [join $lines "\n"]]
}

# Checks that benches/DECK sets every input that benches/CTL.ctl reads (names PREFIX_*), sources the
# file, and that doc/measurements.md names every input.
proc deck_runs_ctl {deck ctl prefix} {
    set program [read_file [file join $::root benches $ctl.ctl]]
    set text [read_file [file join $::root benches $deck]]
    set page [read_file [file join $::root doc measurements.md]]
    check {[string match {\*ng_script*} $program]} "$ctl.ctl does not begin with *ng_script"
    set names [ctl_inputs $program $prefix]
    check {[llength $names] > 0} "$ctl.ctl reads no inputs"
    foreach name $names {
        check {[regexp -line "^let $name = " $text]} "$deck does not set $name"
        check {[string first "`$name`" $page] >= 0} "doc/measurements.md does not name $name"
    }
    check {[regexp -line "^source \\\$ROOT/benches/$ctl.ctl\$" $text]} "$deck does not source $ctl.ctl"
}

# ---- ngspice ----
# Runs tests/cases/DECK.sp in a folder of its own. Returns a dict: deck, code, output, figures
# (name -> printed value, as "name = value" lines), errors (lines starting with Error or Fatal),
# lines (all output lines).
proc spice {deck} {
    set source [file join $::cases $deck.sp]
    if {![file readable $source]} { error "no deck $source" }
    set folder [file join $::scratch $deck]
    file mkdir $folder
    set in [open $source]
    set text [regsub -all {\$ROOT\M|\$\{ROOT\}} [read $in] $::root]
    close $in
    set out [open [file join $folder $deck.sp] w]
    puts -nonewline $out $text
    close $out
    set here [pwd]
    cd $folder
    set failed [catch {run_program ngspice [expr {60 * $::spice_minutes}] ngspice -b -n $deck.sp} run]
    cd $here
    if {$failed} { error $run }
    set code [dict get $run code]
    set output [dict get $run output]
    set out [open [file join $folder run.log] w]
    puts $out $output
    close $out
    dict merge [dict create deck $deck code $code output $output] \
        [figures_of $output {^\s*(Error|ERROR|Fatal|FATAL)\M}]
}

# ---- complex numbers as {re im} ----
proc c {re {im 0}} { list [expr {double($re)}] [expr {double($im)}] }
proc c+ {a b} { lassign $a p q; lassign $b r s; list [expr {$p + $r}] [expr {$q + $s}] }
proc c- {a b} { lassign $a p q; lassign $b r s; list [expr {$p - $r}] [expr {$q - $s}] }
proc c* {a b} { lassign $a p q; lassign $b r s; list [expr {$p*$r - $q*$s}] [expr {$p*$s + $q*$r}] }
proc c/ {a b} {
    lassign $a p q; lassign $b r s
    set d [expr {$r*$r + $s*$s}]
    list [expr {($p*$r + $q*$s) / $d}] [expr {($q*$r - $p*$s) / $d}]
}
proc cabs {a} { lassign $a p q; expr {hypot($p, $q)} }
proc conj {a} { lassign $a p q; list $p [expr {-$q}] }
proc neg {a} { c- [c 0] $a }

# ---- two-ports in closed form ----
# A half circuit as ABCD {A B C D}, or Y {Y11 Y12 Y21 Y22}; S as a dict s11 s12 s21 s22 at z0.
proc series {z} { list [c 1] $z [c 0] [c 1] }
proc shunt {y} { list [c 1] [c 0] $y [c 1] }
proc cascade {args} {
    set m [list [c 1] [c 0] [c 0] [c 1]]
    foreach n $args {
        lassign $m a b cc d
        lassign $n e f g h
        set m [list [c+ [c* $a $e] [c* $b $g]] [c+ [c* $a $f] [c* $b $h]] \
                    [c+ [c* $cc $e] [c* $d $g]] [c+ [c* $cc $f] [c* $d $h]]]
    }
    return $m
}

proc abcd_s {m {z0 50}} {
    lassign $m a b cc d
    set bz [c/ $b [c $z0]]
    set cz [c* $cc [c $z0]]
    set den [c+ [c+ $a $bz] [c+ $cz $d]]
    dict create \
        s11 [c/ [c- [c+ $a $bz] [c+ $cz $d]] $den] \
        s12 [c/ [c* [c 2] [c- [c* $a $d] [c* $b $cc]]] $den] \
        s21 [c/ [c 2] $den] \
        s22 [c/ [c+ [c- $bz $a] [c- $d $cz]] $den]
}

proc y_s {y {z0 50}} {
    lassign [lmap v $y { c* $v [c $z0] }] y11 y12 y21 y22
    set one [c 1]
    set cross [c* $y12 $y21]
    set den [c- [c* [c+ $one $y11] [c+ $one $y22]] $cross]
    dict create \
        s11 [c/ [c+ [c* [c- $one $y11] [c+ $one $y22]] $cross] $den] \
        s12 [c/ [c* [c -2] $y12] $den] \
        s21 [c/ [c* [c -2] $y21] $den] \
        s22 [c/ [c+ [c* [c+ $one $y11] [c- $one $y22]] $cross] $den]
}

# mu = (1-|S11|^2)/(|S22 - conj(S11) D| + |S12 S21|)
proc mu {s} {
    dict with s {}
    set det [c- [c* $s11 $s22] [c* $s12 $s21]]
    expr {(1 - [cabs $s11]**2) / ([cabs [c- $s22 [c* [conj $s11] $det]]] + [cabs [c* $s12 $s21]])}
}

proc db {s} { expr {20 * log10([cabs $s] + 1e-15)} }

# ---- the test networks of tests/cases/networks.spice, as half circuits ----
# mode dd: differential half (50 ohm, 100 ohm differential); cc: common half (50 ohm, 25 ohm common).
proc jw {f} { expr {2 * acos(-1) * $f} }

proc net_pad {mode f} {
    set a [c [expr {50.0 / 3}]]
    if {$mode eq "dd"} {
        abcd_s [cascade [series $a] [shunt [c [expr {3.0 / 200}]]] [series $a]]
    } else {
        abcd_s [cascade [series $a] [series $a]]
    }
}

proc padg {mode} {
    set a [c [expr {50.0 / 3}]]
    set y [expr {$mode eq "dd" ? 1.0 / 200 + 2.0 / 200 : 1.0 / 200}]
    cascade [series $a] [shunt [c $y]] [series $a]
}

proc net_tilt_l {mode f} {
    set l [series [c 0 [expr {[jw $f] * 4e-9}]]]
    abcd_s [cascade $l [padg $mode] $l]
}

proc net_tilt_c {mode f} {
    set c [series [c 0 [expr {-1 / ([jw $f] * 1e-12)}]]]
    abcd_s [cascade $c [padg $mode] $c]
}

proc net_amp {mode f} {
    set w [jw $f]
    set d [expr {$mode eq "dd"}]
    y_s [list [c [expr {1.0 / 100 + $d * 2.0 / 200}] [expr {$w * 0.5e-12}]] [c 0.5e-3] \
              [c [expr {5e-3 + $d * 2 * 20e-3}]] [c [expr {1.0 / 50}] [expr {$w * 0.3e-12}]]]
}

# Ports connected otherwise: rev exchanges input and output, pn exchanges P and N on one side.
proc variant {s how mode} {
    switch $how {
        fwd { return $s }
        rev { dict create s11 [dict get $s s22] s12 [dict get $s s21] s21 [dict get $s s12] s22 [dict get $s s11] }
        pn {
            if {$mode eq "cc"} { return $s }
            dict create s11 [dict get $s s11] s12 [neg [dict get $s s12]] s21 [neg [dict get $s s21]] s22 [dict get $s s22]
        }
    }
}

proc network {net how mode f} { variant [net_$net $mode $f] $how $mode }

# ---- sweeps as ngspice makes them ----
proc lin {n f1 f2} {
    set points {}
    for {set k 0} {$k < $n} {incr k} { lappend points [expr {$f1 + $k * ($f2 - $f1) / ($n - 1)}] }
    return $points
}

proc dec {n f1 f2} {
    set points {}
    set last [expr {int(floor($n * log10(double($f2) / $f1) + 1e-3))}]
    for {set k 0} {$k <= $last} {incr k} { lappend points [expr {$f1 * 10 ** (double($k) / $n)}] }
    return $points
}

proc within {points lo hi} {
    lmap f $points { if {$f >= $lo * (1 - 1e-9) && $f <= $hi * (1 + 1e-9)} { set f } else continue }
}

# ---- expected figures ----
# sp: s11_max_db over the band's points, s12_db and s21_db at 2.44 GHz, mu_min and mu_cm_min
# over the wide sweep's points in 10 MHz-20 GHz.
proc expected_sp {net how band wide} {
    set s11 [lmap f [within $band 2.40e9 2.48e9] { db [dict get [network $net $how dd $f] s11] }]
    set at [network $net $how dd 2.44e9]
    set in [within $wide 10e6 20e9]
    dict create \
        s11_max_db [tcl::mathfunc::max {*}$s11] \
        s11_ends [list [lindex $s11 0] [lindex $s11 end]] \
        s12_db [db [dict get $at s12]] \
        s21_db [db [dict get $at s21]] \
        mu_min [tcl::mathfunc::min {*}[lmap f $in { mu [network $net $how dd $f] }]] \
        mu_cm_min [tcl::mathfunc::min {*}[lmap f $in { mu [network $net $how cc $f] }]] \
        mu_ends [list [mu [network $net $how dd [lindex $in 0]]] [mu [network $net $how dd [lindex $in end]]]] \
        mu_cm_ends [list [mu [network $net $how cc [lindex $in 0]]] [mu [network $net $how cc [lindex $in end]]]]
}

# A passive network at T kelvin, noiseless load, source at the reference impedance:
# F = 1 + T/290 K (1/G_A - 1), G_A = |S21|^2/(1 - |S22|^2).
proc passive_nf_db {net f kelvin} {
    set s [net_$net dd $f]
    set ga [expr {[cabs [dict get $s s21]]**2 / (1 - [cabs [dict get $s s22]]**2)}]
    expr {10 * log10(1 + $kelvin / 290.0 * (1 / $ga - 1))}
}

# Noise contributor lines of benches/rfmeas.tcl: {name dF} in printed order.
# A tilted passive network's .noise run picks its worst NF at the band end WORST, not at OTHER.
proc tilt_noise {net worst other} {
    set r [spice ${net}_noise]
    clean $r
    picks $r nf_max_db [passive_nf_db $net $worst 300.15] [passive_nf_db $net $other 300.15] 0.001
}

proc contributors {result} {
    set found {}
    foreach line [dict get $result lines] {
        if {[regexp {^noise \d+: (\S+) adds (\S+) to F} $line -> name amount]} { lappend found [list $name $amount] }
    }
    return $found
}

proc near_contributors {result expected tol} {
    set found [contributors $result]
    if {[llength $found] != [llength $expected]} {
        problem "[dict get $result deck]: [llength $found] noise contributors printed, expected [llength $expected]"
        return
    }
    foreach got $found want $expected {
        lassign $got name amount
        lassign $want names value
        if {$name ni $names || abs($amount - $value) > $tol} {
            problem "[dict get $result deck]: contributor $name adds $amount, expected one of {$names} adding [format %.4f $value]"
        }
    }
}

set sp_figures {s11_max_db s12_db s21_db mu_min mu_cm_min}
set band17 [lin 17 2.40e9 2.48e9]
set wide20 [dec 20 10e6 25e9]

# ---- RF measurement code: benches/rfmeas.ctl, benches/rfmeas.tcl ----
group rfmeas {
    test closed_forms {
        # hand values of the pad: matched, S21 = 1/2, mu = 1/|S12 S21| = 4;
        # common half: 100/3 ohm in series, S11 = 0.25, S21 = 0.75, mu = 1
        set dd [net_pad dd 2.44e9]
        set cc [net_pad cc 2.44e9]
        check {[cabs [dict get $dd s11]] < 1e-12} "pad Sdd11 [dict get $dd s11], expected 0"
        check {abs([cabs [dict get $dd s21]] - 0.5) < 1e-12} "pad Sdd21 [dict get $dd s21], expected 0.5"
        check {abs([mu $dd] - 4) < 1e-9} "pad mu [mu $dd], expected 4"
        check {abs([cabs [dict get $cc s11]] - 0.25) < 1e-12} "pad Scc11 [dict get $cc s11], expected 0.25"
        check {abs([cabs [dict get $cc s21]] - 0.75) < 1e-12} "pad Scc21 [dict get $cc s21], expected 0.75"
        check {abs([mu $cc] - 1) < 1e-9} "pad mu_cm [mu $cc], expected 1"
        check {abs([passive_nf_db pad 2.44e9 290] - 10 * log10(4)) < 1e-9} "pad NF at 290 K [passive_nf_db pad 2.44e9 290]"
        # 100 ohm in series, as Y and as ABCD: every |S| is 1/2
        set y [y_s [list [c 0.01] [c -0.01] [c -0.01] [c 0.01]]]
        set m [abcd_s [series [c 100]]]
        foreach name {s11 s12 s21 s22} {
            check {abs([cabs [dict get $y $name]] - 0.5) < 1e-12} "series 100 ohm as Y: $name [dict get $y $name], expected 0.5"
            check {abs([cabs [dict get $m $name]] - 0.5) < 1e-12} "series 100 ohm as ABCD: $name [dict get $m $name], expected 0.5"
        }
    }

    test pad_sp {
        # matched pad: Sdd11 = 0, |Sdd12| = |Sdd21| = 1/2, mu 4; common mode mismatched, mu_cm 1
        set r [spice pad_sp]
        clean $r
        below $r s11_max_db -100
        near $r s12_db [expr {20 * log10(0.5)}] 0.002
        near $r s21_db [expr {20 * log10(0.5)}] 0.002
        near $r mu_min 4 1e-4
        near $r mu_cm_min 1 1e-4
    }

    test pad_noise_290k {
        # F = L = 4 at 290 K; F - 1 = 3 shared 4/3 (RX), 2/3 (each output arm), 1/6 (each input arm)
        set r [spice pad_noise_290k]
        clean $r
        near $r nf_max_db [expr {10 * log10(4)}] 0.005
        near_contributors $r [list {r.xdut.rx 1.3333} {{r.xdut.r2n r.xdut.r2p} 0.6667} \
            {{r.xdut.r2n r.xdut.r2p} 0.6667} {{r.xdut.r1n r.xdut.r1p} 0.1667} {{r.xdut.r1n r.xdut.r1p} 0.1667}] 0.0002
    }

    test pad_noise_85c {
        # F = 1 + (L - 1) T/290 K at 358.15 K
        set r [spice pad_noise_85c]
        clean $r
        set t [expr {358.15 / 290}]
        near $r nf_max_db [expr {10 * log10(1 + 3 * $t)}] 0.005
        near_contributors $r [list [list r.xdut.rx [expr {4.0 / 3 * $t}]] [list {r.xdut.r2n r.xdut.r2p} [expr {2.0 / 3 * $t}]] \
            [list {r.xdut.r2n r.xdut.r2p} [expr {2.0 / 3 * $t}]] [list {r.xdut.r1n r.xdut.r1p} [expr {1.0 / 6 * $t}]] \
            [list {r.xdut.r1n r.xdut.r1p} [expr {1.0 / 6 * $t}]]] 0.0002
    }

    # non-reciprocal amplifier whose common mode differs: each port arrangement against its closed form
    foreach {name how} {amp_sp fwd amp_rev_sp rev amp_pn_sp pn} {
        test $name [string map [list @NAME@ $name @HOW@ $how] {
            set r [spice @NAME@]
            clean $r
            set e [expected_sp amp @HOW@ $::band17 $::wide20]
            foreach name {s11_max_db s12_db s21_db} { near $r $name [dict get $e $name] 0.002 }
            foreach name {mu_min mu_cm_min} { near $r $name [dict get $e $name] [expr {1e-4 * [dict get $e $name]}] }
        }]
    }

    test amp_ports_differ {
        # the closed forms tell the arrangements and the modes apart by over ten tolerances;
        # exchanging P and N on one side only turns the sign of Sdd21 and Sdd12
        set fwd [expected_sp amp fwd $::band17 $::wide20]
        set rev [expected_sp amp rev $::band17 $::wide20]
        set pn [expected_sp amp pn $::band17 $::wide20]
        foreach {name tol} {s11_max_db 0.002 s12_db 0.002 s21_db 0.002 mu_min 2e-4 mu_cm_min 2e-4} {
            check {abs([dict get $fwd $name] - [dict get $rev $name]) > 10 * $tol} "amp: $name alike forward and reversed"
            check {abs([dict get $fwd $name] - [dict get $pn $name]) < 1e-9} "amp: $name changed by P and N exchanged"
        }
        check {abs([dict get $fwd mu_min] - [dict get $fwd mu_cm_min]) > 10 * 2e-4} "amp: mu and mu_cm alike"
    }

    test tilt_l_sp {
        # series L: Sdd11 worst at 2.48 GHz; band grid misses 2.44 GHz, so s12_db is interpolated
        set band [lin 6 2.40e9 2.48e9]
        set r [spice tilt_l_sp]
        clean $r
        set e [expected_sp tilt_l fwd $band $::wide20]
        lassign [dict get $e s11_ends] low high
        check {$high > $low} "tilt_l: closed form has Sdd11 worst at 2.40 GHz"
        picks $r s11_max_db $high $low 0.002
        lassign [dict get $e mu_ends] low high
        picks $r mu_min [dict get $e mu_min] $low 1e-4
        check {abs([dict get $e mu_min] - $high) < 1e-9} "tilt_l: closed form has mu least short of 20 GHz"
        lassign [dict get $e mu_cm_ends] low high
        picks $r mu_cm_min [dict get $e mu_cm_min] $low 1e-4
        set near [db [dict get [net_tilt_l dd 2.432e9] s12]]
        picks $r s12_db [dict get $e s12_db] $near 0.001
        near $r s21_db [dict get $e s21_db] 0.002
    }

    test tilt_c_sp {
        # series C: Sdd11 worst at 2.40 GHz, mu least at 10 MHz
        set r [spice tilt_c_sp]
        clean $r
        set e [expected_sp tilt_c fwd $::band17 $::wide20]
        lassign [dict get $e s11_ends] low high
        check {$low > $high} "tilt_c: closed form has Sdd11 worst at 2.48 GHz"
        picks $r s11_max_db $low $high 0.002
        lassign [dict get $e mu_ends] low high
        check {abs([dict get $e mu_min] - $low) < 1e-9} "tilt_c: closed form has mu least above 10 MHz"
        picks $r mu_min $low $high 1e-4
        lassign [dict get $e mu_cm_ends] low high
        picks $r mu_cm_min [dict get $e mu_cm_min] $high 1e-4
        near $r s12_db [dict get $e s12_db] 0.002
    }

    # passive at 300.15 K: NF worst at 2.48 GHz with the inductive tilt, at 2.40 GHz with the capacitive
    test tilt_l_noise { tilt_noise tilt_l 2.48e9 2.40e9 }
    test tilt_c_noise { tilt_noise tilt_c 2.40e9 2.48e9 }

    # missing or garbled results: each must fail loudly and print no figure
    foreach {name why} {
        fail_no_s "ac plots in place of sp: no S vectors"
        fail_two_port "a two-port sp: no S_3_1"
        fail_nan_s "one NaN in S_2_1 of the wide sweep"
        fail_band_gap "band sweep 2.3, 2.5, 2.7 GHz: no point in the band"
        fail_band_short "band sweep 2.00-2.39 GHz: band not reached"
        fail_wide_short "wide sweep from 100 MHz: 10 MHz not reached"
        fail_no_plot "a plot name that does not exist"
        fail_no_role "sourced with no plot named"
        fail_noise_total "noise2 (integrated) given: no inoise_spectrum"
        fail_noise_nan "one NaN in inoise_spectrum"
        fail_noise_short "noise sweep 2.0-2.3 GHz: band not reached"
    } {
        test $name [string map [list @NAME@ $name] {
            fails_loudly [spice @NAME@] [concat $::sp_figures nf_max_db]
        }]
    }

    test contributors_names {
        # BSIM4 parts as .id, resistor parts as _thermal, a kit resistor as rbody and rhead;
        # F - 1 = 1, split 16 : 9 : 6.25 in output power
        set folder [file join $::scratch contributors_names]
        file mkdir $folder
        set table [file join $folder table.txt]
        set in [expr {sqrt(4 * 1.380649e-23 * 290 * 100)}]
        set out [open $table w]
        puts $out " frequency inoise_spectrum onoise.m.x1.m1 onoise.m.x1.m1.id onoise.m.x1.m1.rd onoise_r1 onoise_r1_thermal\
            onoise_r.x2.rbody onoise_r.x2.rbody_thermal onoise_r.x2.rhead onoise_r.x2.rhead_thermal onoise_spectrum"
        foreach f {2.40e9 2.44e9} {
            puts $out " $f $in 3e-9 2.4e-9 1.8e-9 4e-9 4e-9 2e-9 2e-9 1.5e-9 1.5e-9 [expr {sqrt(31.25) * 1e-9}]"
        }
        close $out
        set failed [catch {exec tclsh [file join $::root benches rfmeas.tcl] $table 2>@1} output]
        set r [dict create deck rfmeas.tcl lines [split $output "\n"]]
        check {!$failed} "rfmeas.tcl failed: $output"
        near_contributors $r {{r1 0.512} {m.x1.m1 0.288} {x2 0.2}} 0.0001
        check {[regexp {m.x1.m1 adds 0.2880 to F \(28.8 % of the output noise\), mostly id \(64 %\)} $output]} \
            "rfmeas.tcl did not name id as m.x1.m1's largest part: $output"
        check {[regexp {x2 adds 0.2000 to F \(20.0 % of the output noise\), mostly rbody \(64 %\)} $output]} \
            "rfmeas.tcl did not join rbody and rhead of x2: $output"
    }

    test contributors_garbled {
        # the contributor list read at 2.44 GHz fails on a table without names, or with a NaN
        set folder [file join $::scratch contributors_garbled]
        file mkdir $folder
        set table [file join $folder table.txt]
        foreach {content why} {
            "2.44e9 1e-9 1e-9\n" "no vector names"
            " frequency inoise_spectrum onoise_r1 onoise_spectrum\n 2.44e9 nan 1e-10 1e-10\n" "a NaN"
            " frequency inoise_spectrum onoise_spectrum\n 2.44e9 1e-9 1e-10\n" "no device"
            " frequency inoise_spectrum onoise_r1 onoise_spectrum\n 2.0e9 1e-9 1e-10 1e-10\n" "no point at 2.44 GHz"
        } {
            set out [open $table w]
            puts -nonewline $out $content
            close $out
            set failed [catch {exec tclsh [file join $::root benches rfmeas.tcl] $table 2.44e9 2>@1} output]
            check {$failed && [regexp -line {^Error} $output]} "rfmeas.tcl passed a table with $why: $output"
        }
    }
}

# ---- the project's Tcl scripts ----
# Runs scripts/NAME with ARGS; returns a dict: deck, code (exit code), output (stdout and stderr).
proc script {name args} {
    set path [file join $::root scripts $name]
    if {![file readable $path]} { error "no script $path" }
    set run [run_program $name 600 tclsh $path {*}$args]
    dict create deck "$name $args" code [dict get $run code] output [dict get $run output]
}

# ---- results table: scripts/results.tcl on saved outputs of signoff sim ----
proc results {args} { script results.tcl {*}$args }

# The run failed with CODE and printed an error line matching PATTERN.
proc refused {result code pattern} {
    set deck [dict get $result deck]
    if {[dict get $result code] != $code} { problem "$deck: exit code [dict get $result code], expected $code" }
    if {![regexp -line "^error: .*$pattern" [dict get $result output]]} {
        problem "$deck: no error line matching '$pattern': [dict get $result output]"
    }
}

# Saved outputs: sim_sp_tt.txt from `signoff sim signoff/lna.toml sp --corner tt`, sim_neut_tt.txt from
# the same with neut, sim_startup_tt.txt with startup and --samples 0; sim_sp_cut.txt and sim_sp_nan.txt
# are sim_sp_tt.txt with one line damaged, sim_startup_no_views.txt is sim_startup_tt.txt without
# signoff's closing line.
proc saved {name} { file join $::cases $name.txt }

group results {
    test both_lines {
        # sp at tt with ten samples: the nominal line in the value column, the mismatch line beside it
        set r [results --from [saved sim_sp_tt] sp]
        set out [dict get $r output]
        check {[dict get $r code] == 0} "exit code [dict get $r code]: $out"
        check {![regexp -line {^error} $out]} "an error line: $out"
        foreach {name value spread} {
            idd_op_ma 6.4312 {6.3277..6.8141 (sigma 0.147)}
            s11_max_db -18.683 {-19.267..-18.575 (sigma 0.216)}
            mu_cm_min 1.4104 {1.4022..1.4262 (sigma 0.00821)}
        } {
            check {[string first "| sp.$name | $value | $spread |" $out] >= 0} "no row sp.$name | $value | $spread: $out"
        }
        check {[llength [regexp -all -inline -line {^\| sp\.} $out]] == 7} "not seven sp rows: $out"
    }

    test variants {
        # startup at two ramps, --samples 0: one row per figure and ramp, values as printed
        set r [results --from [saved sim_startup_tt] startup]
        set out [dict get $r output]
        check {[dict get $r code] == 0} "exit code [dict get $r code]: $out"
        check {[string first "| startup.settle_us (tramp=1u) | 0.62068 |" $out] >= 0} "no settle_us at 1 us: $out"
        check {[string first "| startup.tlast (tramp=100u) | 9.7316e-05 |" $out] >= 0} "tlast at 100 us not as printed: $out"
    }

    test garbled {
        # a mismatch line cut short, and a NaN in the nominal line: each fails and names the figure
        refused [results --from [saved sim_sp_cut] sp] 1 {unparsed figure 'vout_op_v=0\.52277\.\.0\.56133\(sigma'}
        refused [results --from [saved sim_sp_nan] sp] 1 {unparsed figure 's11_max_db=nan'}
    }

    test views {
        # the heading names the views that signoff ran, and an output that names none fails
        set r [results --from [saved sim_startup_tt] startup]
        check {[string first "| figure (tt; schematic of " [dict get $r output]] >= 0} "heading: [dict get $r output]"
        refused [results --from [saved sim_startup_no_views] startup] 1 {named no views}
        set r [results --schematic --from [saved sim_startup_tt] startup]
        check {[dict get $r code] == 0} "--schematic refused: [dict get $r output]"
    }

    test mismatch_alone {
        # neut's rows all ask for samples, so signoff sim prints its mismatch line alone:
        # a saved output without the nominal line fails
        refused [results --from [saved sim_neut_tt] neut] 1 {no nominal line}
    }

    test absent {
        # a bench missing from the saved output, a missing file, bad options
        refused [results --from [saved sim_sp_tt] ac] 1 {ac printed no figures}
        refused [results --from [saved no_such_output] sp] 2 {cannot read the saved output}
        refused [results --from] 2 {--from needs a value}
        refused [results --from [saved sim_sp_tt] sp --corner tt] 2 {options go before the bench names}
        refused [results --form [saved sim_sp_tt] sp] 2 {unknown option}
        refused [results --from [saved sim_sp_tt]] 2 {no bench named}
    }
}

# ---- further groups: files tests/*.group.tcl ----
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.group.tcl]] {
    source $file
}

# ---- run ----
proc chosen {name} {
    if {[llength $::argv] == 0} { return 1 }
    foreach pattern $::argv { if {[string match $pattern $name]} { return 1 } }
    return 0
}

set passed 0
set failed 0
file mkdir $scratch
if {[auto_execok ngspice] eq ""} { puts "note: no ngspice on the PATH; every test that runs it fails" }
foreach name $groups {
    foreach entry $tests($name) {
        lassign $entry test body
        if {![chosen $name/$test]} { continue }
        set problems {}
        set started [clock milliseconds]
        if {[catch {apply [list {} $body]} message]} { lappend problems "error: $message" }
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        if {[llength $problems] == 0} {
            incr passed
            puts [format "ok   %s/%s (%.1f s)" $name $test $seconds]
        } else {
            incr failed
            puts [format "FAIL %s/%s (%.1f s)" $name $test $seconds]
            foreach text $problems { puts "     $text" }
        }
        flush stdout
    }
}
if {$failed == 0} {
    file delete -force $scratch
} else {
    puts "logs kept in $scratch"
}
if {$passed + $failed == 0} {
    puts "no test matched"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
