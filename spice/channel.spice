* ----------------------------------------------------------------------------
* channel.spice    one Wenra column from pixel to held output
* ----------------------------------------------------------------------------

* Decks include sequencer.spice and sc_core.spice beside this file, so that
* a bench can take the drawn core in place of sc_core.spice.

.subckt channel VDD VDDPIX VSS IREF VCM VREF_OUT VRST VTH VTL CLK RST_N TEST_MODE GAIN_2X PD
+ OUT HOLD

* ----------------------------------------------------------------------------
* Sequencer and switch drivers
* ----------------------------------------------------------------------------

xsequencer CLK RST_N TEST_MODE GAIN_2X
+          d_cx d_az d_ref d_fb d_col d_rst d_sel d_rep d_hi d_lo d_g2 d_ccx HOLD VDD VSS
+          sequencer

xdrv_cx   d_cx  in_cx  inb_cx  VDD VSS phase_driver
xdrv_az   d_az  in_az  inb_az  VDD VSS phase_driver
xdrv_ref  d_ref in_ref inb_ref VDD VSS phase_driver
xdrv_fb   d_fb  in_fb  inb_fb  VDD VSS phase_driver
xdrv_col  d_col in_col inb_col VDD VSS phase_driver
xdrv_rst  d_rst in_rst inb_rst VDD VSS phase_driver
xdrv_sel  d_sel in_sel inb_sel VDD VSS phase_driver
xdrv_rep  d_rep in_rep inb_rep VDD VSS phase_driver
xdrv_hi   d_hi  in_hi  inb_hi  VDD VSS phase_driver
xdrv_lo   d_lo  in_lo  inb_lo  VDD VSS phase_driver
xdrv_g2   d_g2  in_g2  inb_g2  VDD VSS phase_driver
xdrv_ccx  d_ccx in_ccx inb_ccx VDD VSS phase_driver

xls_cx    in_cx  inb_cx  cx     cx_b     VDDPIX VDD VSS level_shifter
xls_ref   in_ref inb_ref ref    ref_b    VDDPIX VDD VSS level_shifter
xls_fb    in_fb  inb_fb  fb     fb_b     VDDPIX VDD VSS level_shifter
xls_col   in_col inb_col col    col_b    VDDPIX VDD VSS level_shifter
xls_rst   in_rst inb_rst rst    rst_b    VDDPIX VDD VSS level_shifter
xls_sel   in_sel inb_sel sel    sel_b    VDDPIX VDD VSS level_shifter
xls_rep   in_rep inb_rep rep    rep_b    VDDPIX VDD VSS level_shifter
xls_hi    in_hi  inb_hi  lvl_hi lvl_hi_b VDDPIX VDD VSS level_shifter
xls_lo    in_lo  inb_lo  lvl_lo lvl_lo_b VDDPIX VDD VSS level_shifter
xls_g2    in_g2  inb_g2  g2     g2_b     VDDPIX VDD VSS level_shifter
xls_ccx   in_ccx inb_ccx ccx    ccx_b    VDDPIX VDD VSS level_shifter

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

xpixel    PD rst_b sel COLUMN VRST VDDPIX VSS pixel3t
xtest     VTH VTL lvl_hi lvl_hi_b lvl_lo lvl_lo_b rep COLUMN VDDPIX VSS test_mux
xsink     COLUMN vb_col VSS col_sink
xbias     IREF vb_col vbn vbn_c vbp vcp vcn VDDPIX VDD VSS bias_tree

* estimated wire load of the column line
cwire_col COLUMN VSS 2p

* ----------------------------------------------------------------------------
* Sampling stage
* ----------------------------------------------------------------------------

xcore     COLUMN OUT VCM VREF_OUT in_az inb_az ref ref_b fb fb_b col cx cx_b g2 g2_b ccx ccx_b
+         vbn vbn_c vbp vcp vcn VDD VDDPIX VSS sc_core

.ends channel
