model transfer: sampling stage, a dark row and a full-scale row
* ----------------------------------------------------------------------------
* transfer.sp    held output of the sampling stage, dark and full scale
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/sequencer.spice
.include $ROOT/benches/stimulus.spice

* ----------------------------------------------------------------------------
* Column from a source through 2 kOhm and 2 pF
* ----------------------------------------------------------------------------
* Levels are the follower's at a 2.5 V photodiode and at full scale for the
* gain, 1.9 V in 1x and 2.2 V in 2x. The priming row (15 to 265 ns) sees the
* reset level, the next row is dark and the last one full scale, its signal
* level from the select edge to the pixel reset. A 2x run has GAIN_2X high
* from the start, so both judged rows are 2x.

.param column_reset = $COLUMN_RESET_V
.param column_swing = $COLUMN_SWING_V

vcolumn  column_src 0 pwl(0 {column_reset}
+   535n {column_reset}   536n {column_reset-column_swing}
+   615n {column_reset-column_swing}   616n {column_reset})
rcolumn  column_src column 2k
ccolumn  column vss 2p

vtest    test_mode 0 0
vgain    gain_2x 0 $GAIN_2X_V

* ----------------------------------------------------------------------------
* Sequencer, drivers and sampling stage
* ----------------------------------------------------------------------------

xsequencer clk rst_n test_mode gain_2x d_cx d_az d_ref d_fb d_col d_rst d_sel d_rep d_hi d_lo d_g2 d_ccx
+          hold vdd vss sequencer

xdrv_cx  d_cx  in_cx  inb_cx  vdd vss phase_driver
xdrv_az  d_az  in_az  inb_az  vdd vss phase_driver
xdrv_ref d_ref in_ref inb_ref vdd vss phase_driver
xdrv_fb  d_fb  in_fb  inb_fb  vdd vss phase_driver
xdrv_col d_col in_col inb_col vdd vss phase_driver
xdrv_g2  d_g2  in_g2  inb_g2  vdd vss phase_driver
xdrv_ccx d_ccx in_ccx inb_ccx vdd vss phase_driver
xls_cx   in_cx  inb_cx  cx  cx_b  vddpix vdd vss level_shifter
xls_ref  in_ref inb_ref ref ref_b vddpix vdd vss level_shifter
xls_fb   in_fb  inb_fb  fb  fb_b  vddpix vdd vss level_shifter
xls_col  in_col inb_col col col_b vddpix vdd vss level_shifter
xls_g2   in_g2  inb_g2  g2  g2_b  vddpix vdd vss level_shifter
xls_ccx  in_ccx inb_ccx ccx ccx_b vddpix vdd vss level_shifter

xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd vss bias_tree
xcore    column out vcm vref_out in_az inb_az ref ref_b fb fb_b col cx cx_b g2 g2_b ccx ccx_b
+        vbn vbn_c vbp vcp vcn vdd vddpix vss sc_core
cadc     out vss 1p

.control
set num_threads=1
* Only settled outputs are read here: a 100 ps step moves them by 0.01 mV
* against 20 ps and takes a third of the time.
save clk hold out column vref_out d_az d_col
tran 100p 770n

let az = v(d_az)
let col = v(d_col)
let vref = v(vref_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata $TABLE clk az col hold out column vref
.endc

.end
