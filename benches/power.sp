power: static power of the bias tree, OTA and column sink
* ----------------------------------------------------------------------------
* power.sp    static power of the bias tree, OTA and column sink
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, one source a block
* ----------------------------------------------------------------------------
* The sink's current reaches it from VDDPIX through the selected pixel, so
* the column is charged to VDDPIX at the dark column level of the corner.

.param dark = {vddpix < 3.1 ? 1.0 : (vddpix < 3.5 ? 1.25 : 1.4)}

vbias_vdd    bias_vdd    0 {vdd}
vbias_vddpix bias_vddpix 0 {vddpix}
vota_vdd     ota_vdd     0 {vdd}
vcolumn      column      0 {dark}
iref         iref        0 10u
vcm          vcm         0 0.65

* ----------------------------------------------------------------------------
* Blocks: the OTA in an inverting loop at mid-range output, as in ota_dc
* ----------------------------------------------------------------------------

xbias    iref vb_col vbn vbn_c vbp vcp vcn bias_vddpix bias_vdd 0 bias_tree
xsink    column vb_col 0 col_sink
xdut     vcm inn out vbn vbn_c vbp vcp vcn cmp ota_vdd 0 ota2s
cload    out     0      1p
vdrive   drive   0      0.75
xr1      drive inn 0    rhigh  w=0.5u  l=340u  m=1  b=0
xr2      inn out 0      rhigh  w=0.5u  l=340u  m=1  b=0

.control
set num_threads=1
op
let power_bias_mw   = -(v(bias_vdd) * i(vbias_vdd) + v(bias_vddpix) * i(vbias_vddpix)) * 1e3
let power_ota_mw    = -v(ota_vdd) * i(vota_vdd) * 1e3
let power_column_mw = -v(bias_vddpix) * i(vcolumn) * 1e3
let power_static_mw = power_bias_mw + power_ota_mw + power_column_mw
let output_v        = v(out)
echo "output_v = $&output_v"
echo "power_bias_mw = $&power_bias_mw"
echo "power_ota_mw = $&power_ota_mw"
echo "power_column_mw = $&power_column_mw"
echo "power_static_mw = $&power_static_mw"
.endc
.end
