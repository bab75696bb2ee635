# LNA model characteriser

set root [file dirname [file dirname [file normalize [info script]]]]

# tone levels of model/characterise.sp, dBm, and fit settings
set levels_dbm {-40 -34 -28 -24 -21 -18}
set vds_limit 1.95
set gain_change_max 0.15
set min_levels 3
set fit_floor_pct 0.05
set bench [file join $root build model lna_model_tb]

proc fail {text} {
    puts "error: characterise: $text"
    exit 1
}

proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ---- complex arithmetic on {re im} pairs ----
proc c/ {a b} {
    lassign $a p q
    lassign $b r s
    set d [expr {$r*$r + $s*$s}]
    if {$d == 0} { fail "division by a zero phasor" }
    list [expr {($p*$r + $q*$s)/$d}] [expr {($q*$r - $p*$s)/$d}]
}
proc cabs {a} { lassign $a p q; expr {hypot($p, $q)} }
proc cdb {a} { expr {20*log10([cabs $a])} }

# ---- the deck ----
# model/characterise.sp with the corner's models and signoff's cells included after its title line
proc deck {header netlist} {
    global root
    set path [file join $root model characterise.sp]
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n$text"
}

# ---- parse the ngspice output ----
proc parse {text} {
    set result [dict create tones {}]
    foreach line [split $text \n] {
        if {[regexp {^setup: fin = (\S+) rs = (\S+)$} $line -> fin rs]} {
            dict set result fin $fin
            dict set result rs $rs
        } elseif {[regexp {^op: idd_ma = (\S+)$} $line -> value]} {
            dict set result idd_ma $value
        } elseif {[regexp {^ac: re = (\S+) im = (\S+)$} $line -> re im]} {
            dict set result ac [list $re $im]
        } elseif {[regexp {^noise: en = (\S+)$} $line -> value]} {
            dict set result en $value
        } elseif {[regexp {^tone: level = (\S+) emf = (\S+) (\S+) pin = (\S+) (\S+) out = (\S+) (\S+) vds = (\S+) points = (\S+)$} \
                      $line -> printed er ei pr pi or oi vds points]} {
            set level [lindex $::levels_dbm [llength [dict get $result tones]]]
            if {$level eq ""} { fail "more tone lines than levels" }
            if {![finite $printed] || $printed != $level} { fail "the tone at $printed dBm stands where $level dBm belongs" }
            dict lappend result tones [dict create level $level emf [list $er $ei] pin [list $pr $pi] \
                out [list $or $oi] vds $vds points $points]
        } elseif {[regexp {^(setup|op|ac|noise|tone):} $line]} {
            fail "unparsed line: $line"
        }
    }
    foreach key {fin rs idd_ma ac en} {
        if {![dict exists $result $key]} { fail "the ngspice output has no $key line" }
    }
    if {[llength [dict get $result tones]] != [llength $::levels_dbm]} {
        fail "the ngspice output has [llength [dict get $result tones]] tone lines for [llength $::levels_dbm] levels"
    }
    foreach value [concat [dict get $result fin] [dict get $result rs] [dict get $result idd_ma] [dict get $result ac] \
                       [dict get $result en]] {
        if {![finite $value]} { fail "the ngspice output holds '$value' where a number belongs" }
    }
    if {[dict get $result en] <= 0} { fail "the input noise is not positive" }
    foreach tone [dict get $result tones] {
        foreach value [concat [dict get $tone level] [dict get $tone emf] [dict get $tone pin] [dict get $tone out] \
                           [dict get $tone vds] [dict get $tone points]] {
            if {![finite $value]} { fail "tone at [dict get $tone level] dBm holds '$value'" }
        }
        if {[dict get $tone points] < 100} { fail "tone at [dict get $tone level] dBm has too few window points" }
    }
    return $result
}

# ---- fit ----
# Least squares of G = Vout/Vpin against u = |Vpin|^2: G = g0 + g1 u (+ g2 u^2 with four levels or
# more, so that the fifth-order term does not leak into a3). Real and imaginary parts share the
# regressors. Returns a1 = g0 and a3 = (4/3) g1.
proc solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} { set pivot $r }
        }
        if {abs([lindex $matrix $pivot $i]) < 1e-300} { fail "the fit is singular: the levels do not differ" }
        if {$pivot != $i} {
            set row [lindex $matrix $i]; lset matrix $i [lindex $matrix $pivot]; lset matrix $pivot $row
            set v [lindex $vector $i]; lset vector $i [lindex $vector $pivot]; lset vector $pivot $v
        }
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $matrix $r $i]/[lindex $matrix $i $i]}]
            for {set c $i} {$c < $n} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $f*[lindex $matrix $i $c]}]
            }
            lset vector $r [expr {[lindex $vector $r] - $f*[lindex $vector $i]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $vector $i]
        for {set c [expr {$i + 1}]} {$c < $n} {incr c} { set s [expr {$s - [lindex $matrix $i $c]*[lindex $x $c]}] }
        lset x $i [expr {$s/[lindex $matrix $i $i]}]
    }
    return $x
}

