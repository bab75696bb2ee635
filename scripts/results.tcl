#!/usr/bin/env tclsh
# Results table of benches at one corner

set config signoff/lna.toml
set corner tt
set options {}
while {[lindex $argv 0] in {--config --corner --at}} {
    lassign $argv option value
    switch -- $option {
        --config { set config $value }
        --corner { set corner $value }
        --at { lappend options --at $value }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] == 0 || ![file exists $config] || [lsearch -glob $argv -*] >= 0
        || $corner eq "" || "--at" in $options && [lindex $options end] eq ""} {
    puts stderr "usage: tclsh scripts/results.tcl ?--config CONFIG? ?--corner CORNER? ?--at NAME=VALUES? BENCH ..."
    exit 2
}

set figures {}
set failed 0
foreach bench $argv {
    puts stderr "running $bench at $corner"
    if {[catch {exec signoff sim $config $bench --corner $corner {*}$options 2>@1} output]} {
        # signoff sim exits non-zero when a run gives no value
        puts stderr $output
    }
    set found 0
    foreach line [split $output "\n"] {
        if {[regexp "^${bench} ${corner}(\\s+\\S+)?: (.*)$" $line -> variant list]} {
            set found 1
            set variant [string trim $variant]
            foreach item [split $list ","] {
                if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $item -> name value]} {
                    if {$variant ne ""} {
                        set name "$name ($variant)"
                    }
                    lappend figures $bench.$name $value
                } else {
                    puts stderr "error: $bench: unparsed figure '$item'"
                    set failed 1
                }
            }
        }
    }
    if {!$found} {
        puts stderr "error: $bench printed no figures at $corner"
        set failed 1
    }
}

# print the table
puts ""
puts "| figure (schematic, $corner) | value |"
puts "|---|---|"
foreach {name value} $figures {
    puts "| $name | $value |"
}
exit $failed
