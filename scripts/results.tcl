# Results table of benches at one corner

set usage "usage: tclsh scripts/results.tcl ?--config CONFIG? ?--corner CORNER? ?--at NAME=VALUES? ?--schematic? ?--from FILE? BENCH ..."

proc usage_error {message} {
    puts stderr "error: $message"
    puts stderr $::usage
    exit 2
}

# read the options
set config signoff/lna.toml
set corner tt
set options {}
set from ""
while {[string match -* [lindex $argv 0]]} {
    lassign $argv option value
    # the one flag: schematics even where a block has a layout
    if {$option eq "--schematic"} {
        lappend options --schematic
        set argv [lrange $argv 1 end]
        continue
    }
    if {$option ni {--config --corner --at --from}} { usage_error "unknown option '$option'" }
    if {[llength $argv] < 2 || $value eq "" || [string match -* $value]} { usage_error "$option needs a value" }
    switch -- $option {
        --config { set config $value }
        --corner { set corner $value }
        --at { lappend options --at $value }
        --from { set from $value }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] == 0} { usage_error "no bench named" }
foreach name [list $corner {*}$argv] {
    if {[string match -* $name]} { usage_error "options go before the bench names: '$name'" }
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { usage_error "'$name' is no bench or corner name" }
}
if {$from ne ""} {
    # a saved output of signoff sim stands in for the runs
    if {![file isfile $from] || [catch {open $from} in]} { usage_error "cannot read the saved output '$from'" }
    set saved [read $in]
    close $in
} elseif {![file isfile $config]} {
    usage_error "no configuration '$config'"
}

set number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set failed 0

proc complain {message} {
    puts stderr "error: $message"
    set ::failed 1
}

# Output of one signoff sim of the BENCHES together, which it spreads over the cores, or the saved
# output; a failed run is reported.
proc simulate {benches args} {
    if {$::from ne ""} { return $::saved }
    puts stderr [string trim "running [join $benches {, }] at $::corner $args"]
    if {[catch {exec signoff sim $::config {*}$benches --corner $::corner {*}$::options {*}$args 2>@1} output]} {
        puts stderr $output
        complain "[join $benches {, }]: signoff sim failed at $::corner"
    }
    return $output
}

# Reads one bench's nominal and mismatch lines into the arrays nominal and spread, skips signoff's
# verdict lines, and reports any other line; returns the number of lines read.
proc parse {bench output} {
    global number corner
    set lines 0
    foreach line [split $output "\n"] {
        # signoff's closing line names the views that ran: extracted netlists, or the schematics left
        if {[regexp {^Not a sign-off\. (.+); runs in } $line -> views]} {
            set views [string tolower [string index $views 0]][string range $views 1 end]
            if {$views ni $::views} { lappend ::views $views }
            continue
        }
        if {[string trim $line] eq "" || [regexp {^(row \S+, |note: )} $line]} { continue }
        if {[lindex [split $line] 0] ne $bench} {
            # another bench's lines: the run holds them all, and a saved output may hold others
            set other [lindex [split $line] 0]
            if {($other in $::argv || $::from ne "") && [regexp {^[A-Za-z0-9_]+ \S+[^:]*: } $line]} { continue }
            complain "$bench: unparsed line '$line'"
            continue
        }
        if {![regexp {^(\S+) (\S+)((?: [^ :]+)*?)( mismatch)?: (.+)$} $line -> - at variant kind items]
                || $at ne $corner} {
            complain "$bench: unparsed line '$line'"
            continue
        }
        set variant [string trim $variant]
        set kind [expr {$kind eq "" ? "nominal" : "spread"}]
        if {[info exists ::seen($bench,$variant,$kind)]} {
            complain "$bench: a second $kind line for '$variant': '$line'"
            continue
        }
        set ::seen($bench,$variant,$kind) 1
        incr lines
        foreach item [split $items ","] {
            set item [string trim $item]
            if {$kind eq "nominal" && [regexp "^(\\w+)=(${number}(?:\\.\\.${number})?)\$" $item -> name value]} {
                # a figure printed more than once reads LEAST..GREATEST
            } elseif {$kind eq "spread" && [regexp "^(\\w+)=(${number})\\.\\.(${number})\\(sigma (${number})\\)\$" \
                    $item -> name least greatest sigma]} {
                set value "$least..$greatest (sigma $sigma)"
            } elseif {$kind eq "spread" && [regexp "^(\\w+)=(${number})\$" $item -> name value]} {
                # every sample alike
            } else {
                complain "$bench: unparsed figure '$item' in '$line'"
                continue
            }
            set figure $bench.$name
            if {$variant ne ""} { append figure " ($variant)" }
            if {$figure ni $::order} { lappend ::order $figure }
            set ::${kind}($figure) $value
        }
    }
    return $lines
}

set order {}
set views {}
set output [simulate $argv]
set sampled {}
foreach bench $argv {
    if {[parse $bench $output] == 0} {
        complain "$bench printed no figures at $corner"
        continue
    }
    if {[llength [array names seen "$bench,*,nominal"]] > 0} { continue }
    # rows that all ask for samples: signoff sim prints the mismatch line alone
    if {$from ne ""} {
        complain "$bench: the saved output holds its mismatch line but no nominal line"
    } else {
        lappend sampled $bench
    }
}
if {[llength $sampled] > 0} {
    set output [simulate $sampled --samples 0]
    foreach bench $sampled {
        if {[parse $bench $output] == 0} { complain "$bench printed no nominal figures at $corner" }
    }
}

# print the table
if {[llength $views] == 0} {
    complain "signoff sim named no views (its 'Not a sign-off.' line is missing)"
    set views [list "views unknown"]
}
set heading "figure ($corner; [join $views {; }])"
set spreads [expr {[array size spread] > 0}]
puts ""
if {$spreads} {
    puts "| $heading | value | mismatch samples: least..greatest |"
    puts "|---|---|---|"
} else {
    puts "| $heading | value |"
    puts "|---|---|"
}
foreach figure $order {
    set row [list $figure - -]
    if {[info exists nominal($figure)]} { lset row 1 $nominal($figure) }
    if {[info exists spread($figure)]} { lset row 2 $spread($figure) }
    if {!$spreads} { set row [lrange $row 0 1] }
    puts "| [join $row " | "] |"
}
exit $failed
