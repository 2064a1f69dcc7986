model loop: sampling stage loop, crossover and closed-loop gains
* ----------------------------------------------------------------------------
* loop.sp    transfer and autozero crossovers, Cin/Cf and beta by AC
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vvdd     vdd      0  {vdd}
vvddpix  vddpix   0  {vddpix}
vvcm     vcm      0  0.65
vvref    vref     0  0.8
vcolsrc  colsrc   0  1.0
vtarget  target   0  0.55

* ----------------------------------------------------------------------------
* Transfer configuration: double injection at the OTA output
* ----------------------------------------------------------------------------
* S_REF carries the feedback so that the probe sits outside sc_core. A
* servo through a 1 GH choke holds the DC level of INN.

iref1    iref1    0  10u
xbias1   iref1 vbcol1 vbn1 vbnc1 vbp1 vcp1 vcn1 vddpix vdd 0 bias_tree
rcol1    colsrc   col1  3k
ccol1    col1     0     2p
xsc1     col1 out1 vcm fbk1 0 vdd vddpix 0 0 vddpix vddpix 0 vddpix 0 vddpix 0 vddpix vbn1 vbnc1 vbp1 vcp1 vcn1 vdd vddpix 0 sc_core
cload1   out1     0     1p
vinj1    fbk1     out1  dc 0 ac 1
bservo1  servo1   0     v = 0.65 + 0.1 * tanh(500 * (v(out1) - v(target)))
lservo1  servo1   xsc1.inn  1g

iref2    iref2    0  10u
xbias2   iref2 vbcol2 vbn2 vbnc2 vbp2 vcp2 vcn2 vddpix vdd 0 bias_tree
rcol2    colsrc   col2  3k
ccol2    col2     0     2p
xsc2     col2 out2 vcm fbk2 0 vdd vddpix 0 0 vddpix vddpix 0 vddpix 0 vddpix 0 vddpix vbn2 vbnc2 vbp2 vcp2 vcn2 vdd vddpix 0 sc_core
cload2   out2     0     1p
vinj2    fbk2     out2  dc 0 ac 0
iinj2    0        out2  dc 0 ac 1
bservo2  servo2   0     v = 0.65 + 0.1 * tanh(500 * (v(out2) - v(target)))
lservo2  servo2   xsc2.inn  1g

* ----------------------------------------------------------------------------
* Closed transfer loop: gain from VCM
* ----------------------------------------------------------------------------

iref3    iref3    0  10u
xbias3   iref3 vbcol3 vbn3 vbnc3 vbp3 vcp3 vcn3 vddpix vdd 0 bias_tree
rcol3    colsrc   col3  3k
ccol3    col3     0     2p
vcmac    vcm3     0  dc 0.65 ac 0
xsc3     col3 out3 vcm3 out3 0 vdd vddpix 0 0 vddpix vddpix 0 vddpix 0 vddpix 0 vddpix vbn3 vbnc3 vbp3 vcp3 vcn3 vdd vddpix 0 sc_core
cload3   out3     0     1p
bservo3  servo3   0     v = 0.65 + 0.1 * tanh(500 * (v(out3) - v(target)))
lservo3  servo3   xsc3.inn  1g

* ----------------------------------------------------------------------------
* Autozero configuration
* ----------------------------------------------------------------------------

iref4    iref4    0  10u
xbias4   iref4 vbcol4 vbn4 vbnc4 vbp4 vcp4 vcn4 vddpix vdd 0 bias_tree
rcol4    colsrc   col4  3k
ccol4    col4     0     2p
vcmaz    vcmaz    0     dc 0.65 ac 1
xsc4     col4 out4 vcmaz vref vdd 0 vddpix 0 0 vddpix vddpix vddpix 0 0 vddpix 0 vddpix vbn4 vbnc4 vbp4 vcp4 vcn4 vdd vddpix 0 sc_core
cload4   out4     0     1p

.nodeset v(xsc1.inn)=0.65 v(xsc2.inn)=0.65 v(xsc3.inn)=0.65
+        v(out1)=0.55 v(out2)=0.55 v(out3)=0.55

.control
set num_threads=1
op
let level_error_v = abs(v(out1) - 0.55)
echo "level_error_v = $&level_error_v"

ac dec 40 10k 3g
let tv = -v(out1) / v(fbk1)
let iforward = -i(vinj2)
let ti = (1 - iforward) / iforward
let loop_mag = mag((tv * ti - 1) / (2 + tv + ti))
meas ac crossover_hz when loop_mag=1 fall=1
let az_mag = mag(v(xsc4.inn) / (v(vcmaz) - v(xsc4.inn)))
meas ac crossover_az_hz when az_mag=1 fall=1
let crossover_mhz = crossover_hz / 1e6
let crossover_az_mhz = crossover_az_hz / 1e6
echo "crossover_mhz = $&crossover_mhz"
echo "crossover_az_mhz = $&crossover_az_mhz"

* The gain from VCM, 1/beta, is read at 1 MHz: far above the choke's corner,
* where the servo's own path would add to Cf, and with loop gain enough for
* the 1/(A beta) term that it feeds.
alter vcmac ac = 1
ac lin 1 1meg 1meg
let noise_gain = mag(v(out3))
echo "noise_gain = $&noise_gain"
.endc

.end
