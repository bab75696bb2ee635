# lna_core layout

# Keep the sizes equal to xschem/lna_core.sch (LVS compares them)
set L        0.15  ;# channel length of pair, replica and dummies
set WF       3.0   ;# finger width
set NF_PAIR  104   ;# fingers of M1 and of M2, four groups of 26 each
set NF_REP   16    ;# fingers of MR, two halves of 8 at the centroid
set ND_PAIR  1     ;# dummy fingers at each end of a pair group, on the group's source net
set ND_REP   5     ;# dummy fingers at each end of a replica half, on VSS
set CN_W     4.41  ;# each half of C_N+ and of C_N- (cap_mim_m3_1), um
set CN_L     4.41
set CEX_W    8.0   ;# C_ex+ and C_ex- (cap_mim_m3_1), um
set CEX_L    8.0

# Set the drawing constants (um)
set P     0.48  ;# finger pitch: a 0.27 um poly pad at both ends of every finger, 0.21 apart
set CE    0.145 ;# diffusion edge to the centre of the first source contact
set GAP   0.6   ;# diffusion break between groups
set BAR   0.86  ;# outer edge of a gate strap's landing beyond the diffusion
set GSW   1.4   ;# gate strap width
set SSW   1.7   ;# source strap width
set DSW   1.65  ;# drain strap width
set GBW   1.2   ;# gate bus width
set BUSW  3.0   ;# source plane and drain bus width
set Y1    1.3   ;# half the gap between the two rows

# Take the sheet (ohm/sq) and contact (ohm/cut) resistances from the kit's Magic technology
# file, extract section (typical corner)
array set RS0 {poly 48.2 m1 0.125 m2 0.125 m3 0.047 m4 0.047}
array set RC0 {pc 152.0 ndc 185.0 mcon 9.3 via1 4.5 via2 3.41 via3 3.41}
# Take the temperature coefficients (tc1 /K, tc2 /K^2 about 30 C) from the kit's resistor
# models: generic poly, licon on poly and on diffusion, mcon, vias and metals
array set TC {poly {8.916e-4 8.443e-7} pc {1.249e-3 -6.647e-6} ndc {2.254e-4 -1.038e-6}
              mcon {1.067e-3 -5.324e-6} via1 {1.081e-3 -1.903e-7} via2 {2.366e-3 -1.025e-5}
              via3 {2.366e-3 -1.025e-5} m1 {3.179e-3 3.094e-7} m2 {3.161e-3 -7.272e-7}
              m3 {3.424e-3 -7.739e-7} m4 {3.424e-3 -7.739e-7}}
# Take the cut rules of the kit's GDS output: border, size, spacing
array set CUT {pc {0 0.17 0.17} ndc {0 0.17 0.17} mcon {0 0.17 0.19}
               via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}}

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}

# Check the sizes the drawing plan needs
if {$NF_PAIR % 8 != 0} {
    puts stderr "lna_core.tcl: NF_PAIR must split into four groups of an even number of fingers"
    exit 1
}
if {$NF_REP % 4 != 0} {
    puts stderr "lna_core.tcl: NF_REP must split into two halves of an even number of fingers"
    exit 1
}
if {$CN_W < 3.6 || $CN_L != $CN_W || $CEX_W < 2.0 || $CEX_L < 5.5} {
    puts stderr "lna_core.tcl: each C_N half must be a square of at least 3.6 um, so that the outer\
        halves' strips clear the crossing inside the cap, and C_ex at least 5.5 um high, so that\
        its bottom plate meets the source plane"
    exit 1
}
set NG [expr {$NF_PAIR / 4}]
set NR [expr {$NF_REP / 2}]

