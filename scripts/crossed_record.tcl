# Crossed-corner record
#
# Builds doc/runs/crossed-corners.md from what `signoff run` left: spec/values.csv (every value of every row
# at every point) and report.json (each row's status, and its worst value, limit and place as text), with
# the run's exit status, time and log from `make crossed-corners`. A configuration names its files only:
# LOGS/BASE.log and LOGS/BASE.status for CONFIG = .../BASE.toml, and RUNS/NAME for the NAME on the log's
# first line.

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

# ---- what the run left ----

# Read a plain decimal number; refuse hex, NaN, infinity and blanks.
proc number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} { error "not a number" }
    if {[catch {expr {double($text)}} value] || abs($value) > 1e300} { error "not finite" }
    return $value
}

# Read spec/values.csv into a dict: row -> list of {where value unit netlist}, in the file's order.
proc read_values {path} {
    if {![file readable $path]} { error "$path is missing" }
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with row,where,value,unit,netlist"
    }
    if {[llength $lines] < 2} { error "$path holds no value" }
    set values {}
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        if {![regexp {^([\w.+/-]+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$} $line -> name where value unit netlist]} {
            error "$path has a line that is not row,where,value,unit,netlist: $line"
        }
        if {[catch {number $value}]} { error "$path gives $name at $where the value $value" }
        dict lappend values $name [list [string trim $where \"] $value $unit $netlist]
    }
    return $values
}

# Read report.json: its name, verdict, the spec check's items {name status text} and notes, and the
# sha256 of the drawn core's layout among its inputs ("" when absent).
proc read_report {path} {
    if {![file readable $path]} { error "$path is missing" }
    set text [read_text $path]
    if {[string trim $text] eq ""} { error "$path is empty" }
    if {[catch {json::json2dict $text} report]} { error "$path is not JSON: $report" }
    if {[catch {
        set name [dict get $report name]
        set verdict [dict get $report verdict]
        set items [lmap item [dict get $report checks spec items] {
            list [dict get $item name] [dict get $item status] [dict get $item text]
        }]
        set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
    } message]} {
        error "$path lacks its name, verdict or spec items ($message)"
    }
    set layout ""
    if {[dict exists $report inputs build/layout/lna_core.gds]} {
        set layout [string range [dict get $report inputs build/layout/lna_core.gds] 0 11]
    }
    return [dict create name $name verdict $verdict items $items notes $notes layout $layout]
}

# Read "at least A", "at most B" or both into {min max}, with "" where there is no bound.
proc read_limit {text} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> low] && ![catch {number $low}]} continue
        if {[regexp {^at most (\S+)$} $part -> high] && ![catch {number $high}]} continue
        error "the limit '$text' is not 'at least A', 'at most B' or both"
    }
    if {$low eq "" && $high eq ""} { error "the limit '$text' has no bound" }
    return [list $low $high]
}

# Split an item's text "VALUE ?UNIT? (LIMIT) at WHERE; ..." into {value limit where}, or error.
proc read_item_text {text} {
    if {![regexp {^(\S+)(?: [^()]*)? \(([^()]*)\) at ([^;]+?)(?:;.*)?$} $text -> value limit where]} {
        error "report.json's text '$text' gives no worst value, limit and place"
    }
    number $value
    read_limit $limit
    return [list $value $limit $where]
}

# The margin of VALUE to BOUNDS {min max}: negative when it misses.
proc margin {value bounds} {
    lassign $bounds low high
    set margins {}
    if {$low ne ""} { lappend margins [expr {$value - $low}] }
    if {$high ne ""} { lappend margins [expr {$high - $value}] }
    return [tcl::mathfunc::min {*}$margins]
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-5 * max(abs($a), abs($b))}
}

# ---- one configuration's section ----

