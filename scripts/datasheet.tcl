# Datasheet curves and characteristics

set usage {usage: tclsh scripts/datasheet.tcl ?--reuse?
       tclsh scripts/datasheet.tcl --table-only RUN_FOLDER ?--config CONFIG?
       tclsh scripts/datasheet.tcl --crosscheck-only FILE CORNER
       tclsh scripts/datasheet.tcl --sweep-only FILE}

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# choose the corners of each plot
set rf_corners {tt ss_hot ss_cold ff_cold}
set startup_corners {tt ss_cold}
set tone_corners {tt ss_cold}

set marker_begin {<!-- begin: written by scripts/datasheet.tcl -->}
set marker_end {<!-- end: written by scripts/datasheet.tcl -->}
set run_label {make datasheet, signoff/sweeps/datasheet.toml}

proc usage_error {message} {
    puts stderr "error: $message"
    puts stderr $::usage
    exit 2
}

# Bad input ends the run here, before anything committed is touched.
proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc finite {value} {
    expr {[regexp "^$::number\$" $value] && ![catch {expr {double($value)}} v] && abs($v) < 1e300}
}

proc slurp {path what} {
    if {![file isfile $path] || [catch {open $path} in]} { fail "cannot read $what '$path'" }
    set text [read $in]
    close $in
    return $text
}

proc spit {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# ---- configuration: the [[spec]] rows of a signoff TOML file and its includes ----

# Splits off a value at the start of TEXT; returns {value rest}. Strings are unquoted, arrays and
# inline tables kept as written.
proc toml_value {text where} {
    set text [string trimleft $text]
    if {[string index $text 0] eq "\""} {
        set value ""
        set k 1
        while {$k < [string length $text]} {
            set ch [string index $text $k]
            if {$ch eq "\\"} {
                incr k
                set ch [string index $text $k]
                switch -- $ch { n { set ch "\n" } t { set ch "\t" } }
            } elseif {$ch eq "\""} {
                return [list $value [string range $text [expr {$k + 1}] end]]
            }
            append value $ch
            incr k
        }
        fail "$where: a string without its closing quote"
    }
    if {[string index $text 0] in {[ \{}} {
        # find the matching bracket outside strings
        set depth 0
        set quoted 0
        for {set k 0} {$k < [string length $text]} {incr k} {
            set ch [string index $text $k]
            if {$quoted} {
                if {$ch eq "\\"} { incr k } elseif {$ch eq "\""} { set quoted 0 }
            } elseif {$ch eq "\""} {
                set quoted 1
            } elseif {$ch in {[ \{}} {
                incr depth
            } elseif {$ch in {] \}}} {
                incr depth -1
                if {$depth == 0} { return [list [string range $text 0 $k] [string range $text [expr {$k + 1}] end]] }
            }
        }
        return [list "" "\x00open"]
    }
    if {[regexp "^($::number|true|false)(.*)\$" $text -> value rest]} { return [list $value $rest] }
    fail "$where: unparsed value '[string trim $text]'"
}

# The strings of a TOML array of strings.
proc toml_strings {raw where} {
    set items {}
    set rest [string trim [string range $raw 1 end-1]]
    while {$rest ne ""} {
        lassign [toml_value $rest $where] item rest
        lappend items $item
        set rest [string trimleft $rest]
        if {[string index $rest 0] eq ","} { set rest [string trimleft [string range $rest 1 end]] } elseif {$rest ne ""} {
            fail "$where: unparsed array '$raw'"
        }
    }
    return $items
}

proc read_config {path {depth 0}} {
    if {$depth > 4} { fail "$path: includes nest too deep" }
    set rows {}
    set included {}
    set table ""
    set row {}
    set lines [split [slurp [file join $::root $path] configuration] "\n"]
    for {set n 0} {$n < [llength $lines]} {incr n} {
        set line [string trim [lindex $lines $n]]
        set where "$path line [expr {$n + 1}]"
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $line -> name] || [regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            if {$table eq "spec"} { lappend rows $row }
            set table [expr {[string match {\[\[*} $line] ? $name : "\[$name\]"}]
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key text]} { fail "$where: unparsed line '$line'" }
        # an array or inline table may go on over more lines
        lassign [toml_value $text $where] value rest
        while {$rest eq "\x00open"} {
            incr n
            if {$n >= [llength $lines]} { fail "$where: an array without its closing bracket" }
            append text " " [string trim [lindex $lines $n]]
            lassign [toml_value $text $where] value rest
        }
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} { fail "$where: unparsed line '$line'" }
        if {$table eq "" && $key eq "include"} {
            # one file, or an array of them
            if {[string index $value 0] eq "\["} { lappend included {*}[toml_strings $value $where] } else { lappend included $value }
        } elseif {$table eq "spec"} {
            if {[dict exists $row $key]} { fail "$where: key '$key' given twice in one row" }
            dict set row $key $value
        }
    }
    if {$table eq "spec"} { lappend rows $row }
    set all {}
    foreach file $included { lappend all {*}[read_config $file [expr {$depth + 1}]] }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { fail "$path: a \[\[spec\]\] row without '$key'" }
        }
        if {![regexp {^\w+\.\w+$} [dict get $row figure]]} { fail "$path: row [dict get $row name] has figure '[dict get $row figure]', not BENCH.NAME" }
        foreach key {min max} {
            if {[dict exists $row $key] && ![finite [dict get $row $key]]} { fail "$path: row [dict get $row name] has $key '[dict get $row $key]'" }
        }
        lappend all $row
    }
    return $all
}

