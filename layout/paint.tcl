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
