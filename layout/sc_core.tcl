# ----------------------------------------------------------------------------
# sc_core.tcl    sampling core layout, drawn in Magic batch
# ----------------------------------------------------------------------------

source layout/paint.tcl

set tracks {}
set plates {}
set right  0

load sc_core
select top cell

# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

# A line has a channel of Metal3 tracks below it for the source, drain and
# body nets and one above it for the gates. Metal2 stubs drop from the
# contacts to the tracks, and every track runs right to its net's Metal4
# spine. Metal5 carries the capacitor nets over the spines.
#
# line y0 {{device w l contacts gates body} ...} places kit generator cells
# side by side, one gate net per finger and one net per contact ("-" leaves
# the inner node of a series stack unwired), and returns the top edge.
proc line {y0 devices} {
    set cells {}
    set half 0
    set bottom {}
    set top {}
    foreach d $devices {
        lassign $d dev w l contacts gates body
        set cell [magic::gencell_makecell sg13g2::$dev w $w l $l nf [llength $gates] \
            guard 1 viasrc 0 viadrn 0 viagate 0]
        load $cell
        findlabel B
        set ring [expr {[lindex [box values] 1]}]
        select top cell
        set ring [expr {$ring - [lindex [box values] 1]}]
        lappend cells $cell [concat [box values] $ring]
        set half [expr {max($half, [lindex [box values] 3])}]
        foreach n [concat $contacts [list $body]] {
            if {$n ne "-" && $n ni $bottom} { lappend bottom $n }
        }
        foreach n $gates { if {$n ni $top} { lappend top $n } }
    }
    load sc_core

    set yc [expr {$y0 + 0.4 + 0.8 * [llength $bottom] + 0.2 + $half}]
    foreach n $bottom k [range [llength $bottom]] {
        dict set ytrack $n [expr {$yc - $half - 0.6 - 0.8 * $k}]
    }
    foreach n $top k [range [llength $top]] {
        dict set ytrack g$n [expr {$yc + $half + 0.6 + 0.8 * $k}]
    }

    set x 0
    foreach d $devices {cell bbox} $cells {
        lassign $d dev w l contacts gates body
        lassign $bbox bx1 by1 bx2 by2 ring
        set xc [expr {$x - $bx1}]
        box [snap $xc]um [snap $yc]um [snap $xc]um [snap $yc]um
        getcell $cell child 0 0

        set nf    [llength $gates]
        set pitch [expr {$l + 0.38}]
        foreach n $contacts i [range [expr {$nf + 1}]] {
            if {$n eq "-"} continue
            set cx [expr {$xc + ($i - $nf / 2.0) * $pitch}]
            via via1 $cx $yc
            drop $n $cx $yc [dict get $ytrack $n]
        }

        # gate cut on the upper poly contact; both contact pads are only
        # 0.21 um high and get wider Metal1 for its minimum area
        set gy [expr {$yc + $w / 2.0 + 0.22}]
        foreach n $gates i [range $nf] {
            set gx [expr {$xc + ($i - ($nf - 1) / 2.0) * $pitch}]
            foreach py [list $gy [expr {2 * $yc - $gy}]] {
                rect metal1 [expr {$gx-0.225}] [expr {$py-0.105}] [expr {$gx+0.225}] [expr {$py+0.105}]
            }
            square metal2 $gx $gy 0.15
            square via1   $gx $gy 0.1
            drop $n $gx $gy [dict get $ytrack g$n]
        }

        # body from the guard ring's lower left corner
        set rx [expr {$xc + $bx1 + $ring}]
        set ry [expr {$yc + $by1 + $ring}]
        via via1 $rx $ry
        drop $body $rx $ry [dict get $ytrack $body]

        set x [expr {$x + $bx2 - $bx1 + 2.0}]
    }
    set ::right [expr {max($::right, $x)}]
    return [expr {$yc + $half + 0.6 + 0.8 * [llength $top] + 0.2}]
}

proc drop {net x y ytrack} {
    vwire metal2 $x $y $ytrack
    via via2 $x $ytrack
    lappend ::tracks [list $net $ytrack $x]
}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

# Every dummy has its gate, source and drain on one net, so that it is off
# and LVS drops it.

# second-stage source: sixteen stacks of three in two lines, alternate ends
# on OUT
set contacts {VSS VSS}
foreach end {OUT VSS OUT VSS OUT VSS OUT VSS} { lappend contacts - - $end }
lappend contacts VSS
set source [list sg13_lv_nmos 3 0.5 $contacts [concat VSS [lrepeat 24 VBN_C] VSS] VSS]
set y [line 0 [list $source]]
set y [line $y [list $source]]

