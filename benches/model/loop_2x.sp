model loop_2x: sampling stage loop in 2x, crossover and closed-loop gain
* ----------------------------------------------------------------------------
* loop_2x.sp    2x transfer and autozero crossovers and beta by AC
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
* Closed 2x transfer loop: gain from VCM
* ----------------------------------------------------------------------------
* The C units sit on VREF_OUT in 2x, so VREF_OUT cannot carry the feedback
* out to a probe as in the 1x deck, and the loop stays closed through S_FB
* inside sc_core. Its gain comes from two closed-loop runs instead: G from
* VCM here and beta from a current into OUT below, then T = G beta / (1 - G
* beta). A servo through a 1 GH choke holds the DC level of INN.

iref1    iref1    0  10u
xbias1   iref1 vbcol1 vbn1 vbnc1 vbp1 vcp1 vcn1 vddpix vdd 0 bias_tree
rcol1    colsrc   col1  3k
ccol1    col1     0     2p
vcmac1   vcm1     0     dc 0.65 ac 1
xsc1     col1 out1 vcm1 vref 0 vdd 0 vddpix vddpix 0 vddpix 0 vddpix vddpix 0 vddpix 0
+        vbn1 vbnc1 vbp1 vcp1 vcn1 vdd vddpix 0 sc_core
cload1   out1     0     1p
bservo1  servo1   0     v = 0.65 + 0.1 * tanh(500 * (v(out1) - v(target)))
lservo1  servo1   xsc1.inn  1g

* ----------------------------------------------------------------------------
* Closed 2x transfer loop: beta from a current into OUT
* ----------------------------------------------------------------------------

iref2    iref2    0  10u
xbias2   iref2 vbcol2 vbn2 vbnc2 vbp2 vcp2 vcn2 vddpix vdd 0 bias_tree
rcol2    colsrc   col2  3k
ccol2    col2     0     2p
xsc2     col2 out2 vcm vref 0 vdd 0 vddpix vddpix 0 vddpix 0 vddpix vddpix 0 vddpix 0
+        vbn2 vbnc2 vbp2 vcp2 vcn2 vdd vddpix 0 sc_core
cload2   out2     0     1p
iinj2    0        out2  dc 0 ac 1
bservo2  servo2   0     v = 0.65 + 0.1 * tanh(500 * (v(out2) - v(target)))
lservo2  servo2   xsc2.inn  1g

* ----------------------------------------------------------------------------
* Autozero configuration in a 2x row: C units on VREF_OUT, all of Cc on CMP
* ----------------------------------------------------------------------------

iref3    iref3    0  10u
xbias3   iref3 vbcol3 vbn3 vbnc3 vbp3 vcp3 vcn3 vddpix vdd 0 bias_tree
rcol3    colsrc   col3  3k
ccol3    col3     0     2p
vcmaz    vcmaz    0     dc 0.65 ac 1
xsc3     col3 out3 vcmaz vref vdd 0 vddpix 0 0 vddpix vddpix vddpix 0 vddpix 0 0 vddpix
+        vbn3 vbnc3 vbp3 vcp3 vcn3 vdd vddpix 0 sc_core
cload3   out3     0     1p

.nodeset v(xsc1.inn)=0.65 v(xsc2.inn)=0.65 v(out1)=0.55 v(out2)=0.55

.control
set num_threads=1
op
let level_error_v = max(abs(v(out1) - 0.55), abs(v(out2) - 0.55))
echo "level_error_v = $&level_error_v"

ac dec 40 10k 3g
let closed = v(out1) / v(vcm1)
let beta_ac = v(xsc2.inn) / v(out2)
let loop = closed * beta_ac / (1 - closed * beta_ac)
let loop_mag = mag(loop)
meas ac crossover_hz when loop_mag=1 fall=1
let az_mag = mag(v(xsc3.inn) / (v(vcmaz) - v(xsc3.inn)))
meas ac crossover_az_hz when az_mag=1 fall=1
let crossover_mhz = crossover_hz / 1e6
let crossover_az_mhz = crossover_az_hz / 1e6
echo "crossover_mhz = $&crossover_mhz"
echo "crossover_az_mhz = $&crossover_az_mhz"

* The gain from VCM, 1/beta, is read at 1 MHz, as in the 1x deck
ac lin 1 1meg 1meg
let noise_gain = mag(v(out1))
echo "noise_gain = $&noise_gain"
.endc

.end
