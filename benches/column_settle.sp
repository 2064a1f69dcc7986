* ----------------------------------------------------------------------------
* column_settle.sp    column recovery at transfer, floating photodiode
* ----------------------------------------------------------------------------

.include ../spice/sc_core.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddpix vddpix 0  {vddpix}
vss    vss    0  0
vvrst  vrst_src 0  2.5
vvcm   vcm_src  0  0.65
vvref  vref_src 0  0.8
rvrst  vrst_src vrst     50
rvcm   vcm_src  vcm      50
rvref  vref_src vref_out 50
iref   iref   0  10u

* ----------------------------------------------------------------------------
* Controls, one read from signal sample to the end of hold
* ----------------------------------------------------------------------------
* Signal sample to 100 ns; AZ, REF and FB move on their own edges, the column
* opens at 115 ns, the pixel resets from 120 ns and the transfer starts at 180 ns.
vcsel  csel   0  {vdd}
vcrst  crst   0  pwl(0 {vdd}  20n {vdd}  20.1n 0  120n 0  120.1n {vdd}  140n {vdd}  140.1n 0)
vccol  ccol   0  pwl(0 {vdd}  115n {vdd}  115.1n 0  180n 0  180.1n {vdd})
vcaz   caz    0  pwl(0 {vdd}  100n {vdd}  100.1n 0)
vcref  cref   0  pwl(0 {vdd}  105n {vdd}  105.1n 0)
vcfb   cfb    0  pwl(0 0  110n 0  110.1n {vdd})
rsel   csel   dsel  1k
rrst   crst   drst  1k
rcol   ccol   dcol  1k
raz    caz    daz   1k
rref   cref   dref  1k
rfb    cfb    dfb   1k
xdsel  dsel insel insel_b vdd vss                    phase_driver
xdrst  drst inrst inrst_b vdd vss                    phase_driver
xdcol  dcol incol incol_b vdd vss                    phase_driver
xdaz   daz  inaz  inaz_b  vdd vss                    phase_driver
xdref  dref inref inref_b vdd vss                    phase_driver
xdfb   dfb  infb  infb_b  vdd vss                    phase_driver
xlsel  insel insel_b sel sel_b vddpix vdd vss        level_shifter
xlrst  inrst inrst_b rst rst_b vddpix vdd vss        level_shifter
xlcol  incol incol_b scol scol_b vddpix vdd vss      level_shifter
xlref  inref inref_b ref ref_b vddpix vdd vss        level_shifter
xlfb   infb  infb_b  fb  fb_b  vddpix vdd vss        level_shifter

* ----------------------------------------------------------------------------
* Photodiode, exposed to full scale before the signal sample
* ----------------------------------------------------------------------------
xpd    pd  vss  photodiode
ilight pd  vss  pwl(0 0  25n 0  25.1n 1.2u  35n 1.2u  35.1n 0)

* ----------------------------------------------------------------------------
* Pixel, column, sink and sampling stage
* ----------------------------------------------------------------------------
xpix   pd rst_b sel col vrst vddpix vss              pixel3t
cwire  col  vss  2p
xsink  col vb_col vss                                col_sink
xbias  iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd vss bias_tree
xcore  col out vcm vref_out inaz inaz_b ref ref_b fb fb_b scol ref ref_b 0 vddpix 0 vddpix
+      vbn vbn_c vbp vcp vcn vdd vddpix vss          sc_core
cadc   out  vss  1p

.option method=gear reltol=1e-4

.control
set num_threads=1
save col ccol out pd vdd
tran 10p 272n

let half_lo = 0.5 * v(vdd)[0]
meas tran t_edge   when v(ccol)=half_lo rise=1
meas tran col_sig  find v(col) at=114n
meas tran col_rst  find v(col) at=179n
meas tran col_end  find v(col) at=270n
meas tran col_dip  min  v(col) from=180n to=215n
meas tran out_end  find v(out) at=270n

let col_error = abs(v(col) - col_end)
let out_error = abs(v(out) - out_end)
meas tran t_col when col_error=0.5m fall=last
meas tran t_out when out_error=0.5m fall=last
let col_settle_ns = (t_col - t_edge) * 1e9
let out_settle_ns = (t_out - t_edge) * 1e9
let dip_mv        = (col_rst - col_dip) * 1e3
let read_v        = col_rst - col_sig

* Time constant from three samples 10 ns apart on the tail, after the OTA has
* slewed. The photodiode junction's leakage keeps the column drifting, so the
* drift over the last 20 ns is taken out of the samples first.
meas tran col_hold find v(col) at=250n
let drift   = (col_end - col_hold) / 20n
let t_first = t_edge + 20n
let t_mid   = t_edge + 30n
let t_last  = t_edge + 40n
meas tran col_first find v(col) at=$&t_first
meas tran col_mid   find v(col) at=$&t_mid
meas tran col_last  find v(col) at=$&t_last
let step_first = col_mid - col_first - drift * 10n
let step_last  = col_last - col_mid - drift * 10n
let tau_ns     = -10 / ln(step_last / step_first)
let drift_uv   = drift * 1e-3

echo "col_signal_v = $&col_sig"
echo "col_reset_v = $&col_rst"
echo "col_read_v = $&read_v"
echo "out_v = $&out_end"
echo "dip_mv = $&dip_mv"
echo "tau_ns = $&tau_ns"
echo "col_settle_ns = $&col_settle_ns"
echo "out_settle_ns = $&out_settle_ns"
echo "drift_uv_per_ns = $&drift_uv"
.endc

.end
