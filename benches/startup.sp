startup: bias tree and OTA from zero supplies
* ----------------------------------------------------------------------------
* startup.sp    bias tree and OTA from zero supplies
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The DC values give the operating point to compare against. The transient
* starts from every node at 0 V and ramps both supplies over 2 us.
vdd      vdd     0      dc {vdd}     pwl(0 0 2u {vdd})
vddpix   vddpix  0      dc {vddpix}  pwl(0 0 2u {vddpix})
iref     iref    0      10u
vcm      vcm     0      0.65

* ----------------------------------------------------------------------------
* Device under test, as in ota_dc
* ----------------------------------------------------------------------------
xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd 0  bias_tree
xdut     vcm inn out vbn vbn_c vbp vcp vcn cmp vdd 0     ota2s
cload    out     0      1p
vdrive   drive   0      0.65
xr1      drive inn 0    rhigh  w=0.5u  l=340u  m=1  b=0
xr2      inn out 0      rhigh  w=0.5u  l=340u  m=1  b=0

.control
set num_threads=1
let nodes = 7

op
setplot const
let target = vector(7)
let target[0] = op1.v(vb_col)
let target[1] = op1.v(vbn)
let target[2] = op1.v(vbn_c)
let target[3] = op1.v(vbp)
let target[4] = op1.v(vcp)
let target[5] = op1.v(vcn)
let target[6] = op1.v(out)

save vb_col vbn vbn_c vbp vcp vcn out
tran 5n 10u uic

* error of each bias at 5 us (3 us after the ramp) and at the end
let final = vector(7)
let early = vector(7)
let index = 0
* A failed meas keeps the last value, so each starts from a 1 V error.
foreach node vb_col vbn vbn_c vbp vcp vcn out
  let at_early = target[index] + 1
  meas tran at_early find v($node) at=5u
  let early[index] = abs(at_early - target[index])
  let final[index] = abs(tran1.v($node)[length(tran1.time) - 1] - target[index])
  let index = index + 1
end
if index < nodes
  echo "startup: not every node was measured"
  let early[0] = 1
end
let startup_error_mv = vecmax(early) * 1e3
let startup_final_mv = vecmax(final) * 1e3
echo "startup_error_mv = $&startup_error_mv"
echo "startup_final_mv = $&startup_final_mv"
.endc
.end
