# Crossed-corner record

package require json

proc usage_error {text} {
    puts stderr "error: crossed_record: $text"
    puts stderr "usage: tclsh scripts/crossed_record.tcl --out FILE --logs DIR ?--runs DIR? CONFIG ..."
    exit 2
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ---- the configuration: its name, corners and rows ----

# Parse one TOML value of the forms the sweep configurations use: a string, a number, a boolean,
# a list of those, or an inline table of those.
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> word]} { return [list string $word] }
    if {[string is double -strict $text] || $text in {true false}} { return [list bare $text] }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} continue
            set parsed [toml_value $item]
            if {[lindex $parsed 0] ni {string bare}} { error "a list holds $item" }
            lappend items [lindex $parsed 1]
        }
        return [list list $items]
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        while {[string trim $inner] ne ""} {
            if {![regexp {^\s*(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,\[\]"]+)\s*(,|$)(.*)$} $inner -> key value -> inner]} {
                error "an inline table holds {$inner}"
            }
            set parsed [toml_value $value]
            dict set table $key [expr {[lindex $parsed 0] eq "list" ? [lindex $parsed 1] : [list [lindex $parsed 1]]}]
        }
        return [list table $table]
    }
    error "the value $text"
}

proc read_config {path {depth 0}} {
    if {![file readable $path]} { usage_error "cannot read the configuration $path" }
    if {$depth > 4} { usage_error "$path: includes nest too deep" }
    set config [dict create name [file rootname [file tail $path]] corners {} rows {}]
    set included {}
    set section top
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
            if {$section eq "corner"} { dict lappend config corners [dict create] }
            if {$section eq "spec"} { dict lappend config rows [dict create at {}] }
            continue
        }
        if {[regexp {^\[([\w.]+)\]$} $line -> section]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            usage_error "$path line $number is not a key = value line: $line"
        }
        if {[catch {toml_value $text} value]} {
            usage_error "$path line $number: cannot read $value"
        }
        set value [lindex $value 1]
        if {$section eq "top" && $key eq "include"} { lappend included {*}$value }
        if {$section eq "top" && $key eq "name"} { dict set config name $value }
        if {$section in {corner spec}} {
            set field [dict get {corner corners spec rows} $section]
            set list [dict get $config $field]
            set entry [lindex $list end]
            dict set entry $key $value
            lset list end $entry
            dict set config $field $list
        }
    }
    # an included file adds its corners and rows
    foreach file $included {
        set other [read_config $file [expr {$depth + 1}]]
        foreach field {corners rows} { dict set config $field [concat [dict get $config $field] [dict get $other $field]] }
    }
    if {$depth > 0} { return $config }
    foreach corner [dict get $config corners] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { usage_error "$path: a \[\[corner\]\] has no $key" }
        }
    }
    foreach row [dict get $config rows] {
        if {![dict exists $row name]} { usage_error "$path: a \[\[spec\]\] row has no name" }
    }
    if {[llength [dict get $config corners]] == 0} { usage_error "$path has no \[\[corner\]\]" }
    if {[llength [dict get $config rows]] == 0} { usage_error "$path has no \[\[spec\]\] row" }
    return $config
}

# Describe a corner as signoff does: process, supply, temperature, passives when not typical.
proc corner_text {corner} {
    set words [list [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C"]
    foreach part {res cap} {
        if {[dict exists $corner $part] && [dict get $corner $part] ni {typ typical}} {
            lappend words "$part [dict get $corner $part]"
        }
    }
    return [join $words ", "]
}

# List the suffixes of a row's points: "" alone, or " KEY=VALUE" for each combination of its `at`
# values, as signoff writes them after the corner's name.
proc at_suffixes {row} {
    set suffixes [list ""]
    dict for {key values} [dict get $row at] {
        set next {}
        foreach suffix $suffixes {
            foreach value $values { lappend next "$suffix $key=$value" }
        }
        set suffixes $next
    }
    return $suffixes
}

# ---- what the run left ----

proc read_table {path} {
    set rows {}
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "$path does not begin with the header of signoff's table"
    }
    foreach line [lrange $lines 2 end] {
        # Split on unescaped bars only: signoff writes a bar inside a cell as \|.
        set cells [split [string map {\\| \x01} [string trim $line]] |]
        if {[llength $cells] != 10} { error "$path has a line of [expr {[llength $cells] - 2}] cells: $line" }
        set cells [lmap cell [lrange $cells 1 end-1] { string map {\x01 |} [string trim $cell] }]
        lappend rows [dict create label [lindex $cells 0] limit [lindex $cells 1] status [lindex $cells 7]]
    }
    return $rows
}

proc read_values {path} {
    set values {}
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        if {![regexp {^([\w.+-]+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$} $line -> name where value unit netlist]} {
            error "$path has a line that is not row,where,value,unit,netlist: $line"
        }
        if {![string is double -strict $value]} { error "$path gives $name at $where the value $value" }
        dict lappend values $name [list [string trim $where \"] $value $netlist]
    }
    return $values
}

# Read "at least A", "at most B" or both into {min max}, with "" where there is no bound.
proc read_limit {text} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> low] && [string is double -strict $low]} continue
        if {[regexp {^at most (\S+)$} $part -> high] && [string is double -strict $high]} continue
        error "the limit '$text' is not 'at least A', 'at most B' or both"
    }
    if {$low eq "" && $high eq ""} { error "the limit '$text' has no bound" }
    return [list $low $high]
}

