# ----------------------------------------------------------------------------
# test_mux.tcl    test mux and replica follower layout, drawn in Magic batch
# ----------------------------------------------------------------------------

source layout/paint.tcl

load test_mux
select top cell

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set f [follower 0 0]
lassign [dict get $f gate]   gates   gy
lassign [dict get $f select] selects sy

# The two PMOS share one diffusion on their GATE contact, and so do the two
# NMOS. The PMOS sit in their own n-well over the replica MSF, the NMOS
# beside them over MSEL.
set yc [expr {[dict get $f top] + 2.4}]
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 0.5 nf 2 botc 0 \
    viasrc 0 viadrn 0 viagate 0]
set p [place $pmos 0 $yc {D0 S1 G0 G1}]
set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 0.6 nf 2 botc 0 \
    viasrc 0 viadrn 0 viagate 0]
set n [place $nmos 3.5 $yc {D0 S1 G0 G1}]

foreach side {p n} {
    lassign [dict get [set $side] D0] x0 yd
    lassign [dict get [set $side] S1] x1
    dict set contacts $side [list $x0 $x1 [expr {2 * $x1 - $x0}]]
    dict set pads     $side [list [lindex [dict get [set $side] G0] 0] \
                              [lindex [dict get [set $side] G1] 0]]
    set ypad [lindex [dict get [set $side] G0] 1]
}

set xn [expr {[lindex [dict get $contacts p] 0] - 0.68}]
rect nwell [expr {$xn - 0.77}] [expr {$yd - 0.83}] [expr {[lindex [dict get $contacts p] 2] + 0.77}] \
    [expr {$yd + 0.83}]
tap n $xn [expr {$yd - 0.14}] [expr {$yd + 0.14}]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

set left   [expr {$xn - 0.77}]
set right  [expr {[lindex [dict get $f tap] 0] + 0.5}]
set bottom [expr {[dict get $f top] - 4.0 - 0.31}]
set top    [expr {$yd + 0.83}]

# VTH and VTL on Metal2 tracks under the gates, GATE on Metal1 below them.
# The PMOS's GATE contact drops straight onto the replica MSF's gate bar.
set tracks [dict create VTH [expr {$yd - 0.5}] VTL [expr {$yd - 1.05}]]
set ygate  [expr {$yd - 1.6}]
foreach side {p n} {
    lassign [dict get $contacts $side] xhigh xgate xlow
    foreach x [list $xhigh $xlow] net {VTH VTL} {
        set y [dict get $tracks $net]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yd
        via via1 $x $y
    }
    set y [expr {$side eq "p" ? $gy : $ygate}]
    rect metal1 [expr {$xgate - 0.13}] $y [expr {$xgate + 0.13}] $yd
}
lassign [dict get $contacts p] xhigh xgate xlow
hwire metal2 [dict get $tracks VTH] $xhigh [expr {$right - 0.15}]
hwire metal2 [dict get $tracks VTL] $xlow  [expr {$right - 0.15}]
hwire metal1 $ygate $xgate [lindex [dict get $contacts n] 1] 0.26

# REP_SEL
hwire metal2 $sy [lindex $selects 0] [expr {$right - 0.15}]
foreach x $selects { via via1 $x $sy }

# level controls, one pad above each gate
foreach x [concat [dict get $pads p] [dict get $pads n]] {
    via via1 $x [expr {$ypad + 0.05}]
    vwire metal2 $x [expr {$ypad + 0.05}] [expr {$ypad + 0.25}] 0.3
}

# VDDPIX, COL and VSS rails
lassign [follower_rails $f $xn $yd $bottom $top] cx tx

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign [dict get $pads p] hib lob
lassign [dict get $pads n] hi lo
set ylevel [expr {$ypad + 0.15}]

pin VTH      metal2 [expr {$right - 0.15}] [dict get $tracks VTH]
pin VTL      metal2 [expr {$right - 0.15}] [dict get $tracks VTL]
pin LVL_HI   metal2 $hi  $ylevel
pin LVL_HI_B metal2 $hib $ylevel
pin LVL_LO   metal2 $lo  $ylevel
pin LVL_LO_B metal2 $lob $ylevel
pin REP_SEL  metal2 [expr {$right - 0.15}] $sy
pin COL      metal3 $cx [expr {$top - 0.15}]
pin VDDPIX   metal3 $xn [expr {$top - 0.15}]
pin VSS      metal3 $tx [expr {$top - 0.15}]

finish test_mux
