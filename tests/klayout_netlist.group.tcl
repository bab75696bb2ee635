# KLayout LVS netlist tests

# Runs the writer on tests/cases/CASE.spice into OUTPUT. Returns a dict: deck, code (exit code), output.
proc klvs_convert {case output} {
    set source [file join $::cases $case.spice]
    if {![file readable $source]} { error "no case $source" }
    script klayout_netlist.tcl $source $output
}

proc klvs_lines {path} {
    set in [open $path]
    set lines [split [string trimright [read $in] "\n"] "\n"]
    close $in
    return $lines
}

group klayout_netlist {
    test known_lines {
        # X calls become M and C lines; W x m x mult in metres, a MIM's A = W L, P = 2 (W + L)
        set folder [file join $::scratch klayout_netlist_known]
        file mkdir $folder
        set output [file join $folder klvs_known.spice]
        set r [klvs_convert klvs_known $output]
        check {[dict get $r code] == 0} "exit code [dict get $r code]: [dict get $r output]"
        check {[dict get $r output] eq ""} "printed '[dict get $r output]'"
        if {![file exists $output]} {
            problem "no output written"
            return
        }
        set got [klvs_lines $output]
        set want [klvs_lines [file join $::cases klvs_known.expected]]
        check {[llength $got] == [llength $want]} "[llength $got] lines written, expected [llength $want]"
        foreach a $got b $want {
            if {$a ne $b} { problem "wrote '$a', expected '$b'" }
        }
    }

    # garbled or unknown lines: each fails with a message naming its line, and keeps an older output
    foreach {case why} {
        klvs_bad_unknown "a res_high_po: a device the writer does not know"
        klvs_bad_ideal "an ideal C line"
        klvs_bad_number "W=6u: a suffix on a size in micrometres"
        klvs_bad_truncated "a device line cut after its nodes"
        klvs_bad_nodes "an nfet with three nodes"
        klvs_bad_no_width "a MIM with no W"
        klvs_bad_no_ends "a subcircuit with no .ends"
    } {
        test $case [string map [list @CASE@ $case @WHY@ $why] {
            # @WHY@
            set folder [file join $::scratch klayout_netlist_@CASE@]
            file mkdir $folder
            set output [file join $folder out.spice]
            set file [open $output w]
            puts $file "older output"
            close $file
            set r [klvs_convert @CASE@ $output]
            check {[dict get $r code] == 1} "exit code [dict get $r code], expected 1: [dict get $r output]"
            check {[regexp -line {^error: \S*@CASE@\.spice(:\d+)?: } [dict get $r output]]} \
                "no error naming the case: '[dict get $r output]'"
            check {[klvs_lines $output] eq {{older output}}} "the older output was changed"
            check {![file exists $output.partial]} "a partial output was left"
        }]
    }

    test usage {
        # no arguments, a missing netlist, and an output on top of the netlist fail
        set script [file join $::root scripts klayout_netlist.tcl]
        set known [file join $::cases klvs_known.spice]
        set before [klvs_lines $known]
        foreach {arguments code} [list {} 2 [list [file join $::cases klvs_none.spice] x.spice] 1 \
                                  [list $known $known] 1] {
            set failed [catch {exec tclsh $script {*}$arguments 2>@1} text options]
            set got [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}]
            check {$got == $code} "arguments '$arguments': exit code $got, expected $code: $text"
            check {[regexp -line {^error: } $text]} "arguments '$arguments': no error line: $text"
        }
        check {[klvs_lines $known] eq $before} "the known netlist was changed"
    }
}
