noise: column noise estimate from .noise plus kT/C terms
* ----------------------------------------------------------------------------
* noise.sp    column noise estimate, dark read
* ----------------------------------------------------------------------------

.include ../spice/sc_core.spice
.include photodiode.spice

.param gain_2x = 0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The reference buffers' noise is not the channel's, so their source
* resistances are noiseless.
vdd      vdd      0   {vdd}
vddpix   vddpix   0   {vddpix}
vvcm     vcm_src  0   0.65
vvref    vref_src 0   0.8
vvrst    vrst_src 0   2.5
vpdhold  pd_src   0   2.52
vtarget  target   0   0.8
rvcm     vcm_src  vcm      50  noisy=0
rvref    vref_src vref_out 50  noisy=0
rvrst    vrst_src vrst     50  noisy=0

* circuit temperature for kT
btemp    tempc    0   v = temper

* gain select
vg2      g2       0   {gain_2x * vddpix}
vg2b     g2_b     0   {(1 - gain_2x) * vddpix}

* ----------------------------------------------------------------------------
* Autozero configuration: S_AZ, S_REF and Cx in, S_FB open
* ----------------------------------------------------------------------------
* The photodiode floats during a read. A noiseless 1 GOhm holds it at the
* reset level for the operating point, with its pole near 8 kHz, below the
* band. A larger resistor loses the level to ngspice's gmin at the junctions.
iref1    iref1    0   10u
irefc1   irefc1   0   10u
xbias1   iref1  vbcol1  vbn1  vbnc1  vbp1  vcp1  vcn1  vddpix vdd 0 bias_tree
xbiasc1  irefc1 vbcolc1 vbnx1 vbncx1 vbpx1 vcpx1 vcnx1 vddpix vdd 0 bias_tree
xpd1     pd1      0   photodiode
rpd1     pd_src   pd1  1g  noisy=0
ipd1     0        pd1  dc 0 ac 0
xpix1    pd1 vddpix vddpix col1 vrst vddpix 0 pixel3t
xsink1   col1 vbcolc1 0 col_sink
cwire1   col1     0   2p
xaz      col1 out1 vcm vref_out vdd 0 vddpix 0 0 vddpix vddpix vddpix 0 g2 g2_b 0 vddpix
+        vbn1 vbnc1 vbp1 vcp1 vcn1 vdd vddpix 0 sc_core
cadc1    out1     0   1p

* The charge held on INN when S_AZ opens, over Cf, is the output error of the
* read: (Cin + Cf + Cp)/Cf * v(inn) - v(cfp) - Cin/Cf * v(colp). Both ratios
* are measured in the transfer configuration before the .noise run. In 2x, Cf
* is the two fixed units, and the switched units, which hold their charge
* between INN and CFC, add -v(cfc) with a weight of one. In 1x CFC follows
* CFP through its closed gate, so that term is left out.
eheldinn held1    0      xaz.inn  0  2.3
eheldcfp held2    held1  xaz.cfp  0  -1
eheldcfc held3    held2  xaz.cfc  0  {-gain_2x}
eheldcol held     held3  xaz.colp 0  -1

* ----------------------------------------------------------------------------
* Transfer configuration: S_COL and S_FB in, S_AZ and S_REF open
* ----------------------------------------------------------------------------
iref2    iref2    0   10u
irefc2   irefc2   0   10u
xbias2   iref2  vbcol2  vbn2  vbnc2  vbp2  vcp2  vcn2  vddpix vdd 0 bias_tree
xbiasc2  irefc2 vbcolc2 vbnx2 vbncx2 vbpx2 vcpx2 vcnx2 vddpix vdd 0 bias_tree
xpd2     pd2      0   photodiode
rpd2     pd_src   pd2  1g  noisy=0
ipd2     0        pd2  dc 0 ac 1
xpix2    pd2 vddpix vddpix col2 vrst vddpix 0 pixel3t
xsink2   col2 vbcolc2 0 col_sink
cwire2   col2     0   2p
vcmx     vcmx     vcm  dc 0 ac 0
xxfer    col2 out2 vcmx vref_out 0 vdd 0 vddpix vddpix 0 vddpix 0 vddpix g2 g2_b g2 g2_b
+        vbn2 vbnc2 vbp2 vcp2 vcn2 vdd vddpix 0 sc_core
cadc2    out2     0   1p

