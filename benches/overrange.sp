* ----------------------------------------------------------------------------
* overrange.sp    overranged pixel read, then a dark read in the next row
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include ../spice/channel.spice
.include photodiode.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Rows from 15 ns, 250 ns each: priming, bright pixel read, dark pixel read
* ----------------------------------------------------------------------------

* The exposure takes the photodiode from the reset level to about 0 V
* (-16 mV at typical), so the bright read samples a column at ground.
.param exposure_start = 150n
.param exposure_width = 100n
.param exposure_current = 560n

xpd      pd vss photodiode
iexpose  pd vss pulse(0 {exposure_current} {exposure_start} 1n 1n {exposure_width} 1)

vtest    test_mode 0 0
vgain    gain_2x 0 0

* ----------------------------------------------------------------------------
* Channel and ADC sampling load
* ----------------------------------------------------------------------------

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl clk rst_n test_mode gain_2x pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
save clk hold out pd vref_out xchannel.column xchannel.d_az xchannel.d_col
tran 100p 770n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let column = v(xchannel.column)
let vref = v(vref_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata overrange.txt clk az col hold out column pd vref
.endc

.end