# Paint and label through the current transform: SX = SY = 1 draws the P half, SX = SY = -1
# the N half, the P half turned by 180 degrees about the common centroid; SX = 1, SY = -1
# draws the N side of the capacitors as the P side's mirror image
set SX 1
set SY 1
proc half_of {t} {
    global SX SY
    set SX $t
    set SY $t
}
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    global SX SY
    set a [expr {$SX * $x1}]; set b [expr {$SX * $x2}]
    set c [expr {$SY * $y1}]; set d [expr {$SY * $y2}]
    box values [g [expr {min($a,$b)}]]um [g [expr {min($c,$d)}]]um \
               [g [expr {max($a,$b)}]]um [g [expr {max($c,$d)}]]um
    paint $layer
}
proc pin {name layer x y index} {
    global SX SY
    set x [expr {$SX * $x}]; set y [expr {$SY * $y}]
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um \
               [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}
# Count the cuts that the kit's GDS output puts along one side of a contact area (at least)
proc cuts {kind len} {
    global CUT
    lassign $CUT($kind) b s p
    expr {max(1, int(floor(($len - 2 * $b + $p) / ($s + $p) + 1e-6)))}
}

# Land a met3 strap on a gate bar: met1 and met2 pads out to BAR, via1 and via2.
# e is the diffusion edge, s the outward direction
proc landing {x1 x2 e s} {
    global BAR
    set a [expr {$e + $s * 0.13}]; set b [expr {$e + $s * $BAR}]
    rect m1 $x1 $a $x2 $b
    rect via1 [expr {$x1 + 0.03}] $a [expr {$x2 - 0.03}] [expr {$b - $s * 0.03}]
    rect m2 $x1 $a $x2 $b
    rect via2 [expr {$x1 + 0.045}] [expr {$a + $s * 0.025}] [expr {$x2 - 0.045}] [expr {$b - $s * 0.025}]
}
proc via3 {x1 y1 x2 y2} {
    rect via3 [expr {$x1 + 0.04}] [expr {$y1 + 0.01}] [expr {$x2 - 0.04}] [expr {$y2 - 0.01}]
}

# Draw a group of nf fingers from (x0, y0) with nd dummy fingers at each end in the same
# diffusion, so that every active finger has the same neighbours. Each finger, dummies too,
# has a poly pad with one contact at both ends; the active pads of each end share a met1
# bar, and a met1 block ties each end's dummies, gates and diffusion, to the group's end
# strip (a source). Returns the width of the diffusion.
proc fingers {x0 y0 nf nd} {
    global L WF P CE
    set n [expr {$nf + 2 * $nd}]
    set w [expr {2 * $CE + $n * $P}]
    set top [expr {$y0 + $WF}]
    rect ndiff $x0 $y0 [expr {$x0 + $w}] $top
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $CE + ($i + 0.5) * $P}]
        rect poly [expr {$x - $L / 2}] [expr {$y0 - 0.11}] [expr {$x + $L / 2}] [expr {$top + 0.11}]
        rect nfet [expr {$x - $L / 2}] $y0 [expr {$x + $L / 2}] $top
        foreach {e s} [list $top 1 $y0 -1] {
            rect poly [expr {$x - 0.135}] [expr {$e + $s * 0.11}] [expr {$x + 0.135}] [expr {$e + $s * 0.44}]
            rect pc [expr {$x - 0.085}] [expr {$e + $s * 0.19}] [expr {$x + 0.085}] [expr {$e + $s * 0.36}]
            rect li [expr {$x - 0.085}] [expr {$e + $s * 0.105}] [expr {$x + 0.085}] [expr {$e + $s * 0.445}]
            rect mcon [expr {$x - 0.085}] [expr {$e + $s * 0.19}] [expr {$x + 0.085}] [expr {$e + $s * 0.36}]
        }
    }
    set a0 [expr {$x0 + $nd * $P}]
    set wa [expr {2 * $CE + $nf * $P}]
    set b [expr {$CE + 0.5 * $P - 0.115}]
    foreach {e s} [list $top 1 $y0 -1] {
        rect m1 [expr {$a0 + $b}] [expr {$e + $s * 0.13}] [expr {$a0 + $wa - $b}] [expr {$e + $s * 0.42}]
    }
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$x0 + $CE + $j * $P}]
        rect ndc [expr {$x - 0.085}] [expr {$y0 + 0.145}] [expr {$x + 0.085}] [expr {$top - 0.145}]
        rect li [expr {$x - 0.085}] [expr {$y0 + 0.065}] [expr {$x + 0.085}] [expr {$top - 0.065}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.145}] [expr {$x + 0.085}] [expr {$top - 0.145}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.085}] [expr {$x + 0.13}] [expr {$top - 0.085}]
    }
    if {$nd > 0} {
        # keep each block 0.145 um from the active gate bars
        set k [expr {$b - 0.145}]
        rect m1 [expr {$x0 + $CE - 0.13}] [expr {$y0 - 0.42}] [expr {$a0 + $k}] [expr {$top + 0.42}]
        rect m1 [expr {$a0 + $wa - $k}] [expr {$y0 - 0.42}] [expr {$x0 + $w - $CE + 0.13}] [expr {$top + 0.42}]
    }
    return $w
}

