# Two-tone record section

set usage "usage: tclsh scripts/iip3_record.tcl CORNER SUMMARY LOG COLUMN ..."
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set vds_limit 1.95

proc usage_error {text} {
    puts stderr "error: iip3_record: $text"
    puts stderr $::usage
    exit 2
}

proc problem {text} {
    lappend ::problems "- problem: $text"
}

# Read a file's lines; an unreadable file is a problem and reads as empty.
proc read_lines {path what} {
    if {![file isfile $path] || [catch {open $path} in]} {
        problem "cannot read the $what $path"
        return {}
    }
    # Read bytes as they are: a log's stray bytes go into the record unchanged.
    fconfigure $in -encoding iso8859-1
    set text [read $in]
    close $in
    return [split [string trimright $text \n] \n]
}

# check the arguments
if {[llength $argv] < 4} { usage_error "expected a corner, a summary, a run log and at least one column" }
set columns [lassign $argv corner summary log]
if {![regexp {^[A-Za-z0-9_]+$} $corner]} { usage_error "the corner '$corner' is not a name" }
foreach column $columns {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $column]} { usage_error "the column '$column' is not a figure's name" }
}
if {[llength [lsort -unique $columns]] != [llength $columns]} { usage_error "a column is named twice: $columns" }

set problems {}
fconfigure stdout -encoding iso8859-1

# read the views from the summary, the last such line if several
set views ""
foreach line [read_lines $summary "summary"] {
    if {[regexp {^Not a sign-off\. (.*)$} $line -> views]} {
        regsub {; runs in .*} $views {} views
    } elseif {[regexp {Error|error} $line]} {
        problem "signoff sim: $line"
    }
}

# collect the log's figures: NAME_mLEVEL per level in first-printed order, the others once
set levels {}
set value [dict create]
set single [dict create]
foreach line [read_lines $log "run log"] {
    if {[regexp {^(Error|ERROR|Fatal)} $line]} { problem "ngspice: $line" }
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name figure]} continue
    if {![regexp "^$number\$" $figure]} {
        problem "unparsed figure: $line"
    } elseif {[regexp {^(.*)_(m[0-9]+)$} $name -> base level]} {
        if {$level ni $levels} { lappend levels $level }
        dict set value $level $base $figure
    } else {
        dict set single $name $figure
    }
}

proc figure {level name} {
    if {[dict exists $::value $level $name]} { return [dict get $::value $level $name] }
    return ""
}

# print the table
puts "## $corner"
puts ""
puts "| [join $columns { | }] |"
puts "|[string repeat ---| [llength $columns]]"
foreach level $levels {
    set cells {}
    foreach column $columns {
        set cell [figure $level $column]
        if {$cell eq ""} {
            set cell -
            problem "$column of level $level not printed"
        }
        lappend cells $cell
    }
    puts "| [join $cells { | }] |"
}
if {[llength $levels] == 0} { problem "no level printed its figures" }
puts ""

# print the views and the headline figures
if {$views eq ""} {
    problem "signoff sim named no views"
    puts "- views: none named"
} elseif {[string match *lna_core* $views]} {
    problem "lna_core ran from its schematic: $views"
    puts "- views: $views"
} else {
    puts "- views: $views; lna_core extracted"
}
if {[dict exists $single iip3_dbm]} {
    puts "- iip3_dbm, at the lowest level: [dict get $single iip3_dbm] dBm"
} else {
    problem "iip3_dbm not printed"
    puts "- iip3_dbm, at the lowest level: not printed"
}
if {[dict exists $single vds_max_v]} {
    set vds [dict get $single vds_max_v]
    # Compare in decimal: expr would read 010 as octal.
    if {[scan $vds %f] > $vds_limit} { problem "the pair V_DS peaks over $vds_limit V" }
    puts "- pair V_DS peak over all levels: $vds V (at most $vds_limit V)"
} else {
    problem "vds_max_v not printed"
}
set slopes [lmap level [lrange $levels 1 end] { string cat $level " " [figure $level im3_slope] }]
puts "- IM3 slope from the level before, dB per dB (3 where the cubic term rules): [expr {[llength $slopes] ? [join $slopes {, }] : {none}}]"
if {[dict exists $single idd_op_ma]} {
    puts "- supply current at the operating point: [dict get $single idd_op_ma] mA"
} else {
    puts "- supply current at the operating point: not printed"
}

# print the problems last
foreach line $problems { puts $line }
exit [expr {[llength $problems] > 0}]