# ---- values.csv of a signoff run ----

# Reads RUN/spec/values.csv; returns a dict row -> list of {corner sample condition value unit netlist}.
proc read_values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trimright [slurp $path "values file"] "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: header '[lindex $lines 0]', expected 'row,where,value,unit,netlist'"
    }
    set values [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        # a place with a comma (a statistic over samples) comes quoted
        if {[catch {csv::split $line} fields]} { fail "$path line $n: unparsed line '$line'" }
        if {[llength $fields] != 5} { fail "$path line $n: [llength $fields] fields in '$line', expected 5" }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row]} { fail "$path line $n: row name '$row'" }
        set statistic ""
        if {[regexp {^(\w+), (\w+ of [0-9]+ samples)$} $where -> corner statistic]} {
            set sample ""
            set condition ""
        } elseif {[regexp {^(\w+)((?: [A-Za-z_]\w*=[^ =]+)*)(?: sample ([0-9]+))?((?: [A-Za-z_]\w*=[^ =]+)*)$} $where -> corner before sample after]} {
            # signoff writes a swept row's condition before its sample number
            if {$before ne "" && $after ne ""} { fail "$path line $n: unparsed place '$where'" }
            set condition "$before$after"
        } else {
            fail "$path line $n: unparsed place '$where'"
        }
        if {![finite $value]} { fail "$path line $n: value '$value' of $row is not a finite number" }
        if {$netlist ni {schematic layout}} { fail "$path line $n: netlist '$netlist', expected schematic or layout" }
        dict lappend values $row [list $corner $sample [string trim $condition] $value $unit $netlist $statistic]
    }
    return $values
}

# Which view of lna_core the run simulated, from the netlists it wrote.
proc core_view {run} {
    set extracted [file exists [file join $run netlists lna_core.spice]]
    set schematic [file exists [file join $run netlists lna_core.schematic.spice]]
    if {$extracted && !$schematic} { return extracted }
    if {$schematic && !$extracted} { return schematic }
    fail "$run/netlists: cannot tell whether lna_core was extracted (lna_core.spice) or its schematic (lna_core.schematic.spice)"
}