* INN has no DC path with S_AZ open. A servo through a 1 GH choke, open
* above a few hertz, sets the dark output level.
bservo   servo    0   v = 0.65 + 0.1 * tanh(500 * (v(out2) - v(target)))
lservo   servo    xxfer.inn  1g
.nodeset v(xxfer.inn)=0.65 v(out2)=0.8

* ----------------------------------------------------------------------------
* Kit checks: one rppd resistor, S_AZ and S_COL into 1 pF
* ----------------------------------------------------------------------------
irchk    0        rchk  dc 0 ac 1
xrchk    rchk     0     0  rppd  w=0.5e-6 l=10e-6
vswchk   swsrc    0     dc 0.65 ac 0
xswchk   swsrc    swchk vddpix 0 vddpix 0 hv_tgate
cswchk   swchk    0     1p
vcolchk  colsrc   0     dc 1.25 ac 0
xcolchk  colsrc   colchk vddpix 0 hv_switch
ccolchk  colchk   0     1p

.control
set num_threads=1

* Bookkeeping lives in the const plot, and ngspice makes a vector there only
* while it is the current plot, so all are made before the first analysis.
let kt               = 0
let pixel_gain       = 0
let pd_cap           = 0
let cin_cf           = 0
let noise_gain       = 0
let total_az         = 0
let total_xfer       = 0
let column_az        = 0
let column_xfer      = 0
let rppd_ratio       = 0
let switch_ratio     = 0
let col_switch_ratio = 0

op
let const.kt = 1.380649e-23 * (v(tempc) + 273.15)

* ----------------------------------------------------------------------------
* Gains at 100 kHz, transfer configuration
* ----------------------------------------------------------------------------
* A current into the photodiode gives its capacitance and the pixel-to-output
* gain, follower gain times Cin/Cf. VCM gives (Cin + Cf + Cp)/Cf.
ac lin 1 100k 100k
let const.pixel_gain = mag(v(out2) / v(pd2))
let const.pd_cap     = imag(1 / v(pd2)) / (2 * pi * 100k)
let const.cin_cf     = -real(v(out2) / v(xxfer.colp))
alter ipd2 acmag = 0
alter vcmx acmag = 1
ac lin 1 100k 100k
let const.noise_gain = real(v(out2) / v(vcmx))
alter eheldinn gain = const.noise_gain
alter eheldcol gain = -const.cin_cf