# Join the sources (even strips) on a lower met2 bar and the drains on an upper one; a0 is
# the active part's left edge
proc sdbars {a0 y0 nf} {
    global WF P CE
    set w [expr {2 * $CE + $nf * $P}]
    rect m2 $a0 [expr {$y0 + 0.085}] [expr {$a0 + $w}] [expr {$y0 + 1.38}]
    rect m2 $a0 [expr {$y0 + 1.62}] [expr {$a0 + $w}] [expr {$y0 + $WF - 0.085}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$a0 + $CE + $j * $P}]
        if {$j % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.115}] [expr {$x + 0.13}] [expr {$y0 + 1.35}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 1.65}] [expr {$x + 0.13}] [expr {$y0 + $WF - 0.115}]
        }
    }
}

# Lay out the floor plan: row 1 (y > 0) holds A B MR B A, and row 2, the N half's image,
# B A MR A B. A group's column starts at its diffusion edge, its active part ND_PAIR
# fingers further in.
set WGRP [expr {2 * $CE + ($NG + 2 * $ND_PAIR) * $P}]
set WACT [expr {2 * $CE + $NG * $P}]
set WREP [expr {2 * $CE + ($NR + 2 * $ND_REP) * $P}]
set DA [expr {$ND_PAIR * $P}]
set cR1 [expr {$WREP / 2 + $GAP}]
set cR2 [expr {$cR1 + $WGRP + $GAP}]
set cL1 [expr {-$cR1 - $WGRP}]
set cL2 [expr {-$cR2 - $WGRP}]
set XR [expr {$cR2 + $WGRP + $GAP}]
set YR [expr {$Y1 + $WF + $BAR + 0.5}]
set yRow1 $Y1
set yRow2 [expr {-$Y1 - $WF}]

# Run the P half's gate bus (met4) over the lower half of row 1, above the met2 bars rather
# than the field (Magic gives a lone 65 um met4 line 5.5 fF to the substrate). North of the
# guard ring lie the source plane (met3) and beyond it the drain bus (met3), which the drain
# straps reach in met2 under the plane
set yGP1 [expr {$Y1 + 0.1}]
set yGP2 [expr {$yGP1 + $GBW}]
set ym [expr {($yGP1 + $yGP2) / 2}]
set ySP1 [expr {$YR + 0.6 + 1.2}]
set ySP2 [expr {$ySP1 + $BUSW}]
set yDP1 [expr {$ySP2 + 0.4}]
set yDP2 [expr {$yDP1 + $BUSW}]
set yStop [expr {$ySP1 - 0.4}]

# Place the A group's straps in the left half of its active part, from its edge: drain,
# source, gate; the B group's are their image in the right half, gate facing gate across
# the centre
proc strapx {a0} {
    global DSW SSW GSW
    set d1 [expr {$a0 + 0.235}]
    set s1 [expr {$d1 + $DSW + 0.3}]
    set g1 [expr {$s1 + $SSW + 0.3}]
    list $d1 [expr {$d1 + $DSW}] $s1 [expr {$s1 + $SSW}] $g1 [expr {$g1 + $GSW}]
}