proc number_text {value} {
    set text [format %.4g $value]
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc place_text {corner sample} {
    expr {$sample eq "" ? $corner : "$corner, sample $sample"}
}

# Points of a row's `at` sweep as "KEY=VALUE KEY=VALUE", every combination in the file's order; one
# empty point for a row with no sweep
proc sweep_points {row} {
    set points [list ""]
    if {![dict exists $row at]} { return $points }
    set text [dict get $row at]
    set pairs [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,\s\}]+)} $text]
    if {[llength $pairs] == 0} { fail "row [dict get $row name]: cannot read its at = $text" }
    foreach {whole key list} $pairs {
        set values [regexp -all -inline {[^\[\]",\s]+} $list]
        set next {}
        foreach point $points {
            foreach value $values { lappend next [string trim "$point $key=$value"] }
        }
        set points $next
    }
    return $points
}

# Markdown table of every [[spec]] row: least, typical and greatest value with their places.
proc characteristics {run config} {
    set rows [read_config $config]
    set values [read_values $run]
    set names [lmap row $rows { dict get $row name }]
    foreach name [dict keys $values] {
        if {$name ni $names} { fail "$run/spec/values.csv: row '$name' is not in $config" }
    }
    set view [core_view $run]
    set text "| row | conditions | min | typ (tt) | max | unit | limit | judged at | from |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        set limit {}
        if {[dict exists $row min]} { lappend limit "at least [dict get $row min]" }
        if {[dict exists $row max]} { lappend limit "at most [dict get $row max]" }
        set limit [join $limit ", "]
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} { append limit " (stretch goal)" }
        if {[dict exists $row statistic]} { append limit " ([dict get $row statistic])" }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $values $name]} {
            # a swept row is pending once per point of its sweep
            foreach point [sweep_points $row] {
                set label [expr {$point eq "" ? $name : "$name ($point)"}]
                append text "| $label | $about | pending | pending | pending | $unit | $limit | - | - |\n"
            }
            continue
        }
        # a row judged on a statistic holds the band about the mean that it spans, low end and high end
        set statistics [lsort -unique [lmap entry [dict get $values $name] { lindex $entry 6 }]]
        if {[llength $statistics] > 1 || [lindex $statistics 0] ne ""} {
            set entries [dict get $values $name]
            if {[llength $statistics] != 1 || [llength $entries] != 2} {
                fail "$run/spec/values.csv: row $name has [llength $entries] values of statistics '$statistics', expected the two ends of one"
            }
            lassign [lsort -real [lmap entry $entries { lindex $entry 3 }]] low high
            set corner [lindex $entries 0 0]
            set from [expr {$view eq "extracted" ? "extracted core" : "schematic"}]
            append text "| $name | $about | [number_text $low] | [number_text [expr {($low + $high) / 2.0}]] (mean) | [number_text $high] | $unit | $limit | $corner, [lindex $statistics 0] | $from |\n"
            continue
        }

        # one line per condition (a swept parameter), in the order of the file
        set conditions {}
        foreach entry [dict get $values $name] {
            set condition [lindex $entry 2]
            if {$condition ni $conditions} { lappend conditions $condition }
        }
        foreach condition $conditions {
            set least {}
            set greatest {}
            set typical {}
            set tt_samples {}
            set corners {}
            set samples {}
            set netlists {}
            foreach entry [dict get $values $name] {
                lassign $entry corner sample at value vunit netlist
                if {$at ne $condition} { continue }
                if {$vunit ne $unit} { fail "$run/spec/values.csv: row $name in '$vunit', its configuration says '$unit'" }
                if {$corner ni $corners} { lappend corners $corner }
                if {$sample ne "" && $sample ni $samples} { lappend samples $sample }
                if {$netlist ni $netlists} { lappend netlists $netlist }
                if {$least eq "" || $value < [lindex $least 0]} { set least [list $value [place_text $corner $sample]] }
                if {$greatest eq "" || $value > [lindex $greatest 0]} { set greatest [list $value [place_text $corner $sample]] }
                if {$corner eq "tt"} {
                    if {$sample eq ""} { set typical [number_text $value] } else { lappend tt_samples $value }
                }
            }
            if {$typical eq "" && [llength $tt_samples] > 0} {
                set mean [expr {[tcl::mathop::+ {*}$tt_samples] / double([llength $tt_samples])}]
                set count [llength $tt_samples]
                set typical "[number_text $mean] (mean of $count sample[expr {$count == 1 ? "" : "s"}])"
            } elseif {$typical eq ""} {
                set typical -
            }
            set judged [expr {[llength $corners] == 4 ? "4 corners" : [join $corners ", "]}]
            if {[llength $samples] > 0} { append judged ", [llength $samples] samples" }
            if {$bench eq "model"} {
                set from "model"
            } elseif {$netlists eq "layout" || ($netlists eq "schematic" && $view eq "extracted")} {
                set from "extracted core"
            } elseif {$netlists eq "schematic"} {
                set from "schematic"
            } else {
                fail "$run/spec/values.csv: row $name mixes netlists [join $netlists {, }]"
            }
            set label $name
            if {$condition ne ""} { append label " ($condition)" }
            set least "[number_text [lindex $least 0]] ([lindex $least 1])"
            set greatest "[number_text [lindex $greatest 0]] ([lindex $greatest 1])"
            append text "| $label | $about | $least | $typical | $greatest | $unit | $limit | $judged | $from |\n"
        }
    }
    return $text
}

# ---- two-tone inputs: the model's sweep and the transistor cross-check ----

