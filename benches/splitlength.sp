splitlength: composite split-length devices against single devices
* ----------------------------------------------------------------------------
* splitlength.sp    composite devices against single devices of equal length
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Drain levels at typical
* ----------------------------------------------------------------------------
* The column sits between 0.89 V (full-scale signal) and 1.38 V (reset) in
* the channel bench; CMP is 0.38 V and OUT 0.55 V at mid-range in ota_dc.
.param vcolumn = 1.1
.param vcmp    = 0.38
.param vout    = 0.55

* The reference currents hang from the place's own supply, as the bias tree's
* do; with ideal sources the supply level does not enter the figures.
vdd      vdd     0  {vdd}
vddpix   vddpix  0  {vddpix}

* ----------------------------------------------------------------------------
* Mirrors: one master stack as a diode, the device under test as stacks
* ----------------------------------------------------------------------------
* Every device of the test stack has m = stacks, which equals that many
* identical stacks in parallel because their inner nodes sit at the same
* voltage. The bias node is held by 1 uF so that Cgd, fed back through the
* master's 1/gm and multiplied by the mirror ratio, stays out of the drain
* capacitance.

.subckt hv_mirror1 gate drain width=1u length=1u stacks=1
xm1   gate  gate  0     0  sg13_hv_nmos  w={width}  l={length}  ng=1  m=1
xd1   drain gate  0     0  sg13_hv_nmos  w={width}  l={length}  ng=1  m={stacks}
cbias gate  0     1u
.ends

.subckt hv_mirror2 gate drain width=1u length=1u stacks=1
xm1   m1    gate  0     0  sg13_hv_nmos  w={width}  l={length}  ng=1  m=1
xm2   gate  gate  m1    0  sg13_hv_nmos  w={width}  l={length}  ng=1  m=1
xd1   d1    gate  0     0  sg13_hv_nmos  w={width}  l={length}  ng=1  m={stacks}
xd2   drain gate  d1    0  sg13_hv_nmos  w={width}  l={length}  ng=1  m={stacks}
cbias gate  0     1u
.ends

.subckt hv_mirror3 gate drain width=1u length=1u stacks=1
xm1   m1    gate  0     0  sg13_hv_nmos  w={width}  l={length}  ng=1  m=1
xm2   m2    gate  m1    0  sg13_hv_nmos  w={width}  l={length}  ng=1  m=1
xm3   gate  gate  m2    0  sg13_hv_nmos  w={width}  l={length}  ng=1  m=1
xd1   d1    gate  0     0  sg13_hv_nmos  w={width}  l={length}  ng=1  m={stacks}
xd2   d2    gate  d1    0  sg13_hv_nmos  w={width}  l={length}  ng=1  m={stacks}
xd3   drain gate  d2    0  sg13_hv_nmos  w={width}  l={length}  ng=1  m={stacks}
cbias gate  0     1u
.ends

.subckt lv_mirror1 gate drain width=1u length=1u stacks=1
xm1   gate  gate  0     0  sg13_lv_nmos  w={width}  l={length}  ng=1  m=1
xd1   drain gate  0     0  sg13_lv_nmos  w={width}  l={length}  ng=1  m={stacks}
cbias gate  0     1u
.ends

.subckt lv_mirror2 gate drain width=1u length=1u stacks=1
xm1   m1    gate  0     0  sg13_lv_nmos  w={width}  l={length}  ng=1  m=1
xm2   gate  gate  m1    0  sg13_lv_nmos  w={width}  l={length}  ng=1  m=1
xd1   d1    gate  0     0  sg13_lv_nmos  w={width}  l={length}  ng=1  m={stacks}
xd2   drain gate  d1    0  sg13_lv_nmos  w={width}  l={length}  ng=1  m={stacks}
cbias gate  0     1u
.ends

.subckt lv_mirror3 gate drain width=1u length=1u stacks=1
xm1   m1    gate  0     0  sg13_lv_nmos  w={width}  l={length}  ng=1  m=1
xm2   m2    gate  m1    0  sg13_lv_nmos  w={width}  l={length}  ng=1  m=1
xm3   gate  gate  m2    0  sg13_lv_nmos  w={width}  l={length}  ng=1  m=1
xd1   d1    gate  0     0  sg13_lv_nmos  w={width}  l={length}  ng=1  m={stacks}
xd2   d2    gate  d1    0  sg13_lv_nmos  w={width}  l={length}  ng=1  m={stacks}
xd3   drain gate  d2    0  sg13_lv_nmos  w={width}  l={length}  ng=1  m={stacks}
cbias gate  0     1u
.ends

* ----------------------------------------------------------------------------
* Column sink: sg13_hv_nmos 4/0.6 um, 10 stacks of 10 uA
* ----------------------------------------------------------------------------
xsink_n1       sink_n1_g       sink_n1_d       hv_mirror1  width=4u  length=0.6u  stacks=10
xsink_n2       sink_n2_g       sink_n2_d       hv_mirror2  width=4u  length=0.6u  stacks=10
xsink_n3       sink_n3_g       sink_n3_d       hv_mirror3  width=4u  length=0.6u  stacks=10
xsink_single2  sink_single2_g  sink_single2_d  hv_mirror1  width=4u  length=1.2u  stacks=10
xsink_single3  sink_single3_g  sink_single3_d  hv_mirror1  width=4u  length=1.8u  stacks=10

