Korwa power-down: the wake-up sequencer on the kit's cells, clock running, enable dropped
* The first of the power-down bench's two runs (benches/powerdown.py). The sequencer meets the
* macro only at the three output buffers' inputs, so it runs here alone with those inputs as its
* load, and its outputs drive the buffers of the macro's run. Its supply current is counted here,
* the buffers' own in the macro's run.
.param t_off=3n
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/wake_sequencer_cells.sp

* SUPPLIES
vvddd vddd 0 {vddd}
* the output buffers' own supply, counted in the macro's run
vvbuf vbuf 0 {vddd}

* CLOCK, RESET AND ENABLE
* enable falls at t_off. The clock's edges take 50 ps, slower than the wake-up runs' 20 ps, so the
* clock gate's crowbar current is if anything overstated.
vclk clk_src 0 pulse(0 {vddd} 0.4n 50p 50p 1.2n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 {vddd}
rrst rst_src rst_n 50
venable enable_src 0 pwl(0 {vddd} {t_off-10p} {vddd} {t_off+10p} 0)
renable enable_src enable 50
* the reference flag stays up, as it was when the count ended
viref_ok iref_ok_src 0 {vddd}
riref_ok iref_ok_src iref_ok 50

xseq clk rst_n enable iref_ok bias_en_q fast_charge_q ready_q vddd 0 wake_sequencer
* the output buffers, as load only: their outputs are open here
xbuf_bias_en bias_en_open bias_en_q vbuf 0 sg13g2_buf_4
xbuf_fast_charge fast_charge_open fast_charge_q vbuf 0 sg13g2_buf_4
xbuf_ready ready_open ready_q vbuf 0 sg13g2_buf_4

* The run starts awake and ready, so every flop holds 1 (synchronizer released, count at its
* end). The operating point fails at fast unless the flops and the outputs are given their states.
.ic v(bias_en_q)={vddd} v(fast_charge_q)=0 v(ready_q)={vddd}
.ic v(xseq.xff_sync_0.net5)={vddd} v(xseq.xff_sync_0.net2)=0
.ic v(xseq.xff_sync_1.net5)={vddd} v(xseq.xff_sync_1.net2)=0
.ic v(xseq.xff_iref_seen.net5)={vddd} v(xseq.xff_iref_seen.net2)=0
.ic v(xseq.xff_count_0.net5)={vddd} v(xseq.xff_count_0.net2)=0
.ic v(xseq.xff_count_1.net5)={vddd} v(xseq.xff_count_1.net2)=0
.ic v(xseq.xff_count_2.net5)={vddd} v(xseq.xff_count_2.net2)=0
.ic v(xseq.xff_charge_done.net5)={vddd} v(xseq.xff_charge_done.net2)=0
.ic v(xseq.xff_ready.net5)={vddd} v(xseq.xff_ready.net2)=0
