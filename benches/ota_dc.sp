ota_dc: OTA DC gain over the output range
* ----------------------------------------------------------------------------
* ota_dc.sp    OTA DC gain over the output range
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd      vdd     0      {vdd}
vddpix   vddpix  0      {vddpix}
iref     iref    0      10u
vcm      vcm     0      0.65

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd 0  bias_tree
xdut     vcm inn out vbn vbn_c vbp vcp vcn cmp vdd 0     ota2s
cload    out     0      1p

* Inverting loop of two equal rhigh resistors, about 1 MOhm each, so the
* output moves while both inputs stay at VCM.
vdrive   drive   0      dc 0.65 ac 1
xr1      drive inn 0    rhigh  w=0.5u  l=340u  m=1  b=0
xr2      inn out 0      rhigh  w=0.5u  l=340u  m=1  b=0

.control
set num_threads=1
let worst = 1e9
let worst_at = 0
let missed = 0
let headroom = 1
let level = 0.30
let point = 0
let gain_level = vector(26)
let gain_db = vector(26)

* Each output level is found by two corrections of the drive, then the
* small-signal gain at that point is the derivative dVout/d(VINN - VINP).
while level < 0.8001
  let drive = 1.3 - level
  alter vdrive dc = drive
  destroy all
  op
  let drive = drive + (v(out) - level)
  alter vdrive dc = drive
  destroy all
  op
  let drive = drive + (v(out) - level)
  alter vdrive dc = drive
  destroy all
  op
  if abs(v(out) - level) > 2m
    let missed = missed + 1
  end

  * margin to vdsat at both ends of the range; a composite is judged by its
  * drain-side device, because the lower ones sit in triode by design
  if level < 0.301 or level > 0.799
    let source_1 = abs(@n.xdut.xmp1.nsg13_lv_pmos[vds]) - @n.xdut.xmp1.nsg13_lv_pmos[vdss]
    let source_2 = abs(@n.xdut.xmp2.nsg13_lv_pmos[vds]) - @n.xdut.xmp2.nsg13_lv_pmos[vdss]
    let pcascode_1 = abs(@n.xdut.xmpc1.nsg13_lv_pmos[vds]) - @n.xdut.xmpc1.nsg13_lv_pmos[vdss]
    let pcascode_2 = abs(@n.xdut.xmpc2.nsg13_lv_pmos[vds]) - @n.xdut.xmpc2.nsg13_lv_pmos[vdss]
    let ncascode_1 = @n.xdut.xmnc1.nsg13_lv_nmos[vds] - @n.xdut.xmnc1.nsg13_lv_nmos[vdss]
    let ncascode_2 = @n.xdut.xmnc2.nsg13_lv_nmos[vds] - @n.xdut.xmnc2.nsg13_lv_nmos[vdss]
    let mirror_1 = @n.xdut.xmm1c.nsg13_lv_nmos[vds] - @n.xdut.xmm1c.nsg13_lv_nmos[vdss]
    let mirror_2 = @n.xdut.xmm2c.nsg13_lv_nmos[vds] - @n.xdut.xmm2c.nsg13_lv_nmos[vdss]
    echo "output $&level V: sources $&source_1 $&source_2, PMOS cascodes $&pcascode_1 $&pcascode_2"
    echo "output $&level V: NMOS cascodes $&ncascode_1 $&ncascode_2, mirror $&mirror_1 $&mirror_2"
    let margin = vector(8)
    let margin[0] = source_1
    let margin[1] = source_2
    let margin[2] = pcascode_1
    let margin[3] = pcascode_2
    let margin[4] = ncascode_1
    let margin[5] = ncascode_2
    let margin[6] = mirror_1
    let margin[7] = mirror_2
    let least = vecmin(margin)
    if least < headroom
      let headroom = least
    end
  end

  destroy all
  ac lin 1 1 1
  let gain = mag(v(out) / (v(inn) - v(vcm)))
  if gain < worst
    let worst = gain
    let worst_at = level
  end
  let gain_level[point] = level
  let gain_db[point] = 20 * log10(gain)
  let point = point + 1
  let level = level + 0.02
end

if missed > 0
  echo "output levels missed: $&missed"
  let worst = 1
  let headroom = -1
end
let gain_min_db = 20 * log10(worst)
let headroom_min_mv = headroom * 1e3
echo "gain_min_db = $&gain_min_db"
echo "gain_min_at_v = $&worst_at"
echo "headroom_min_mv = $&headroom_min_mv"

* gain curve for the datasheet plot
setplot const
setscale gain_level
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ota_dc.txt gain_db
.endc
.end
