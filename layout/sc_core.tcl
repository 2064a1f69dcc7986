# ----------------------------------------------------------------------------
# sc_core.tcl    sampling core layout, drawn in Magic batch
# ----------------------------------------------------------------------------

source layout/paint.tcl

set tracks {}
set plates {}
set right  0
set track  0.6
set gap    1.2

load sc_core
select top cell

# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

# Finger pitch of the kit's MOS generator for gate length l
proc finger_pitch {l} { expr {$l + 0.38} }

# A line has a channel of Metal3 tracks below it for the source, drain and
# body nets and one above it for the gates. Metal2 stubs drop from the
# contacts to the tracks. A track runs left to its net's Metal4 spine in the
# bank at x < 0, or, for a net that lives in one channel alone, only as far
# as its own stubs.
#
# line y0 {{device w l contacts gates body} ...} places kit generator cells
# side by side, one gate net per finger and one net per contact ("-" leaves
# the inner node of a series stack unwired, "^" sends a contact up on Metal3
# to the nearest track of the gate channel), and returns the top edge. INN's
# tracks get a VSS track on each side. A device marked stagger has its
# contacts cut back as in stagger below.
proc line {y0 devices} {
    set cells {}
    set half 0
    set bottom {}
    set top {}
    foreach d $devices {
        lassign $d dev w l contacts gates body cut
        set cell [magic::gencell_makecell sg13g2::$dev w $w l $l nf [llength $gates] \
            guard 1 viasrc 0 viadrn 0 viagate 0]
        load $cell
        if {$cut eq "stagger"} { stagger $dev $w [finger_pitch $l] $contacts }
        findlabel B
        set ring [expr {[lindex [box values] 1]}]
        select top cell
        set ring [expr {$ring - [lindex [box values] 1]}]
        lappend cells $cell [concat [box values] $ring]
        set half [expr {max($half, [lindex [box values] 3])}]
        foreach n [concat $contacts [list $body]] {
            if {[string index $n 0] eq "^"} {
                set n [string range $n 1 end]
                if {$n ni $top} { set top [linsert $top 0 $n] }
            } elseif {$n ne "-" && $n ni $bottom} { lappend bottom $n }
        }
        foreach n $gates { if {$n ni $top} { lappend top $n } }
    }
    load sc_core

    set bottom [shielded $bottom]
    set top    [shielded $top]
    set yc [expr {$y0 + 0.4 + $::track * [llength $bottom] + 0.2 + $half}]
    foreach n $bottom k [range [llength $bottom]] {
        dict set ytrack $n [expr {$yc - $half - 0.6 - $::track * $k}]
    }
    foreach n $top k [range [llength $top]] {
        dict set ytrack g$n [expr {$yc + $half + 0.6 + $::track * $k}]
    }

    set x 0
    foreach d $devices {cell bbox} $cells {
        lassign $d dev w l contacts gates body cut
        lassign $bbox bx1 by1 bx2 by2 ring
        set xc [expr {$x - $bx1}]
        box [snap $xc]um [snap $yc]um [snap $xc]um [snap $yc]um
        getcell $cell child 0 0

        set nf    [llength $gates]
        set pitch [finger_pitch $l]
        foreach n $contacts i [range [expr {$nf + 1}]] {
            if {$n eq "-"} continue
            set cx [expr {$xc + ($i - $nf / 2.0) * $pitch}]
            set up [expr {[string index $n 0] eq "^"}]
            set cy $yc
            if {$cut eq "stagger"} { set cy [expr {$yc + ($up ? 1 : -1) * $w / 4.0}] }
            via via1 $cx $cy
            if {$up} {
                set n [string range $n 1 end]
                rect metal2 [expr {$cx-0.15}] [expr {$cy-0.35}] [expr {$cx+0.15}] [expr {$cy+0.15}]
                via via2 $cx $cy
                vwire metal3 $cx $cy [dict get $ytrack g$n]
                lappend ::tracks [list $n [dict get $ytrack g$n] $cx]
            } else {
                drop $n $cx $cy [dict get $ytrack $n]
            }
        }

        # Gate cut on the upper poly contact. Both contact pads are only
        # 0.16 um high and get wider Metal1 for its minimum area, one bar
        # over neighbouring gates of one net where the pitch is short. The
        # cut's Metal2 is 0.2 um high, so that it clears the drain pads of
        # a 0.5 um wide device.
        set gy [expr {$yc + $w / 2.0 + 0.22}]
        foreach n $gates i [range $nf] {
            set gx [expr {$xc + ($i - ($nf - 1) / 2.0) * $pitch}]
            set reach [expr {$i > 0 && $n eq [lindex $gates $i-1] && $pitch < 0.63 ? $pitch : 0}]
            foreach py [list $gy [expr {2 * $yc - $gy}]] {
                rect metal1 [expr {$gx-0.225-$reach}] [expr {$py-0.105}] [expr {$gx+0.225}] [expr {$py+0.105}]
            }
            rect metal2 [expr {$gx-0.15}] [expr {$gy-0.1}] [expr {$gx+0.15}] [expr {$gy+0.1}]
            square via1 $gx $gy 0.1
            drop $n $gx $gy [dict get $ytrack g$n]
        }

        # body from the guard ring's lower left corner
        set rx [expr {$xc + $bx1 + $ring}]
        set ry [expr {$yc + $by1 + $ring}]
        via via1 $rx $ry
        drop $body $rx $ry [dict get $ytrack $body]

        set x [expr {$x + $bx2 - $bx1 + $::gap}]
    }

    # shield tracks as long as INN's
    foreach key [dict keys $ytrack] {
        if {[string trimleft $key g] ne "INN"} continue
        set reach 0
        foreach t $::tracks {
            lassign $t n ty tx
            if {$n eq "INN" && $ty == [dict get $ytrack $key]} { set reach [expr {max($reach, $tx)}] }
        }
        foreach side {-1 1} {
            lappend ::tracks [list VSS [expr {[dict get $ytrack $key] + $side * $::track}] $reach]
        }
    }

    set ::right [expr {max($::right, $x)}]
    set ::ceiling [expr {$yc + $half}]
    return [expr {$yc + $half + 0.6 + $::track * [llength $top] + 0.2}]
}

