* ----------------------------------------------------------------------------
* channel_2x.sp    whole channel in the gain of two, half-scale read
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include ../spice/channel.spice
.include photodiode.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Exposure between the priming row's reset and the read row's SHS
* ----------------------------------------------------------------------------

.param exposure_start = 150n
.param exposure_width = 100n
* Half the full-scale charge: a column swing of about 0.25 V, which the gain
* of two makes a 0.5 V output step
.param exposure_current = 58n

xpd      pd vss photodiode
iexpose  pd vss pulse(0 {exposure_current} {exposure_start} 1n 1n {exposure_width} 1)

vtest    test_mode 0 0
vgain    gain_2x   0 {vdd}

* ----------------------------------------------------------------------------
* Channel and ADC sampling load
* ----------------------------------------------------------------------------

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl clk rst_n test_mode gain_2x pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
save clk hold out pd vref_out xchannel.column xchannel.d_az xchannel.d_col xchannel.d_ccx
tran 20p 520n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let ccx = v(xchannel.d_ccx)
let column = v(xchannel.column)
let vref = v(vref_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata channel.txt clk az col ccx hold out column pd vref
.endc

.end
