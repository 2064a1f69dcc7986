* ----------------------------------------------------------------------------
* sequence.sp    tester's sequence: test row, then a dark pixel read
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include ../spice/channel.spice
.include photodiode.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Rows from 15 ns, 250 ns each: priming, test row, priming after test
* mode, dark pixel read
* ----------------------------------------------------------------------------

* The photodiode is never exposed.
xpd      pd vss photodiode

* test mode is sampled at row start, so it spans the start of the second row only
vtest    test_src 0 pwl(0 0 150n 0 150.1n {vdd} 450n {vdd} 450.1n 0)
rtest    test_src test_mode 50
vgain    gain_2x 0 0

* ----------------------------------------------------------------------------
* Channel and ADC sampling load
* ----------------------------------------------------------------------------

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl clk rst_n test_mode gain_2x pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
save clk hold out pd vref_out vth vtl xchannel.column xchannel.d_az xchannel.d_col
tran 20p 1020n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let column = v(xchannel.column)
let vref = v(vref_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sequence.txt clk az col hold out column pd vth vtl vref
.endc

.end