# Lines "pin_dbm fund_dbv im3_dbv", an optional heading line of those names, # comments;
# returns the points sorted by input power.
proc read_sweep {path} {
    set points {}
    set n 0
    foreach line [split [slurp $path "model sweep"] "\n"] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#" || $line eq "pin_dbm fund_dbv im3_dbv"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} { fail "$path line $n: [llength $fields] fields in '$line', expected pin_dbm fund_dbv im3_dbv" }
        foreach field $fields {
            if {![finite $field]} { fail "$path line $n: '$field' is not a finite number" }
        }
        lappend points $fields
    }
    if {[llength $points] < 2} { fail "$path: [llength $points] points, expected two or more" }
    return [lsort -real -index 0 $points]
}

# The table of section "## CORNER": {pin_dbm fund_dbv im3_dbv iip3_dbm vds_max_v} per line.
# Returns "" when the file has no such section.
proc read_crosscheck {path corner} {
    set header {| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |}
    set lines [split [slurp $path "cross-check record"] "\n"]
    set section {}
    set inside 0
    set found 0
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^#{1,2} } $line]} {
            set inside [expr {[string trim $line] eq "## $corner"}]
            if {$inside} {
                if {$found} { fail "$path line $n: a second section '## $corner'" }
                set found 1
            }
            continue
        }
        if {$inside} { lappend section [list $n [string trim $line]] }
    }
    if {!$found} { return "" }
    set points {}
    set state before
    foreach item $section {
        lassign $item n line
        switch $state {
            before {
                if {$line eq $header} {
                    set state rule
                } elseif {[string index $line 0] eq "|"} {
                    fail "$path line $n: a table in '## $corner' whose header is not '$header'"
                }
            }
            rule {
                if {![regexp {^\|(\s*:?-+:?\s*\|){5}$} $line]} { fail "$path line $n: no header rule under the table of '## $corner'" }
                set state rows
            }
            rows {
                if {[string index $line 0] ne "|"} { set state after; continue }
                set cells [lrange [split $line "|"] 1 end-1]
                if {[llength $cells] != 5 || [string index $line end] ne "|"} {
                    fail "$path line $n: [llength $cells] cells in '$line', expected 5"
                }
                set cells [lmap cell $cells { string trim $cell }]
                # a dash marks a figure that the run did not print
                foreach cell $cells column {pin_dbm fund_dbv im3_dbv iip3_dbm vds_max_v} {
                    if {![finite $cell] && ($cell ne "-" || $column eq "pin_dbm")} {
                        fail "$path line $n: $column '$cell' is not a finite number"
                    }
                }
                lappend points $cells
            }
            after {
                if {$line eq $header} { fail "$path line $n: a second table in '## $corner'" }
            }
        }
    }
    if {$state in {before rule}} { fail "$path: section '## $corner' has no table with header '$header'" }
    if {[llength $points] == 0} { fail "$path: the table of '## $corner' has no lines" }
    set whole [lsearch -all -inline -not -regexp $points {^\S+ (- |\S+ - )}]
    if {[llength $whole] == 0} { fail "$path: no line of the table of '## $corner' has both fund_dbv and im3_dbv" }
    return [lsort -real -index 0 $points]
}

# ---- test entries: the readers alone ----
set mode full
set reuse 0
set config signoff/lna.toml
if {[llength $argv] > 0} {
    switch -- [lindex $argv 0] {
        --reuse {
            if {[llength $argv] != 1} { usage_error "--reuse takes no more arguments" }
            set reuse 1
        }
        --table-only {
            set argv [lrange $argv 1 end]
            if {[llength $argv] == 3 && [lindex $argv 1] eq "--config"} {
                set config [lindex $argv 2]
            } elseif {[llength $argv] != 1} {
                usage_error "--table-only takes a run folder and an optional --config CONFIG"
            }
            set run [lindex $argv 0]
            if {![file isdirectory $run]} { fail "no run folder '$run'" }
            puts -nonewline [characteristics $run $config]
            exit 0
        }
        --crosscheck-only {
            if {[llength $argv] != 3} { usage_error "--crosscheck-only takes a file and a corner" }
            set points [read_crosscheck [lindex $argv 1] [lindex $argv 2]]
            if {$points eq ""} { fail "[lindex $argv 1]: no section '## [lindex $argv 2]'" }
            foreach point $points { puts $point }
            exit 0
        }
        --sweep-only {
            if {[llength $argv] != 2} { usage_error "--sweep-only takes a file" }
            foreach point [read_sweep [lindex $argv 1]] { puts $point }
            exit 0
        }
        default { usage_error "unknown option '[lindex $argv 0]'" }
    }
}

