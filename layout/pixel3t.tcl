# ----------------------------------------------------------------------------
# pixel3t.tcl    3T pixel layout, drawn in Magic batch
# ----------------------------------------------------------------------------

source layout/paint.tcl

load pixel3t
select top cell

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set f [follower 0 0]
lassign [dict get $f gate]   gates   gy
lassign [dict get $f select] selects sy

# MRST in its own n-well over MSF, 0.62 um clear of the follower's
# diffusion, with the well tap on its left
set reset [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.15 l 0.5 nf 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0]
set r [place $reset 0.47 [expr {[dict get $f top] + 1.55}] {D S G}]
lassign [dict get $r D] dx dy
lassign [dict get $r S] rx ry
lassign [dict get $r G] rgx rgy

set xn [expr {$dx - 0.68}]
rect nwell [expr {$xn - 0.77}] [expr {$dy - 0.83}] [expr {$rx + 0.77}] [expr {$dy + 0.83}]
tap n $xn [expr {$dy - 0.14}] [expr {$dy + 0.14}]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Column lines run on Metal3 and row lines on Metal2 across the cell, so
# that pixels abut into an array. The cell's edges leave half of the 0.62 um
# between one pixel's n-well and the next pixel's follower on either side.
set left   [expr {$xn - 0.77}]
set right  [expr {[lindex [dict get $f tap] 0] + 0.5}]
set bottom [expr {[dict get $f top] - 4.0 - 0.31}]
set top    [expr {$dy + 0.83 + 0.31}]
set yrst   [expr {$dy + 0.6}]
set ycut   [expr {$dy - 0.5}]

# PD
rect metal1 [expr {$dx - 0.13}] $gy [expr {$dx + 0.13}] $dy

# SEL
hwire metal2 $sy [expr {$left + 0.15}] [expr {$right - 0.15}]
foreach x $selects { via via1 $x $sy }

# RST_B
via via1 $rgx [expr {$rgy + 0.05}]
vwire metal2 $rgx [expr {$rgy + 0.05}] $yrst 0.3
hwire metal2 $yrst [expr {$left + 0.15}] [expr {$right - 0.15}]

# VRST
rect metal1 [expr {$rx - 0.13}] $ycut [expr {$rx + 0.13}] $ry
stack $rx $ycut
vwire metal3 $rx [expr {$bottom + 0.1}] [expr {$top - 0.1}]

# VDDPIX, COL and VSS rails
lassign [follower_rails $f $xn $dy $bottom $top] cx tx

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin PD     metal1 $dx [expr {($gy + $dy) / 2}]
pin RST_B  metal2 [expr {$left + 0.15}] $yrst
pin SEL    metal2 [expr {$left + 0.15}] $sy
pin COL    metal3 $cx [expr {$top - 0.15}]
pin VRST   metal3 $rx [expr {$top - 0.15}]
pin VDDPIX metal3 $xn [expr {$top - 0.15}]
pin VSS    metal3 $tx [expr {$top - 0.15}]

finish pixel3t
