sink: column sink current from the bias tree
* ----------------------------------------------------------------------------
* sink.sp    column sink current from the bias tree
* ----------------------------------------------------------------------------

vdd      vdd      0   {vdd}
vddpix   vddpix   0   {vddpix}
iref     iref     0   10u
vcol     col      0   1.1

.include ../build/netlists/bias_tree.spice

xbias    iref vb_col vbn vbn_c vbp vcp vcn vddpix vdd 0 bias_tree
xsink    col vb_col 0 col_sink

* ----------------------------------------------------------------------------
* Current at 1.1 V and 3 V on the column
* ----------------------------------------------------------------------------

.control
set num_threads=1
dc vcol 1.1 3.0 1.9
let current      = -i(vcol) * 1e6
let current_ua   = current[0]
let current_3v_ua = current[1]
let rout_kohm    = 1.9e3 / (current[1] - current[0])
echo "current_ua = $&current_ua"
echo "current_3v_ua = $&current_3v_ua"
echo "rout_kohm = $&rout_kohm"
.endc
.end