# ---- the whole run ----
cd $root
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (Debian package gnuplot-nox)" }
if {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1} message]} { fail "gnuplot has no pngcairo terminal: $message" }
if {[auto_execok signoff] eq ""} { fail "the signoff command is not installed" }
set sheet doc/datasheet.md
set text [slurp $sheet datasheet]
set lines [split $text "\n"]
set begin [lsearch -all -exact $lines $marker_begin]
set end [lsearch -all -exact $lines $marker_end]
if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
    fail "$sheet: expected one line '$marker_begin' and, after it, one line '$marker_end'"
}

# Runs a command, shows its output as it comes, and fails on a non-zero exit.
proc run {what args} {
    puts "running: $args"
    flush stdout
    set pipe [open |[concat $args [list 2>@1]] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line "\n"
    }
    if {[catch {close $pipe}]} {
        fail "$what failed: [lindex [split [string trim $output] "\n"] end]"
    }
    return $output
}

set signoff_run build/signoff/lna
if {!$reuse} {
    set output [run "signoff run signoff/lna.toml" signoff run signoff/lna.toml -j 2]
    set verdict [lindex [split [string trim $output] "\n"] end]
    if {![regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} { fail "signoff run signoff/lna.toml ended with '$verdict'" }
    foreach {bench corners} [list curves_rf $rf_corners curves_startup $startup_corners] {
        run "signoff sim signoff/sweeps/datasheet.toml $bench" signoff sim signoff/sweeps/datasheet.toml $bench --corner [join $corners ,] -j 2
    }
}

# read the verdict of the sign-off run behind the table
package require json
set report [file join $signoff_run report.json]
if {[catch {json::json2dict [slurp $report "sign-off report"]} data] || ![dict exists $data verdict]} {
    fail "$report holds no verdict"
}
set verdict [dict get $data verdict]
if {$verdict ni {PASS OPEN}} { fail "$report: the sign-off run's verdict is $verdict" }
set table [characteristics $signoff_run signoff/lna.toml]

# Reads a wrdata table with its heading; checks the names and that every entry is a number.
proc read_table {path names} {
    set lines [split [string trim [slurp $path "curve data"]] "\n"]
    set heading [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$heading ne $names} { fail "$path: columns '$heading', expected '$names'" }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { fail "$path line $n: [llength $fields] fields, expected [llength $names]" }
        foreach field $fields {
            if {![finite $field]} { fail "$path line $n: '$field' is not a finite number" }
        }
        lappend rows $fields
    }
    return $rows
}

# Figures "name = value" of a run's log; each named figure must be there once.
proc read_figures {path names} {
    set figures [dict create]
    foreach line [split [slurp $path "run log"] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} { fail "$path: $name printed twice" }
            if {![finite $value]} { fail "$path: $name = '$value' is not a finite number" }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$path: no figure $name" }
    }
    return $figures
}

set new build/datasheet/new
file delete -force $new
file mkdir $new

# check the curve files and copy them as plain numbers for gnuplot
proc curve {bench corner file names count_figure figure_names} {
    set folder build/signoff/datasheet.sim.$bench/spec/$bench/$corner
    set figures [read_figures $folder/run.log [concat $figure_names $count_figure]]
    set rows [read_table $folder/$file $names]
    if {[llength $rows] != [dict get $figures $count_figure]} {
        fail "$folder/$file: [llength $rows] lines, the run printed $count_figure = [dict get $figures $count_figure]"
    }
    set out [open $::new/[file rootname $file].$corner.dat w]
    foreach row $rows { puts $out $row }
    close $out
    return $figures
}

set rf_figures {idd_op_ma vout_op_v gain_peak_db gain_peak_ghz gain_2g44_db gain_low_2g44_db nf_2g44_db nf_max_db s11_min_db s11_min_ghz mu_min mu_cm_min}
foreach corner $rf_corners {
    set figures($corner) [curve curves_rf $corner curves_gain.txt {frequency gain_db} gain_points $rf_figures]
    curve curves_rf $corner curves_gain_low.txt {frequency gain_low_db} gain_points {}
    curve curves_rf $corner curves_nf.txt {freq_hz nf_db} nf_points {}
    curve curves_rf $corner curves_wide.txt {freq_hz s11_db mu mu_cm} wide_points {}
}
foreach corner $startup_corners {
    set start($corner) [curve curves_startup $corner curves_startup.txt {time idd_ma_t vdd_v} points {settle_us idd_ma}]
}

