* ----------------------------------------------------------------------------
* linearity.sp    sampling stage over five column swings
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Column from a source through 2 kOhm and 2 pF: the reset level, and each
* row's signal level from its select edge to the pixel reset edge. Rows start at
* 15 ns and last 250 ns; the first held row only sets the starting state.
* ----------------------------------------------------------------------------

.param dark = {vddpix < 3.1 ? 1.0 : (vddpix < 3.5 ? 1.25 : 1.4)}
.param swing1 = 0.3   swing2 = 0      swing3 = 0.125
.param swing4 = 0.25  swing5 = 0.375  swing6 = 0.5

vcolumn  column_src 0 pwl(0 {dark}
+   285n {dark}   286n {dark-swing1}   365n {dark-swing1}   366n {dark}
+   535n {dark}   536n {dark-swing2}   615n {dark-swing2}   616n {dark}
+   785n {dark}   786n {dark-swing3}   865n {dark-swing3}   866n {dark}
+  1035n {dark}  1036n {dark-swing4}  1115n {dark-swing4}  1116n {dark}
+  1285n {dark}  1286n {dark-swing5}  1365n {dark-swing5}  1366n {dark}
+  1535n {dark}  1536n {dark-swing6}  1615n {dark-swing6}  1616n {dark})
rcolumn  column_src column 2k
ccolumn  column vss 2p

vtest    test_mode 0 0
vgain    gain_2x 0 0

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
save clk hold out column d_az d_col
tran 100p 1770n

let az = v(d_az)
let col = v(d_col)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata linearity.txt clk az col hold out column
.endc

.end