# ---- one configuration's section ----

proc section {config logs runs} {
    global problems met missed
    set name [dict get $config name]
    set folder [file join $runs $name]
    set lines {}
    lappend lines "## [dict get $config path]" ""

    # how the run ended
    set base [file rootname [file tail [dict get $config path]]]
    set status_path [file join $logs $base.status]
    set log_path [file join $logs $base.log]
    set exit ""
    if {[file readable $status_path] && [regexp {^(\d+) (\d+)$} [string trim [read_text $status_path]] -> exit seconds]} {
        lappend lines "`signoff run [dict get $config path]` exited $exit after $seconds s; its folder is $folder."
        if {$exit != 0} { lappend problems "signoff run [dict get $config path] exited $exit" }
    } else {
        lappend lines "The run's exit status is not recorded ($status_path is missing or unreadable)."
        lappend problems "no exit status in $status_path"
    }
    set first ""
    set verdict ""
    if {[file readable $log_path]} {
        set log [split [string trim [read_text $log_path]] \n]
        set first [lindex $log 0]
        set verdict [lindex $log end]
    }
    if {![string match "signoff *" $first]} {
        lappend lines "signoff's log $log_path is missing or does not begin with signoff's own line."
        lappend problems "no signoff log in $log_path"
    } else {
        lappend lines "Its first line: `$first`"
    }
    lappend lines ""

    # the tables signoff left
    set table {}
    set values {}
    set texts {}
    set notes {}
    set layout ""
    if {[catch {
        set table [read_table [file join $folder spec table.md]]
        set values [read_values [file join $folder spec values.csv]]
        set report [json::json2dict [read_text [file join $folder report.json]]]
        if {![dict exists $report checks spec items]} { error "[file join $folder report.json] has no spec check" }
        foreach item [dict get $report checks spec items] {
            dict set texts [dict get $item name] [dict get $item text]
        }
        set notes [dict get $report checks spec notes]
        if {[dict exists $report inputs build/layout/lna_core.gds]} {
            set layout [string range [dict get $report inputs build/layout/lna_core.gds] 0 11]
        }
    } message]} {
        lappend lines "The run's tables cannot be read: $message." ""
        lappend problems $message
    }
    if {[llength $table] && [llength $table] != [llength [dict get $config rows]]} {
        lappend lines "table.md has [llength $table] rows and the configuration [llength [dict get $config rows]]; no row is judged." ""
        lappend problems "$folder/spec/table.md does not match [dict get $config path]"
        set table {}
    }

    # rows down, corners across
    set corners [lmap corner [dict get $config corners] { dict get $corner name }]
    set header "| row | limit | unit | [join $corners { | }] |"
    lappend lines $header "|---|---|---|[string repeat ---| [llength $corners]]"
    set unmeasured {}
    set index 0
    set netlists {}
    foreach row [dict get $config rows] {
        set rowname [dict get $row name]
        set label [expr {[dict exists $row about] ? [dict get $row about] : $rowname}]
        set limit ""
        set bounds ""
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {[llength $table]} {
            set entry [lindex $table $index]
            if {[dict get $entry label] ne $label} {
                lappend problems "table.md row [expr {$index + 1}] is not $rowname"
            } elseif {[catch {read_limit [dict get $entry limit]} bounds]} {
                lappend problems "$rowname: $bounds"
                set bounds ""
            } else {
                set limit [dict get $entry limit]
            }
            if {[dict get $entry status] eq "not measured"} { lappend unmeasured $rowname }
        }
        incr index
        set found [expr {[dict exists $values $rowname] ? [dict get $values $rowname] : {}}]
        set seen {}
        # one line for each `at` point of the row
        foreach suffix [at_suffixes $row] {
            set cells {}
            foreach corner $corners {
                set where "$corner$suffix"
                set hits [lsearch -all -index 0 -exact $found $where]
                if {[llength $hits] == 0} {
                    lappend cells "no value MISSED"
                    incr missed
                    continue
                }
                set words {}
                foreach hit $hits {
                    lassign [lindex $found $hit] -> value netlist
                    dict set netlists $netlist 1
                    lappend seen $hit
                    lassign $bounds low high
                    if {$bounds ne "" && ($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)} {
                        lappend words "$value met"
                        incr met
                    } else {
                        lappend words "$value MISSED"
                        incr missed
                    }
                }
                lappend cells [join $words "; "]
            }
            lappend lines "| $rowname$suffix | [expr {$limit eq "" ? "unread" : $limit}] | $unit | [join $cells { | }] |"
        }
        # values at points the configuration does not name
        for {set hit 0} {$hit < [llength $found]} {incr hit} {
            if {$hit ni $seen} {
                lappend problems "$rowname has a value at [lindex $found $hit 0], a point the configuration does not name"
            }
        }
    }
    foreach name [dict keys $values] {
        if {$name ni [lmap row [dict get $config rows] { dict get $row name }]} {
            lappend problems "values.csv has a row $name that the configuration does not name"
        }
    }
    lappend lines ""
    foreach corner [dict get $config corners] {
        lappend lines "- [dict get $corner name]: [corner_text $corner]"
    }
    set meanings {
        configured "the netlists that the configuration names"
        layout "every cell extracted from its layout"
        schematic "a bench holds cells with no layout, which signoff's notes below name"
    }
    set words {}
    foreach netlist [dict keys $netlists] {
        lappend words "$netlist ([expr {[dict exists $meanings $netlist] ? [dict get $meanings $netlist] : "a word this script does not know"}])"
    }
    lappend lines "- netlists, as values.csv names them: [expr {[llength $words] ? [join $words {; }] : {none}}]"
    if {$layout ne ""} {
        lappend lines "- the run read build/layout/lna_core.gds (sha256 $layout...) and extracted lna_core from it"
    } elseif {[llength $table]} {
        lappend lines "- report.json does not list build/layout/lna_core.gds among the run's inputs"
        lappend problems "[dict get $config path] did not read the drawn core's layout"
    }
    foreach note $notes { lappend lines "- signoff's note: $note" }
    foreach rowname $unmeasured {
        set text [expr {[dict exists $texts $rowname] ? [dict get $texts $rowname] : "report.json gives no reason"}]
        lappend lines "- $rowname has no value at any corner: $text"
    }
    lappend lines "" "signoff's verdict line: `[expr {$verdict eq "" ? "none" : $verdict}]`" ""
    return $lines
}

