* ----------------------------------------------------------------------------
* offset.sp    output offset of the sampling stage, two test rows
* ----------------------------------------------------------------------------

.include ../spice/sc_core.spice
.include stimulus.spice

* ----------------------------------------------------------------------------
* Switch phases at logic level through 1 kOhm into the phase drivers, as
* the sequencer's bridges drive them. Rows start at 15 ns and last 250 ns;
* edge k of a row falls k cycles of 5 ns after its start.
* ----------------------------------------------------------------------------
* S_AZ, S_REF, Cx and LVL_HI start closed, as the sequencer parks them in
* reset, so INN, the Cf plate and the replica gate are driven at the
* operating point. Cc's switched part leaves CMP from edge 0 to edge 1 of
* every row but the first, which follows reset.

.param row = 250n  cycle = 5n  start = 15n  edge = 100p
.param second = {start + row}

vaz      az_src    0 pwl(0 {vdd} {start+16*cycle} {vdd} {start+16*cycle+edge} 0
+                        {second+5*cycle} 0 {second+5*cycle+edge} {vdd}
+                        {second+16*cycle} {vdd} {second+16*cycle+edge} 0)
vcx      cx_src    0 pwl(0 {vdd} {start+17*cycle} {vdd} {start+17*cycle+edge} 0
+                        {second+5*cycle} 0 {second+5*cycle+edge} {vdd}
+                        {second+17*cycle} {vdd} {second+17*cycle+edge} 0)
vref     ref_src   0 pwl(0 {vdd} {start+17*cycle} {vdd} {start+17*cycle+edge} 0
+                        {second+6*cycle} 0 {second+6*cycle+edge} {vdd}
+                        {second+17*cycle} {vdd} {second+17*cycle+edge} 0)
vfb      fb_src    0 pulse(0 {vdd} {start+18*cycle} {edge} {edge} {32*cycle-edge} {row})
vcol     col_src   0 pulse(0 {vdd} {start+32*cycle} {edge} {edge} {37*cycle-edge} {row})
vlo      lo_src    0 pulse(0 {vdd} {start+3*cycle}  {edge} {edge} {18*cycle-edge} {row})
vhi      hi_src    0 pwl(0 {vdd} {start+2*cycle} {vdd} {start+2*cycle+edge} 0
+                        {start+22*cycle} 0 {start+22*cycle+edge} {vdd}
+                        {second+2*cycle} {vdd} {second+2*cycle+edge} 0
+                        {second+22*cycle} 0 {second+22*cycle+edge} {vdd})
vrep     rep_src   0 {vdd}
vg2      g2_src    0 0
vccx     ccx_src   0 pulse(0 {vdd} {second} {edge} {edge} {cycle-edge} {row})

raz      az_src   d_az   1k
rcx      cx_src   d_cx   1k
rref     ref_src  d_ref  1k
rfb      fb_src   d_fb   1k
rcol     col_src  d_col  1k
rlo      lo_src   d_lo   1k
rhi      hi_src   d_hi   1k
rrep     rep_src  d_rep  1k
rg2      g2_src   d_g2   1k
rccx     ccx_src  d_ccx  1k

xdrv_az  d_az  in_az  inb_az  vdd vss phase_driver
xdrv_cx  d_cx  in_cx  inb_cx  vdd vss phase_driver
xdrv_ref d_ref in_ref inb_ref vdd vss phase_driver
xdrv_fb  d_fb  in_fb  inb_fb  vdd vss phase_driver
xdrv_col d_col in_col inb_col vdd vss phase_driver
xdrv_lo  d_lo  in_lo  inb_lo  vdd vss phase_driver
xdrv_hi  d_hi  in_hi  inb_hi  vdd vss phase_driver
xdrv_rep d_rep in_rep inb_rep vdd vss phase_driver
xdrv_g2  d_g2  in_g2  inb_g2  vdd vss phase_driver
xdrv_ccx d_ccx in_ccx inb_ccx vdd vss phase_driver

xls_cx   in_cx  inb_cx  cx      cx_b     vddpix vdd vss level_shifter
xls_ref  in_ref inb_ref ref     ref_b    vddpix vdd vss level_shifter
xls_fb   in_fb  inb_fb  fb      fb_b     vddpix vdd vss level_shifter
xls_col  in_col inb_col col     col_b    vddpix vdd vss level_shifter
xls_lo   in_lo  inb_lo  lvl_lo  lvl_lo_b vddpix vdd vss level_shifter
xls_hi   in_hi  inb_hi  lvl_hi  lvl_hi_b vddpix vdd vss level_shifter
xls_rep  in_rep inb_rep rep_sel rep_b    vddpix vdd vss level_shifter
xls_g2   in_g2  inb_g2  g2      g2_b     vddpix vdd vss level_shifter
xls_ccx  in_ccx inb_ccx ccx     ccx_b    vddpix vdd vss level_shifter

* ----------------------------------------------------------------------------
* Replica on the column, sink, bias and sampling stage; VTH = VTL
* ----------------------------------------------------------------------------

xreplica vth vth lvl_hi lvl_hi_b lvl_lo lvl_lo_b rep_sel column vddpix vss test_mux
xsink    column vb_col vss col_sink
xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd vss bias_tree
cwire    column vss 2p
xcore    column out vcm vref_out in_az inb_az ref ref_b fb fb_b col cx cx_b g2 g2_b ccx ccx_b
+        vbn vbn_c vbp vcp vcn vdd vddpix vss sc_core
cadc     out vss 1p

* The deck has no XSPICE device, which would set trtol to 1 itself; without
* it the switch charge needs 10 ps steps to come within 0.05 mV.
.option trtol=1

.control
set num_threads=1
save out vref_out column
tran 100p 516n
meas tran held find v(out) at=514.8n
meas tran reference find v(vref_out) at=514.8n
let offset_mv = (held - reference) * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
