* ----------------------------------------------------------------------------
* testpath.sp    pixel read, test rows and dark read after test mode
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include ../spice/channel.spice
.include photodiode.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Rows from 15 ns, 250 ns each: priming, pixel read, test entry row, test
* zero row, test span row, priming after test mode, two dark pixel reads
* ----------------------------------------------------------------------------

.param exposure_start = 150n
.param exposure_width = 100n
.param exposure_current = 120n

xpd      pd vss photodiode
iexpose  pd vss pulse(0 {exposure_current} {exposure_start} 1n 1n {exposure_width} 1)

* test mode is sampled at row start, so it spans the starts of the third
* to fifth rows only
vtest    test_src 0 pwl(0 0 400n 0 400.1n {vdd} 1200n {vdd} 1200.1n 0)
rtest    test_src test_mode 50
vgain    gain_2x 0 0

* VTL equals VTH in the entry and zero rows and is VTH - 0.6 V in the span
* row. It steps in cycle 2 of the span row, after LVL_HI turns off and
* before LVL_LO turns on, so no test gate is on. The stimulus's own VTL
* source drives nothing here.
*
* The first test row after pixel mode holds a few tenths of a millivolt
* away from the next, so it is read but kept out of the gain. The zero and
* span rows then both follow a test row at the zero level.
vvtl_row vtl_row_src 0 pwl(0 {vth_level} 1027n {vth_level} 1028n {vtl_level})
rvtl_row vtl_row_src vtl_row 50

* ----------------------------------------------------------------------------
* Channel and ADC sampling load
* ----------------------------------------------------------------------------

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl_row clk rst_n test_mode gain_2x pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
save clk hold out pd vth vtl_row xchannel.d_az xchannel.d_col

* Only settled held values are read, so the step limit is 100 ps rather
* than the 20 ps of the settling benches.
tran 100p 2020n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let vtl = v(vtl_row)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testpath.txt clk az col hold out pd vth vtl
.endc

.end
