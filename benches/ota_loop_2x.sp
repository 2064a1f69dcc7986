ota_loop_2x: OTA loop gain in the gain of two, transfer and autozero
* ----------------------------------------------------------------------------
* ota_loop_2x.sp    OTA loop gain in the gain of two
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd      vdd      0   {vdd}
vddpix   vddpix   0   {vddpix}
vref     vref     0   0.8
vcolsrc  colsrc   0   1.0
vtarget  target   0   0.55

.include ../spice/sc_core.spice
.include ../build/netlists/bias_tree.spice

* ----------------------------------------------------------------------------
* Transfer configuration
* ----------------------------------------------------------------------------
* In 2x the C units sit on VREF_OUT, so the 1x bench's probe in the S_REF
* line would put them back into the feedback. S_FB closes the loop inside
* the core instead, and the loop gain is A beta from two copies: copy 1,
* driven at VCM, gives beta = v(inn) / v(out); copy 2, driven by a current
* into INN, gives the OTA's gain from INN, A = -v(out) / v(inn). The drive at
* VCM alone reads the INP side's gain, which passes no mirror, and gives
* 2.7 deg too much in 1x. Cc's switched part is out, as in a 2x transfer.
iref1    iref1    0   10u
xbias1   iref1 vbcol1 vbn1 vbnc1 vbp1 vcp1 vcn1 vddpix vdd 0 bias_tree
rcol1    colsrc   col1  3k
ccol1    col1     0     2p
vcmx     vcmx     0     dc 0.65 ac 1
xsc1     col1 out1 vcmx vref 0 vdd 0 vddpix vddpix 0 vddpix 0 vddpix vddpix 0 vddpix 0
+        vbn1 vbnc1 vbp1 vcp1 vcn1 vdd vddpix 0 sc_core
cload1   out1     0     1p
* DC-only servo, bounded to 0.55..0.75 V so that it cannot latch through the
* S_AZ junctions; the 1 GH choke opens the path above a few hertz.
bservo1  servo1   0     v = 0.65 + 0.1 * tanh(500 * (v(out1) - v(target)))
lservo1  servo1   xsc1.inn  1g

iref2    iref2    0   10u
xbias2   iref2 vbcol2 vbn2 vbnc2 vbp2 vcp2 vcn2 vddpix vdd 0 bias_tree
rcol2    colsrc   col2  3k
ccol2    col2     0     2p
vcmx2    vcmx2    0     dc 0.65 ac 0
xsc2     col2 out2 vcmx2 vref 0 vdd 0 vddpix vddpix 0 vddpix 0 vddpix vddpix 0 vddpix 0
+        vbn2 vbnc2 vbp2 vcp2 vcn2 vdd vddpix 0 sc_core
cload2   out2     0     1p
iinj2    0        xsc2.inn dc 0 ac 1
bservo2  servo2   0     v = 0.65 + 0.1 * tanh(500 * (v(out2) - v(target)))
lservo2  servo2   xsc2.inn  1g

.nodeset v(xsc1.inn)=0.65 v(out1)=0.55 v(xsc2.inn)=0.65 v(out2)=0.55

* ----------------------------------------------------------------------------
* Autozero configuration
* ----------------------------------------------------------------------------
* The C units on VREF_OUT, the whole of Cc on CMP and Cx in, as in SHS of a
* 2x row.
iref3    iref3    0   10u
xbias3   iref3 vbcol3 vbn3 vbnc3 vbp3 vcp3 vcn3 vddpix vdd 0 bias_tree
rcol3    colsrc   col3  3k
ccol3    col3     0     2p
vcmaz    vcmaz    0     dc 0.65 ac 1
xsc3     col3 out3 vcmaz vref vdd 0 vddpix 0 0 vddpix vddpix vddpix 0 vddpix 0 0 vddpix
+        vbn3 vbnc3 vbp3 vcp3 vcn3 vdd vddpix 0 sc_core
cload3   out3     0     1p

.control
set num_threads=1
let pm_least = 1000
let fc_least = 1e12
let pm_az = 1000
let fc_az = 0
let out_error = 0

* Bookkeeping lives in the const plot. Every analysis opens a new plot, so a
* measure that fails leaves no value behind instead of an old one.
foreach level 0.3 0.55 0.8
  alter vtarget dc = $level
  op
  let const.out_error = max(abs(v(out1) - $level), abs(v(out2) - $level))
  ac dec 40 10k 3g
  let loop = (-v(out2) / v(xsc2.inn)) * (v(xsc1.inn) / v(out1))
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fcross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=fcross
  let margin = 180 + phase_cross
  echo "level $level: crossover $&fcross Hz, margin $&margin deg"
  if out_error > 5m
    echo "output level $level not reached"
    let margin = 0
  end
  if loop_mag[0] < 10
    echo "loop gain below 10 at the first point"
    let margin = 0
  end
  if margin < pm_least
    let const.pm_least = margin
  end
  if fcross < fc_least
    let const.fc_least = fcross
  end

  let az_loop = v(xsc3.inn) / (v(vcmaz) - v(xsc3.inn))
  let az_mag = mag(az_loop)
  let az_phase = 180 / pi * cph(az_loop)
  meas ac fcross_az when az_mag=1 fall=1
  meas ac phase_az find az_phase at=fcross_az
  let const.pm_az = 180 + phase_az
  let const.fc_az = fcross_az
end

let pm_2x_deg = pm_least
let crossover_2x_mhz = fc_least / 1e6
let pm_az_2x_deg = pm_az
let crossover_az_2x_mhz = fc_az / 1e6
echo "pm_2x_deg = $&pm_2x_deg"
echo "crossover_2x_mhz = $&crossover_2x_mhz"
echo "pm_az_2x_deg = $&pm_az_2x_deg"
echo "crossover_az_2x_mhz = $&crossover_az_2x_mhz"
.endc
.end