# The design a run simulated: its cell netlists, and the top level as its first deck expanded it.
proc design_of {run} {
    set design [dict create]
    foreach path [lsort [glob -nocomplain -directory $run/netlists *.spice]] {
        dict set design [file tail $path] [slurp $path netlist]
    }
    set decks [lsort [glob -nocomplain $run/spec/*/*/run.sp]]
    if {[dict size $design] == 0 || [llength $decks] == 0} { fail "$run holds no netlists or no deck" }
    set text [slurp [lindex $decks 0] deck]
    if {![regexp {\n(\.subckt .*?\n\.ends lna)\n} $text -> top]} { fail "[lindex $decks 0]: no subcircuit lna" }
    dict set design "spice/lna.spice" $top
    return $design
}

# check that the table and the curves come from one design
set design [design_of $signoff_run]
foreach bench {curves_rf curves_startup} {
    set other [design_of build/signoff/datasheet.sim.$bench]
    foreach name [lsort -unique [concat [dict keys $design] [dict keys $other]]] {
        if {![dict exists $other $name] || ![dict exists $design $name] || [dict get $other $name] ne [dict get $design $name]} {
            fail "$signoff_run and build/signoff/datasheet.sim.$bench simulated different designs ($name differs):\
                the sources changed between the runs; run make datasheet again"
        }
    }
}

# read the two-tone inputs, each optional
set record doc/runs/iip3-cross-check.md
foreach corner $tone_corners {
    set sweep build/model/$corner.sweep
    set tone_model($corner) [file exists $sweep]
    if {$tone_model($corner)} {
        set out [open $new/model.$corner.dat w]
        foreach point [read_sweep $sweep] { puts $out $point }
        close $out
    }
    set tone_points($corner) 0
    if {[file exists $record]} {
        set points [read_crosscheck $record $corner]
        if {$points ne ""} {
            set tone_points($corner) 1
            set out [open $new/crosscheck.$corner.dat w]
            foreach point $points { puts $out $point }
            close $out
        }
    }
}

# ---- plots ----
set colours {tt "#1f5fa8" ss_hot "#c0392b" ss_cold "#2e8b57" ff_cold "#8e44ad"}

proc plot_head {name title xlabel ylabel} {
    return "set terminal pngcairo noenhanced size 640,400 font 'sans,9'
set output '$::new/$name.png'
set title '$title'
set xlabel '$xlabel'
set ylabel '$ylabel'
set grid
set key right top box opaque
set bmargin 5
set label 99 '$::run_label' at screen 0.01,0.02 font 'sans,7'
"
}

# ss_hot is drawn wider, so that it shows where ss_cold lies on top of it
proc series {file corners using extra} {
    set parts {}
    foreach corner $corners {
        set width [expr {$corner eq "ss_hot" ? 2.5 : 1.5}]
        lappend parts "'$::new/$file.$corner.dat' using $using with lines lw $width lc rgb '[dict get $::colours $corner]' $extra title '$corner'"
    }
    return [join $parts ", "]
}

set band "set object 1 rect from 2.40,graph 0 to 2.48,graph 1 behind fc rgb '#e8e8e8' fs solid noborder\n"
set plots {}

lappend plots gain "[plot_head gain {Differential gain, pins to 150 fF load, high gain (solid) and low gain (dashed), extracted core} {frequency (GHz)} {gain (dB)}]$band
set xrange \[1:4\]
set key right top box opaque font 'sans,7'
set arrow 1 from 1,11 to 4,11 nohead dt 2 lc rgb 'black'
set label 1 'limit 11 dB, high gain' at 1.05,12 font 'sans,8'
plot [series curves_gain $rf_corners {($1/1e9):2} {}], [series curves_gain_low $rf_corners {($1/1e9):2} {dt 2}]
"
# tell the low-gain series from the high-gain ones
set k [expr {[llength $plots] - 1}]
foreach corner $rf_corners {
    lset plots $k [string map [list "dt 2 title '$corner'" "dt 2 title '$corner, low gain'"] [lindex $plots $k]]
}

lappend plots nf "[plot_head nf {Noise figure, 100 ohm source at 290 K, extracted core} {frequency (GHz)} {NF (dB)}]$band
set xrange \[2.2:2.7\]
set yrange \[1:*\]
set key right bottom box opaque
set arrow 1 from 2.2,4.5 to 2.7,4.5 nohead dt 2 lc rgb 'black'
set label 1 'limit 4.5 dB' at 2.21,4.6 font 'sans,8'
plot [series curves_nf $rf_corners {($1/1e9):2} {}]
"

