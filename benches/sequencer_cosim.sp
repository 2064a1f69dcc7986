sequencer_cosim smoke run of the co-simulated sequencer
* ----------------------------------------------------------------------------
* sequencer_cosim.sp    Icarus sequencer in ngspice, four rows
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------------
* Rows start on clock edges at 32.55 ns + k x 250 ns: reset is released at
* 21 ns and the synchroniser adds two edges. TEST_MODE rises in row 2 and
* falls in row 3, so row 3 is a test row and row 4 a priming row.

vdd       vdd       0 {vdd}
vclk      clk_src   0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
vrst_n    rst_src   0 pwl(0 0 21n 0 21.1n {vdd})
vmode     mode_src  0 pwl(0 0 650n 0 650.1n {vdd} 900n {vdd} 900.1n 0)
vgain     gain_2x   0 0

rclk      clk_src   clk       50
rrst_n    rst_src   rst_n     1k
rmode     mode_src  test_mode 1k

cclk      clk       0 5f
crst_n    rst_n     0 5f
cmode     test_mode 0 5f

* ----------------------------------------------------------------------------
* Sequencer and loads
* ----------------------------------------------------------------------------
* Each control is loaded with about one phase driver input.

xseq clk rst_n test_mode gain_2x cx az ref fb col pix_rst pix_sel rep_sel lvl_hi
+ lvl_lo g2 ccx hold vdd 0 sequencer

ccx       cx        0 10f
caz       az        0 10f
cref      ref       0 10f
cfb       fb        0 10f
ccol      col       0 10f
cpix_rst  pix_rst   0 10f
cpix_sel  pix_sel   0 10f
crep_sel  rep_sel   0 10f
clvl_hi   lvl_hi    0 10f
clvl_lo   lvl_lo    0 10f
cg2       g2        0 10f
cccx      ccx       0 10f
chold     hold      0 10f

* ----------------------------------------------------------------------------
* Edge times
* ----------------------------------------------------------------------------

.control
set num_threads=1
save az ref fb col pix_rst pix_sel rep_sel lvl_hi lvl_lo hold vdd
tran 20p 1100n

meas tran supply avg v(vdd) from=0 to=1100n
let mid = supply / 2
meas tran t_az_open    when v(az)=$&mid      fall=1
meas tran t_ref_open   when v(ref)=$&mid     fall=1
meas tran t_fb_close   when v(fb)=$&mid      rise=1
meas tran t_col_open   when v(col)=$&mid     fall=1
meas tran t_row1       when v(fb)=$&mid      fall=1
meas tran t_hold_first when v(hold)=$&mid    rise=1
meas tran t_hold_last  when v(hold)=$&mid    rise=2
meas tran t_rep_sel_on when v(rep_sel)=$&mid rise=1
meas tran t_test_rst   when v(pix_rst)=$&mid rise=4
meas tran t_lvl_hi_on  when v(lvl_hi)=$&mid  rise=1
meas tran t_pix_sel_on when v(pix_sel)=$&mid rise=2
meas tran hold_area    integ v(hold)         from=0 to=1100n

let az_open_ns      = t_az_open * 1e9
let az_to_ref_ns    = (t_ref_open - t_az_open) * 1e9
let ref_to_fb_ns    = (t_fb_close - t_ref_open) * 1e9
let fb_to_col_ns    = (t_col_open - t_fb_close) * 1e9
let row1_start_ns   = t_row1 * 1e9
let hold_first_ns   = t_hold_first * 1e9
let hold_last_ns    = t_hold_last * 1e9
let rep_sel_on_ns   = t_rep_sel_on * 1e9
let test_reset_ns   = t_test_rst * 1e9
let lvl_hi_on_ns    = t_lvl_hi_on * 1e9
let pix_sel_back_ns = t_pix_sel_on * 1e9
let hold_rows       = hold_area / (15n * supply)

echo "az_open_ns = $&az_open_ns"
echo "az_to_ref_ns = $&az_to_ref_ns"
echo "ref_to_fb_ns = $&ref_to_fb_ns"
echo "fb_to_col_ns = $&fb_to_col_ns"
echo "row1_start_ns = $&row1_start_ns"
echo "hold_first_ns = $&hold_first_ns"
echo "hold_last_ns = $&hold_last_ns"
echo "rep_sel_on_ns = $&rep_sel_on_ns"
echo "test_reset_ns = $&test_reset_ns"
echo "lvl_hi_on_ns = $&lvl_hi_on_ns"
echo "pix_sel_back_ns = $&pix_sel_back_ns"
echo "hold_rows = $&hold_rows"
.endc

.end
