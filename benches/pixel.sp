* ----------------------------------------------------------------------------
* pixel.sp    pixel column levels, follower gain, reset feedthrough
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddpix vddpix 0  {vddpix}
vss    vss    0  0
vrst   vrst   0  2.5
* One bias tree for each column, because a column step kicks its sink's gate.
iref   iref   0  10u
irefr  irefr  0  10u
irefd  irefd  0  10u
xbias  iref  vb_col  vbn  vbn_c  vbp vcp vcn vddpix vdd vss bias_tree
xbiasr irefr vb_colr vbnr vbn_cr vbpr vcpr vcnr vddpix vdd vss bias_tree
xbiasd irefd vb_cold vbnd vbn_cd vbpd vcpd vcnd vddpix vdd vss bias_tree

* ----------------------------------------------------------------------------
* Row select and reset controls through drivers and shifters
* ----------------------------------------------------------------------------
* The bench starts in reset with the row selected, so the column has a defined start.
vcsel  csel   0  {vdd}
vcrst  crst   0  pwl(0 {vdd}  30n {vdd}  30.1n 0)
rsel   csel   dsel  1k
rrst   crst   drst  1k
xdsel  dsel insel insel_b vdd vss                    phase_driver
xdrst  drst inrst inrst_b vdd vss                    phase_driver
xlsel  insel insel_b sel sel_b vddpix vdd vss        level_shifter
xlrst  inrst inrst_b rst rst_b vddpix vdd vss        level_shifter

* ----------------------------------------------------------------------------
* Photodiode and light
* ----------------------------------------------------------------------------
.include photodiode.spice
xpd    pd  vss  photodiode
ilight pd  vss pwl(0 0  65n 0  65.1n 0.1u  75n 0.1u  75.1n 0  105n 0  105.1n 1.1u  115n 1.1u  115.1n 0)

* ----------------------------------------------------------------------------
* Test levels onto the replica, high then low
* ----------------------------------------------------------------------------
vvth   vth_src 0  2.52
vvtl   vtl_src 0  1.92
rvth   vth_src vth  50
rvtl   vtl_src vtl  50
vchi   chi    0  pwl(0 {vdd}  60n {vdd}  60.1n 0)
vclo   clo    0  pwl(0 0  65n 0  65.1n {vdd})
vcrep  crep   0  {vdd}
rhi    chi    dhi   1k
rlo    clo    dlo   1k
rrep   crep   drep  1k
xdhi   dhi inhi inhi_b vdd vss                       phase_driver
xdlo   dlo inlo inlo_b vdd vss                       phase_driver
xdrep  drep inrep inrep_b vdd vss                    phase_driver
xlhi   inhi inhi_b hi hi_b vddpix vdd vss            level_shifter
xllo   inlo inlo_b lo lo_b vddpix vdd vss            level_shifter
xlrep  inrep inrep_b rep rep_b vddpix vdd vss        level_shifter
xtm    vth vtl hi hi_b lo lo_b rep colrep vddpix vss test_mux
ccolr  colrep vss 2p
xsinkr colrep vb_colr vss                            col_sink

* ----------------------------------------------------------------------------
* Pixel on its column
* ----------------------------------------------------------------------------
xpix   pd rst_b sel col vrst vddpix vss              pixel3t
ccol   col  vss  2p
xsink  col vb_col vss                                col_sink

* ----------------------------------------------------------------------------
* Driven copy for the follower transfer
* ----------------------------------------------------------------------------
* Gate steps of 20 mV at the dark and full-scale photodiode levels.
vpddc  pddc   0  pwl(0 2.52  50n 2.52  50.1n 2.54  100n 2.54  100.1n 1.92  150n 1.92  150.1n 1.94)
xpixdc pddc vddpix vddpix coldc vrst vddpix vss      pixel3t
xsinkd coldc vb_cold vss                             col_sink

.option method=gear reltol=1e-4

.control
set num_threads=1
save pd col coldc colrep xtm.gate
tran 10p 200n

meas tran pd_before  find v(pd)   at=45n
meas tran pd_reset  find v(pd)    at=60n
meas tran col_dark  find v(col)   at=60n
meas tran pd_small  find v(pd)    at=100n
meas tran pd_light  find v(pd)    at=150n
meas tran col_light find v(col)   at=150n
meas tran col_a     find v(coldc) at=49.5n
meas tran col_b     find v(coldc) at=99.5n
meas tran col_c     find v(coldc) at=149.5n
meas tran col_d     find v(coldc) at=199.5n
meas tran rep_high  find v(colrep) at=55n
meas tran gate_on   find v(xtm.gate) at=59.5n
meas tran gate_off  find v(xtm.gate) at=64.5n
meas tran rep_low   find v(colrep) at=199.5n

* The junction's leakage discharges PD slowly, so its slope before the small
* exposure is taken out of the capacitance step.
let leak_slope  = (pd_before - pd_reset) / 15n
let feedthrough = (pd_before - 2.5) * 1e3
let c_pd        = 1e-15 / (pd_reset - pd_small - leak_slope * 40n) * 1e15
let gain_read   = (col_dark - col_light) / (pd_reset - pd_light)
let gain_dark   = (col_b - col_a) / 0.02
let gain_full   = (col_d - col_c) / 0.02
let col_full    = (col_c + col_d) / 2
let swing       = (col_a + col_b) / 2 - col_full
let rep_swing   = rep_high - rep_low
let injection   = (gate_off - gate_on) * 1e3

echo "pd_reset_v = $&pd_reset"
echo "feedthrough_mv = $&feedthrough"
echo "pd_cap_ff = $&c_pd"
echo "col_dark_v = $&col_dark"
echo "col_full_v = $&col_full"
echo "col_swing_v = $&swing"
echo "gain_dark = $&gain_dark"
echo "gain_full = $&gain_full"
echo "gain_read = $&gain_read"
echo "rep_swing_v = $&rep_swing"
echo "rep_injection_mv = $&injection"
.endc

.end