# mirror stacks as two half-width stacks each, A B B A, with their inner
# nodes wired so that the halves merge; then the NMOS cascodes
set y [line $y {
    {sg13_lv_nmos 1 0.5   {N1 N1 K1b K1a VSS K2a K2b CMP K2b K2a VSS K1a K1b N1 N1}
                          {N1 D1 D1 D1 D1 D1 D1 D1 D1 D1 D1 D1 D1 N1}                  VSS}
    {sg13_lv_nmos 6 0.35  {N1 N1 D1 N1 N1}             {N1 VCN VCN N1}             VSS}
    {sg13_lv_nmos 6 0.35  {CMP CMP D2 CMP CMP}         {CMP VCN VCN CMP}           VSS}
}]

# PMOS sources interdigitated by drain pairs, A B A B B A
set y [line $y {
    {sg13_lv_pmos 9.15 0.5 {VDD VDD F1 VDD F2 VDD F1 VDD F2 VDD F2 VDD F1 VDD VDD}
                        {VDD VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VDD}  VDD}
}]

# PMOS cascodes and the second-stage device
set contacts {VDD VDD}
foreach i [range 8] { lappend contacts OUT VDD }
lappend contacts VDD
set y [line $y [list \
    {sg13_lv_pmos 10 0.35 {F1 F1 D1 F1 F1}  {F1 VCP VCP F1}  VDD} \
    {sg13_lv_pmos 10 0.35 {F2 F2 D2 F2 F2}  {F2 VCP VCP F2}  VDD} \
    [list sg13_lv_pmos 10 0.35 $contacts [concat VDD [lrepeat 16 D2] VDD] VDD]]]

# tail, and the input pair as A A B B B B A A
set y [line $y {
    {sg13_lv_nmos 4 1 {VSS VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL TAIL}
                      {VSS VBN VBN VBN VBN VBN VBN VBN VBN VBN TAIL}    VSS}
    {sg13_lv_nmos 5 1 {TAIL TAIL F1 TAIL F2 TAIL F2 TAIL F1 TAIL TAIL}
                      {TAIL INN INN VCM VCM VCM VCM INN INN TAIL}       VSS}
}]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

# S_AZ and its dummy at the right-hand end, next to the spines and the
# array, to keep INN short
set y [line $y {
    {sg13_hv_nmos 4 0.6 {COLIN COLP}      {COL}   VSS}
    {sg13_hv_nmos 8 0.6 {CFP VREF_OUT}    {REF}   VSS}
    {sg13_hv_nmos 8 0.6 {CFP OUT}         {FB}    VSS}
    {sg13_hv_nmos 8 0.6 {CMP CXP}         {CX}    VSS}
    {sg13_hv_nmos 8 0.6 {CXP OUT}         {CX_B}  VSS}
    {sg13_hv_nmos 5.6 0.6 {INN INN}       {AZ_B}  VSS}
    {sg13_hv_nmos 8 0.6 {INN OUT}         {AZ}    VSS}
}]
set y [line $y {
    {sg13_hv_pmos 8 0.5 {VREF_OUT CFP}    {REF_B} VDDPIX}
    {sg13_hv_pmos 8 0.5 {OUT CFP}         {FB_B}  VDDPIX}
    {sg13_hv_pmos 8 0.5 {CXP CMP}         {CX_B}  VDDPIX}
    {sg13_hv_pmos 8 0.5 {OUT CXP}         {CX}    VDDPIX}
    {sg13_hv_pmos 5.6 0.5 {INN INN}       {AZ}    VDDPIX}
    {sg13_hv_pmos 8 0.5 {INN OUT}         {AZ_B}  VDDPIX}
}]

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

