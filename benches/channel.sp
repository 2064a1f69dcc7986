* ----------------------------------------------------------------------------
* channel.sp    whole channel, priming row then a full-scale pixel read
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
* Full scale for the DC gain range: the held step is 0.49 V at typical and
* 0.50 V at fast_cold, where the follower gain is highest, so the output
* stays at 0.30 V or above at every corner.
.param exposure_current = 116n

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
* The folded node F1 is read from the drawn core, where it keeps its
* schematic name as xota_f1.
save clk hold out pd vref_out xchannel.column xchannel.d_az xchannel.d_col xchannel.xcore.xota_f1
+    vdd vddpix vcm_src vref_src vrst_src vth_src vtl_src
+    vvdd#branch vvddpix#branch vvcm#branch vvref#branch vvrst#branch vvth#branch vvtl#branch
tran 20p 520n

* power over the read row, both supplies and the references
let supply_power = -(v(vdd)*i(vvdd) + v(vddpix)*i(vvddpix) + v(vcm_src)*i(vvcm)
+                    + v(vref_src)*i(vvref) + v(vrst_src)*i(vvrst) + v(vth_src)*i(vvth)
+                    + v(vtl_src)*i(vvtl))
meas tran power_w avg supply_power from=265n to=515n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

let az = v(xchannel.d_az)
let col = v(xchannel.d_col)
let column = v(xchannel.column)
let vref = v(vref_out)
let f1 = v(xchannel.xcore.xota_f1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata channel.txt clk az col hold out column pd vref f1
.endc

.end