lappend plots s11 "[plot_head s11 {Differential S11, 100 ohm, extracted core} {frequency (GHz)} {S11 (dB)}]
set logscale x
set xrange \[0.01:20\]
set key right bottom box opaque
set object 1 rect from 2.40,graph 0 to 2.48,graph 1 behind fc rgb '#c8c8c8' fs solid noborder
set arrow 1 from 0.01,-8 to 20,-8 nohead dt 2 lc rgb 'black'
set label 1 'limit -8 dB in 2.40-2.48 GHz' at 0.012,-9.5 font 'sans,8'
plot [series curves_wide $rf_corners {($1/1e9):2} {}]
"

lappend plots stability "[plot_head stability {Stability factors mu (solid) and mu_cm (dashed), extracted core} {frequency (GHz)} {mu}]
set logscale x
set logscale y
set xrange \[0.01:20\]
set yrange \[0.5:*\]
set key left bottom box opaque
set arrow 1 from 0.01,1 to 20,1 nohead dt 2 lc rgb 'black'
set label 1 'limit: above 1' at 0.7,1.08 font 'sans,8'
plot [series curves_wide $rf_corners {($1/1e9):3} {}], [series curves_wide $rf_corners {($1/1e9):4} {dt 2}]
"
# tell the dashed series from the solid ones
set k [expr {[llength $plots] - 1}]
foreach corner $rf_corners {
    lset plots $k [string map [list "dt 2 title '$corner'" "dt 2 title '$corner, mu_cm'"] [lindex $plots $k]]
}

lappend plots startup "[plot_head startup {Supply current through a 1 us supply ramp, extracted core} {time (us)} {supply current (mA)}]
set xrange \[0:5\]
set y2label 'supply (V)'
set y2tics
set ytics nomirror
set key right center box opaque
plot [series curves_startup $startup_corners {($1*1e6):2} {}], [series curves_startup $startup_corners {($1*1e6):3} {dt 2 axes x1y2}]
"
set k [expr {[llength $plots] - 1}]
foreach corner $startup_corners {
    lset plots $k [string map [list "dt 2 axes x1y2 title '$corner'" "dt 2 axes x1y2 title '$corner, supply'"] [lindex $plots $k]]
}

foreach corner $tone_corners {
    set parts {}
    set notes {}
    set colour [dict get $colours $corner]
    if {$tone_model($corner)} {
        lappend parts "'$new/model.$corner.dat' using 1:2 with lines lw 1.5 lc rgb '$colour' title 'model, fundamental'"
        lappend parts "'$new/model.$corner.dat' using 1:3 with lines lw 1.5 dt 2 lc rgb '$colour' title 'model, IM3'"
    } else {
        lappend notes "model: not yet run (no build/model/$corner.sweep)"
    }
    if {$tone_points($corner)} {
        lappend parts "'$new/crosscheck.$corner.dat' using 1:2 with points pt 7 ps 1 lc rgb 'black' title 'extracted core, fundamental'"
        lappend parts "'$new/crosscheck.$corner.dat' using 1:3 with points pt 5 ps 1 lc rgb 'black' title 'extracted core, IM3'"
    } else {
        lappend notes "extracted core: not yet run (no section \"## $corner\" in $record)"
    }
    if {[llength $parts] == 0} {
        set parts [list "NaN notitle"]
        set range "set xrange \[-40:-10\]\nset yrange \[-120:0\]\nunset key\n"
    } else {
        set range ""
    }
    set labels ""
    set k 10
    foreach note $notes {
        append labels "set label $k '$note' at graph 0.97,[format %.2f [expr {0.08 + 0.07 * ($k - 10)}]] right font 'sans,8'\n"
        incr k
    }
    set head [plot_head two_tone_$corner "Two-tone output at $corner: model (lines), extracted core (points)" \
        {available input power per tone (dBm)} {output per tone, differential (dBV peak)}]
    set head [string map [list $run_label "$run_label; points from $record"] $head]
    lappend plots two_tone_$corner "${head}set key right bottom box opaque
set datafile missing '-'
$range$labels
plot [join $parts {, }]
"
}

foreach {name script} $plots {
    spit $new/$name.gp $script
    if {[catch {exec gnuplot $new/$name.gp 2>@1} message] || [string trim $message] ne ""} {
        fail "gnuplot, $name: [string trim $message]"
    }
    if {![file isfile $new/$name.png] || [file size $new/$name.png] == 0} { fail "gnuplot wrote no $new/$name.png" }
}

