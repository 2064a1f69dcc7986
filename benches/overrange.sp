* ----------------------------------------------------------------------------
* overrange.sp    dark reads after dark, overranged and full-scale rows
* ----------------------------------------------------------------------------

.include ../spice/sequencer.spice
.include ../spice/sc_core.spice
.include ../spice/channel.spice
.include photodiode.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Rows from 15 ns, 250 ns each: priming, dark, bright, dark, full scale, dark
* ----------------------------------------------------------------------------

* Each exposure lies in the SHS of its own row, from 1 ns after the row
* starts to 20 ns later, so that the dark read before it is held until HOLD
* falls and the column has settled by the S_AZ break. Each carries the
* charge of a 100 ns pulse: 560 nA takes the photodiode to about 0 V, and
* 116 nA is the channel bench's full scale (a 0.5 V output step).
.param exposure_width = 19n
.param scale          = {101n / (exposure_width + 1n)}
.param bright_current = {560n * scale}
.param full_current   = {116n * scale}
.param bright_start   = 516n
.param full_start     = 1016n

xpd      pd vss photodiode
ibright  pd vss pulse(0 {bright_current} {bright_start} 1n 1n {exposure_width} 1)
ifull    pd vss pulse(0 {full_current}   {full_start}   1n 1n {exposure_width} 1)

vtest    test_mode 0 0
vgain    gain_2x 0 0

* ----------------------------------------------------------------------------
* Channel and ADC sampling load
* ----------------------------------------------------------------------------

xchannel vdd vddpix vss iref vcm vref_out vrst vth vtl clk rst_n test_mode gain_2x pd out hold channel
cadc     out vss 1p

.control
set num_threads=1
save clk hold out pd xchannel.d_az xchannel.d_col

* Only settled held values are read, so the step limit is 100 ps rather
* than the 20 ps of the settling benches.
tran 100p 1520n

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata overrange.txt clk az col hold out pd
.endc

.end
