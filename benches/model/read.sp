model read: whole channel, priming row then one pixel read
* ----------------------------------------------------------------------------
* read.sp    one transistor read of the channel
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/stimulus.spice

* Exposure between the priming row's reset and the read row's SHS: full
* scale as in the channel bench for a 1x read, half of it for a 2x read.
.param exposure_current = $EXPOSURE_CURRENT

xpd      pd vss photodiode
iexpose  pd vss pulse(0 {exposure_current} 150n 1n 1n 100n 1)

vtest    test_mode 0 0
vgain    gain_2x 0 $GAIN_2X_V

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl clk rst_n test_mode gain_2x pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
* Only settled outputs are read here: a 100 ps step moves them by 0.01 mV
* against 20 ps and takes a third of the time.
save clk hold out pd vref_out xchannel.column xchannel.d_az xchannel.d_col
tran 100p 520n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let column = v(xchannel.column)
let vref = v(vref_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata $TABLE clk az col hold out column pd vref
.endc

.end