# ---- the datasheet's written part ----
set part "Written by `make datasheet` (scripts/datasheet.tcl) from `signoff run signoff/lna.toml`, whose\n"
append part "verdict was SIGNOFF $verdict, and from `signoff sim signoff/sweeps/datasheet.toml` (benches curves_rf and\n"
append part "curves_startup). Do not edit it by hand. The min and max columns are over every corner and mismatch\n"
append part "sample that the row is judged at, and name the place of each. \"extracted core\" means the whole LNA\n"
append part "simulated around the extracted layout of lna_core, with the other seven cells from their schematics.\n\n"
append part "### Specification rows\n\n$table\n"
append part "### Figures of the curve runs (extracted core)\n\n"
append part "| corner | supply current (mA) | RFOUT DC level (V) | peak gain (dB) at (GHz) | gain at 2.44 GHz (dB) | low-gain mode's gain at 2.44 GHz, pins to load (dB) | NF at 2.44 GHz (dB) | NF max 2.40-2.48 GHz (dB) | S11 min (dB) at (GHz) | mu min | mu_cm min |\n"
append part "|---|---|---|---|---|---|---|---|---|---|---|\n"
foreach corner $rf_corners {
    set f $figures($corner)
    set cells [list $corner]
    foreach name {idd_op_ma vout_op_v} { lappend cells [number_text [dict get $f $name]] }
    lappend cells "[number_text [dict get $f gain_peak_db]] at [number_text [dict get $f gain_peak_ghz]]"
    foreach name {gain_2g44_db gain_low_2g44_db nf_2g44_db nf_max_db} { lappend cells [number_text [dict get $f $name]] }
    lappend cells "[number_text [dict get $f s11_min_db]] at [number_text [dict get $f s11_min_ghz]]"
    foreach name {mu_min mu_cm_min} { lappend cells [number_text [dict get $f $name]] }
    append part "| [join $cells { | }] |\n"
}
append part "\nThe supply current and the DC level are those of the operating point.\n\n"
append part "### Start-up (extracted core, 1 us supply ramp)\n\n"
append part "| corner | settling time after the ramp (us) | final supply current (mA) |\n|---|---|---|\n"
foreach corner $startup_corners {
    append part "| $corner | [number_text [dict get $start($corner) settle_us]] | [number_text [dict get $start($corner) idd_ma]] |\n"
}
append part "\n### Two-tone plots\n\n"
foreach corner $tone_corners {
    set sources {}
    set missing {}
    if {$tone_model($corner)} { lappend sources "the model's sweep build/model/$corner.sweep" } else { lappend missing "the model's sweep" }
    if {$tone_points($corner)} { lappend sources "the transistor points of $record" } else { lappend missing "the transistor two-tone run" }
    set sentence "The plot at $corner shows [expr {[llength $sources] ? [join $sources { and }] : {no data}}]."
    if {[llength $missing]} {
        set verb [expr {[llength $missing] > 1 ? "have" : "has"}]
        append sentence " [string toupper [join $missing { and }] 0 0] $verb not been run yet."
    }
    append part "$sentence\n"
}

set sheet_lines [concat [lrange $lines 0 $begin] [split [string trimright $part "\n"] "\n"] [lrange $lines $end end]]
spit $new/datasheet.md [join $sheet_lines "\n"]

# ---- move into place, now that all succeeded ----
file mkdir doc/datasheet
foreach {name script} $plots {
    file rename -force $new/$name.png doc/datasheet/$name.png
}
file rename -force $new/datasheet.md $sheet
puts "datasheet: wrote $sheet and [llength [dict keys $plots]] plots in doc/datasheet/ (sign-off verdict $verdict)"
foreach corner $rf_corners {
    set f $figures($corner)
    puts [format "%-8s peak gain %s dB at %s GHz, NF at 2.44 GHz %s dB, S11 min %s dB at %s GHz, mu min %s, mu_cm min %s" $corner \
        [number_text [dict get $f gain_peak_db]] [number_text [dict get $f gain_peak_ghz]] [number_text [dict get $f nf_2g44_db]] \
        [number_text [dict get $f s11_min_db]] [number_text [dict get $f s11_min_ghz]] [number_text [dict get $f mu_min]] \
        [number_text [dict get $f mu_cm_min]]]
}
