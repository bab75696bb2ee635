#!/usr/bin/env tclsh
# Typical-corner results table

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh scripts/results.tcl BENCH ..."
    exit 2
}

set figures {}
set failed 0
foreach bench $argv {
    puts "running $bench at tt"
    if {[catch {exec signoff sim signoff/lna.toml $bench --corner tt 2>@1} output]} {
        # signoff sim exits non-zero when a run gives no value
        puts $output
    }
    set found 0
    foreach line [split $output "\n"] {
        if {[regexp "^$bench tt: (.*)$" $line -> list]} {
            set found 1
            foreach item [split $list ","] {
                if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $item -> name value]} {
                    lappend figures $bench.$name $value
                } else {
                    puts "error: $bench: unparsed figure '$item'"
                    set failed 1
                }
            }
        }
    }
    if {!$found} {
        puts "error: $bench printed no figures at tt"
        set failed 1
    }
}

# print the table
puts ""
puts "| figure (schematic, tt) | value |"
puts "|---|---|"
foreach {name value} $figures {
    puts "| $name | $value |"
}
exit $failed
