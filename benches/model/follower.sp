model follower: pixel follower and column sink, DC
* ----------------------------------------------------------------------------
* follower.sp    column level against the photodiode level
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vvdd     vdd     0  {vdd}
vvddpix  vddpix  0  {vddpix}
vvrst    vrst    0  2.5
vvtl     vtl     0  1.92
iref     iref    0  10u
vpd      pd      0  2.5

* Row selected, reset off. The replica's gate sits on VTL with its select
* off, so no gate floats.
xpixel   pd vddpix vddpix column vrst vddpix 0                      pixel3t
xtest    vtl vtl 0 vddpix vddpix 0 0 column vddpix 0                 test_mux
xsink    column vb_col 0                                             col_sink
xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd 0              bias_tree

.control
set num_threads=1
dc vpd 1.7 2.6 0.01
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata follower.txt v(column)
.endc

.end