* ----------------------------------------------------------------------------
* Noise held at the S_AZ break, and at the end of the transfer
* ----------------------------------------------------------------------------
* The band starts at 1 MHz, because DDS subtracts samples about 150 ns apart
* and cancels slower noise, and ends at 10 GHz, about 50 dB below the peak.
* The column group (pixel, sink and the sink's bias tree) is summed device by
* device from the spectra, because ngspice's integrated per-device totals are
* wrong for the OSDI devices.
foreach copy 1 2
  if $copy = 1
    noise v(held) ipd1 dec 40 1meg 10g 1
  else
    noise v(out2) ipd2 dec 40 1meg 10g 1
  end
  setplot previous
  let power  = vecmax(integ(onoise_spectrum ^ 2))
  let column = vecmax(integ(onoise_d.xpd{$copy}.djunction ^ 2))
  foreach dev xmsf.nsg13_hv_nmos xmsel.nsg13_hv_nmos xmrst.nsg13_hv_pmos
    let column = column + vecmax(integ(onoise_n.xpix{$copy}.{$dev} ^ 2))
  end
  foreach dev xmp0.nsg13_hv_pmos xmp1.nsg13_hv_pmos xmp2.nsg13_hv_pmos xmp3.nsg13_hv_pmos xmca.nsg13_hv_nmos xmcb.nsg13_hv_nmos xmcc.nsg13_hv_nmos
    let column = column + vecmax(integ(onoise_n.xbiasc{$copy}.{$dev} ^ 2))
  end
  foreach stack 1 2 3 4 5 6 7 8 9 10
    foreach level a b c
      let column = column + vecmax(integ(onoise_n.xsink{$copy}.xm{$stack}{$level}.nsg13_hv_nmos ^ 2))
    end
  end
  if $copy = 1
    let const.total_az  = power
    let const.column_az = column
  else
    let const.total_xfer  = power
    let const.column_xfer = column
  end
end

* ----------------------------------------------------------------------------
* Kit checks
* ----------------------------------------------------------------------------
* rppd without current, so without flicker. Output times input-referred
* noise is 4kT for a resistor.
noise v(rchk) irchk dec 10 1meg 10meg
setplot previous
let const.rppd_ratio = onoise_spectrum[0] * inoise_spectrum[0] / (4 * const.kt)
noise v(swchk) vswchk dec 20 1k 1t
let const.switch_ratio = onoise_total ^ 2 / (const.kt / 1p)
noise v(colchk) vcolchk dec 20 1k 1t
let const.col_switch_ratio = onoise_total ^ 2 / (const.kt / 1p)

* ----------------------------------------------------------------------------
* Terms at the held output, uV rms
* ----------------------------------------------------------------------------
* Each read subtracts two resets' levels, so the reset kT/C counts twice.
* The ADC's own kT/C is printed apart and left out of the total.
setplot const
let reset_one            = sqrt(kt / pd_cap) * pixel_gain
let noise_reset_one_uv   = reset_one * 1e6
let noise_reset_uv       = sqrt(2) * reset_one * 1e6
let noise_az_uv          = sqrt(total_az - column_az) * 1e6
let noise_transfer_uv    = sqrt(total_xfer - column_xfer) * 1e6
let noise_column_az_uv   = sqrt(column_az) * 1e6
let noise_column_xfer_uv = sqrt(column_xfer) * 1e6
let noise_column_uv      = sqrt(column_az + column_xfer) * 1e6
let noise_total_uv       = sqrt(noise_reset_uv^2 + noise_az_uv^2 + noise_transfer_uv^2 + noise_column_uv^2)
let noise_adc_uv         = sqrt(kt / 1p) * 1e6
let pd_cap_ff            = pd_cap * 1e15

* Full well is the charge that swings the output by 0.5 V, in either gain.
let output_swing         = 0.5
let conversion_gain      = pixel_gain * 1.602176634e-19 / pd_cap
let conversion_gain_uv_e = conversion_gain * 1e6
let read_noise_e         = noise_total_uv / conversion_gain_uv_e
let full_well_e          = output_swing / conversion_gain
let dynamic_range_db     = 20 * log10(full_well_e / read_noise_e)

echo "pixel_gain = $&pixel_gain"
echo "pd_cap_ff = $&pd_cap_ff"
echo "cin_cf = $&cin_cf"
echo "noise_gain = $&noise_gain"
echo "noise_reset_one_uv = $&noise_reset_one_uv"
echo "noise_reset_uv = $&noise_reset_uv"
echo "noise_az_uv = $&noise_az_uv"
echo "noise_transfer_uv = $&noise_transfer_uv"
echo "noise_column_az_uv = $&noise_column_az_uv"
echo "noise_column_xfer_uv = $&noise_column_xfer_uv"
echo "noise_column_uv = $&noise_column_uv"
echo "noise_total_uv = $&noise_total_uv"
echo "noise_adc_uv = $&noise_adc_uv"
echo "conversion_gain_uv_e = $&conversion_gain_uv_e"
echo "read_noise_e = $&read_noise_e"
echo "full_well_e = $&full_well_e"
echo "dynamic_range_db = $&dynamic_range_db"
echo "rppd_noise_ratio = $&rppd_ratio"
echo "switch_ktc_ratio = $&switch_ratio"
echo "col_switch_ktc_ratio = $&col_switch_ratio"
.endc
.end
