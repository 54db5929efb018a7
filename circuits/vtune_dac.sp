* Korwa Vtune: trimmed PMOS follower beside vb_cb.
.subckt vtune_dac vcc gnd trim0 trim1 trim2 trim3 trim4 pd_n en_v pd_v nfc_v gf_cb vtune

* FOLLOWER
* Same device and filtered gate as the vb_cb follower, so noise and drift common to both bases
* leave the Q4/Q5 split alone. The trim sets its current, and with it VSG.
xm_f_t gnd gf_cb vtune vtune sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xm_i_t s0 pd_v vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u

* RESISTOR STRING
* binary segments from the LSB down; a set bit shorts its segment and raises vtune
xr_base s0 s1 gnd rppd w=4u l=8u b=0
xr_seg0 s1 s2 gnd rppd w=4u l=2u b=0
xr_seg1 s2 s3 gnd rppd w=4u l=4u b=0
xr_seg2 s3 s4 gnd rppd w=4u l=8u b=0
xr_seg3 s4 s5 gnd rppd w=4u l=16u b=0
xr_seg4 s5 vtune gnd rppd w=4u l=32u b=0
* A shorted segment keeps part of its resistance through the switch, so the steps are uneven
* but still rise with the code.
xm_sw0 s1 ts0 s2 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_sw1 s2 ts1 s3 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_sw2 s3 ts2 s4 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_sw3 s4 ts3 s5 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_sw4 s5 ts4 vtune vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u

* STATIC TRIM LEVEL SHIFTERS
* Gates of cleared bits sit at vcc through the pull-ups all the time; a set bit pulls its gate
* down only while enabled, so power-down draws nothing and wake-up waits on no megohm edge.
xr_pu0 vcc ts0 gnd rhigh w=0.5u l=300u b=0
xr_pu1 vcc ts1 gnd rhigh w=0.5u l=300u b=0
xr_pu2 vcc ts2 gnd rhigh w=0.5u l=300u b=0
xr_pu3 vcc ts3 gnd rhigh w=0.5u l=300u b=0
xr_pu4 vcc ts4 gnd rhigh w=0.5u l=300u b=0
xm_ten tsrc en_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_tn0 ts0 trim0 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn1 ts1 trim1 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn2 ts2 trim2 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn3 ts3 trim3 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn4 ts4 trim4 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FAST CHARGE AND POWER-DOWN
xm_o_t o_t nfc_v vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xr_o_t o_t vtune gnd rppd w=4u l=30u b=0
xm_d_t vtune pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_vtune vtune gnd 20f
.ends vtune_dac