# Draw one half: the four groups of one device, half the replica, and the straps of its side
proc half {} {
    global WF NG NR ND_PAIR ND_REP DA BAR WREP P
    global cL1 cL2 cR1 cR2 YR yRow1 yRow2 ySP1 yGP1 yGP2 yDP1 yStop

    # Draw the A groups: row 1 at the outer columns, row 2 at the inner ones
    foreach {c0 y0} [list $cL2 $yRow1 $cR2 $yRow1 $cL1 $yRow2 $cR1 $yRow2] {
        fingers $c0 $y0 $NG $ND_PAIR
        set a0 [expr {$c0 + $DA}]
        sdbars $a0 $y0 $NG
        lassign [strapx $a0] d1 d2 s1 s2 g1 g2
        # feed the gate strap from both bars to the gate bus
        landing $g1 $g2 $y0 -1
        landing $g1 $g2 [expr {$y0 + $WF}] 1
        rect m3 $g1 [expr {$y0 - $BAR}] $g2 [expr {max($y0 + $WF + $BAR, $yGP2)}]
        via3 $g1 $yGP1 $g2 $yGP2
        # take the source strap from the lower met2 bar into the source plane
        rect m3 $s1 [expr {$y0 + 0.085}] $s2 [expr {$ySP1 + 0.1}]
        rect via2 [expr {$s1 + 0.045}] [expr {$y0 + 0.11}] [expr {$s2 - 0.045}] [expr {$y0 + 1.355}]
        # take the drain strap from the upper met2 bar to the drain bus, in met2 under the
        # source plane
        rect m3 $d1 [expr {$y0 + 1.62}] $d2 $yStop
        rect via2 [expr {$d1 + 0.045}] [expr {$y0 + 1.645}] [expr {$d2 - 0.045}] [expr {$y0 + $WF - 0.11}]
        rect m2 $d1 [expr {$yStop - 0.7}] $d2 [expr {$yDP1 + 0.7}]
        rect via2 [expr {$d1 + 0.045}] [expr {$yStop - 0.675}] [expr {$d2 - 0.045}] [expr {$yStop - 0.025}]
        rect via2 [expr {$d1 + 0.045}] [expr {$yDP1 + 0.025}] [expr {$d2 - 0.045}] [expr {$yDP1 + 0.675}]
    }

    # Draw the replica half at the centre of row 1; straps VSS, VREP, DREP, VREP, VSS
    set x0 [expr {-$WREP / 2}]
    fingers $x0 $yRow1 $NR $ND_REP
    sdbars [expr {$x0 + $ND_REP * $P}] $yRow1 $NR
    set x -2.015
    foreach {net w} {VSS 0.5 VREP 0.55 DREP 0.73 VREP 0.55 VSS 0.5} {
        set x2 [expr {$x + $w}]
        switch $net {
            VSS {
                rect m3 $x [expr {-$YR - 0.6}] $x2 [expr {$YR + 0.6}]
                rect via2 [expr {$x + 0.045}] [expr {$yRow1 + 0.11}] [expr {$x2 - 0.045}] [expr {$yRow1 + 1.355}]
                rect via1 [expr {$x + 0.03}] [expr {$YR + 0.1}] [expr {$x2 - 0.03}] [expr {$YR + 0.5}]
                rect m2 $x [expr {$YR + 0.1}] $x2 [expr {$YR + 0.5}]
                rect via2 [expr {$x + 0.045}] [expr {$YR + 0.125}] [expr {$x2 - 0.045}] [expr {$YR + 0.475}]
            }
            VREP {
                rect m3 $x [expr {$yRow2 - $BAR}] $x2 [expr {$yRow1 + $WF + $BAR}]
                landing $x $x2 $yRow1 -1
                landing $x $x2 [expr {$yRow1 + $WF}] 1
            }
            DREP {
                rect m3 $x [expr {$yRow2 + 0.085}] $x2 [expr {$yRow1 + $WF - 0.085}]
                rect via2 [expr {$x + 0.045}] [expr {$yRow1 + 1.645}] [expr {$x2 - 0.045}] [expr {$yRow1 + $WF - 0.11}]
            }
        }
        set x [expr {$x2 + 0.3}]
    }
}

# Find the span of one kind of strap (index into strapx) over both halves: the P half's
# straps and the N half's, turned
proc span {k} {
    global cL2 cL1 cR1 cR2 DA
    set lo 1e9; set hi -1e9
    foreach c [list $cL2 $cL1 $cR1 $cR2] {
        set sx [strapx [expr {$c + $DA}]]
        set a [lindex $sx $k]; set b [lindex $sx [expr {$k + 1}]]
        set lo [expr {min($lo, $a, -$b)}]
        set hi [expr {max($hi, $b, -$a)}]
    }
    list $lo $hi
}

