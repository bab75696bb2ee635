# Two-tone record tests

# Use the columns of the Makefile's IIP3_TABLE.
set iip3_columns {pin_dbm fund_dbv im3_dbv iip3_dbm vds_max_v}

proc record_case {name} { file join $::cases iip3_record_$name }

# Runs scripts/iip3_record.tcl at tt on the cases' summary SUMMARY and run log LOG.
proc iip3_record {summary log args} {
    if {[llength $args] == 0} { set args $::iip3_columns }
    script iip3_record.tcl tt [record_case $summary.txt] [record_case ${log}_run.txt] {*}$args
}

proc output_lines {result} { split [dict get $result output] "\n" }

# The run exited with CODE, printed the section with its table first and its problems last, and
# the problems are PROBLEMS in that order.
proc section_problems {result code problems} {
    set deck [dict get $result deck]
    set lines [output_lines $result]
    if {[dict get $result code] != $code} { problem "$deck: exit code [dict get $result code], expected $code" }
    if {[lrange $lines 0 1] ne [list "## tt" ""] || ![string match "| pin_dbm |*" [lindex $lines 2]]} {
        problem "$deck: the section does not begin with its heading and table:\n[dict get $result output]"
    }
    set first [lsearch -glob $lines "- problem: *"]
    set found [expr {$first < 0 ? {} : [lrange $lines $first end]}]
    if {$found ne [lmap text $problems { string cat "- problem: " $text }]} {
        problem "$deck: problems at the end, expected:\n[join $problems \n]\nprinted:\n[dict get $result output]"
    }
}

# The output holds LINE exactly.
proc prints_line {result line} {
    if {$line ni [output_lines $result]} { problem "[dict get $result deck]: no line '$line' in:\n[dict get $result output]" }
}

group iip3_record {
    test known {
        # the saved tt run against the section that the Makefile's awk program wrote from it
        set r [iip3_record tt tt]
        check {[dict get $r code] == 0} "exit code [dict get $r code]: [dict get $r output]"
        set in [open [record_case tt.expected]]
        set want [split [string trimright [read $in] \n] \n]
        close $in
        set got [output_lines $r]
        for {set n 0} {$n < max([llength $want], [llength $got])} {incr n} {
            if {[lindex $want $n] ne [lindex $got $n]} {
                problem "line [expr {$n + 1}]: '[lindex $got $n]', expected '[lindex $want $n]'"
            }
        }
    }

    test further_columns {
        # a column that IIP3_TABLE adds goes last; one that the lowest level lacks is a dash and a problem
        set r [iip3_record tt tt {*}$::iip3_columns vin_dbv im3_slope]
        section_problems $r 1 [list "im3_slope of level m55 not printed"]
        prints_line $r "| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v | vin_dbv | im3_slope |"
        prints_line $r "|---|---|---|---|---|---|---|"
        prints_line $r "| -55 | -42.9446 | -146.635 | -3.15486 | 1.37573 | -62.8679 | - |"
        prints_line $r "| -20 | -8.58578 | -37.607 | -5.4894 | 1.75006 | -27.948 | 3.52398 |"
    }

    test missing_figure {
        # level m40 prints no fund_dbv: a dash in its row, its slope still listed
        set r [iip3_record tt gap]
        section_problems $r 1 [list "fund_dbv of level m40 not printed"]
        prints_line $r "| -40 | - | -101.342 | -3.30221 | 1.41323 |"
        prints_line $r "- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m40 3.05451, m35 2.9832"
    }

    test schematic_core {
        # lna_core among the schematic views: a problem, and the views line claims no extraction
        set r [iip3_record schematic tt]
        set views "Schematic of lna_core, lna_match, lna_gbias, lna_load, lna_bias, lna_buf"
        section_problems $r 1 [list "lna_core ran from its schematic: $views"]
        prints_line $r "- views: $views"
    }

    test no_views {
        set r [iip3_record no_views tt]
        section_problems $r 1 [list "signoff sim named no views"]
        prints_line $r "- views: none named"
    }

    test vds_over {
        # 1.98 V is over the 1.95 V of the pair; 1.95 V itself is not
        set r [iip3_record tt vds]
        section_problems $r 1 [list "the pair V_DS peaks over 1.95 V"]
        prints_line $r "- pair V_DS peak over all levels: 1.98 V (at most 1.95 V)"
        set in [open [record_case vds_run.txt]]
        set text [string map {1.98 1.95} [read $in]]
        close $in
        set path [file join $::scratch iip3_record_edge_run.txt]
        set out [open $path w]
        puts -nonewline $out $text
        close $out
        set r [script iip3_record.tcl tt [record_case tt.txt] $path {*}$::iip3_columns]
        check {[dict get $r code] == 0} "V_DS of 1.95 V: exit code [dict get $r code]: [dict get $r output]"
        prints_line $r "- pair V_DS peak over all levels: 1.95 V (at most 1.95 V)"
    }

    test error_lines {
        # an error in the summary and in the log, and no figure at all: every problem, in order
        set r [iip3_record error error]
        section_problems $r 1 [list \
            "signoff sim: two_tone tt: error: ngspice exited with status 1" \
            "ngspice: Error: two_tone: the operating point draws 0.0012 mA; the bias has not started" \
            "no level printed its figures" "iip3_dbm not printed" "vds_max_v not printed"]
        prints_line $r "- iip3_dbm, at the lowest level: not printed"
    }

    test unparsed_figure {
        # a figure printed as nan is a problem, and leaves a dash
        set r [iip3_record tt nan]
        section_problems $r 1 [list "unparsed figure: im3_dbv_m20 = nan" "im3_dbv of level m20 not printed"]
        prints_line $r "| -20 | -8.58578 | - | -5.4894 | 1.75006 |"
    }

    test missing_files {
        # an absent log, then an absent summary: the section is still printed
        set r [iip3_record tt absent]
        section_problems $r 1 [list "cannot read the run log [record_case absent_run.txt]" \
            "no level printed its figures" "iip3_dbm not printed" "vds_max_v not printed"]
        set r [iip3_record absent tt]
        section_problems $r 1 [list "cannot read the summary [record_case absent.txt]" "signoff sim named no views"]
        prints_line $r "| -55 | -42.9446 | -146.635 | -3.15486 | 1.37573 |"
    }

    test problems_together {
        # lna_core from its schematic and V_DS over the limit: neither hides the other
        section_problems [iip3_record schematic vds] 1 [list \
            "lna_core ran from its schematic: Schematic of lna_core, lna_match, lna_gbias, lna_load, lna_bias, lna_buf" \
            "the pair V_DS peaks over 1.95 V"]
    }

    test usage {
        # bad arguments print an error line, no section, and exit 2
        set summary [record_case tt.txt]
        set log [record_case tt_run.txt]
        foreach {arguments pattern} [list \
            {} {expected a corner} \
            [list tt $summary $log] {expected a corner} \
            [list "t t" $summary $log pin_dbm] {the corner 't t' is not a name} \
            [list tt $summary $log pin-dbm] {the column 'pin-dbm' is not a figure's name} \
            [list tt $summary $log pin_dbm pin_dbm] {a column is named twice} \
        ] {
            set r [script iip3_record.tcl {*}$arguments]
            refused $r 2 $pattern
            check {![string match "*## *" [dict get $r output]]} "[dict get $r deck]: printed a section: [dict get $r output]"
        }
    }
}
