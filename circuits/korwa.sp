* Korwa W-band LO quadrupler macro, top level.

* RF PATH
.subckt korwa_rf rf_in rf_out vcc gnd vb_ce vb_cas vb_cb vtune vb_buf vb_bcas ctr bcas
xin rf_in b1 b2 ct1 vb_ce gnd in_balun
xcore b1 b2 vb_cas mid e4 e5 vb_cb vtune quad gnd stack_core
xsb mid ctr e4 e5 gnd series_balun
xis vcc quad b6 vb_buf gnd interstage
xbuf b6 vb_bcas c7 bcas gnd output_buffer
xout vcc c7 rf_out gnd out_net
.ends korwa_rf

* BIAS, VTUNE AND POWER-DOWN
.subckt korwa_bias vcc vddd gnd iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4
+ vb_ce vb_cas vb_cb vtune vb_buf vb_bcas ctr bcas iref_ok
xpd vcc vddd gnd bias_en fast_charge ctr bcas pd_n en_v pd_v fc_v nfc_v ok_v iref_ok pd_switch
xbg vcc gnd iref pd_n en_v pd_v nfc_v vb_ce vb_cas vb_cb vb_buf vb_bcas gf_cb nbias pu_n ok_v bias_gen
xvt vcc gnd nbias trim0 trim1 trim2 trim3 trim4 pd_n en_v pd_v pu_n gf_cb vtune vtune_dac
.ends korwa_bias

* MACRO
.subckt korwa rf_in rf_out vcc vddd gnd iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok
xdecap vcc gnd supply_decap
xrf rf_in rf_out vcc gnd vb_ce vb_cas vb_cb vtune vb_buf vb_bcas ctr bcas korwa_rf
xbias vcc vddd gnd iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4
+ vb_ce vb_cas vb_cb vtune vb_buf vb_bcas ctr bcas iref_ok korwa_bias
.ends korwa