# Place the capacitors beside the ring, each side the other's mirror image about the row
# axis. C_ex+ and C_ex- lie west. C_N+ and C_N- lie east, each in two halves cross-placed
# in a 2 x 2 quad (common centroid): the inner column holds C_N- above and C_N+ below, the
# outer column C_N+ above and C_N- below. Each MIM's bottom plate reaches MG beyond its cap,
# and unrelated met3 keeps 1.34 um from a cap (capm.11).
set MG 1.0
set HP [expr {$CN_W / 2 + $MG}]
set yq [expr {$HP + 0.225}]
set X1 [expr {$XR + 0.6 + 0.5 + $HP}]
set E1 [expr {$X1 + $HP}]
# Each C_N's halves are joined through the channel between the columns, the drain's met3
# under the gate's met4 along one path, so that the gate wire sees its own C_N's drain and
# not the substrate: GP over DN at x = xa, GN over DP at x = xb. Where the two paths cross,
# GN passes over in met5 and DP under in met2; the paths are otherwise mirror images. Gate
# wires outside the array are GW each side of their axis, and the met3 under them SW.
set GW 0.2
set SW 1.0
set xa [expr {$E1 + 2.0}]
set xb [expr {$xa + 2.4}]
set W2 [expr {$xb + 1.4}]
set X2 [expr {$W2 + $HP}]
set yo [expr {$ym + 2.3}]   ;# the outer halves' top-plate strips, clear of the crossing
set xex [expr {$XR + 0.6 + 0.5 + $CEX_W / 2 + $MG}]
set yCex [expr {$MG + 0.225}]   ;# C_ex+ and C_ex- bottom plates 0.45 um apart, level with the gate wires
# P's own gate straps span [gLo, gHi]; N's are their image
set gLo 1e9; set gHi -1e9
foreach c [list $cL2 $cL1 $cR1 $cR2] {
    lassign [strapx [expr {$c + $DA}]] - - - - g1 g2
    set gLo [expr {min($gLo, $g1)}]; set gHi [expr {max($gHi, $g2)}]
}
# C_ex's top-plate strip runs 1.6 um into its cap from the edge nearest the ring
set xexs [expr {$xex - $CEX_W / 2 + 0.2}]
lassign [span 2] - xSPe
lassign [span 0] xDs -

