# Netlist for the kit's KLayout LVS deck

set usage "usage: tclsh scripts/klayout_netlist.tcl NETLIST OUTPUT"

# The form below was found by running the kit's deck (sky130.lvs through run_lvs.py) on a drawn nfet
# and MIMs:
# - An X line is a subcircuit call to the deck: xschem's device lines come out as no devices at all.
# - A MOS is an M line named by its model, terminals D G S B, W and L in metres (a bare W=12 is 12 m).
#   W and L alone are compared, exactly (W 12.01 against a drawn 12 fails); nf, AD, AS, PD, PS and the
#   rest are not.
# - A cap_mim_m3_1 is extracted as sky130_fd_pr__model__cap_mim and compared exactly on its top plate's
#   area A (m^2) and perimeter P (m), in either terminal order; its C is not compared.
# - The deck joins parallel devices of the layout (fingers into one W, MIMs side by side into one A and
#   P), and of this netlist only when run with --set_schematic_simplify.
# So a MOS is written with W x m x mult, and a MIM with A = W L and P = 2 (W + L), both times m x mult.

proc usage_error {message} {
    puts stderr "error: $message"
    puts stderr $::usage
    exit 2
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# xschem model -> deck's element letter, deck's model, node count, parameters read, parameters ignored
set devices {
    sky130_fd_pr__nfet_01v8 {
        letter M model sky130_fd_pr__nfet_01v8 nodes 4
        read {w l} ignored {nf ad as pd ps nrd nrs sa sb sd}
    }
    sky130_fd_pr__cap_mim_m3_1 {
        letter C model sky130_fd_pr__model__cap_mim nodes 2
        read {w l} ignored {mf}
    }
}

set number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# A size in the kit's micrometres, as the deck's metres with a suffix: 312 -> 312u.
proc size {value suffix} {
    return "[format %.12g $value]$suffix"
}

# One device line of the deck's form from one xschem card.
proc convert {card where} {
    global devices number
    set tokens [regexp -all -inline {\S+} $card]
    set name [lindex $tokens 0]
    set first [lsearch -regexp $tokens =]
    if {$first < 0} { fail "$where: no parameters on '$card'" }
    if {$first < 2} { fail "$where: no model before the parameters on '$card'" }
    set model [lindex $tokens $first-1]
    set nodes [lrange $tokens 1 $first-2]
    if {![dict exists $devices $model]} { fail "$where: unknown device '$model' on '$card'" }
    set device [dict get $devices $model]
    if {[llength $nodes] != [dict get $device nodes]} {
        fail "$where: $model takes [dict get $device nodes] nodes, '$card' gives [llength $nodes]"
    }
    # read the parameters: plain numbers only
    set values [dict create m 1 mult 1]
    set given {}
    foreach token [lrange $tokens $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $token -> key value]} {
            fail "$where: '$token' is not NAME=VALUE on '$card'"
        }
        set shown $key
        set key [string tolower $key]
        if {$key in $given} { fail "$where: $shown given twice on '$card'" }
        lappend given $key
        if {$key ni [concat [dict get $device read] [dict get $device ignored] m mult]} {
            fail "$where: unknown parameter '$shown' of $model on '$card'"
        }
        if {![regexp "^$number\$" $value]} { fail "$where: $shown='$value' is not a plain number on '$card'" }
        dict set values $key $value
    }
    foreach key [dict get $device read] {
        set shown [string toupper $key]
        if {$key ni $given} { fail "$where: no $shown on '$card'" }
        if {[dict get $values $key] <= 0} { fail "$where: $shown=[dict get $values $key] is not positive on '$card'" }
    }
    set copies [expr {[dict get $values m] * [dict get $values mult]}]
    if {$copies <= 0} { fail "$where: m x mult = $copies is not positive on '$card'" }
    # name the element with the deck's letter: XM1 -> M1, XC1 -> C1, Xpair -> Mpair
    set letter [dict get $device letter]
    set element [regsub {^[Xx]} $name {}]
    if {![string equal -nocase -length 1 $element $letter]} { set element $letter$element }
    set w [dict get $values w]
    set l [dict get $values l]
    if {$letter eq "M"} {
        set sizes "W=[size [expr {$w * $copies}] u] L=[size $l u]"
    } else {
        set sizes "A=[size [expr {$w * $l * $copies}] p] P=[size [expr {2 * ($w + $l) * $copies}] u]"
    }
    return "$element [join $nodes] [dict get $device model] $sizes"
}

# check the arguments
if {[llength $argv] != 2} { usage_error "give the xschem netlist and the output file" }
lassign $argv source target
if {![file isfile $source] || [catch {open $source} in]} { fail "cannot read the netlist '$source'" }
if {[file normalize $source] eq [file normalize $target]} { fail "the output '$target' would overwrite the netlist" }
set text [read $in]
close $in

# join continuation lines into cards {line text}
set cards {}
set number_of_line 0
foreach line [split $text "\n"] {
    incr number_of_line
    set line [string trimright $line "\r"]
    if {[regexp {^\+(.*)$} $line -> rest]} {
        if {[llength $cards] == 0} { fail "$source:$number_of_line: continuation with no line before it" }
        lset cards end 1 "[lindex $cards end 1] $rest"
    } else {
        lappend cards [list $number_of_line $line]
    }
}

# convert card by card
set out {}
set open ""
set circuits 0
set ended 0
foreach card $cards {
    lassign $card at line
    set where $source:$at
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} { continue }
    if {$ended} { fail "$where: '$line' after .end" }
    set tokens [regexp -all -inline {\S+} $line]
    set word [string tolower [lindex $tokens 0]]
    switch -glob -- $word {
        .subckt {
            if {$open ne ""} { fail "$where: .subckt inside $open" }
            set open [lindex $tokens 1]
            if {$open eq "" || [string match *=* $line]} { fail "$where: garbled subcircuit line '$line'" }
            incr circuits
            lappend out $line
        }
        .ends {
            if {$open eq ""} { fail "$where: .ends with no .subckt" }
            set open ""
            lappend out .ends
        }
        .end { set ended 1 }
        .* { fail "$where: unknown control line '$line'" }
        x* {
            if {$open eq ""} { fail "$where: device outside a subcircuit: '$line'" }
            lappend out [convert $line $where]
        }
        default { fail "$where: unknown device line '$line'" }
    }
}
if {$open ne ""} { fail "$source: no .ends for $open" }
if {$circuits == 0} { fail "$source: no subcircuit" }

# write through a temporary file: a failure leaves any older output whole
set partial $target.partial
if {[catch {
    set file [open $partial w]
    puts $file "* [file tail $source] in the form of the kit's KLayout LVS deck"
    puts $file "* written by scripts/klayout_netlist.tcl; do not edit"
    puts $file [join $out "\n"]
    close $file
    file rename -force $partial $target
} message]} {
    file delete -force $partial
    fail "cannot write '$target': $message"
}