# ---- arguments ----

set out ""
set logs ""
set runs [file join build signoff]
set configs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --out - --logs - --runs {
            if {$i + 1 >= [llength $argv]} { usage_error "$word needs a value" }
            set [string range $word 2 end] [lindex $argv [incr i]]
        }
        default {
            if {[string match -* $word]} { usage_error "unknown option $word" }
            lappend configs $word
        }
    }
}
if {$out eq ""} { usage_error "no --out FILE" }
if {$logs eq ""} { usage_error "no --logs DIR" }
if {![llength $configs]} { usage_error "no configuration" }
if {![file isdirectory [file dirname $out]]} { usage_error "no folder for $out" }
set parsed {}
foreach path $configs {
    set config [read_config $path]
    dict set config path $path
    lappend parsed $config
}

# ---- the record ----

set problems {}
set met 0
set missed 0
if {[catch {exec git describe --always --dirty} tree]} { set tree "not a git work tree" }
set lines [list "# Crossed corners" "" \
    "Written by `make crossed-corners` on the extracted core (the whole LNA around lna_core as extracted from its layout, capacitance only); do not edit." "" \
    "Run of [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC on the work tree at `$tree`: the shortest bench of each block at the crossings of the specification's ranges that the locked corners leave out, each value nominal (no mismatch samples). A cell reads value and met, or MISSED." ""]
foreach config $parsed {
    lappend lines {*}[section $config $logs $runs]
}
set total [expr {$met + $missed}]
lappend lines "## Verdict" ""
foreach problem $problems { lappend lines "- not read or not run: $problem" }
if {[llength $problems]} { lappend lines "" }
if {$missed == 0 && ![llength $problems]} {
    set verdict "crossed-corners: PASS, $met of $total values met at the crossed corners"
} else {
    set verdict "crossed-corners: FAIL, $met of $total values met, $missed MISSED or without a value, [llength $problems] runs or files not read or failed"
}
lappend lines $verdict

# Write beside the record first, so that a failed write keeps the old one.
set temporary $out.new
set stream [open $temporary w]
puts $stream [join $lines \n]
close $stream
file rename -force $temporary $out
puts $verdict
exit [expr {$missed == 0 && ![llength $problems] ? 0 : 1}]
