# Datasheet readers

proc datasheet {args} { script datasheet.tcl {*}$args }

# The run succeeded and printed each of LINES exactly, in this order.
proc prints {result lines} {
    set deck [dict get $result deck]
    if {[dict get $result code] != 0} { problem "$deck: exit code [dict get $result code]: [dict get $result output]"; return }
    set printed [split [dict get $result output] "\n"]
    set last -1
    foreach line $lines {
        set at [lsearch -exact $printed $line]
        if {$at < 0} {
            problem "$deck: no line '$line' in:\n[dict get $result output]"
        } elseif {$at < $last} {
            problem "$deck: line '$line' printed out of order in:\n[dict get $result output]"
        } else {
            set last $at
        }
    }
}

# Writes TEXT into a scratch file NAME; returns its path.
proc scratch_file {name text} {
    set path [file join $::scratch datasheet $name]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Copies the known run into a scratch run folder with its values.csv replaced by TEXT.
proc scratch_run {name text {netlist lna_core.spice}} {
    set run [file join $::scratch datasheet $name]
    file delete -force $run
    file mkdir [file join $run netlists]
    if {$netlist ne ""} { close [open [file join $run netlists $netlist] w] }
    scratch_file $name/spec/values.csv $text
    return $run
}

proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

proc known_values {} { case_text datasheet_run/spec/values.csv }

# The table labels that CONFIG asks for, read with Python's own TOML reader (not the datasheet's): each
# [[spec]] row's name, once for each combination of its `at` values as "name (key=value ...)", in the
# order of the files, includes after the including file's rows.
proc config_labels {config} {
    set program {
import sys, tomllib, itertools
def rows(path, depth=0):
    if depth > 4:
        sys.exit(f"{path}: includes nest too deep")
    with open(path, "rb") as f:
        config = tomllib.load(f)
    included = config.get("include", [])
    for row in config.get("spec", []):
        yield row
    for other in [included] if isinstance(included, str) else included:
        yield from rows(other, depth + 1)
for row in rows(sys.argv[1]):
    at = row.get("at", {})
    points = itertools.product(*[[f"{key}={value}" for value in (values if isinstance(values, list) else [values])] for key, values in at.items()])
    for point in points:
        print(row["name"] + (f" ({' '.join(point)})" if point else ""))
    }
    set here [pwd]
    cd $::root
    set failed [catch {exec python3 -c $program $config} output]
    cd $here
    if {$failed} { error "cannot read $config: $output" }
    split [string trim $output] \n
}

# The differences between the table's LABELS and the EXPECTED ones: each label missing, repeated or
# not expected, one text each.
proc label_differences {labels expected} {
    set texts {}
    foreach label [lsort -unique $expected] {
        set count [llength [lsearch -all -exact $labels $label]]
        if {$count == 0} { lappend texts "the table has no line '$label'" }
        if {$count > 1} { lappend texts "the table has $count lines '$label'" }
    }
    foreach label [lsort -unique $labels] {
        if {$label ni $expected} { lappend texts "the table has a line '$label' that the configuration does not ask for" }
    }
    return $texts
}

group datasheet {
    test table_known {
        # least and greatest with their places, in both orders; the tt value or the mean of the tt samples
        set r [datasheet --table-only [file join $::cases datasheet_run]]
        set about(gain) "voltage gain, input pins to mixer load (150 fF per side), differential, at 2.44 GHz"
        set about(nf) "noise figure from .noise on the linearized circuit, worst point of 2.40 to 2.48 GHz"
        set about(mu) "differential stability factor mu, least value from 10 MHz to 20 GHz, every corner and mismatch sample"
        set about(startup) "time from the end of the supply ramp until the supply current stays within 2% of its final value"
        set about(iip3) "input third-order intercept, two-tone run of the complex-envelope model fitted at this corner"
        set about(model_gain) "magnitude of the model's gain error against the transistor AC gain at 2.44 GHz, same corner"
        prints $r [list \
            "| gain | $about(gain) | 18.69 (ff_cold) | 19.68 | 20.1 (ss_hot) | dB | at least 11 | 4 corners | extracted core |" \
            "| nf | $about(nf) | 2.5 (ff_cold) | 2.95 | 4.01 (ss_hot) | dB | at most 4.5 | 4 corners | extracted core |" \
            "| mu | $about(mu) | 1.3 (ss_cold, sample 1) | 1.37 (mean of 2 samples) | 1.45 (ss_cold, sample 2) |  | at least 1 | tt, ss_cold, 2 samples | extracted core |" \
            "| iip3 | $about(iip3) | pending | pending | pending | dBm | at least -12 | - | - |" \
            "| startup_time (tramp=1u) | $about(startup) | 0.6 (tt) | 0.6 | 0.84 (ss_hot) | us | at most 10 | tt, ss_hot | extracted core |" \
            "| startup_time (tramp=100u) | $about(startup) | 0 (tt) | 0 | 0.1 (ss_hot) | us | at most 10 | tt, ss_hot | extracted core |" \
            "| model_gain | $about(model_gain) | 0.12 (tt) | 0.12 | 0.31 (ss_cold) | dB | at most 0.5 | tt, ss_cold | model |"]
        # every row of the configuration once, a swept row once per `at` value, pending ones too
        set lines [lrange [regexp -all -inline -line {^\|.*$} [dict get $r output]] 2 end]
        set labels [lmap line $lines { string trim [lindex [split $line |] 1] }]
        set expected [config_labels signoff/lna.toml]
        foreach text [label_differences $labels $expected] { problem "signoff/lna.toml: $text" }
        # the comparison itself catches a table that drops or repeats a row
        check {[llength [label_differences [lrange $expected 1 end] $expected]] == 1} "a dropped row was not caught"
        check {[llength [label_differences [concat $expected [lrange $expected 0 0]] $expected]] == 1} "a repeated row was not caught"
    }

    test table_swept_samples {
        # a swept row's samples come as "CORNER KEY=VALUE sample N": least and greatest with their
        # places in both orders; a condition on both sides of the sample number fails
        foreach {name values} {low_first {-11.6 -10.6} high_first {-10.6 -11.6}} {
            set text [known_values]
            set k 0
            foreach value $values { append text "s11_low,ss_cold step=1 sample [incr k],$value,dB,schematic\n" }
            set r [datasheet --table-only [scratch_run swept_$name $text]]
            set low [expr {$name eq "low_first" ? 1 : 2}]
            set high [expr {3 - $low}]
            set about "differential S11 in the low-gain mode (STEP high), worst point of 2.40 to 2.48 GHz, every corner and mismatch sample"
            prints $r [list "| s11_low (step=1) | $about | -11.6 (ss_cold, sample $low) | - | -10.6 (ss_cold, sample $high) | dB | at most -10 | ss_cold, 2 samples | extracted core |"]
        }
        refused [datasheet --table-only [scratch_run swept_twice "[known_values]s11_low,ss_cold step=1 sample 1 en=0,-11,dB,schematic\n"]] 1 {unparsed place}
    }

    test table_statistic {
        # a row judged on mean plus three sigma gives the two ends of the band, quoted places with a comma,
        # in either order; a third value or a garbled quote fails
        foreach {name ends} {high_first {6.9 5.9} low_first {5.9 6.9}} {
            set text [known_values]
            foreach end $ends { append text "idd_spread,\"tt, 3sigma of 30 samples\",$end,mA,schematic\n" }
            set r [datasheet --table-only [scratch_run statistic_$name $text]]
            set about "settled supply current after a supply ramp, mean plus three sigma over thirty mismatch samples (13 mW at 1.8 V)"
            prints $r [list "| idd_spread | $about | 5.9 | 6.4 (mean) | 6.9 | mA | at most 7.22 (3sigma) | tt, 3sigma of 30 samples | extracted core |"]
        }
        set text [known_values]
        foreach end {5.9 6.4 6.9} { append text "idd_spread,\"tt, 3sigma of 30 samples\",$end,mA,schematic\n" }
        refused [datasheet --table-only [scratch_run statistic_three $text]] 1 {row idd_spread has 3 values}
        refused [datasheet --table-only [scratch_run statistic_quote "[known_values]idd_spread,\"tt, 3sigma,6.9,mA,schematic\n"]] 1 {6 fields in}
    }

    test table_views {
        # the same values from a run with the core's schematic, and from one that names no core
        set run [scratch_run schematic_run [known_values] lna_core.schematic.spice]
        set r [datasheet --table-only $run]
        check {[regexp -line {^\| gain \|.*\| schematic \|$} [dict get $r output]]} "gain not from the schematic: [dict get $r output]"
        check {[regexp -line {^\| model_gain \|.*\| model \|$} [dict get $r output]]} "model_gain not from the model: [dict get $r output]"
        refused [datasheet --table-only [scratch_run no_views [known_values] ""]] 1 {cannot tell whether lna_core was extracted}
    }

    test table_garbled {
        refused [datasheet --table-only [scratch_run garbled_nan [case_text datasheet_values_garbled.csv]]] 1 \
            {line 3: value 'nan' of gain is not a finite number}
        set header "row,where,value,unit,netlist\n"
        foreach {name text pattern} {
            short "gain,tt,19.68,dB\n" {line 2: 4 fields}
            place "gain,tt sampel 1,19.68,dB,schematic\n" {line 2: unparsed place 'tt sampel 1'}
            netlist "gain,tt,19.68,dB,spectre\n" {line 2: netlist 'spectre'}
            unknown "gian,tt,19.68,dB,schematic\n" {row 'gian' is not in signoff/lna.toml}
            unit "gain,tt,19.68,mV,schematic\n" {row gain in 'mV', its configuration says 'dB'}
        } {
            refused [datasheet --table-only [scratch_run garbled_$name $header$text]] 1 $pattern
        }
        refused [datasheet --table-only [scratch_run garbled_header "row,where,value,netlist\ngain,tt,19.68,schematic\n"]] 1 \
            {header 'row,where,value,netlist'}
    }

    test table_missing {
        refused [datasheet --table-only [file join $::cases no_such_run]] 1 {no run folder}
        refused [datasheet --table-only $::cases] 1 {cannot read values file}
        refused [datasheet --table-only [file join $::cases datasheet_run] --config signoff/no_such.toml] 1 {cannot read configuration}
        set config [scratch_file garbled.toml "kind = \"models\"\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin 11\n"]
        refused [datasheet --table-only [file join $::cases datasheet_run] --config $config] 1 {line 5: unparsed line 'min 11'}
        refused [datasheet --table-only] 2 {takes a run folder}
        refused [datasheet --tables-only [file join $::cases datasheet_run]] 2 {unknown option '--tables-only'}
    }

    test crosscheck_known {
        # points sorted by input power; the table of another section is not read
        prints [datasheet --crosscheck-only [file join $::cases datasheet_crosscheck.md] tt] \
            {{-35 -33.0 -98.2 -2.4 1.40} {-30 -28.05 -83.1 -2.48 1.41} {-25 -23.1 -68.0 -2.55 1.42}}
        set r [datasheet --crosscheck-only [file join $::cases datasheet_crosscheck.md] ss_cold]
        prints $r {{-35 -33.5 -99.9 -1.8 1.30} {-30 -28.5 -84.9 -1.8 1.31}}
        check {[llength [split [string trim [dict get $r output]] "\n"]] == 2} "ss_cold: not two points: [dict get $r output]"
    }

    test crosscheck_garbled {
        refused [datasheet --crosscheck-only [file join $::cases datasheet_crosscheck_garbled.md] tt] 1 {line 8: im3_dbv 'n/a' is not a finite number}
        set table "| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |\n|---|---|---|---|---|\n"
        foreach {name text pattern} [list \
            header "## tt\n\n| pin_dbm | fund_dbv | im3_dbv | iip3_dbm |\n|---|---|---|---|\n| -30 | -28 | -83 | -2.5 |\n" {header is not} \
            cells "## tt\n\n$table| -30 | -28 | -83 | -2.5 |\n" {4 cells} \
            rule "## tt\n\n| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |\n| -30 | -28 | -83 | -2.5 | 1.4 |\n" {no header rule} \
            empty "## tt\n\n$table\nno lines yet\n" {has no lines} \
            notable "## tt\n\nnot run yet\n" {has no table} \
            twice "## tt\n\n$table| -30 | -28 | -83 | -2.5 | 1.4 |\n\n## tt\n" {a second section} \
            dashes "## tt\n\n$table| -30 | -28 | - | - | 1.4 |\n| -25 | - | -68 | - | 1.4 |\n" {no line .* has both} \
            nopower "## tt\n\n$table| - | -28 | -83 | -2.5 | 1.4 |\n" {pin_dbm '-' is not a finite number} \
        ] {
            refused [datasheet --crosscheck-only [scratch_file crosscheck_$name.md $text] tt] 1 $pattern
        }
    }

    test crosscheck_dashes {
        # a dash stands for a figure that the run did not print, and the line is kept
        set table "| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |\n|---|---|---|---|---|\n"
        set path [scratch_file crosscheck_dash.md "## tt\n\n$table| -30 | -28 | -83 | -2.5 | 1.4 |\n| -25 | -23 | - | - | 1.5 |\n"]
        prints [datasheet --crosscheck-only $path tt] {{-30 -28 -83 -2.5 1.4} {-25 -23 - - 1.5}}
    }

    test crosscheck_missing {
        # a missing record or section fails here; the whole run marks the plot as not yet run instead
        refused [datasheet --crosscheck-only [file join $::cases no_such_record.md] tt] 1 {cannot read cross-check record}
        refused [datasheet --crosscheck-only [file join $::cases datasheet_crosscheck.md] ff_cold] 1 {no section '## ff_cold'}
    }

    test sweep {
        prints [datasheet --sweep-only [file join $::cases datasheet_sweep.txt]] \
            {{-40 -38.0 -113.0} {-35 -33.0 -98.0} {-30 -28.0 -83.0}}
        refused [datasheet --sweep-only [scratch_file sweep_nan.txt "-40 -38 nan\n-35 -33 -98\n"]] 1 {line 1: 'nan' is not a finite number}
        refused [datasheet --sweep-only [scratch_file sweep_two.txt "-40 -38\n-35 -33\n"]] 1 {line 1: 2 fields}
        refused [datasheet --sweep-only [scratch_file sweep_one.txt "-40 -38 -113\n"]] 1 {1 points}
        refused [datasheet --sweep-only [file join $::cases no_such.sweep]] 1 {cannot read model sweep}
    }
}
