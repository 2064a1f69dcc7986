replica_gain: small-signal gain of the drawn replica follower against the pixel's
* ----------------------------------------------------------------------------
* replica_gain.sp    replica follower gain against the pixel's
* ----------------------------------------------------------------------------

.include ../build/netlists/pixel3t.spice
.include ../build/netlists/bias_tree.spice
.include ../build/netlists/col_sink.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddpix vddpix 0  {vddpix}
vss    vss    0  0
vrst   vrst   0  2.5
iref   iref   0  10u
xbias  iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd vss bias_tree

* ----------------------------------------------------------------------------
* One level onto both follower gates
* ----------------------------------------------------------------------------
* The pixel's PD and the test mux's VTH take the same source, so both gates
* sit at the same level and see the same AC signal.
vlevel level  0       dc 2.52 ac 1
rpd    level  pd      50
rvth   level  vth     50
vvtl   vtl    0       1.92

* ----------------------------------------------------------------------------
* Pixel and test mux on one column and sink
* ----------------------------------------------------------------------------
* Row select and the level controls are held through 1 kOhm. LVL_HI stays
* on, and SEL and REP_SEL take turns.
vrstb  rstb_src  0  {vddpix}
vsel   sel_src   0  {vddpix}
vrep   rep_src   0  0
vhi    hi_src    0  {vddpix}
vhib   hib_src   0  0
vlo    lo_src    0  0
vlob   lob_src   0  {vddpix}
rrstb  rstb_src  rst_b  1k
rsel   sel_src   sel    1k
rrep   rep_src   rep    1k
rhi    hi_src    hi     1k
rhib   hib_src   hi_b   1k
rlo    lo_src    lo     1k
rlob   lob_src   lo_b   1k

xpix   pd rst_b sel col vrst vddpix vss              pixel3t
xtm    vth vtl hi hi_b lo lo_b rep col vddpix vss    test_mux
ccol   col  vss  2p
vsink  col  colsink  0
xsink  colsink vb_col vss                            col_sink

.option method=gear reltol=1e-4

.control
set num_threads=1
let error_pct = 0
let on = 0
let pixel = 0
let replica = 0
op
let const.on = v(vddpix)
let sink_ua = i(vsink) * 1e6
echo "sink_ua = $&sink_ua"

* Gain at VTH and at VTL, pixel first, then the replica with the pixel
* deselected. Each figure lives in the const plot, because every analysis
* opens a new plot.
foreach level 2.52 1.92
  if $level > 2
    set name = vth
  else
    set name = vtl
  end
  alter vlevel dc = $level
  alter vsel dc = $&on
  alter vrep dc = 0
  ac lin 1 1k 1k
  let const.pixel = mag(v(col))
  alter vsel dc = 0
  alter vrep dc = $&on
  ac lin 1 1k 1k
  let const.replica = mag(v(col))
  let error = abs(replica / pixel - 1) * 100
  if error > error_pct
    let const.error_pct = error
  end
  echo "gain_pixel_$name = $&pixel"
  echo "gain_replica_$name = $&replica"
  echo "gain_error_pct_$name = $&error"
end
echo "gain_error_pct = $&error_pct"
.endc

.end
