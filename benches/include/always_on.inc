* ALWAYS-ON REFERENCE
* bias enabled from the operating point on, through the same kit buffers, fast charge off
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbias_hi bias_hi 0 {vddd}
xbuf_bias_en bias_en bias_hi vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge 0 vddd 0 sg13g2_buf_4
* the sequencer's input on the reference flag
xload_iref_ok iref_ok_in iref_ok vddd 0 sg13g2_buf_4
