model ota: OTA DC gain at the ends of the output range, and slew rate
* ----------------------------------------------------------------------------
* ota.sp    OTA gain at 0.3 V and 0.8 V output, slew rate
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vvdd     vdd     0  {vdd}
vvddpix  vddpix  0  {vddpix}
vvcm     vcm     0  0.65
iref     iref    0  10u
xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd 0  bias_tree

* ----------------------------------------------------------------------------
* DC gain: inverting loop of two equal rhigh resistors
* ----------------------------------------------------------------------------

xgain    vcm inn out vbn vbn_c vbp vcp vcn cmp vdd 0     ota2s
cload    out     0  1p
vdrive   drive   0  dc 0.65 ac 1
xr1      drive inn 0  rhigh  w=0.5u  l=340u  m=1  b=0
xr2      inn out 0    rhigh  w=0.5u  l=340u  m=1  b=0

* ----------------------------------------------------------------------------
* Slew: unity-gain follower on the transfer's load
* ----------------------------------------------------------------------------
* 1 pF of ADC sampling capacitor and about 0.25 pF through Cf; the step
* comes through the reference buffer's 50 Ohm.

vstep    step_src 0 pulse(0.3 0.8 20n 0.2n 0.2n 60n 200n)
rstep    step_src step 50
xslew    step slew_out slew_out vbn vbn_c vbp vcp vcn slew_cmp vdd 0  ota2s
cslew    slew_out 0 1.25p

.control
set num_threads=1

* Each end is reached by two corrections of the drive
foreach level 0.3 0.8
  let drive = 1.3 - $level
  alter vdrive dc = drive
  op
  let drive = drive + (v(out) - $level)
  alter vdrive dc = drive
  op
  let drive = drive + (v(out) - $level)
  alter vdrive dc = drive
  op
  let missed = abs(v(out) - $level)
  echo "level_error_v = $&missed"
  ac lin 1 1 1
  let gain_db = 20 * log10(mag(v(out) / (v(inn) - v(vcm))))
  echo "gain_db = $&gain_db"
end

tran 50p 160n
let slope = deriv(v(slew_out)) * 1e-6
meas tran slew_rise_v_per_us max slope from=15n to=75n
meas tran slew_least_v_per_us min slope from=75n to=160n
let slew_fall_v_per_us = -slew_least_v_per_us
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc

.end
