# The band in one place

# The decks and control files that take the band from benches/band.spice.
set band_files {
    benches/ac.sp benches/sp.sp benches/noise.sp benches/rfmeas.ctl benches/neut.sp benches/neut.ctl
    benches/tran.sp model/characterise.sp
}

group band {
    # rfmeas.ctl reads the deck's band: none, a garbled one, and one the sweep misses each fail
    foreach {name pattern} {
        band_none {rfmeas: no band}
        band_order {rfmeas: the band 2.4E\+09, 2.52E\+09, 2.48E\+09 Hz is not low, centre, high}
        band_moved {rfmeas: plot sp1 does not sweep the band, 1E\+09 to 1.2E\+09 Hz}
    } {
        test $name [string map [list @NAME@ $name @PATTERN@ $pattern] {
            set r [spice @NAME@]
            fails_loudly $r [concat $::sp_figures nf_max_db]
            check {[lsearch -regexp [dict get $r errors] {@PATTERN@}] >= 0} "no error '@PATTERN@': [dict get $r errors]"
        }]
    }

    test one_place {
        # benches/band.spice gives the band once, and no deck or control file that uses it writes
        # 2.40, 2.44 or 2.48 GHz as a number outside a comment
        set fixture [read_file [file join $::root benches band.spice]]
        set lines [regexp -all -inline -line {^\.param band_lo=2\.40e9 band_hi=2\.48e9 band_fc=2\.44e9$} $fixture]
        check {[llength $lines] == 1} "benches/band.spice does not give the band once: $lines"
        set sweeps [lmap file [glob -directory [file join $::root sweeps] -tails *.sp] { file join sweeps $file }]
        foreach file [concat $::band_files [lsort $sweeps]] {
            set path [file join $::root $file]
            set number 0
            foreach line [split [read_file $path] \n] {
                incr number
                if {[regexp {^\s*\*} $line]} continue
                if {[regexp -nocase {(^|[^\w.])2\.4[048]?0*(e\+?0?9|g)\M} $line]} {
                    problem "$file line $number writes the band as a number: [string trim $line]"
                }
            }
        }
    }
}