proc section {path logs runs} {
    global problems met missed
    set lines {}
    lappend lines "## $path" ""

    # how the run ended
    set base [file rootname [file tail $path]]
    set status_path [file join $logs $base.status]
    set log_path [file join $logs $base.log]
    if {[file readable $status_path] && [regexp {^(\d+) (\d+)$} [string trim [read_text $status_path]] -> exit seconds]} {
        lappend lines "`signoff run $path` exited $exit after $seconds s."
        if {$exit != 0} { lappend problems "signoff run $path exited $exit" }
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
    set name $base
    if {![regexp {^signoff [^:]+: (\S+) } $first -> name]} {
        lappend lines "signoff's log $log_path is missing or does not begin with signoff's own line."
        lappend problems "no signoff log in $log_path"
    } else {
        lappend lines "Its first line: `$first`"
    }
    set folder [file join $runs $name]
    lappend lines "Its folder: $folder." ""

    # the two files signoff left
    set values {}
    set report ""
    if {[catch {
        set values [read_values [file join $folder spec values.csv]]
        set report [read_report [file join $folder report.json]]
        if {[dict get $report name] ne $name} { error "[file join $folder report.json] is of the run [dict get $report name], not $name" }
    } message]} {
        lappend lines "The run's results cannot be read: $message." ""
        lappend problems $message
        lappend lines "signoff's verdict line: `[expr {$verdict eq "" ? "none" : $verdict}]`" ""
        return $lines
    }
    if {[dict get $report verdict] ne "PASS"} { lappend problems "report.json of $name gives the verdict [dict get $report verdict]" }

    # the corners, as the first word of each place, in the file's order
    set corners {}
    dict for {row found} $values {
        foreach entry $found {
            set corner [lindex [split [lindex $entry 0]] 0]
            if {$corner ni $corners} { lappend corners $corner }
        }
    }

    # each row: its worst value and place, judged here and compared with signoff's item
    set worst_lines [list "| row | limit | unit | worst | where | status |" "|---|---|---|---|---|---|"]
    set grid_lines [list "| row | limit | unit | [join $corners { | }] |" "|---|---|---|[string repeat ---| [llength $corners]]"]
    set others {}
    set judged {}
    set netlists {}
    foreach item [dict get $report items] {
        lassign $item rowname status text
        if {![dict exists $values $rowname]} {
            # an item with no values: a note of signoff's when it passes, else a row that missed
            if {![catch {read_item_text $text}]} {
                lappend problems "report.json gives $rowname a worst value, and values.csv has none"
            } elseif {$status ne "pass"} {
                lappend worst_lines "| $rowname | | | no value | | MISSED |"
                lappend problems "$rowname: $status, $text"
                incr missed
            }
            lappend others "- signoff's item $rowname ($status): $text"
            continue
        }
        lappend judged $rowname
        set found [dict get $values $rowname]
        if {[catch {read_item_text $text} parsed]} {
            lappend problems "$rowname: $parsed"
            lappend worst_lines "| $rowname | unread | | | | MISSED |"
            incr missed
            continue
        }
        lassign $parsed said_value limit said_where
        set bounds [read_limit $limit]
        set unit [lindex $found 0 2]

        # pick the least margin; the first in the file's order on a tie
        set worst ""
        foreach entry $found {
            set m [margin [lindex $entry 1] $bounds]
            if {$worst eq "" || $m < $worst_margin} {
                set worst $entry
                set worst_margin $m
            }
        }
        lassign $worst where value
        set row_met [expr {$worst_margin >= 0}]
        lappend worst_lines "| $rowname | $limit | $unit | $value | $where | [expr {$row_met ? "met" : "MISSED"}] |"
        if {!$row_met} { lappend problems "$rowname missed: $value $unit at $where ($limit)" }
        # signoff's worst: the same value, at a place that holds it
        set places {}
        foreach entry $found {
            if {[same [lindex $entry 1] $value]} { lappend places [lindex $entry 0] }
        }
        if {![same $said_value $value] || $said_where ni $places} {
            lappend problems "$rowname: report.json gives its worst as $said_value at $said_where, values.csv as $value at $where"
        }
        if {($status eq "pass") != $row_met} {
            lappend problems "$rowname: report.json gives the status $status, and its worst value [expr {$row_met ? "meets" : "misses"}] the limit"
        }

        # rows down, corners across: one line for each place's suffix (an `at` value, a sample)
        set suffixes {}
        foreach entry $found {
            set suffix [join [lrange [split [lindex $entry 0]] 1 end]]
            if {$suffix ni $suffixes} { lappend suffixes $suffix }
        }
        foreach suffix $suffixes {
            set cells {}
            foreach corner $corners {
                set where [string trim "$corner $suffix"]
                set words {}
                foreach entry $found {
                    if {[lindex $entry 0] ne $where} continue
                    set value [lindex $entry 1]
                    dict set netlists [lindex $entry 3] 1
                    if {[margin $value $bounds] >= 0} {
                        lappend words "$value met"
                        incr met
                    } else {
                        lappend words "$value MISSED"
                        incr missed
                    }
                }
                if {![llength $words]} {
                    lappend words "no value MISSED"
                    incr missed
                }
                lappend cells [join $words "; "]
            }
            lappend grid_lines "| [string trim "$rowname $suffix"] | $limit | $unit | [join $cells { | }] |"
        }
    }
    dict for {rowname found} $values {
        if {$rowname ni $judged} { lappend problems "values.csv has a row $rowname that report.json does not judge" }
    }
    lappend lines "Each row's worst value, the least margin to its limit:" "" {*}$worst_lines ""
    lappend lines "Every value, by corner:" "" {*}$grid_lines ""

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
    if {[dict get $report layout] ne ""} {
        lappend lines "- the run read build/layout/lna_core.gds (sha256 [dict get $report layout]...) and extracted lna_core from it"
    } else {
        lappend lines "- report.json does not list build/layout/lna_core.gds among the run's inputs"
        lappend problems "$path did not read the drawn core's layout"
    }
    foreach note [dict get $report notes] { lappend lines "- signoff's note: $note" }
    lappend lines {*}$others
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

# ---- the record ----

set problems {}
set met 0
set missed 0
if {[catch {exec git describe --always --dirty} tree]} { set tree "not a git work tree" }
set lines [list "# Crossed corners" "" \
    "Written by `make crossed-corners` on the extracted core (the whole LNA around lna_core as extracted from its layout, capacitance only); do not edit." "" \
    "Run of [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC on the work tree at `$tree`: the shortest bench of each block at the crossings of the specification's ranges that the locked corners leave out, each value nominal (no mismatch samples). The values come from each run's spec/values.csv, the rows and limits from its report.json. A cell reads value and met, or MISSED." ""]
foreach path $configs {
    lappend lines {*}[section $path $logs $runs]
}
set total [expr {$met + $missed}]
lappend lines "## Verdict" ""
foreach problem $problems { lappend lines "- not read, not run or missed: $problem" }
if {[llength $problems]} { lappend lines "" }
if {$missed == 0 && ![llength $problems]} {
    set verdict "crossed-corners: PASS, $met of $total values met at the crossed corners"
} else {
    set verdict "crossed-corners: FAIL, $met of $total values met, $missed MISSED or without a value, [llength $problems] problems"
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
