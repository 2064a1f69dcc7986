* ----------------------------------------------------------------------------
* sequencer.spice    column sequencer under d_cosim with analog bridges
* ----------------------------------------------------------------------------

.subckt sequencer CLK RST_N TEST_MODE GAIN_2X CX AZ REF FB COL PIX_RST PIX_SEL
+ REP_SEL LVL_HI LVL_LO G2 CCX HOLD VDD VSS

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* One threshold at mid-supply: a band between in_low and in_high gives the
* clock an x state, and 0 -> x -> 1 is two rising edges in Verilog.

aclk  [CLK RST_N TEST_MODE GAIN_2X] [clk_d rst_n_d test_mode_d gain_2x_d] sequencer_in
.model sequencer_in adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 10p
+ fall_delay = 10p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The bracket's first node is the vector's most significant bit.

alogic [clk_d rst_n_d test_mode_d gain_2x_d]
+ [cx_n az_n ref_n fb_v col_v pix_rst_n pix_sel_v rep_sel_v lvl_hi_n lvl_lo_v g2_v ccx_v hold_v]
+ sequencer_logic
.model sequencer_logic d_cosim simulation = "ivlng" delay = 50p sim_args = ["$ROOT/build/rtl/column_sequencer.vvp"]

* d_cosim holds every output at zero until the logic first runs, which is
* after the operating point. The five outputs that are high in reset leave
* the wrapper inverted and are restored here, so the operating point sees
* the parked stage. The rest pass a buffer of the same delay.
ainv_cx      cx_n      cx_d      parked_output
ainv_az      az_n      az_d      parked_output
ainv_ref     ref_n     ref_d     parked_output
ainv_pix_rst pix_rst_n pix_rst_d parked_output
ainv_lvl_hi  lvl_hi_n  lvl_hi_d  parked_output
abuf_fb      fb_v      fb_d      plain_output
abuf_col     col_v     col_d     plain_output
abuf_pix_sel pix_sel_v pix_sel_d plain_output
abuf_rep_sel rep_sel_v rep_sel_d plain_output
abuf_lvl_lo  lvl_lo_v  lvl_lo_d  plain_output
abuf_g2      g2_v      g2_d      plain_output
abuf_ccx     ccx_v     ccx_d     plain_output
abuf_hold    hold_v    hold_d    plain_output
.model parked_output d_inverter rise_delay = 50p fall_delay = 50p
.model plain_output  d_buffer   rise_delay = 50p fall_delay = 50p

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

aout  [cx_d az_d ref_d fb_d col_d pix_rst_d pix_sel_d rep_sel_d lvl_hi_d lvl_lo_d g2_d ccx_d
+ hold_d]
+ [cx_a az_a ref_a fb_a col_a pix_rst_a pix_sel_a rep_sel_a lvl_hi_a lvl_lo_a g2_a ccx_a HOLD]
+ sequencer_out
.model sequencer_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ t_rise     = 100p
+ t_fall     = 100p

* ----------------------------------------------------------------------------
* Series resistors, 1 kOhm each
* ----------------------------------------------------------------------------

xr_cx      cx_a      CX      VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_az      az_a      AZ      VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_ref     ref_a     REF     VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_fb      fb_a      FB      VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_col     col_a     COL     VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_pix_rst pix_rst_a PIX_RST VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_pix_sel pix_sel_a PIX_SEL VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_rep_sel rep_sel_a REP_SEL VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_lvl_hi  lvl_hi_a  LVL_HI  VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_lvl_lo  lvl_lo_a  LVL_LO  VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_g2      g2_a      G2      VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
xr_ccx     ccx_a     CCX     VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0

.ends sequencer
