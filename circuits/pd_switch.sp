* Korwa power-down and fast-charge control: level shifters and core discharge switches.
.subckt pd_switch vcc vddd gnd bias_en fast_charge ctr bcas pd_n en_v pd_v fc_v nfc_v ok_v iref_ok

* VDDD SENSE
* With vddd below its working range both inputs of each latch are off and the latch falls
* either way, so force_v holds the macro in power-down whatever the latches hold. The sense
* is a plain ratioed inverter without feedback, so it has one operating point at every vddd:
* the latch copy that held itself through vddd_ok let go only 0.1 V below 1.08 V and stopped
* the macro's operating point. The long input sets the release between the vddd that writes
* the latches and 1.08 V at every corner.
xm_sense_in vddd_low vddd gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the only current with vddd present; its gate on vddd cuts it to a quarter there. At 100 um
* it took 1 us to hold the sense once vddd had gone, with the capacitor below.
xm_sense_leak vddd_low vddd vcc vcc sg13_hv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* While VCC comes up alone vddd_low must follow it ahead of vddd_ok's pull-up, and without
* the old hold loop only the capacitor to vcc keeps it there. With 4 x 4 um vddd_low lagged
* VCC by 0.6 V at the end of a 50 ns ramp at fast, vddd_ok rose and the macro stayed released;
* with 8 x 8 um vddd_ok stays below 0.09 V for ramps of 50 ns and 1 us at every corner.
xc_sense vddd_low vcc cap_cmim w=8u l=8u
xm_ok_p vddd_ok vddd_low vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_ok_n vddd_ok vddd_low gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_ok vddd_ok gnd cap_cmim w=4u l=4u
xm_force_p force_v vddd_ok vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_force_n force_v vddd_ok gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_run_p run_v force_v vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
xm_run_n run_v force_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS ENABLE
* pd_n stays at vddd and turns the rail off first; the latch and its buffers give both vcc-level
* senses, and pd_v drives the pull-downs
xm_pd_n_p pd_nd bias_en vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_pd_n_n pd_nd bias_en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* With vddd low the pass device parts pd_n from the vddd inverter and pd_n goes to VCC, which
* holds the mirror rail and iref down; from vddd alone it stayed at 0 V and the rail ran on iref.
xm_pd_n_pass pd_n run_v pd_nd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
xm_pd_n_f pd_n run_v vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair strong enough to flip the latch from 1.08 V of gate drive
xm_ls_en_a en_l bias_en gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_ls_en_b pd_l pd_nd gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_ls_en_c en_l pd_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ls_en_d pd_l en_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Buffers, since the latch's small pull-ups cannot swing the switch gates within a nanosecond.
* They are gated by the sense, so an override never fights a latch.
xm_en_v_s en_s force_v vcc vcc sg13_hv_pmos w=64u l=0.45u ng=16 as=12.8p ad=12.8p ps=74.4u pd=74.4u
xm_en_v_p en_v en_l en_s vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_en_v_n en_v en_l gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_en_v_f en_v force_v gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_pd_v_p pd_v pd_l vcc vcc sg13_hv_pmos w=32u l=0.45u ng=8 as=7.6p ad=6.4p ps=47u pd=39u
xm_pd_v_f pd_v run_v vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_pd_v_n pd_v pd_l pd_s gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_pd_v_s pd_s run_v gnd gnd sg13_hv_nmos w=48u l=0.45u ng=12 as=9.72p ad=9.72p ps=56.9u pd=56.9u

* FAST CHARGE
xm_fc_n_p fc_n fast_charge vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_fc_n_n fc_n fast_charge gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ls_fc_a fc_l fast_charge gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_ls_fc_b nfc_l fc_n gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_ls_fc_c fc_l nfc_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ls_fc_d nfc_l fc_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nfc_v follows fc_v: driven from the latch's weak pull-up it fell 2 ns after fc_v rose.
* Both now drive only small gates in the bias generator, so small buffers keep the supply quiet.
xm_fc_v_s fc_s force_v vcc vcc sg13_hv_pmos w=64u l=0.45u ng=16 as=12.8p ad=12.8p ps=74.4u pd=74.4u
xm_fc_v_p fc_v fc_l fc_s vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_fc_v_n fc_v fc_l gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_fc_v_f fc_v force_v gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_nfc_v_p nfc_v fc_v vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_nfc_v_n nfc_v fc_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_en_v en_v gnd 30f
Cw_pd_v pd_v gnd 60f
Cw_fc_v fc_v gnd 30f
Cw_nfc_v nfc_v gnd 30f

* CORE DISCHARGE
* on with the base pull-downs, so mid, ctr, e4 and e5 never float above grounded bases
xm_ctr_off ctr pd_v gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_bcas_off bcas pd_v gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u

* REFERENCE FLAG
* ok_v comes down to vddd through a thick-oxide inverter on vddd, so no thin-oxide gate sees
* vcc; the thin-oxide inverter then drives the sequencer. With vcc absent ok_v is low and so
* is iref_ok.
xm_ok_d_p nok_d ok_v vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ok_d_n nok_d ok_v gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_iref_ok_p iref_ok nok_d vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_iref_ok_n iref_ok nok_d gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_nok_d nok_d gnd 5f
Cw_iref_ok iref_ok gnd 20f
.ends pd_switch