# 4 x 6 units of 125 fF; Cin (A) and Cf (B) in the middle 2 x 4 as A B B A
# over B A A B. The dummies around them have both plates on a Metal5 ring
# at VSS. The array's top is level with the switches, so that INN stays
# short.
set unit  [magic::gencell_makecell sg13g2::cap_cmim w 9.08 l 9.08]
set pitchx 12.0
set pitchy 14.0
set nets {}
foreach t $tracks { if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
set xa [expr {$right + 0.8 * ([llength $nets] + 1) + 16.0}]
set ya [expr {$y - 3 * $pitchy - 7.5}]
set pattern {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}

foreach row [range 4] {
    foreach col [range 6] {
        set x [expr {$xa + $col * $pitchx}]
        set y [expr {$ya + $row * $pitchy}]
        box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $unit child 0 0
        set kind [lindex $pattern $row $col]
        if {$kind eq "D"} {
            set dx [expr {$col == 0 ? -1 : ($col == 5 ? 1 : 0)}]
            set dy [expr {$dx != 0 ? 0 : ($row == 0 ? -1 : 1)}]
            set tx [expr {$x + 6.5 * $dx}]
            set ty [expr {$y + 6.5 * $dy}]
            rect metal5 [expr {min($x,$tx)-0.82}] [expr {min($y,$ty)-0.82}] \
                        [expr {max($x,$tx)+0.82}] [expr {max($y,$ty)+0.82}]
            rect metal6 [expr {min($x,$tx)-0.82}] [expr {min($y,$ty)-0.82}] \
                        [expr {max($x,$tx)+0.82}] [expr {max($y,$ty)+0.82}]
            topvia $tx $ty
        } else {
            set sy [expr {$kind eq "A" ? 2.5 : -2.5}]
            foreach dx {-2.0 0.0 2.0} { via via4 [expr {$x + $dx}] [expr {$y + $sy}] }
        }
    }
}

# dummy ring to VSS
lassign [list [expr {$xa - 6.5}] [expr {$ya - 6.5}] [expr {$xa + 5 * $pitchx + 6.5}] \
    [expr {$ya + 3 * $pitchy + 6.5}]] rx1 ry1 rx2 ry2
hwire metal5 $ry1 $rx1 $rx2 1.0
hwire metal5 $ry2 $rx1 $rx2 1.0
vwire metal5 $rx1 $ry1 $ry2 1.0
vwire metal5 $rx2 $ry1 $ry2 1.0
lappend plates [list VSS $ya $rx1]

# top plates: one TopMetal1 plate over the eight units, out to the left
# between the dummies of the middle rows
set ymid [expr {$ya + 1.5 * $pitchy}]
rect metal6 [expr {$xa + $pitchx - 4.34}] [expr {$ya + $pitchy - 4.34}] \
            [expr {$xa + 4 * $pitchx + 4.34}] [expr {$ya + 2 * $pitchy + 4.34}]
hwire metal6 $ymid [expr {$xa - 9.0}] [expr {$xa + $pitchx}] 1.64
topvia [expr {$xa - 9.0}] $ymid
lappend plates [list INN $ymid [expr {$xa - 9.0}]]

# bottom plates: Metal4 straps under each active row
foreach row {1 2} {
    foreach net {COLP CFP} sy {2.5 -2.5} {
        set y [expr {$ya + $row * $pitchy + $sy}]
        hwire metal4 $y [expr {$xa - 11.0}] [expr {$xa + 4 * $pitchx + 2.0}] 1.0
        via via4 [expr {$xa - 11.0}] $y
        lappend plates [list $net $y [expr {$xa - 11.0}]]
    }
}

# Cc and Cx below the array, bottom plates out on Metal5 and top plates up
# to TopMetal1 and back down beside them
proc mim {x y size top bottom} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    set edge [expr {$x - $size / 2.0}]
    set yb   [expr {$y - $size / 4.0}]
    set yt   [expr {$y + $size / 4.0}]
    hwire metal5 $yb [expr {$edge + 0.5}] $edge 1.0
    lappend ::plates [list $bottom $yb [expr {$edge + 0.5}]]
    hwire metal6 $yt [expr {$edge - 2.75}] [expr {$edge + 2.0}] 1.64
    topvia [expr {$edge - 2.75}] $yt
    lappend ::plates [list $top $yt [expr {$edge - 2.75}]]
}
mim [expr {$xa + $pitchx}] [expr {$ya - 18.1}] 18.5 CMP OUT
mim [expr {$xa + $pitchx}] [expr {$ya - 37.0}] 14.0 CXP OUT

# ----------------------------------------------------------------------------
# Spines and ports
# ----------------------------------------------------------------------------

set ports {COLIN OUT VCM VREF_OUT AZ AZ_B REF REF_B FB FB_B COL CX CX_B VBN VBN_C VBP VCP VCN VDD
           VDDPIX VSS}
set nets $ports
foreach t [concat $tracks $plates] {
    if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] }
}
set ytop 0
foreach t [concat $tracks $plates] { set ytop [expr {max($ytop, [lindex $t 1])}] }
set ytop [expr {max($ytop, $ya + 4 * $pitchy) + 2.0}]

foreach net $nets k [range [llength $nets]] {
    set sx [expr {$right + 2.0 + 0.8 * $k}]
    set ys {}
    foreach t $tracks {
        lassign $t n ty tx
        if {$n ne $net} continue
        hwire metal3 $ty $tx $sx
        via via3 $sx $ty
        lappend ys $ty
    }
    foreach t $plates {
        lassign $t n ty tx
        if {$n ne $net} continue
        hwire metal5 $ty $tx $sx 0.5
        via via4 $sx $ty
        lappend ys $ty
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {$net in $ports ? $ytop : max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
    vwire metal4 $sx $y1 $y2 0.3
    if {$net in $ports || $net in {INN CFP COLP}} {
        box [snap [expr {$sx-0.15}]]um [snap [expr {$y2-0.15}]]um [snap [expr {$sx+0.15}]]um [snap [expr {$y2+0.15}]]um
        label $net c metal4
        if {$net in $ports} { port make }
    }
}

finish sc_core
