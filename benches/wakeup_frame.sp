Korwa wake-up after a frame: biased, 10 ns of power-down, woken by the sequencer
* The second of the after-frame wake-up's two runs (benches/wakeup.py). The macro starts from its
* biased operating point, the settled frame; frame_sequencer.inc holds the sequencer's bridge
* outputs of the first run (benches/wakeup_frame_sequencer.sp) from the end of that frame on.
.param fin=19.625e9 t_off=1.01n t_on=11.01n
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
.include frame_sequencer.inc
xbuf_bias_en bias_en bias_en_a vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge fast_charge_a vddd 0 sg13g2_buf_4
xbuf_ready ready ready_a vddd 0 sg13g2_buf_4

* REFERENCE CURRENT
* The transceiver removes iref with enable and restores it on the next enable edge. The pin keeps
* 100 fF of its own.
iiref vcc iref pwl(0 50u {t_off-10p} 50u {t_off+40p} 0 {t_on-10p} 0 {t_on+40p} 50u)
cpin iref 0 100f

* DRIVE
* 0 dBm available from a 50 ohm source, on throughout
vin src 0 dc 0 sin(0 0.6325 {fin} 0 0 0)
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 korwa
rload rf_out 0 50

.end