# The contacts of a staggered device keep the half of their stripe on their
# own side of the device, the rising nets the upper half and the others the
# lower, so that no two stripes of different nets face each other. S_AZ's
# 0.13 um fingers put its OUT and INN stripes 0.25 um apart, and whole
# stripes gave 5.5 fF from OUT to INN.
proc stagger {dev w pitch contacts} {
    lassign [dict get {sg13_lv_pmos {pdiffc pdiff} sg13_lv_nmos {ndiffc ndiff}} $dev] contact diffusion
    set nf [expr {[llength $contacts] - 1}]
    foreach n $contacts i [range [expr {$nf + 1}]] {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        if {[string index $n 0] eq "^"} {
            set y1 [expr {-$w / 2.0}]
            set y2 0.4
        } else {
            set y1 -0.4
            set y2 [expr {$w / 2.0}]
        }
        box [snap [expr {$x-0.13}]]um [snap $y1]um [snap [expr {$x+0.13}]]um [snap $y2]um
        erase $contact
        erase metal1
        paint $diffusion
    }
}

# INN takes the middle of three slots; the outer two are left to its shields
proc shielded {nets} {
    set i [lsearch $nets INN]
    if {$i < 0} { return $nets }
    return [lreplace $nets $i $i shield INN shield]
}

proc drop {net x y ytrack} {
    vwire metal2 $x $y $ytrack
    via via2 $x $ytrack
    lappend ::tracks [list $net $ytrack $x]
}

# ----------------------------------------------------------------------------
# OTA and switches
# ----------------------------------------------------------------------------

# Every dummy has its gate, source and drain on one net, so that it is off
# and LVS drops it.

# second-stage source: sixteen stacks of three, alternate ends on OUT, as
# two halves side by side
set contacts {VSS VSS}
foreach end {OUT VSS OUT VSS OUT VSS OUT VSS} { lappend contacts - - $end }
lappend contacts VSS
set source [list sg13_lv_nmos 3 0.5 $contacts [concat VSS [lrepeat 24 VBN_C] VSS] VSS]
set y [line 0 [list $source $source]]