isink_n1       vddpix  sink_n1_g       dc 10u  ac 0
isink_n2       vddpix  sink_n2_g       dc 10u  ac 0
isink_n3       vddpix  sink_n3_g       dc 10u  ac 0
isink_single2  vddpix  sink_single2_g  dc 10u  ac 0
isink_single3  vddpix  sink_single3_g  dc 10u  ac 0

vsink_n1       sink_n1_d       0  dc {vcolumn}  ac 1
vsink_n2       sink_n2_d       0  dc {vcolumn}  ac 1
vsink_n3       sink_n3_d       0  dc {vcolumn}  ac 1
vsink_single2  sink_single2_d  0  dc {vcolumn}  ac 1
vsink_single3  sink_single3_d  0  dc {vcolumn}  ac 1

* ----------------------------------------------------------------------------
* OTA first-stage load: sg13_lv_nmos 2/0.5 um, one stack of 17.5 uA a side
* ----------------------------------------------------------------------------
xload_n1       load_n1_g       load_n1_d       lv_mirror1  width=2u  length=0.5u  stacks=1
xload_n2       load_n2_g       load_n2_d       lv_mirror2  width=2u  length=0.5u  stacks=1
xload_n3       load_n3_g       load_n3_d       lv_mirror3  width=2u  length=0.5u  stacks=1
xload_single2  load_single2_g  load_single2_d  lv_mirror1  width=2u  length=1.0u  stacks=1
xload_single3  load_single3_g  load_single3_d  lv_mirror1  width=2u  length=1.5u  stacks=1

iload_n1       vdd  load_n1_g       dc 17.5u  ac 0
iload_n2       vdd  load_n2_g       dc 17.5u  ac 0
iload_n3       vdd  load_n3_g       dc 17.5u  ac 0
iload_single2  vdd  load_single2_g  dc 17.5u  ac 0
iload_single3  vdd  load_single3_g  dc 17.5u  ac 0

vload_n1       load_n1_d       0  dc {vcmp}  ac 1
vload_n2       load_n2_d       0  dc {vcmp}  ac 1
vload_n3       load_n3_d       0  dc {vcmp}  ac 1
vload_single2  load_single2_d  0  dc {vcmp}  ac 1
vload_single3  load_single3_d  0  dc {vcmp}  ac 1

* ----------------------------------------------------------------------------
* OTA second-stage source: sg13_lv_nmos 3/0.5 um, 16 stacks of 10 uA
* ----------------------------------------------------------------------------
xsource_n1       source_n1_g       source_n1_d       lv_mirror1  width=3u  length=0.5u  stacks=16
xsource_n2       source_n2_g       source_n2_d       lv_mirror2  width=3u  length=0.5u  stacks=16
xsource_n3       source_n3_g       source_n3_d       lv_mirror3  width=3u  length=0.5u  stacks=16
xsource_single2  source_single2_g  source_single2_d  lv_mirror1  width=3u  length=1.0u  stacks=16
xsource_single3  source_single3_g  source_single3_d  lv_mirror1  width=3u  length=1.5u  stacks=16

isource_n1       vdd  source_n1_g       dc 10u  ac 0
isource_n2       vdd  source_n2_g       dc 10u  ac 0
isource_n3       vdd  source_n3_g       dc 10u  ac 0
isource_single2  vdd  source_single2_g  dc 10u  ac 0
isource_single3  vdd  source_single3_g  dc 10u  ac 0

vsource_n1       source_n1_d       0  dc {vout}  ac 1
vsource_n2       source_n2_d       0  dc {vout}  ac 1
vsource_n3       source_n3_d       0  dc {vout}  ac 1
vsource_single2  source_single2_d  0  dc {vout}  ac 1
vsource_single3  source_single3_d  0  dc {vout}  ac 1

.control
set num_threads=1
set beds = ( sink_n1 sink_n2 sink_n3 sink_single2 sink_single3
+            load_n1 load_n2 load_n3 load_single2 load_single3
+            source_n1 source_n2 source_n3 source_single2 source_single3 )

* control variable names end at the next $, so each suffix is a variable
set id      = _id_ua
set rout    = _rout_kohm
set cdrain  = _cdrain_ff
set gain    = _gm_rout
set gate    = _g

* rout is kept in the const plot for the transconductance sweep
foreach bed $beds
  let rout_$bed = 0
end

* drain current
op
foreach bed $beds
  let id_ua = -i(v$bed) * 1e6
  echo "$bed$id = $&id_ua"
end

* drain admittance: rout at 1 Hz, capacitance at 1 MHz
ac dec 1 1 10meg
let points = length(frequency)
if points ne 8
  echo "splitlength: drain sweep has $&points points, 8 expected"
  quit 1
end
foreach bed $beds
  let admittance = -i(v$bed)
  let rout_kohm = 1e-3 / real(admittance[0])
  let cdrain_ff = 1e15 * imag(admittance[6]) / (2 * pi * frequency[6])
  let const.rout_$bed = rout_kohm
  echo "$bed$rout = $&rout_kohm"
  echo "$bed$cdrain = $&cdrain_ff"
  alter v$bed acmag = 0
  alter i$bed acmag = 1
end

* transconductance from a current step into each master
ac dec 1 1 10meg
foreach bed $beds
  let gm = real(-i(v$bed)[0] / v($bed$gate)[0])
  let gm_rout = gm * const.rout_$bed * 1e3
  echo "$bed$gain = $&gm_rout"
end
.endc
.end
