# ----------------------------------------------------------------------------
# paint.tcl    painting procedures shared by the block scripts
# ----------------------------------------------------------------------------

set grid 0.005

proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }

proc range {n} {
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r $i }
    return $r
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# one cut with 0.05 um of metal around it on both sides
array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                  via4 {metal4 metal5}}
proc via {name x y} {
    foreach layer $::metals($name) { square $layer $x $y 0.15 }
    square $name $x $y 0.1
}

# Metal1 to Metal3, the Metal2 pad long enough for its area rule
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    hwire metal2 $y [expr {$x - 0.1}] [expr {$x + 0.1}]
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    square metal5 $x $y 0.82
    square metal6 $x $y 0.82
    square via5   $x $y 0.31
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}

# port label on a square of the given metal
proc pin {net layer x y {half 0.15}} {
    square $layer $x $y $half
    box [snap [expr {$x-$half}]]um [snap [expr {$y-$half}]]um [snap [expr {$x+$half}]]um [snap [expr {$y+$half}]]um
    label $net c $layer
    port make
}

# substrate (p) or n-well (n) tap column on Metal1, centred on x
proc tap {kind x y1 y2} {
    lassign [dict get {p {hvpsd hvpsc} n {hvnsd hvnsc}} $kind] diffusion contact
    rect metal1     [expr {$x-0.13}] [expr {$y1-0.05}] [expr {$x+0.13}] [expr {$y2+0.05}]
    rect $diffusion [expr {$x-0.15}] [expr {$y1-0.07}] [expr {$x+0.15}] [expr {$y2+0.07}]
    rect $contact   [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2
}

# place a generator cell with its origin at x y; returns the positions of
# the named labels in the parent
proc place {cell x y labels} {
    set parent [cellname list window]
    load $cell
    set found {}
    foreach name $labels {
        findlabel $name
        lassign [box values] lx ly
        dict set found $name [list [expr {$x + $lx}] [expr {$y + $ly}]]
    }
    load $parent
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    select clear
    return $found
}

# ----------------------------------------------------------------------------
# Pixel follower
# ----------------------------------------------------------------------------

# MSF (two fingers, L 0.45 um) and MSEL (six fingers, L 0.6 um) in one
# 4 um diffusion, contacts SRC VDDPIX SRC COL SRC COL SRC COL SRC from the
# left, with the cells' origin at y and MSF's middle contact at x. The two
# generator cells overlap on the shared SRC contact. The pixel and the test
# mux draw their followers with this one procedure, so that the replica is
# the pixel's follower as drawn. Returns the gate bars and the points that
# the block wires to.
proc follower {x y} {
    # The generator centres its cell on the poly, not on the diffusion. Its
    # labels are read before the next cell is made, because findlabel finds
    # nothing in an older generated cell.
    set follow [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.45 nf 2 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
    set labels [place $follow $x $y {S1 G0}]
    set centre [expr {[lindex [dict get $labels S1] 1] - $y}]
    set gy     [lindex [dict get $labels G0] 1]
    set select [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.6 nf 6 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
    set xs [expr {$x + 0.83 + 3 * 0.98}]
    place $select $xs $y {}
    set y [expr {$y + $centre}]

    set contacts {}
    foreach i [range 3] { lappend contacts [expr {$x + ($i - 1) * 0.83}] }
    foreach i [range 6] { lappend contacts [expr {$xs + ($i - 2) * 0.98}] }
    set gates   [list [expr {$x - 0.415}] [expr {$x + 0.415}]]
    set selects {}
    foreach i [range 6] { lappend selects [expr {$xs + ($i - 2.5) * 0.98}] }

    # SRC strap above the middle, COL strap below it
    foreach cx $contacts net {SRC VDDPIX SRC COL SRC COL SRC COL SRC} {
        via via1 $cx [expr {$net eq "SRC" ? $y + 1.0 : $y - 1.0}]
    }
    hwire metal2 [expr {$y + 1.0}] [lindex $contacts 0] [lindex $contacts end]
    hwire metal2 [expr {$y - 1.0}] [lindex $contacts 3] [lindex $contacts 7]

    # gate bars over the contact pads, wide enough for Metal1's area rule
    foreach group [list $gates $selects] {
        rect metal1 [expr {[lindex $group 0] - 0.205}] [expr {$gy - 0.105}] \
                    [expr {[lindex $group end] + 0.205}] [expr {$gy + 0.105}]
    }

    set xt [expr {[lindex $contacts end] + 0.7}]
    tap p $xt [expr {$y - 1.9}] [expr {$y + 1.9}]

    return [dict create gate [list $gates $gy] select [list $selects $gy] \
        col [list [lindex $contacts 5] [expr {$y - 1.0}]] \
        drain [list [lindex $contacts 1] [expr {$y - 1.0}]] tap [list $xt $y] \
        top [expr {$y + 2.0}]]
}

# Metal3 rails of a follower from bottom to top: VDDPIX from its drain and
# the well tap at x ytap, COL and VSS. Returns the COL and VSS rails' x.
proc follower_rails {f x ytap bottom top} {
    lassign [dict get $f drain] fx fy
    hwire metal2 $fy $fx $x
    via via2 $x $fy
    stack $x $ytap
    lassign [dict get $f col] cx cy
    via via2 $cx $cy
    lassign [dict get $f tap] tx ty
    stack $tx $ty
    foreach rail [list $x $cx $tx] {
        vwire metal3 $rail [expr {$bottom + 0.1}] [expr {$top - 0.1}]
    }
    return [list $cx $tx]
}

# DRC count, GDS and LEF abstract of the top cell into build/layout
proc finish {cell} {
    file mkdir build/layout
    select top cell
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    gds write build/layout/$cell.gds
    lef write build/layout/$cell.lef -hide
    quit -noprompt
}