proc fit {tones} {
    set order [expr {[llength $tones] >= 4 ? 3 : 2}]
    set us {}
    set gs {}
    foreach tone $tones {
        set pin [dict get $tone pin]
        lappend us [expr {[cabs $pin]**2}]
        lappend gs [c/ [dict get $tone out] $pin]
    }
    # scale u to order one so the normal equations stay well conditioned
    set scale 0.0
    foreach u $us { set scale [expr {max($scale, $u)}] }
    set coefficients {}
    foreach part {0 1} {
        set matrix [lrepeat $order [lrepeat $order 0.0]]
        set vector [lrepeat $order 0.0]
        foreach u $us g $gs {
            set x [expr {$u/$scale}]
            set y [lindex $g $part]
            for {set i 0} {$i < $order} {incr i} {
                lset vector $i [expr {[lindex $vector $i] + $y*$x**$i}]
                for {set j 0} {$j < $order} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + $x**($i + $j)}]
                }
            }
        }
        lappend coefficients [solve $matrix $vector]
    }
    lassign $coefficients re im
    set a1 [list [lindex $re 0] [lindex $im 0]]
    set a3 [list [expr {4.0/3*[lindex $re 1]/$scale}] [expr {4.0/3*[lindex $im 1]/$scale}]]
    # residual: largest misfit against the gain, in percent
    set worst 0.0
    foreach u $us g $gs {
        set x [expr {$u/$scale}]
        foreach part {0 1} coeff [list $re $im] {
            set model 0.0
            for {set i 0} {$i < $order} {incr i} { set model [expr {$model + [lindex $coeff $i]*$x**$i}] }
            set worst [expr {max($worst, 100*abs([lindex $g $part] - $model)/[cabs $a1])}]
        }
    }
    return [dict create a1 $a1 a3 $a3 residual_pct $worst order $order]
}

# Keep the tones whose pair V_DS stays within the limit and whose gain has moved less than 15 % from
# the lowest tone's (beyond that the fifth and higher orders take over), fit them, and return the
# parameters.
proc characterise {result corner} {
    global vds_limit gain_change_max min_levels fit_floor_pct
    set kept {}
    set vds_all 0.0
    set vds_kept 0.0
    set first [lindex [dict get $result tones] 0]
    set g0 [c/ [dict get $first out] [dict get $first pin]]
    foreach tone [dict get $result tones] {
        set vds [dict get $tone vds]
        set vds_all [expr {max($vds_all, $vds)}]
        set g [c/ [dict get $tone out] [dict get $tone pin]]
        set change [expr {[cabs [list [expr {[lindex $g 0] - [lindex $g0 0]}] [expr {[lindex $g 1] - [lindex $g0 1]}]]]/[cabs $g0]}]
        if {$vds > $vds_limit} {
            puts "characterise: tone at [dict get $tone level] dBm dropped, pair V_DS peaks at [format %.3f $vds] V"
        } elseif {$change > $gain_change_max} {
            puts "characterise: tone at [dict get $tone level] dBm dropped, its gain moved [format %.1f [expr {100*$change}]] %"
        } else {
            lappend kept $tone
            set vds_kept [expr {max($vds_kept, $vds)}]
        }
    }
    if {[llength $kept] < $min_levels} {
        fail "only [llength $kept] tones are kept (pair V_DS within $vds_limit V, gain moved less than [expr {round(100*$gain_change_max)}] %); the fit needs $min_levels"
    }
    set model [fit $kept]
    set a1 [dict get $model a1]
    set a3 [dict get $model a3]

    # the compression at the highest kept level must stand clear of the fit's noise
    set top [lindex $kept end]
    set u [expr {[cabs [dict get $top pin]]**2}]
    set compression [expr {100*0.75*[cabs $a3]*$u/[cabs $a1]}]
    if {$compression < 10*$fit_floor_pct} {
        fail "the highest kept tone compresses by [format %.3f $compression] %, too little to fit a3"
    }
    set allowed [expr {max($fit_floor_pct, 0.1*$compression)}]
    if {[dict get $model residual_pct] > $allowed} {
        fail "the fit misses a tone by [format %.3f [dict get $model residual_pct]] % of the gain, over $allowed %"
    }

    set low [lindex $kept 0]
    set hin [c/ [dict get $low pin] [dict get $low emf]]
    set ac [dict get $result ac]
    dict create corner $corner freq_hz [dict get $result fin] rs_ohm [expr {2*[dict get $result rs]}] hin $hin a1 $a1 a3 $a3 en [dict get $result en] \
        ac_gain_db [cdb $ac] vds_kept $vds_kept vds_all $vds_all levels [llength $kept] \
        residual_pct [dict get $model residual_pct] compression_pct $compression idd_ma [dict get $result idd_ma]
}

