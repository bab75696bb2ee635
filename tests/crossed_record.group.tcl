# Crossed-corner record tests
#
# tests/cases/crossed/known holds a run written for these tests: two corners a and b, each row's worst
# value at the first corner in some rows and the second in others, one row swept over tramp.
# tests/cases/crossed/real holds the log (as .log.txt), report.json and values.csv of a real
# `signoff run signoff/sweeps/crossed_core.toml`. The other files in tests/cases/crossed replace one
# file of the known run.

# Copies the run CASE (known or real) to a scratch folder NAME, then applies CHANGES: a list of
# {FILE SOURCE}, with FILE relative to the copy (logs/..., runs/...) and SOURCE a file in
# tests/cases/crossed, "missing" to delete FILE, "empty" to empty it, "reversed" to reverse its lines
# after the first, or "text:..." to write that text.
proc crossed_copy {name case changes} {
    set folder [file join $::scratch crossed_$name]
    file delete -force $folder
    file mkdir $folder
    foreach part {logs runs} { file copy [file join $::cases crossed $case $part] $folder }
    # the captured logs are kept as .log.txt, so that no log file is committed
    foreach log [glob -nocomplain -directory [file join $folder logs] *.log.txt] {
        file rename $log [file rootname $log]
    }
    foreach {file source} $changes {
        set path [file join $folder $file]
        switch -glob -- $source {
            missing { file delete $path }
            empty { close [open $path w] }
            reversed {
                set lines [split [string trim [read_file $path]] \n]
                set out [open $path w]
                puts $out [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
                close $out
            }
            text:* {
                set out [open $path w]
                puts $out [string range $source 5 end]
                close $out
            }
            default { file copy -force [file join $::cases crossed $source] $path }
        }
    }
    return $folder
}

# Runs scripts/crossed_record.tcl from the project's root on the configuration CONFIG with the logs and
# runs of FOLDER; returns the result with the record's text as record.
proc crossed {folder config} {
    set here [pwd]
    cd $::root
    set failed [catch {script crossed_record.tcl --out [file join $folder record.md] --logs [file join $folder logs] \
        --runs [file join $folder runs] $config} r]
    cd $here
    if {$failed} { error $r }
    set path [file join $folder record.md]
    dict set r record [expr {[file readable $path] ? [read_file $path] : ""}]
    return $r
}

# The record has each LINE, and the run's exit code is CODE.
proc crossed_has {r code lines} {
    check {[dict get $r code] == $code} "exit code [dict get $r code], expected $code: [dict get $r output]"
    foreach line $lines {
        check {[string first $line [dict get $r record]] >= 0} "no line '$line' in the record: [dict get $r record]"
    }
}

# The known run's worst lines, whatever the order of values.csv.
set crossed_known_worst {
    "| gain | at least 11 | dB | 12.25 | b | met |"
    "| nf | at most 4.5 | dB | 3.75 | a | met |"
    "| resid | at least -25, at most 25 | % | 20 | b | met |"
    "| phase | at least -25, at most 25 | % | -22 | a | met |"
    "| start | at most 10 | us | 0.75 | b tramp=1u | met |"
}

group crossed_record {
    test known {
        # the least margin at b for gain and resid, at a for nf and phase; the swept row per tramp
        set r [crossed [crossed_copy known known {}] sweeps/known.toml]
        crossed_has $r 0 [concat $::crossed_known_worst {
            "`signoff run sweeps/known.toml` exited 0 after 42 s."
            "| row | limit | unit | a | b |"
            "| gain | at least 11 | dB | 20.5 met | 12.25 met |"
            "| start tramp=1u | at most 10 | us | 0.5 met | 0.75 met |"
            "| start tramp=100u | at most 10 | us | 0 met | 0 met |"
            "- signoff's item corners (pass): a, b"
            "- the run read build/layout/lna_core.gds (sha256 0123456789ab...)"
            "crossed-corners: PASS, 12 of 12 values met at the crossed corners"
        }]
    }

    test known_reversed {
        # the same worst values and places with values.csv's lines in the other order
        set r [crossed [crossed_copy reversed known {runs/known/spec/values.csv reversed}] sweeps/known.toml]
        crossed_has $r 0 [concat $::crossed_known_worst {"| row | limit | unit | b | a |"}]
    }

    test real {
        # a real crossed_core run: the two-sided residual's worst is the least margin, -16.77 % at ss_cold_hv
        set r [crossed [crossed_copy real real {}] signoff/sweeps/crossed_core.toml]
        crossed_has $r 0 {
            "| core_neut_residual | at least -25, at most 25 | % | -16.7716 | ss_cold_hv | met |"
            "`signoff run signoff/sweeps/crossed_core.toml` exited 0 after 15 s."
            "crossed-corners: PASS, 8 of 8 values met at the crossed corners"
        }
    }

    test missed {
        # a value below its limit, which signoff also fails: the record fails and names it
        set r [crossed [crossed_copy missed known {runs/known/spec/values.csv values_missed.csv
            runs/known/report.json report_missed.json}] sweeps/known.toml]
        crossed_has $r 1 {
            "| gain | at least 11 | dB | 9.5 | b | MISSED |"
            "| gain | at least 11 | dB | 20.5 met | 9.5 MISSED |"
            "- not read, not run or missed: gain missed: 9.5 dB at b (at least 11)"
            "- not read, not run or missed: report.json of known gives the verdict FAIL"
        }
    }

    test disagree {
        # report.json and values.csv that disagree, each way round, fail
        set r [crossed [crossed_copy disagree known {runs/known/report.json report_disagree.json}] sweeps/known.toml]
        crossed_has $r 1 {"gain: report.json gives its worst as 24.5 at b, values.csv as 12.25 at b"}
        set r [crossed [crossed_copy status_pass known {runs/known/spec/values.csv values_missed.csv}] sweeps/known.toml]
        crossed_has $r 1 {"gain: report.json gives the status pass, and its worst value misses the limit"}
        set r [crossed [crossed_copy status_fail known {runs/known/report.json report_missed.json}] sweeps/known.toml]
        crossed_has $r 1 {"gain: report.json gives the status fail, and its worst value meets the limit"}
    }

    test unread {
        # a missing, empty or garbled values.csv or report.json fails, as does a row no item judges
        foreach {name file source pattern} {
            values_missing runs/known/spec/values.csv missing {values.csv is missing}
            values_empty runs/known/spec/values.csv empty {values.csv does not begin with row,where,value,unit,netlist}
            values_header runs/known/spec/values.csv text:row,where,value,unit,netlist {values.csv holds no value}
            values_garbled runs/known/spec/values.csv values_garbled.csv {values.csv gives gain at b the value nan}
            report_missing runs/known/report.json missing {report.json is missing}
            report_empty runs/known/report.json empty {report.json is empty}
            report_garbled runs/known/report.json report_garbled.json {report.json is not JSON}
            report_list runs/known/report.json {text:[1, 2]} {report.json lacks its name, verdict or spec items}
            extra_row runs/known/spec/values.csv {text:row,where,value,unit,netlist
gain,a,20.5,dB,schematic
gain,b,12.25,dB,schematic
gap,a,1,dB,schematic} {values.csv has a row gap that report.json does not judge}
        } {
            set r [crossed [crossed_copy $name known [list $file $source]] sweeps/known.toml]
            crossed_has $r 1 {}
            check {[regexp -- $pattern [dict get $r record]]} "$name: no '$pattern' in the record: [dict get $r record]"
            check {[string match "*crossed-corners: FAIL*" [dict get $r record]]} "$name: no FAIL verdict: [dict get $r record]"
        }
    }

    test run_failed {
        # a run that exited non-zero, with no status, or with no log fails
        foreach {name change pattern} {
            exited {logs/known.status {text:1 42}} {signoff run sweeps/known.toml exited 1}
            no_status {logs/known.status missing} {no exit status in}
            no_log {logs/known.log missing} {no signoff log in}
        } {
            set r [crossed [crossed_copy $name known $change] sweeps/known.toml]
            crossed_has $r 1 {}
            check {[regexp -- $pattern [dict get $r record]]} "$name: no '$pattern' in the record: [dict get $r record]"
        }
    }

    test usage {
        # options and arguments that are missing
        refused [script crossed_record.tcl --logs x sweeps/known.toml] 2 {no --out FILE}
        refused [script crossed_record.tcl --out [file join $::scratch r.md] sweeps/known.toml] 2 {no --logs DIR}
        refused [script crossed_record.tcl --out [file join $::scratch r.md] --logs x] 2 {no configuration}
        refused [script crossed_record.tcl --out [file join $::scratch r.md] --logs x --bad sweeps/known.toml] 2 {unknown option}
    }
}