# PMOS sources interdigitated by drain pairs, A B A B B A, first under the
# input pair; the NMOS cascodes; the mirror stacks as two half-width stacks
# each, A B B A, with their inner nodes wired so that the halves merge
set y [line $y {
    {sg13_lv_pmos 9.15 0.5 {VDD VDD F1 VDD F2 VDD F1 VDD F2 VDD F2 VDD F1 VDD VDD}
                        {VDD VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VDD}  VDD}
    {sg13_lv_nmos 6 0.35  {N1 N1 D1 N1 N1}             {N1 VCN VCN N1}             VSS}
    {sg13_lv_nmos 6 0.35  {CMP CMP D2 CMP CMP}         {CMP VCN VCN CMP}           VSS}
    {sg13_lv_nmos 1 0.5   {N1 N1 K1b K1a VSS K2a K2b CMP K2b K2a VSS K1a K1b N1 N1}
                          {N1 D1 D1 D1 D1 D1 D1 D1 D1 D1 D1 D1 D1 N1}                  VSS}
}]

# input pair as A A B B B B A A, first in its line so that INN stays short;
# the PMOS cascodes and the second-stage device; the tail
set contacts {VDD VDD}
foreach i [range 8] { lappend contacts OUT VDD }
lappend contacts VDD
set y [line $y [list \
    {sg13_lv_nmos 5 1 {TAIL TAIL F1 TAIL F2 TAIL F2 TAIL F1 TAIL TAIL}
                      {TAIL INN INN VCM VCM VCM VCM INN INN TAIL}       VSS} \
    {sg13_lv_pmos 10 0.35 {F1 F1 D1 F1 F1}  {F1 VCP VCP F1}  VDD} \
    {sg13_lv_pmos 10 0.35 {F2 F2 D2 F2 F2}  {F2 VCP VCP F2}  VDD} \
    [list sg13_lv_pmos 10 0.35 $contacts [concat VDD [lrepeat 16 D2] VDD] VDD] \
    {sg13_lv_nmos 4 1 {VSS VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL TAIL}
                      {VSS VBN VBN VBN VBN VBN VBN VBN VBN VBN TAIL}    VSS}]]
set ota $right

# S_AZ and its dummy first, next to the bank and the array. They are the only
# 1.2 V switches, drawn without thick oxide, and their PMOS wells sit on VDD
# with two hv NMOS between them and the first VDDPIX well, well past the 1.8
# um that wells of different nets need. OUT leaves every switch upwards, so
# that no OUT stub runs beside an INN stub or crosses INN's track. The two
# gates on each of CXP, CFC and CCP share that node's diffusion as two
# fingers, which keeps the line within the array's width. The gain-select
# gates come before S_REF, so that CFC's track runs between CFP's and
# VREF_OUT's and not beside a compensation node.
set y [line $y {
    {sg13_lv_nmos 0.5 0.13 {INN ^OUT}              {AZ}                  VSS}
    {sg13_lv_nmos 0.5 0.13 {INN INN}               {AZ_B}                VSS}
    {sg13_lv_pmos 8   0.13 {INN ^OUT INN ^OUT INN} {AZ_B AZ_B AZ_B AZ_B} VDD    stagger}
    {sg13_lv_pmos 8   0.13 {INN INN INN}           {AZ AZ}               VDD}
    {sg13_hv_nmos 4   0.6  {COLIN COLP}            {COL}                 VSS}
    {sg13_hv_nmos 8   0.6  {CFP CFC VREF_OUT}      {G2_B G2}             VSS}
    {sg13_hv_pmos 8   0.5  {CFP CFC VREF_OUT}      {G2 G2_B}             VDDPIX}
    {sg13_hv_nmos 8   0.6  {CFP VREF_OUT}          {REF}                 VSS}
    {sg13_hv_pmos 8   0.5  {VREF_OUT CFP}          {REF_B}               VDDPIX}
    {sg13_hv_nmos 8   0.6  {CFP ^OUT}              {FB}                  VSS}
    {sg13_hv_pmos 8   0.5  {^OUT CFP}              {FB_B}                VDDPIX}
    {sg13_hv_nmos 8   0.6  {CMP CXP ^OUT}          {CX CX_B}             VSS}
    {sg13_hv_pmos 8   0.5  {CMP CXP ^OUT}          {CX_B CX}             VDDPIX}
    {sg13_hv_nmos 8   0.6  {CMP CCP ^OUT}          {CCX_B CCX}           VSS}
    {sg13_hv_pmos 8   0.5  {CMP CCP ^OUT}          {CCX CCX_B}           VDDPIX}
}]

