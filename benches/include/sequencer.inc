* Korwa wake-up sequencer, RTL in Icarus behind kit output buffers

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt wake_sequencer_io clk rst_n enable iref_ok bias_en fast_charge ready vddd gnd

* INPUT BRIDGES
* Both thresholds sit at vddd/2 with no band between them. A band would
* pass x into the RTL while an input crosses it.
ain [%vd(clk gnd) %vd(rst_n gnd) %vd(enable gnd) %vd(iref_ok gnd)]
+ [clk_d rst_n_d enable_d iref_ok_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=2p fall_delay=2p

* RTL
* Port order follows the module declaration: inputs, then outputs.
aseq [clk_d rst_n_d enable_d iref_ok_d] [bias_en_d fast_charge_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/wake_sequencer.vvp"] delay=1e-12

* OUTPUT BRIDGES
aout [bias_en_d fast_charge_d ready_d]
+ [%vd(bias_en_a gnd) %vd(fast_charge_a gnd) %vd(ready_a gnd)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=5p t_fall=5p

* OUTPUT DRIVERS
xbuf_bias_en bias_en bias_en_a vddd gnd sg13g2_buf_4
xbuf_fast_charge fast_charge fast_charge_a vddd gnd sg13g2_buf_4
xbuf_ready ready ready_a vddd gnd sg13g2_buf_4

.ends wake_sequencer_io
