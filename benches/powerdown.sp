Korwa power-down: biased, enable dropped, held with the drive on and iref off
.param fin=19.625e9 t_off=3n
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vvcc vcc_pad 0 {vdd}
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2
vvddd vddd 0 {vddd}

* SEQUENCER OUTPUTS
* The second of the power-down bench's two runs (benches/powerdown.py). sequencer_outputs.inc holds
* the sequencer's outputs from the first run, benches/powerdown_sequencer.sp, as voltage sources at
* bias_en_q, fast_charge_q and ready_q; they feed the kit's output buffers, which drive the macro.
* The sequencer's own supply current and the buffers' input charge are counted in the first run.
.include sequencer_outputs.inc
xbuf_bias_en bias_en bias_en_q vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge fast_charge_q vddd 0 sg13g2_buf_4
xbuf_ready ready ready_q vddd 0 sg13g2_buf_4
* enable falls at t_off in the first run, and iref with it here; the pin keeps 1 pF, ten times
* the most that the wake-up allows, so the power-down rows hold with that much charge on it
iiref vcc iref pwl(0 50u {t_off-10p} 50u {t_off+40p} 0)
cpin iref 0 1p

* DRIVE
vin src 0 dc 0 sin(0 0.6325 {fin} 0 0 0)
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 korwa
rload rf_out 0 50

.end
