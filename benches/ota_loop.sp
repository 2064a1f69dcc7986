ota_loop: OTA loop gain in the transfer and autozero configurations
* ----------------------------------------------------------------------------
* ota_loop.sp    OTA loop gain, transfer and autozero
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd      vdd      0   {vdd}
vddpix   vddpix   0   {vddpix}
vcm      vcm      0   0.65
vref     vref     0   0.8
vcolsrc  colsrc   0   1.0
vtarget  target   0   0.55

.include ../spice/sc_core.spice
.include ../build/netlists/bias_tree.spice

* ----------------------------------------------------------------------------
* Transfer configuration, two copies for double injection
* ----------------------------------------------------------------------------
* S_REF, the same cell as S_FB, carries the feedback so that the probe sits
* at the OTA output outside sc_core; S_FB is held open and keeps its load.
* Copy 1 takes the voltage injection and copy 2 the current injection.
iref1    iref1    0   10u
xbias1   iref1 vbcol1 vbn1 vbnc1 vbp1 vcp1 vcn1 vddpix vdd 0 bias_tree
rcol1    colsrc   col1  3k
ccol1    col1     0     2p
xsc1     col1 out1 vcm fbk1 0 vdd vddpix 0 0 vddpix vddpix 0 vddpix 0 vddpix 0 vddpix vbn1 vbnc1 vbp1 vcp1 vcn1 vdd vddpix 0 sc_core
cload1   out1     0     1p
vinj1    fbk1     out1  dc 0 ac 1
* DC-only servo, bounded to 0.55..0.75 V so that it cannot latch through the
* S_AZ junctions; the 1 GH choke opens the path above a few hertz.
bservo1  servo1   0     v = 0.65 + 0.1 * tanh(500 * (v(out1) - v(target)))
lservo1  servo1   xsc1.inn  1g

iref2    iref2    0   10u
xbias2   iref2 vbcol2 vbn2 vbnc2 vbp2 vcp2 vcn2 vddpix vdd 0 bias_tree
rcol2    colsrc   col2  3k
ccol2    col2     0     2p
xsc2     col2 out2 vcm fbk2 0 vdd vddpix 0 0 vddpix vddpix 0 vddpix 0 vddpix 0 vddpix vbn2 vbnc2 vbp2 vcp2 vcn2 vdd vddpix 0 sc_core
cload2   out2     0     1p
vinj2    fbk2     out2  dc 0 ac 0
iinj2    0        out2  dc 0 ac 1
bservo2  servo2   0     v = 0.65 + 0.1 * tanh(500 * (v(out2) - v(target)))
lservo2  servo2   xsc2.inn  1g

* Without a start near VCM the servo can settle with INN above VDDPIX, held
* there through the S_AZ junctions.
.nodeset v(xsc1.inn)=0.65 v(xsc2.inn)=0.65 v(out1)=0.55 v(out2)=0.55

* ----------------------------------------------------------------------------
* Autozero configuration
* ----------------------------------------------------------------------------
* The loop closes inside sc_core through S_AZ, so the loop gain comes from
* the closed-loop response to VCM: T = v(inn) / (v(vcm) - v(inn)).
iref3    iref3    0   10u
xbias3   iref3 vbcol3 vbn3 vbnc3 vbp3 vcp3 vcn3 vddpix vdd 0 bias_tree
rcol3    colsrc   col3  3k
ccol3    col3     0     2p
vcmaz    vcmaz    0     dc 0.65 ac 1
xsc3     col3 out3 vcmaz vref vdd 0 vddpix 0 0 vddpix vddpix vddpix 0 0 vddpix 0 vddpix vbn3 vbnc3 vbp3 vcp3 vcn3 vdd vddpix 0 sc_core
cload3   out3     0     1p

.control
set num_threads=1
let pm_least = 1000
let fc_least = 1e12
let pm_az = 1000
let fc_az = 0
let out_error = 0
set wr_singlescale
set wr_vecnames
set table = .txt

* Bookkeeping lives in the const plot. Every analysis opens a new plot, so a
* measure that fails leaves no value behind instead of an old one.
foreach level 0.3 0.55 0.8
  alter vtarget dc = $level
  op
  let const.out_error = abs(v(out1) - $level)
  ac dec 40 10k 3g
  let tv = -v(out1) / v(fbk1)
  let iforward = -i(vinj2)
  let ti = (1 - iforward) / iforward
  let loop = (tv * ti - 1) / (2 + tv + ti)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let loop_db = db(loop)
  wrdata ota_loop_$level$table loop_db loop_phase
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

let pm_deg = pm_least
let crossover_mhz = fc_least / 1e6
let pm_az_deg = pm_az
let crossover_az_mhz = fc_az / 1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_az_deg = $&pm_az_deg"
echo "crossover_az_mhz = $&crossover_az_mhz"
.endc
.end
