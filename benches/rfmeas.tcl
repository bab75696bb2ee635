# Largest noise contributors

proc fail {message} {
    puts "Error: rfmeas.tcl: $message"
    exit 1
}

lassign $argv file freq count
if {$file eq ""} { fail "no file named" }
if {$freq eq ""} { set freq worst }
if {$count eq ""} { set count 5 }
if {$freq ne "worst" && !([string is double -strict $freq] && $freq > 0)} {
    fail "frequency $freq is neither worst nor a frequency in Hz"
}

# read the table
if {[catch {open $file} in]} { fail "cannot read $file" }
set lines [split [string trim [read $in]] "\n"]
close $in
set names [lindex $lines 0]
if {[lindex $names 0] ne "frequency" || [llength $lines] < 2} { fail "$file is no wrdata table with vector names" }
set inoise [lsearch -exact $names inoise_spectrum]
if {$inoise < 0} { fail "$file has no inoise_spectrum" }

# the row of the worst noise figure (largest input-referred noise), or the row nearest FREQ
set best ""
foreach line [lrange $lines 1 end] {
    if {[llength $line] != [llength $names]} { fail "$file has a row of [llength $line] columns for [llength $names] names" }
    if {$freq eq "worst"} {
        set value [lindex $line $inoise]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            fail "inoise_spectrum is $value at [lindex $line 0] Hz"
        }
        if {$best eq "" || $value > $bestNoise} {
            set best $line
            set bestNoise $value
        }
    } else {
        set distance [expr {abs([lindex $line 0] - $freq)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $line
            set bestDistance $distance
        }
    }
}
if {$freq ne "worst" && $bestDistance > 1e-3 * $freq} { fail "$file has no point within 0.1 % of $freq Hz" }
set worst [expr {$freq eq "worst"}]
set freq [lindex $best 0]

# values of the row
set devices {}
foreach name $names value $best {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$name is $value at $freq Hz"
    }
    set at($name) $value
}
if {![info exists at(onoise_spectrum)]} { fail "$file has no onoise_spectrum" }
if {$at(onoise_spectrum) <= 0} { fail "onoise_spectrum is $at(onoise_spectrum) at $freq Hz" }

# devices: onoise names that do not extend another one by _<source> or .<source>
# (resistors write onoise_r1 and onoise_r1_thermal, BSIM4 onoise.m.x1.m1 and onoise.m.x1.m1.id)
set sources [lsearch -all -inline -regexp [array names at] {^onoise[._]}]
set sources [lsearch -all -inline -not -exact $sources onoise_spectrum]
foreach name $sources {
    set parent ""
    foreach other $sources {
        if {$other ne $name && ([string first ${other}_ $name] == 0 || [string first ${other}. $name] == 0)} {
            set parent $other
            break
        }
    }
    if {$parent eq ""} {
        lappend devices [list $name $at($name)]
    } else {
        lappend parts($parent) [list [string range $name [string length $parent]+1 end] $at($name)]
    }
}
if {[llength $devices] == 0} { fail "$file holds no device contribution (run .noise with pts_per_summary)" }

# blocks of the LNA, matched on the instance path (the key less its m. or r. and the model name).
# The schematic core splits each side into groups (xm1a to xm1d); the extracted core names each finger
# x<number>, so its fingers (the pair's, and the replica's, which add nothing at 2.44 GHz) count as the
# pair.
set blocks {
    {^xlna\.xcore\.(xm[12][a-d]?|x\d+)$} pair
    {^xlna\.xcore\.xmr[ab]?$} replica
    {^xlna\.xlg[pn]\.} Lg
    {^xlna\.xls[pn]\.} Ls
    {^xlna\.xld[pn]\.} Ld
    {^xlna\.rg[pn]$} R_g
    {^xlna\.rs[pn]$} R_s
    {^xlna\.xload\.xr[23]$} R_D
    {^xlna\.xload\.xr1$} R_CM
    {^xlna\.xgbias\.xrb[pn]$} R_B
    {^xlna\.xbuf[pn]\.xm1$} followers
    {^xlna\.xbuf[pn]\.xm2$} sinks
    {^xlna\.xbias\.} reference
}

# A device's block: the first rule that matches its path, else the device itself.
proc block {key} {
    set path $key
    regsub {^[mr]\.} $path {} path
    regsub {\.msky130_fd_pr__[^.]*$} $path {} path
    foreach {pattern name} $::blocks {
        if {[regexp $pattern $path]} { return $name }
    }
    return $key
}

# kit resistors: rhead and rbody make one device; devices add up, as powers, in their block
foreach device $devices {
    lassign $device name density
    set key [string range $name 7 end]
    set pieces [expr {[info exists parts($name)] ? $parts($name) : {}}]
    if {[regexp {^r\.(.+)\.(rbody|rhead)$} $key -> instance piece]} {
        set key $instance
        set pieces [list [list $piece $density]]
    }
    set counted($key) 1
    set key [block $key]
    if {![info exists power($key)]} { set power($key) 0.0; set kinds($key) {} }
    set power($key) [expr {$power($key) + $density ** 2}]
    foreach piece $pieces {
        lassign $piece kind part
        if {![dict exists $kinds($key) $kind]} { dict set kinds($key) $kind 0.0 }
        dict set kinds($key) $kind [expr {[dict get $kinds($key) $kind] + $part ** 2}]
    }
}

# noise factor less one, and each block's part
set excess [expr {$at(inoise_spectrum) ** 2 / (4 * 1.380649e-23 * 290 * 100)}]
set total [expr {$at(onoise_spectrum) ** 2}]
set ranked [lsort -real -decreasing -stride 2 -index 1 [array get power]]
puts [format "noise at %.4g GHz%s: F - 1 is %.4f from %d devices in %d blocks; the largest, with what each adds to F:" \
    [expr {[lindex $best 0] / 1e9}] [expr {$worst ? ", the band's worst noise figure" : ""}] $excess [array size counted] [array size power]]
set rank 0
foreach {name part} [lrange $ranked 0 [expr {2 * $count - 1}]] {
    set share [expr {$part / $total}]
    set line [format "noise %d: %s adds %.4f to F (%.1f %% of the output noise)" \
        [incr rank] $name [expr {$share * $excess}] [expr {100 * $share}]]
    # its largest source
    if {[dict size $kinds($name)] > 0 && $part > 0} {
        lassign [lsort -real -decreasing -stride 2 -index 1 $kinds($name)] piece piecePower
        append line [format ", mostly %s (%.0f %%)" $piece [expr {100 * $piecePower / $part}]]
    }
    puts $line
}

# every block's share of the output noise
set shares {}
foreach {name part} $ranked {
    lappend shares [format "%s %.1f %%" $name [expr {100 * $part / $total}]]
}
puts "noise by block: [join $shares {, }]"
