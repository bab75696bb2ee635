# Crossed-corner record tests

# Runs scripts/crossed_record.tcl on CONFIGs from the project's root, with an empty runs and logs
# folder; returns the result with the record's text as record.
proc crossed {name args} {
    set folder [file join $::scratch crossed_$name]
    file mkdir $folder
    set here [pwd]
    cd $::root
    set failed [catch {script crossed_record.tcl --out [file join $folder record.md] --logs $folder --runs $folder {*}$args} r]
    cd $here
    if {$failed} { error $r }
    set path [file join $folder record.md]
    dict set r record [expr {[file readable $path] ? [read_file $path] : ""}]
    return $r
}

group crossed_record {
    test include {
        # the corners of an included file: one row at each, none run, so every value is missing
        set r [crossed include tests/cases/crossed_top.toml]
        check {[dict get $r code] == 1} "exit code [dict get $r code], expected 1: [dict get $r output]"
        set record [dict get $r record]
        check {[string first "- ss_cold_hv: ss, 1.98 V, -40 C, res high, cap high" $record] >= 0} "no included corner ss_cold_hv: $record"
        check {[string first "- fs_tt: fs, 1.8 V, 27 C" $record] >= 0} "no included corner fs_tt: $record"
        check {[string first "| gain | unread | dB | no value MISSED | no value MISSED |" $record] >= 0} "no gain row at both corners: $record"
    }

    test refuses {
        # a missing file, an include loop, and a configuration with no corner
        refused [crossed missing tests/cases/no_such.toml] 2 {cannot read the configuration}
        refused [crossed loop tests/cases/crossed_loop.toml] 2 {includes nest too deep}
        refused [crossed no_corner tests/cases/crossed_corners.toml] 2 {has no \[\[spec\]\] row}
    }
}
