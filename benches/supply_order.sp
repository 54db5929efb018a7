Korwa supply order: either supply first, and vddd lost while biased
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* vvcc, vvddd and the sources of the buffers' inputs and of iref are written for each case
* by benches/supply_order.py
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2

* SEQUENCER OUTPUTS
* The kit's buffers sit on vddd with their inputs tied to vddd or ground through 1 kohm, so a
* missing vddd leaves bias_en and fast_charge low as the sequencer's would.
xbuf_bias_en bias_en bias_en_q vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge fast_charge_q vddd 0 sg13g2_buf_4
rfast_charge_q fast_charge_q 0 1k

* DRIVE
* off: the drive moves neither the supply current nor the DC VCE of these cases
vin src 0 0
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok korwa
* the sequencer's input on the reference flag
xload_iref_ok iref_ok_in iref_ok vddd 0 sg13g2_buf_4
rload rf_out 0 50

.end