# ----------------------------------------------------------------------------
# Bank and inner spines
# ----------------------------------------------------------------------------

# The bottom-plate nets come first, with a VSS spine between Cin's and Cf's,
# then INN between two VSS spines, so that no control spine runs beside INN
# and the plate straps reach their spines without crossing it. VSS- and VSS~
# are shields, tied to VSS at their ends. The capacitor nets and the ports
# follow.
set ports {COLIN OUT VCM VREF_OUT AZ AZ_B REF REF_B FB FB_B COL CX CX_B G2 G2_B CCX CCX_B VBN VBN_C
           VBP VCP VCN VDD VDDPIX VSS}
set bank [concat {COLP VSS- CFP CFC VSS INN VSS~ CMP CXP CCP} [lrange $ports 0 end-1]]
foreach net $bank k [range [llength $bank]] { dict set spines $net [expr {-1.0 - $track * $k}] }
proc spine {net} { return [dict get $::spines $net] }

# A net of one channel is joined by its track alone. The other inner nodes of
# the OTA get their spine at the middle of their own stubs, so that the
# folded and second-stage nodes carry no wire out to the bank.
set local {}
set inner {}
foreach t $tracks {
    set net [lindex $t 0]
    if {$net in $bank || $net in $local || $net in $inner} continue
    set xs {}
    set ys {}
    foreach u $tracks {
        if {[lindex $u 0] ne $net} continue
        lappend xs [lindex $u 2]
        if {[lindex $u 1] ni $ys} { lappend ys [lindex $u 1] }
    }
    if {[llength $ys] == 1} { lappend local $net; continue }
    set xs [lsort -real $xs]
    set x  [lindex $xs [expr {[llength $xs] / 2}]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set placed 0
    while {!$placed} {
        set placed 1
        foreach other $inner {
            lassign [dict get $extent $other] ox oy1 oy2
            if {abs($ox - $x) < 0.7 && $oy1 <= $y2 + 0.5 && $y1 <= $oy2 + 0.5} {
                set x [expr {$x + 0.7}]
                set placed 0
            }
        }
    }
    lappend inner $net
    dict set extent $net [list $x $y1 $y2]
    dict set spines $net $x
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

# 4 x 6 units of 125 fF over the lines. Cin (A), fixed Cf (B) and
# switched Cf (C) sit in the middle 2 x 4 as A B C A over A C B A, so each
# has the centre as centroid. The top plates meet a TopMetal1 spine in the
# gap between the rows, each through the same stub, so INN sees the same
# wiring per unit. Dummies have both plates on a Metal5 ring at VSS.
#
# Each unit has a Metal3 strap of its own, so Cin has twice the straps of
# either Cf part. The straps keep to the side of their row away from INN's
# spine, and the second row mirrors the first. The two outer straps of a row
# take the most coupling to INN in the extraction, so they are Cin's, which
# leaves A, B and C the same coupling per unit. A VSS strap inside each keeps
# Cin's straps off Cf's.
#
# The ring starts 0.5 um above the switches, so the dummy row lies over their
# gate channel, which holds nothing above Metal3 and stays clear of the first
# row's straps. The channel then costs no height.
set unit    [magic::gencell_makecell sg13g2::cap_cmim w 9.08 l 9.08]
set plate   5.14
set contact 4.34
set pitchx  11.0
set pitchy  10.9
set midgap  3.4
set ringoff 1.2
set xa      [expr {1.5 + $ringoff + $plate}]
set ya      [expr {$ceiling + 1.0 + $ringoff + $plate}]
set pattern {{D D D D D D} {D A B C A D} {D A C B A D} {D D D D D D}}

proc rowy {row} {
    set y [expr {$::ya + $row * $::pitchy}]
    if {$row >= 2} { set y [expr {$y + $::midgap - ($::pitchy - 2 * $::plate)}] }
    return $y
}
set ymid [expr {([rowy 1] + [rowy 2]) / 2.0}]

set straps  {{} {- -2.5 -1.3 -0.7 0.5 -} {- 2.5 1.3 0.7 -0.5 -}}
set shields {{} {-1.9 -0.1} {1.9 0.1}}
proc strapy {row col} { return [expr {[rowy $row] + [lindex $::straps $row $col]}] }

foreach row [range 4] {
    foreach col [range 6] {
        set x [expr {$xa + $col * $pitchx}]
        set y [rowy $row]
        box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $unit child 0 0
        set kind [lindex $pattern $row $col]
        if {$kind eq "D"} {
            set dx [expr {$col == 0 ? -1 : ($col == 5 ? 1 : 0)}]
            set dy [expr {$dx != 0 ? 0 : ($row == 0 ? -1 : 1)}]
            set tx [expr {$x + ($plate + $ringoff) * $dx}]
            set ty [expr {$y + ($plate + $ringoff) * $dy}]
            foreach layer {metal5 metal6} {
                rect $layer [expr {min($x,$tx)-0.82}] [expr {min($y,$ty)-0.82}] \
                            [expr {max($x,$tx)+0.82}] [expr {max($y,$ty)+0.82}]
            }
            topvia $tx $ty
        } else {
            set ys [strapy $row $col]
            foreach dx {-2.0 0.0 2.0} {
                via via3 [expr {$x + $dx}] $ys
                via via4 [expr {$x + $dx}] $ys
                square metal4 [expr {$x + $dx}] $ys 0.2
            }
            rect metal6 [expr {$x-$contact}] [expr {min($y-$contact,$ymid)}] \
                        [expr {$x+$contact}] [expr {max($y+$contact,$ymid)}]
        }
    }
}

# dummy ring to VSS
lassign [list [expr {$xa - $plate - $ringoff}] [expr {[rowy 0] - $plate - $ringoff}] \
    [expr {$xa + 5 * $pitchx + $plate + $ringoff}] [expr {[rowy 3] + $plate + $ringoff}]] rx1 ry1 rx2 ry2
hwire metal5 $ry1 $rx1 $rx2 1.0
hwire metal5 $ry2 $rx1 $rx2 1.0
vwire metal5 $rx1 $ry1 $ry2 1.0
vwire metal5 $rx2 $ry1 $ry2 1.0

# INN spine between the rows, from ring to ring
hwire metal6 $ymid $rx1 $rx2 1.64

# Narrow Metal3 straps out under the left dummies to their spines. A strap
# passes under the other nets' plates, and Metal3 keeps that coupling from
# Cin's plates to Cf's to a few femtofarads. The VSS straps rise to the ring.
foreach row {1 2} {
    foreach col {1 2 3 4} {
        set net [dict get {A COLP B CFP C CFC} [lindex $pattern $row $col]]
        set ys  [strapy $row $col]
        hwire metal3 $ys [spine $net] [expr {$xa + 4 * $pitchx + 2.0}]
        via via3 [spine $net] $ys
        lappend plates [list $net $ys]
    }
    foreach sy [lindex $shields $row] {
        set ys [expr {[rowy $row] + $sy}]
        hwire metal3 $ys [spine COLP] [expr {$xa + 4 * $pitchx + 2.0}]
        via via3 $rx1 $ys
        via via4 $rx1 $ys
        square metal4 $rx1 $ys 0.2
    }
}

# VSS ring to its spine, below the straps
hwire metal5 $ry1 [spine VSS] $rx1 1.0
via via4 [spine VSS] $ry1
lappend plates [list VSS $ry1]

# INN up from its spine to TopMetal1 at the rows' gap, over a VSS Metal5
# patch that keeps it off the plate spines. The patch starts 0.24 um from
# INN's TopVia1 pad, the kit's Metal5 space beside a line wider than 0.39 um
# (M5.e), and so leaves the outer 10 nm of CFC's spine uncovered.
set xinn [spine INN]
vwire metal4 $xinn $ymid [expr {$ymid + 0.3}] 0.3
via via4 $xinn $ymid
topvia $xinn $ymid
hwire metal6 $ymid $xinn $rx1 1.64
rect metal5 [expr {$xinn + 0.82 + 0.24}] [expr {$ymid - 1.3}] $rx1 [expr {$ymid + 1.3}]
lappend plates [list INN $ymid]

# the inner shield spine runs on past INN's top
lappend plates [list VSS [expr {$ymid + 1.5}]]

# ----------------------------------------------------------------------------
# Cc, Cx and Ccx
# ----------------------------------------------------------------------------

# Over the first two lines, with their bottom plates on OUT shielding the top
# plates from the tracks below. Each plate leaves on Metal5 to its spine.
proc mim {x y size top bottom yb yt} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    set edge [expr {$x - $size / 2.0 - 0.6}]
    hwire metal5 $yb [expr {$edge + 0.5}] [spine $bottom] 0.5
    via via4 [spine $bottom] $yb
    lappend ::plates [list $bottom $yb]
    rect metal6 [expr {$edge - 2.0}] [expr {$yt - 0.82}] [expr {$x}] [expr {$yt + 0.82}]
    topvia [expr {$edge - 2.0}] $yt
    hwire metal5 $yt [expr {$edge - 2.0}] [spine $top] 0.5
    via via4 [spine $top] $yt
    lappend ::plates [list $top $yt]
}

# Ccx, Cx and Cc stand in rising height from the left edge, where Ccx's top
# plate via sits. Each one's leads pass over the plates to its left, and a
# plate rises where its top lead would leave its TopMetal1. The sizes of Cc
# and Ccx are set here alone.
set cc     13.05
set ccx    13.05
set yccx   [expr {1.0 + $ccx / 2.0}]
set cxlead [expr {2 * $yccx + 0.45}]
set ycx    [expr {max(8.0, $cxlead - 6.0)}]
set cclead [expr {max(17.0, $cxlead + 2.75, $ycx + 8.5)}]
set ycc    [expr {max(12.0, $cclead + 2.25 - $cc / 2.0)}]
mim [expr {3.9 + $ccx / 2.0}] $yccx $ccx CCP OUT [expr {$yccx - 2.5}] [expr {$yccx + 2.5}]
mim [expr {$ota - 34.0}] $ycx 14.0 CXP OUT $cxlead [expr {$cxlead + 1.4}]
mim [expr {$ota - 10.5}] $ycc $cc CMP OUT $cclead [expr {$cclead + 2.6}]

# ----------------------------------------------------------------------------
# Spines and ports
# ----------------------------------------------------------------------------

# tracks of one-channel nets stay in their line
foreach net $local {
    set xs {}
    foreach t $tracks { if {[lindex $t 0] eq $net} { lappend xs [lindex $t 2]; set ty [lindex $t 1] } }
    hwire metal3 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# The shield spines reach past the nets they shield: VSS- over the whole
# span of COLP, CFP and CFC, tied to the ring's lead to VSS, and VSS~ from
# below INN's lowest track, where a Metal3 tie joins it to VSS, to past INN's
# top.
set ys {}
foreach t [concat $tracks $plates] { if {[lindex $t 0] in {COLP CFP CFC}} { lappend ys [lindex $t 1] } }
lappend plates [list VSS- [expr {[tcl::mathfunc::min {*}$ys] - $track}]] \
               [list VSS- [expr {[tcl::mathfunc::max {*}$ys] + $track}]]
via via4 [spine VSS-] $ry1

set ys {}
foreach t $tracks { if {[lindex $t 0] eq "INN"} { lappend ys [lindex $t 1] } }
set ylow [expr {[tcl::mathfunc::min {*}$ys] - $track}]
hwire metal3 $ylow [spine VSS] [spine VSS~]
via via3 [spine VSS] $ylow
via via3 [spine VSS~] $ylow
lappend plates [list VSS~ $ylow] [list VSS~ [expr {$ymid + 1.5}]]

foreach net [concat $bank $inner] {
    set sx [spine $net]
    set ys {}
    foreach t $tracks {
        lassign $t n ty tx
        if {$n ne $net} continue
        hwire metal3 $ty $tx $sx
        via via3 $sx $ty
        lappend ys $ty
    }
    foreach t $plates { if {[lindex $t 0] eq $net} { lappend ys [lindex $t 1] } }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
    vwire metal4 $sx $y1 $y2 0.3
    if {$net in $ports} {
        pin $net metal4 $sx $y2
    } elseif {$net in {INN CFP CFC COLP}} {
        box [snap [expr {$sx-0.15}]]um [snap [expr {$y2-0.15}]]um [snap [expr {$sx+0.15}]]um [snap [expr {$y2+0.15}]]um
        label $net c metal4
    }
}

finish sc_core
