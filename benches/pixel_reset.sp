pixel_reset: reset feedthrough onto the photodiode of the drawn pixel
* ----------------------------------------------------------------------------
* pixel_reset.sp    reset feedthrough of the drawn pixel
* ----------------------------------------------------------------------------

.include ../build/netlists/bias_tree.spice
.include ../build/netlists/col_sink.spice
.include ../build/netlists/level_shifter.spice
.include ../build/netlists/phase_driver.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddpix vddpix 0  {vddpix}
vss    vss    0  0
vrst   vrst   0  2.5
iref   iref   0  10u
xbias  iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd vss bias_tree

* ----------------------------------------------------------------------------
* Row select and reset through drivers and shifters
* ----------------------------------------------------------------------------
* The row stays selected, and reset releases at 30 ns.
vcsel  csel   0  {vdd}
vcrst  crst   0  pwl(0 {vdd}  30n {vdd}  30.1n 0)
rsel   csel   dsel  1k
rrst   crst   drst  1k
xdsel  dsel insel insel_b vdd vss                    phase_driver
xdrst  drst inrst inrst_b vdd vss                    phase_driver
xlsel  insel insel_b sel sel_b vddpix vdd vss        level_shifter
xlrst  inrst inrst_b rst rst_b vddpix vdd vss        level_shifter

* ----------------------------------------------------------------------------
* Pixel on its column, dark
* ----------------------------------------------------------------------------
xpd    pd  vss  photodiode
xpix   pd rst_b sel col vrst vddpix vss              pixel3t
ccol   col  vss  2p
xsink  col vb_col vss                                col_sink

.option method=gear reltol=1e-4

.control
set num_threads=1
save pd col rst_b
tran 10p 50n

* The shifter switches about 1 ns after the control edge, so PD at 30 ns is
* still the reset level.
meas tran pd_reset    find v(pd) at=30n
meas tran pd_released find v(pd) at=45n
let feedthrough = (pd_released - pd_reset) * 1e3

echo "pd_reset_v = $&pd_reset"
echo "feedthrough_mv = $&feedthrough"
.endc

.end
