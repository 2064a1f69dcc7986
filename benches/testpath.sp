* ----------------------------------------------------------------------------
* testpath.sp    pixel read, test read and dark read after test mode
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include ../spice/channel.spice
.include photodiode.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Rows from 15 ns, 250 ns each: priming, pixel read, test read, priming
* after test mode, dark pixel read
* ----------------------------------------------------------------------------

.param exposure_start = 150n
.param exposure_width = 100n
.param exposure_current = 120n

xpd      pd vss photodiode
iexpose  pd vss pulse(0 {exposure_current} {exposure_start} 1n 1n {exposure_width} 1)

* test mode is sampled at row start, so it spans the start of the third row only
vtest    test_src 0 pwl(0 0 400n 0 400.1n {vdd} 700n {vdd} 700.1n 0)
rtest    test_src test_mode 50

* ----------------------------------------------------------------------------
* Channel and ADC sampling load
* ----------------------------------------------------------------------------

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl clk rst_n test_mode pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
save clk hold out pd vref_out vth vtl xchannel.d_az xchannel.d_col
tran 20p 1270n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let vref = v(vref_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testpath.txt clk az col hold out pd vth vtl vref
.endc

.end