proc write_params {path params source} {
    file mkdir [file dirname $path]
    set temporary $path.new
    set out [open $temporary w]
    puts $out "# lna_model parameters at [dict get $params corner], written by scripts/characterise.tcl"
    puts $out "# from $source"
    puts $out "corner [dict get $params corner]"
    puts $out "freq_hz [dict get $params freq_hz]"
    puts $out "rs_ohm [dict get $params rs_ohm]"
    foreach name {hin a1 a3} {
        lassign [dict get $params $name] re im
        puts $out "${name}_re [format %.9e $re]"
        puts $out "${name}_im [format %.9e $im]"
    }
    puts $out "en_v_rthz [format %.9e [dict get $params en]]"
    puts $out "ac_gain_db [format %.6f [dict get $params ac_gain_db]]"
    close $out
    file rename -force $temporary $path
}

proc report {params} {
    puts "characterise: [dict get $params levels] tones kept, fit order [expr {[dict get $params levels] >= 4 ? 2 : 1}] in |Vp|^2, residual [format %.4f [dict get $params residual_pct]] % of the gain"
    puts "fit_gain_db = [format %.4f [cdb [dict get $params a1]]]"
    puts "ac_gain_db = [format %.4f [dict get $params ac_gain_db]]"
    puts "a3_mag = [format %.6g [cabs [dict get $params a3]]]"
    puts "top_compression_pct = [format %.4f [dict get $params compression_pct]]"
    puts "en_nv_rthz = [format %.5f [expr {1e9*[dict get $params en]}]]"
    puts "vds_max_v = [format %.4f [dict get $params vds_kept]]"
    puts "vds_all_v = [format %.4f [dict get $params vds_all]]"
    puts "idd_ma = [format %.4f [dict get $params idd_ma]]"
}

# ---- saved output: fit only ----
if {[lindex $argv 0] eq "--fit"} {
    if {[llength $argv] ni {2 4} || ([llength $argv] == 4 && [lindex $argv 2] ne "--params")} {
        fail "usage: characterise.tcl --fit FILE ?--params OUT?"
    }
    set path [lindex $argv 1]
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path]
    set text [read $in]
    close $in
    set params [characterise [parse $text] fit]
    report $params
    if {[llength $argv] == 4} { write_params [lindex $argv 3] $params $path }
    exit 0
}
if {[llength $argv] != 0} { fail "unknown arguments: $argv" }

# ---- command bench ----
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set; run this as signoff's bench" }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} { fail "cannot read $env($name) ($name)" }
}
set corner $env(SIGNOFF_CORNER)
set dir $env(SIGNOFF_DIR)

# sky130's models need ngspice's HSPICE compatibility
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $init

set out [open [file join $dir model.sp] w]
puts $out [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
close $out
puts "characterise: ngspice at $corner, [llength $levels_dbm] tones"
set env(ROOT) $root
set status [catch {exec sh -c "cd '$dir' && ngspice -b model.sp > model.log 2>&1"} message]
set in [open [file join $dir model.log]]
set text [read $in]
close $in
if {$status} { fail "ngspice failed at $corner ($dir/model.log): $message" }
foreach line [split $text \n] {
    if {[regexp {^\s*Error} $line]} { fail "ngspice at $corner: $line" }
}
set params [characterise [parse $text] $corner]
set path [file join $root build model $corner.params]
write_params $path $params "the extracted LNA at $corner (signoff's netlist in $dir)"
file copy -force $path [file join $dir $corner.params]
report $params

# ---- the model's own two-tone and gain figures, and its two-tone sweep for the datasheet ----
if {![file executable $bench]} { fail "no model bench at $bench; run make model-bench" }
set sweep [file join $root build model $corner.sweep]
set status [catch {exec $bench +lna_params=$path +lna_sweep=$sweep 2>@1} output]
puts $output
if {$status} { fail "the model bench failed on $path" }
foreach name {iip3_dbm gain_db gain_err_db} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![finite $value]} {
        fail "the model bench printed no $name"
    }
}
