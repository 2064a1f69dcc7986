# ----------------------------------------------------------------------------
# col_sink.tcl    column current sink layout, drawn in Magic batch
# ----------------------------------------------------------------------------

source layout/paint.tcl

set w     4.0
set l     0.6
set nf    32
set pitch [expr {$l + 0.38}]

load col_sink
select top cell

# ----------------------------------------------------------------------------
# Device line
# ----------------------------------------------------------------------------

# One diffusion: a dummy at each end and ten stacks of three between them,
# turned about so that their ends fall alternately on COL and VSS. The inner
# nodes of a stack keep their contacts and stay unwired.
set contacts {VSS VSS}
foreach stack [range 10] { lappend contacts - - [expr {$stack % 2 ? "VSS" : "COL"}] }
lappend contacts VSS

set device [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf \
    guard 1 viasrc 0 viadrn 0 viagate 0]
box 0um 0um 0um 0um
getcell $device child 0 0

# guard ring centre lines and outer edge of the generated device
set ringx [expr {$nf * $pitch / 2.0 + 0.51}]
set ringy [expr {$w / 2.0 + 0.59}]
set gy    [expr {$w / 2.0 + 0.22}]
set half  [expr {$w / 2.0 + 1.05}]

set yvb  [expr {$half + 0.6}]
set ycol [expr {-$half - 0.6}]
set yvss [expr {-$half - 1.4}]

# ----------------------------------------------------------------------------
# Sources and drains
# ----------------------------------------------------------------------------

foreach net $contacts i [range [expr {$nf + 1}]] {
    if {$net eq "-"} continue
    set x [expr {($i - $nf / 2.0) * $pitch}]
    set y [expr {$net eq "COL" ? $ycol : $yvss}]
    via via1 $x 0
    vwire metal2 $x 0 $y
    via via2 $x $y
}

# outer contacts to the guard ring
foreach side {-1 1} {
    rect metal1 [expr {$side * $ringx}] -0.15 [expr {$side * $nf * $pitch / 2.0}] 0.15
}

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# The kit's poly contact pads are below the Metal1 minimum area, so every pad
# is widened. The upper pads of the thirty stack fingers share one strip.
foreach i [range $nf] {
    set x [expr {($i - ($nf - 1) / 2.0) * $pitch}]
    foreach y [list $gy -$gy] {
        rect metal1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
    }
}

set first [expr {(1 - ($nf - 1) / 2.0) * $pitch}]
rect metal1 [expr {$first - 0.28}] [expr {$gy - 0.105}] [expr {-$first + 0.28}] [expr {$gy + 0.105}]

foreach stack [range 10] {
    set x [expr {$first + (3 * $stack + 1) * $pitch}]
    square metal2 $x $gy 0.15
    square via1   $x $gy 0.1
    vwire metal2 $x $gy $yvb
    via via2 $x $yvb
}

# dummy gates down to the ring through their lower poly contacts
foreach side {-1 1} {
    set x [expr {$side * ($nf - 1) / 2.0 * $pitch}]
    rect metal1 [expr {$x - 0.28}] [expr {-$ringy}] [expr {$x + 0.28}] [expr {-$gy}]
}

# ----------------------------------------------------------------------------
# Rails and ports
# ----------------------------------------------------------------------------

foreach y [list $ycol $yvb $yvss] { hwire metal3 $y -$ringx $ringx }

pin COL    metal3 -$ringx $ycol
pin VB_COL metal3 -$ringx $yvb
pin VSS    metal3 -$ringx $yvss

finish col_sink
