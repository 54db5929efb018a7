* Korwa Vtune: trimmed offset from a PMOS follower beside vb_cb.
.subckt vtune_dac vcc gnd nbias trim0 trim1 trim2 trim3 trim4 pd_n en_v pd_v pu_n gf_cb vtune

* FOLLOWER
* Same device, current and filtered gate as the vb_cb follower, so s_t sits near vb_cb and noise
* and drift common to both bases leave the Q4/Q5 split alone.
xm_f_t gnd gf_cb s_t s_t sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xm_i_t s0 pd_v vcc vcc sg13_hv_pmos w=80u l=0.45u ng=16 as=17p ad=16p ps=100u pd=95u
xr_i_t s0 s_t gnd rppd w=4u l=21u b=0

* OFFSET NETWORK
* vtune - s_t = (vcc - s_t)/r_top*r_par - i_dac*r_par, with r_par = r_top||r_t. Both terms
* scale with a resistor times iref, like the 0.33 V that sets vb_cb below vcc, so a code
* keeps its offset over the corners.
xr_top s0 vtune gnd rppd w=1u l=11.5u b=0   ; 3.0 kohm, code 16 near vb_cb
xr_t vtune s_t gnd rppd w=1u l=8.4u b=0     ; 2.2 kohm

* DAC SINKS
* 6.25 uA a unit, about 10 mV across r_par; a cleared bit turns its sink on, so Vtune rises
* with the code. The two low bits run below the rail's density on longer emitter resistors.
xq_b0 vtune nbias e_b0 gnd npn13G2 Nx=1
xr_b0 e_b0 s_b0 gnd rppd w=1u l=84u b=0
xq_b1 vtune nbias e_b1 gnd npn13G2 Nx=1
xr_b1 e_b1 s_b1 gnd rppd w=1u l=36u b=0
xq_b2 vtune nbias e_b2 gnd npn13G2 Nx=1
xr_b2 e_b2 s_b2 gnd rppd w=1u l=15.3u b=0
xq_b3 vtune nbias e_b3 gnd npn13G2 Nx=2
xr_b3 e_b3 s_b3 gnd rppd w=2u l=15.3u b=0
xq_b4 vtune nbias e_b4 gnd npn13G2 Nx=4
xr_b4 e_b4 s_b4 gnd rppd w=4u l=15.3u b=0

* BIT SWITCHES
* Each switch is scaled with its sink, so its resistance takes the same few percent of every
* bit. A switch in the base left a set bit's sink on for tens of nanoseconds after enable,
* while its base discharged through the megohm pull-down.
xm_b0 s_b0 ts0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_b1 s_b1 ts1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_b2 s_b2 ts2 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_b3 s_b3 ts3 gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_b4 s_b4 ts4 gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
* A set bit's emitter floats with its switch open and was left 0.69 V above its falling base at
* slow on the power-down edge; these bleeds pull the two large bits' emitters down within 1 ns.
xr_bl3 s_b3 gnd gnd rppd w=1u l=77u b=0
xr_bl4 s_b4 gnd gnd rppd w=1u l=77u b=0

* STATIC TRIM LEVEL SHIFTERS
* Gates of cleared bits sit at vcc through the pull-ups all the time; a set bit pulls its gate
* down only while enabled, so power-down draws nothing and wake-up waits on no megohm edge.
xr_pu0 vcc ts0 gnd rhigh w=0.5u l=300u b=0
xr_pu1 vcc ts1 gnd rhigh w=0.5u l=300u b=0
xr_pu2 vcc ts2 gnd rhigh w=0.5u l=300u b=0
xr_pu3 vcc ts3 gnd rhigh w=0.5u l=300u b=0
xr_pu4 vcc ts4 gnd rhigh w=0.5u l=300u b=0
* In power-down a set bit's gate returns to vcc through these. Through its megohm pull-up alone
* it was still at half of vcc 32 ns after enable fell, and drew a tail of a few microamps.
xm_tp0 ts0 en_v vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tp1 ts1 en_v vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tp2 ts2 en_v vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tp3 ts3 en_v vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tp4 ts4 en_v vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_ten tsrc en_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_tn0 ts0 trim0 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn1 ts1 trim1 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn2 ts2 trim2 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn3 ts3 trim3 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_tn4 ts4 trim4 tsrc gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FAST CHARGE AND POWER-DOWN
xm_o_t o_t pu_n vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xr_o_t o_t vtune gnd rppd w=4u l=30u b=0
xm_d_t vtune pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_s_t s_t gnd 20f
Cw_vtune vtune gnd 20f
.ends vtune_dac