# Draw a MIM from (x1, y1), w by l: cap layer and bottom plate
proc mim {x1 y1 w l} {
    global MG
    set x2 [expr {$x1 + $w}]; set y2 [expr {$y1 + $l}]
    rect m3 [expr {$x1 - $MG}] [expr {$y1 - $MG}] [expr {$x2 + $MG}] [expr {$y2 + $MG}]
    rect mimcap $x1 $y1 $x2 $y2
}
# Contact a strip of a MIM's top plate in met4, 0.2 um inside the cap. Magic's extraction
# of a lone 10 x 10 um MIM puts 1.35 fF from a whole met4 top plate on the substrate,
# 0.39 fF from a 1 um strip over a bottom plate 2 um larger.
proc mimtop {x1 y1 x2 y2} {
    rect mimcc $x1 $y1 $x2 $y2
    rect m4 [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
}

# Draw one side's buses and capacitors, the P side as it stands (SY = 1): its gate bus with
# C_ex+, its source plane, its drain bus, and the C_N halves in its row of the quad, C_N-
# inner and C_N+ outer
proc side {} {
    global SY GBW BUSW MG HP CN_W CN_L CEX_W CEX_L
    global yGP1 yGP2 ym ySP1 ySP2 yDP1 yDP2 gLo gHi xSPe xDs xex xexs yCex
    global yq yo X1 E1 X2 W2 xa xb XR GW SW

    # gate bus over the array, out to C_ex's top-plate strip west and into the quad east
    if {$SY > 0} {
        set lo $gLo; set hi $gHi
    } else {
        set lo [expr {-$gHi}]; set hi [expr {-$gLo}]
    }
    rect m4 $lo $yGP1 $hi $yGP2
    rect m4 [expr {-$xexs - 1.6}] [expr {$ym - $GW}] [expr {$lo + 0.5}] [expr {$ym + $GW}]
    mim [expr {-$xex - $CEX_W / 2}] $yCex $CEX_W $CEX_L
    mimtop [expr {-$xexs - 1.6}] [expr {$ym - 0.3}] [expr {-$xexs}] [expr {$ym + 0.3}]
    # shield the wire outside the ring with a tongue of C_ex's bottom plate (the source), so
    # that its field capacitance lands on the source instead of the substrate
    rect m3 [expr {-$xexs}] [expr {$ym - $SW}] [expr {-$XR + 0.7}] [expr {$ym + $SW}]

    # source plane into C_ex's bottom plate, drain bus out to the quad's outer column
    rect m3 [expr {-$xex}] $ySP1 $xSPe $ySP2
    rect m3 $xDs $yDP1 [expr {$X2 + 1.0}] $yDP2

    # inner C_N half: its top-plate strip on the gate wire, its bottom plate the other
    # side's drain
    mim [expr {$X1 - $CN_W / 2}] [expr {$yq - $CN_L / 2}] $CN_W $CN_L
    mimtop [expr {$X1 - $CN_W / 2 + 0.2}] [expr {$ym - 0.3}] [expr {$X1 + $CN_W / 2 - 0.2}] [expr {$ym + 0.3}]
    # outer C_N half: its strip takes the other side's gate, its bottom plate reaches this
    # side's drain bus
    mim [expr {$X2 - $CN_W / 2}] [expr {$yq - $CN_L / 2}] $CN_W $CN_L
    mimtop [expr {$X2 - $CN_W / 2 + 0.2}] [expr {$yo - 0.3}] [expr {$X2 - $CN_W / 2 + 1.8}] [expr {$yo + 0.3}]
    rect m3 [expr {$X2 - 1.0}] [expr {$yq + $HP - 0.1}] [expr {$X2 + 1.0}] [expr {$yDP1 + 0.1}]

    # gate over the other side's drain: from the ring across the inner half into the
    # channel, then to the outer half of the far row
    rect m3 [expr {$XR - 0.3}] [expr {$ym - $SW}] [expr {$X1 - $HP + 0.5}] [expr {$ym + $SW}]
    if {$SY > 0} {
        rect m4 [expr {$hi - 0.5}] [expr {$ym - $GW}] [expr {$xa + $GW}] [expr {$ym + $GW}]
        rect m3 [expr {$E1 - 0.5}] [expr {$ym - $SW}] [expr {$xa + $SW}] [expr {$ym + $SW}]
        set xg $xa
    } else {
        # cross GP in met5 and DN in met2
        rect m4 [expr {$hi - 0.5}] [expr {$ym - $GW}] [expr {$xa - 0.6}] [expr {$ym + $GW}]
        rect via4 [expr {$xa - 1.8}] [expr {$ym - 0.6}] [expr {$xa - 0.6}] [expr {$ym + 0.6}]
        rect m5 [expr {$xa - 1.95}] [expr {$ym - 0.8}] [expr {$xa + 1.95}] [expr {$ym + 0.8}]
        rect via4 [expr {$xa + 0.6}] [expr {$ym - 0.6}] [expr {$xa + 1.8}] [expr {$ym + 0.6}]
        rect m4 [expr {$xa + 0.6}] [expr {$ym - $GW}] [expr {$xb + $GW}] [expr {$ym + $GW}]
        set x1 [expr {$xa - $SW - 0.3}]; set x2 [expr {$xa + $SW + 0.3}]
        rect m3 [expr {$E1 - 0.5}] [expr {$ym - $SW}] $x1 [expr {$ym + $SW}]
        rect via2 [expr {$x1 - 0.4}] [expr {$ym - 0.3}] $x1 [expr {$ym + 0.3}]
        rect m2 [expr {$x1 - 0.45}] [expr {$ym - 0.3}] [expr {$x2 + 0.45}] [expr {$ym + 0.3}]
        rect via2 $x2 [expr {$ym - 0.3}] [expr {$x2 + 0.4}] [expr {$ym + 0.3}]
        rect m3 $x2 [expr {$ym - $SW}] [expr {$xb + $SW}] [expr {$ym + $SW}]
        set xg $xb
    }
    rect m4 [expr {$xg - $GW}] [expr {-$yo - $GW}] [expr {$xg + $GW}] [expr {$ym + $GW}]
    rect m4 [expr {$xg - $GW}] [expr {-$yo - $GW}] $X2 [expr {-$yo + $GW}]
    rect m3 [expr {$xg - $SW}] [expr {-$yo - $SW}] [expr {$xg + $SW}] [expr {$ym + $SW}]
    rect m3 [expr {$xg - $SW}] [expr {-$yo - $SW}] [expr {$W2 + 0.5}] [expr {-$yo + $SW}]
}

# Draw the substrate guard ring with taps around the array, in psd, li and met1; x and y
# are its inner half sides
proc ring {x y} {
    set xo [expr {$x + 0.6}]; set yo [expr {$y + 0.6}]
    foreach {x1 y1 x2 y2} [list -$xo $y $xo $yo  -$xo -$yo $xo -$y  -$xo -$y -$x $y  $x -$y $xo $y] {
        rect psd $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
    }
    set cy [expr {$y + 0.3}]; set cx [expr {$x + 0.3}]
    foreach s {1 -1} {
        foreach layer {psc mcon} {
            rect $layer [expr {-$x}] [expr {$s * $cy - 0.085}] $x [expr {$s * $cy + 0.085}]
            rect $layer [expr {$s * $cx - 0.085}] [expr {-$y}] [expr {$s * $cx + 0.085}] $y
        }
    }
}

# Give the resistance of a bar fed over [a, b] of its length w and loaded evenly along it
proc barr {sheet width w a b} {
    set l $a; set r [expr {$w - $b}]
    expr {$sheet / ($width * 3.0) * (pow($l, 3) + pow($r, 3)) / pow($l + $r, 2)}
}
proc par {args} {
    set g 0.0
    foreach r $args {set g [expr {$g + 1.0 / $r}]}
    expr {1.0 / $g}
}
# Reduce a bus fed at x0 with loads z at positions x: each side is a ladder from its far end in
proc ladder {x0 width sheet xs zs} {
    set sides {}
    foreach sign {-1 1} {
        set pts {}
        foreach x $xs z $zs {
            if {$sign * ($x - $x0) > 0} {lappend pts [list [expr {abs($x - $x0)}] $z]}
        }
        set acc {}; set far 0.0
        foreach pt [lsort -real -decreasing -index 0 $pts] {
            lassign $pt d z
            if {$acc eq {}} {
                set acc $z
            } else {
                set acc [par $z [expr {$acc + $sheet * ($far - $d) / $width}]]
            }
            set far $d
        }
        if {$acc ne {}} {lappend sides [expr {$acc + $sheet * $far / $width}]}
    }
    par {*}$sides
}
# Find the x of the centroid of the four straps of one kind (index into strapx)
proc centroid {k} {
    global cL2 cL1 cR1 cR2 DA
    set sum 0.0
    foreach c [list $cL2 $cL1 $cR1 $cR2] {
        set sx [strapx [expr {$c + $DA}]]
        set sum [expr {$sum + ([lindex $sx $k] + [lindex $sx [expr {$k + 1}]]) / 2}]
    }
    expr {$sum / 4}
}

# Sum the drawn resistance of one side at temperature t (C), from its port to every finger:
# squares times sheet resistance plus contacts, each scaled by its layer's coefficients (the
# N side is the P side turned, so both sides are alike). Returns the gate path, the source
# path, and the parts of each in fingers and source contacts.
proc paths {t} {
    global RS0 RC0 TC L WF NG NF_PAIR GSW GBW BAR SSW BUSW DA WACT
    global cL2 cL1 cR1 cR2 yRow1 yRow2 yGP1 yGP2 ySP1 xGP xSP
    foreach {kind pair} [array get TC] {
        lassign $pair a b
        set f($kind) [expr {1 + $a * ($t - 30) + $b * ($t - 30) ** 2}]
    }
    foreach kind [array names RS0] {set RS($kind) [expr {$RS0($kind) * $f($kind)}]}
    foreach kind [array names RC0] {set RC($kind) [expr {$RC0($kind) * $f($kind)}]}
    set groups [list $cL2 $yRow1 $cR2 $yRow1 $cL1 $yRow2 $cR1 $yRow2]
    # gate: feed each finger at both ends through its neck, pad and contact, with its
    # distributed poly between
    set Rend [expr {$RS(poly) * (0.11 / $L + 0.08 / 0.27) + $RC(pc) / [cuts pc 0.17] + $RC(mcon)}]
    set Rfinger [expr {$Rend / 2 + $RS(poly) * $WF / $L / 12}]
    set Rland [expr {$RC(via1) / ([cuts via1 [expr {$GSW - 0.06}]] * [cuts via1 [expr {$BAR - 0.16}]]) \
                     + $RC(via2) / ([cuts via2 [expr {$GSW - 0.09}]] * [cuts via2 [expr {$BAR - 0.18}]])}]
    set Rv3 [expr {$RC(via3) / ([cuts via3 [expr {$GSW - 0.08}]] * [cuts via3 [expr {$GBW - 0.02}]])}]
    # source: weigh interior strips by two fingers' current and end strips by one
    set Rstrip [expr {$RC(ndc) / [cuts ndc [expr {$WF - 0.29}]] + $RC(mcon) / [cuts mcon [expr {$WF - 0.29}]] \
                      + $RC(via1) / ([cuts via1 0.26] * [cuts via1 1.235]) + $RS(m1) * 1.5 / 0.26 / 3}]
    set Rstrips [expr {$Rstrip * (4 * ($NG / 2 - 1) + 2) / double($NG * $NG)}]
    set Rv2s [expr {$RC(via2) / ([cuts via2 [expr {$SSW - 0.09}]] * [cuts via2 1.245])}]
    set xg {}; set zg {}; set xs {}; set zs {}
    foreach {c0 y0} $groups {
        set a0 [expr {$c0 + $DA}]
        lassign [strapx $a0] - - s1 s2 g1 g2
        lappend xg [expr {($g1 + $g2) / 2}]
        set bar [expr {$Rland + [barr $RS(m1) 0.29 $WACT [expr {$g1 - $a0}] [expr {$g2 - $a0}]]}]
        set ybus [expr {($yGP1 + $yGP2) / 2}]
        set dl [expr {(0.13 + $BAR) / 2}]
        lappend zg [expr {$Rv3 + [par [expr {$bar + $RS(m3) * abs($y0 + $WF + $dl - $ybus) / $GSW}] \
                                      [expr {$bar + $RS(m3) * abs($y0 - $dl - $ybus) / $GSW}]] + $Rfinger / $NG}]
        lappend xs [expr {($s1 + $s2) / 2}]
        lappend zs [expr {$RS(m3) * abs($ySP1 - ($y0 + 0.73)) / $SSW + $Rv2s \
                          + [barr $RS(m2) 1.295 $WACT [expr {$s1 - $a0}] [expr {$s2 - $a0}]] + $Rstrips}]
    }
    set Rgate [ladder $xGP $GBW $RS(m4) $xg $zg]
    set Rsource [ladder $xSP $BUSW $RS(m3) $xs $zs]
    list $Rgate $Rsource [expr {$Rfinger / $NF_PAIR}] [expr {$Rstrips / 4}]
}
# Fit tc1 and tc2 about 27 C to the relative change of a resistance at -40 C and 85 C
proc fit {dlo dhi} {
    set a -67.0; set b 58.0
    set tc2 [expr {($dhi / $b - $dlo / $a) / ($b - $a)}]
    list [expr {$dhi / $b - $tc2 * $b}] $tc2
}

if {[catch {
    if {[tech name] ne "sky130A"} {error "Magic runs technology '[tech name]', not sky130A (check PDK_ROOT)"}
    drc off
    file mkdir $out
    load lna_core
    half_of 1
    half
    half_of -1
    half
    half_of 1
    ring $XR $YR
    side
    set SY -1
    side
    set SY 1

    # Label the ports in the schematic's order, each bus port at the centroid of its straps
    set xDP [centroid 0]; set xSP [centroid 2]; set xGP [centroid 4]
    foreach {t gn sn dn gi si di} {1 GP SP DP 1 5 3 -1 GN SN DN 2 6 4} {
        half_of $t
        pin $gn m4 $xGP [expr {($yGP1 + $yGP2) / 2}] $gi
        pin $sn m3 $xSP [expr {$ySP1 + 0.3}] $si
        pin $dn m3 $xDP [expr {($yDP1 + $yDP2) / 2}] $di
    }
    half_of 1
    pin VREP m3 -0.94 0 7
    pin DREP m3 0 0 8
    pin VSS m1 0 [expr {$YR + 0.3}] 9

    cd $out
    save lna_core
    gds write lna_core.gds
    foreach f {lna_core.mag lna_core.gds} {
        if {![file exists $f] || [file size $f] == 0} {error "Magic wrote no $out/$f"}
    }

    # Sum the path resistances at 27 C (ngspice's TNOM) and fit their temperature
    # coefficients about it from -40 C and 85 C
    lassign [paths 27] Rgate Rsource Rpoly Rcont
    foreach t {-40 85} {
        lassign [paths $t] rg rs
        set dg($t) [expr {$rg / $Rgate - 1}]; set ds($t) [expr {$rs / $Rsource - 1}]
    }
    lassign [fit $dg(-40) $dg(85)] tg1 tg2
    lassign [fit $ds(-40) $ds(85)] ts1 ts2
    puts [format "lna_core: gate path %.2f ohm a side, GP to M1 and GN to M2 (fingers, contacted at both ends: %.2f; bars, vias, straps and bus: %.2f); budget 2.5 ohm" \
        $Rgate $Rpoly [expr {$Rgate - $Rpoly}]]
    puts [format "lna_core: source path %.2f ohm a side, SP to M1 and SN to M2 (source contacts: %.2f; bars, vias, straps and plane: %.2f)" \
        $Rsource $Rcont [expr {$Rsource - $Rcont}]]
    puts [format "lna_core: at 27 C; gate path tc1=%.3e tc2=%.3e, source path tc1=%.3e tc2=%.3e" $tg1 $tg2 $ts1 $ts2]
    if {$Rgate > 2.5} {error [format "gate path %.2f ohm is over its 2.5 ohm budget" $Rgate]}
    puts "lna_core: wrote $out/lna_core.mag and $out/lna_core.gds"
} err]} {
    puts stderr "lna_core.tcl: $err"
    exit 1
}
quit -noprompt
