* Korwa bias generator: mirrored, filtered and followed bias for every base.
.subckt bias_gen vcc gnd iref pd_n en_v pd_v fc_v nfc_v vb_ce vb_cas vb_cb vb_buf vb_bcas gf_cb

* MIRROR RAIL
* Every npn sink is an Nx=1 unit at 25 uA over 4 kohm, or a scaled copy of it. The degeneration
* keeps the rail's own noise out of the follower currents.
xq_ref iref nbias e_ref gnd npn13G2 Nx=2
xr_ref e_ref gnd gnd rppd w=2u l=15.3u b=0
* beta helper, so the rail comes up from iref alone within a nanosecond of the enable edge
xq_help vcc iref nbias gnd npn13G2 Nx=1
xr_bleed nbias gnd gnd rppd w=1u l=171u b=0
* the rail falls ahead of iref, so the helper's emitter junction never sees much reverse bias
xm_rail_off nbias pd_n gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
* Without this the helper and the saturated reference hold each other on in power-down:
* the reference's forward collector junction lifts iref, and the helper lifts the rail.
xm_iref_off iref pd_n gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_nbias nbias gnd 20f

* FAST-CHARGE RAIL
* carries only base current, so its switch drops nothing
xm_rail_fc nbias fc_d nb_fc gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_rail_fc_off nb_fc nfc_d gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_nb_fc nb_fc gnd 20f
* The copies and their rails switch off a nanosecond after the switches that join them to the
* filters, so a collapsing copy never pulls its filter node down on the way out.
xr_dly_fc fc_v fc_d gnd rppd w=1u l=2.5u b=0
xr_dly_nfc nfc_v nfc_d gnd rppd w=1u l=2.5u b=0
xc_dly_fc fc_d gnd cap_cmim w=20u l=20u
xc_dly_nfc nfc_d gnd cap_cmim w=20u l=20u

* REFERENCE RAILS
* The references hang from resistors on vr, and the vb_cas copy from a resistor a twentieth
* the size on vr_fc, so the copy sits at its reference's voltage whatever vcc. A mirror would
* need its gate swung across picofarads of copies within a nanosecond.
xm_vr vr pd_v vcc vcc sg13_hv_pmos w=80u l=0.45u ng=16 as=17p ad=16p ps=100u pd=95u
xm_vr_fc vr_fc nfc_d vcc vcc sg13_hv_pmos w=160u l=0.45u ng=32 as=32p ad=31p ps=195u pd=190u
Cw_vr vr gnd 20f
Cw_vr_fc vr_fc gnd 60f

* VB_CE
* gate reference is VBE of an Nx=2 pair at about 200 uA plus the follower's own VGS, so Q1
* and Q2 idle near 100 uA a unit at every corner; 200 uA charges the gate node within 3 ns
xr_p_ce vr g_ce gnd rppd w=2u l=36u b=0
xm_r_ce g_ce g_ce j_ce gnd sg13_hv_nmos w=80u l=1u ng=8 as=18p ad=17p ps=100u pd=95u
xq_r_ce j_ce j_ce gnd gnd npn13G2 Nx=2
* RF decoupling only: at 1 MHz the follower and its sink set the noise, not the reference,
* so this node needs no long filter and no fast-charge copy
xr_f_ce g_ce gf_ce gnd rppd w=1u l=1.7u b=0
xc_f_ce gf_ce gnd cap_cmim w=18u l=18u
* follower at the reference's current density
xm_f_ce vcc gf_ce vb_ce gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62u pd=41u
xq_s_ce vb_ce nbias e_s_ce gnd npn13G2 Nx=4
xr_s_ce e_s_ce gnd gnd rppd w=4u l=15.3u b=0
* vb_ce falls only once vb_cas is under about 0.5 V, so Q1 and Q2 drain cas_e first
xm_sense s_ce vb_cas gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_sense_pu s_ce en_v vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_d1_ce vb_ce s_ce x_ce gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_d2_ce x_ce pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the follower's gate is grounded in power-down, so the follower cannot hold the base up
xm_gd_ce gf_ce pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_g_ce g_ce gnd 10f
Cw_vb_ce vb_ce gnd 20f

* VB_BUF
* Q6 (Nx=6, 6 ohm) at 6 mA idle against an Nx=2 pair at 200 uA over 580 ohm of rsil; the
* resistor's positive TC tracks the PTAT density offset between the two
* fed from a mirror, since through a resistor from vcc Q6 ran at 1.2 mA at slow and 11 mA at fast
xm_pm_buf pm_buf pm_buf vcc vcc sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xq_pm_buf1 pm_buf nbias e_pm_buf1 gnd npn13G2 Nx=4
xr_pm_buf1 e_pm_buf1 gnd gnd rppd w=4u l=15.3u b=0
xq_pm_buf2 pm_buf nbias e_pm_buf2 gnd npn13G2 Nx=4
xr_pm_buf2 e_pm_buf2 gnd gnd rppd w=4u l=15.3u b=0
xm_pm_buf_off pm_buf en_v vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_p_buf g_buf pm_buf vcc vcc sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xm_r_buf g_buf g_buf j_buf gnd sg13_hv_nmos w=80u l=1u ng=8 as=18p ad=17p ps=100u pd=95u
xq_r_buf j_buf j_buf e_buf gnd npn13G2 Nx=2
xr_e_buf e_buf gnd gnd rsil w=2u l=165u b=0
xr_f_buf g_buf gf_buf gnd rppd w=1u l=1.7u b=0
xc_f_buf gf_buf gnd cap_cmim w=18u l=18u
xm_f_buf vcc gf_buf vb_buf gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62u pd=41u
xq_s_buf vb_buf nbias e_s_buf gnd npn13G2 Nx=4
xr_s_buf e_s_buf gnd gnd rppd w=4u l=15.3u b=0
xm_d_buf vb_buf pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_buf gf_buf pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_g_buf g_buf gnd 10f

* VB_CAS
* VBE of a 25 uA unit plus about 0.70 V across 28 kohm; a PMOS follower reproduces the tap
xr_p_cas vr k_cas gnd rppd w=1u l=109u b=0
xr_k_cas k_cas j_cas gnd rppd w=1u l=107u b=0
xq_j_cas j_cas j_cas gnd gnd npn13G2 Nx=1
xm_r_cas k_cas g_cas g_cas k_cas sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq_r_cas g_cas nbias e_r_cas gnd npn13G2 Nx=1
xr_r_cas e_r_cas gnd gnd rppd w=1u l=15.3u b=0
xr_f_cas g_cas gf_cas gnd rhigh w=0.5u l=1470u b=0
xc_f_cas gf_cas gnd cap_cmim w=36.5u l=36.5u
* follower at four units; a resistor feeds it, since a mirror's noise would reach the base
xm_f_cas gnd gf_cas vb_cas vb_cas sg13_hv_pmos w=32u l=1u ng=4 as=8.2p ad=6.8p ps=41u pd=36u
xm_i_cas s_f_cas pd_v vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_i_cas s_f_cas vb_cas gnd rppd w=1u l=54u b=0
* copy at twenty times
xr_pc_cas vr_fc kc_cas gnd rppd w=20u l=109u b=0
xr_kc_cas kc_cas jc_cas gnd rppd w=20u l=107u b=0
xq_jc_cas1 jc_cas jc_cas gnd gnd npn13G2 Nx=10
xq_jc_cas2 jc_cas jc_cas gnd gnd npn13G2 Nx=10
xm_rc_cas kc_cas t_cas t_cas kc_cas sg13_hv_pmos w=160u l=1u ng=20 as=35p ad=34p ps=200u pd=195u
xq_rc_cas1 t_cas nb_fc ec_cas1 gnd npn13G2 Nx=10
xr_rc_cas1 ec_cas1 gnd gnd rppd w=10u l=15.3u b=0
xq_rc_cas2 t_cas nb_fc ec_cas2 gnd npn13G2 Nx=10
xr_rc_cas2 ec_cas2 gnd gnd rppd w=10u l=15.3u b=0
* NMOS switch: at about 1.3 V a PMOS with its well on vcc barely conducts
xm_sw_cas t_cas fc_v gf_cas gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
* A second pull-up during fast charge slews the bypassed base. Tying the base to the copy's tap
* instead let the follower, its gate still low, drag the copy and its own gate down together.
xm_o_cas o_cas nfc_v vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_o_cas o_cas vb_cas gnd rppd w=1u l=30.6u b=0
xm_d_cas vb_cas pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_cas gf_cas pd_n gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VB_CB
* 0.40 V across 8 kohm at 50 uA, reproduced by a PMOS follower at four times the density
* through a quarter of the resistance, so the follower's current tracks the drop itself
xr_r_cb vcc k_cb gnd rppd w=1u l=30u b=0
xm_r_cb k_cb g_cb g_cb k_cb sg13_hv_pmos w=16u l=1u ng=2 as=5.4p ad=3p ps=34u pd=17u
xq_r_cb g_cb nbias e_r_cb gnd npn13G2 Nx=2
xr_r_cb2 e_r_cb gnd gnd rppd w=2u l=15.3u b=0
xr_f_cb g_cb gf_cb gnd rhigh w=0.5u l=1470u b=0
xc_f_cb gf_cb gnd cap_cmim w=36.5u l=36.5u
xm_f_cb gnd gf_cb vb_cb vb_cb sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xm_i_cb s_f_cb pd_v vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xr_i_cb s_f_cb vb_cb gnd rppd w=4u l=30u b=0
* copy at twenty times
xr_rc_cb vcc kc_cb gnd rppd w=20u l=30u b=0
xm_rc_cb kc_cb t_cb t_cb kc_cb sg13_hv_pmos w=320u l=1u ng=40 as=69p ad=68p ps=400u pd=390u
xq_rc_cb1 t_cb nb_fc ec_cb1 gnd npn13G2 Nx=10
xr_rc_cb1 ec_cb1 gnd gnd rppd w=10u l=15.3u b=0
xq_rc_cb2 t_cb nb_fc ec_cb2 gnd npn13G2 Nx=10
xr_rc_cb2 ec_cb2 gnd gnd rppd w=10u l=15.3u b=0
xq_rc_cb3 t_cb nb_fc ec_cb3 gnd npn13G2 Nx=10
xr_rc_cb3 ec_cb3 gnd gnd rppd w=10u l=15.3u b=0
xq_rc_cb4 t_cb nb_fc ec_cb4 gnd npn13G2 Nx=10
xr_rc_cb4 ec_cb4 gnd gnd rppd w=10u l=15.3u b=0
xm_sw_cb t_cb fc_v gf_cb gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_o_cb o_cb nfc_v vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xr_o_cb o_cb vb_cb gnd rppd w=4u l=30u b=0
xm_d_cb vb_cb pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_cb gf_cb pd_n gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VB_BCAS
* two VBE plus half of what vcc leaves above them, so Q6 and Q7 split the supply; 125 uA in
* the divider keeps the replica's 25 uA from pulling the tap down
xm_div_on s_bc pd_v vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_bc_top s_bc k_bc gnd rppd w=1u l=17.2u b=0
xq_bc1 k_bc k_bc y_bc gnd npn13G2 Nx=1
xq_bc2 y_bc y_bc z_bc gnd npn13G2 Nx=1
xr_bc_bot z_bc gnd gnd rppd w=1u l=19.2u b=0
xm_r_bc k_bc g_bc g_bc k_bc sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq_r_bc g_bc nbias e_r_bc gnd npn13G2 Nx=1
xr_r_bc e_r_bc gnd gnd rppd w=1u l=15.3u b=0
xr_f_bc g_bc gf_bc gnd rhigh w=0.5u l=1470u b=0
xc_f_bc gf_bc gnd cap_cmim w=36.5u l=36.5u
xm_f_bc gnd gf_bc vb_bcas vb_bcas sg13_hv_pmos w=32u l=1u ng=4 as=8.2p ad=6.8p ps=41u pd=36u
xm_i_bc s_f_bc pd_v vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_i_bc s_f_bc vb_bcas gnd rppd w=1u l=26u b=0
* copy at twenty times
xm_divc_on sc_bc nfc_d vcc vcc sg13_hv_pmos w=100u l=0.45u ng=20 as=22p ad=21p ps=125u pd=115u
xr_bcc_top sc_bc kc_bc gnd rppd w=20u l=17.2u b=0
xq_bcc1a kc_bc kc_bc yc_bc gnd npn13G2 Nx=10
xq_bcc1b kc_bc kc_bc yc_bc gnd npn13G2 Nx=10
xq_bcc2a yc_bc yc_bc zc_bc gnd npn13G2 Nx=10
xq_bcc2b yc_bc yc_bc zc_bc gnd npn13G2 Nx=10
xr_bcc_bot zc_bc gnd gnd rppd w=20u l=19.2u b=0
xm_rc_bc kc_bc t_bc t_bc kc_bc sg13_hv_pmos w=160u l=1u ng=20 as=35p ad=34p ps=200u pd=195u
xq_rc_bc1 t_bc nb_fc ec_bc1 gnd npn13G2 Nx=10
xr_rc_bc1 ec_bc1 gnd gnd rppd w=10u l=15.3u b=0
xq_rc_bc2 t_bc nb_fc ec_bc2 gnd npn13G2 Nx=10
xr_rc_bc2 ec_bc2 gnd gnd rppd w=10u l=15.3u b=0
xm_sw_bc t_bc fc_v gf_bc gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_o_bc o_bc nfc_v vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_o_bc o_bc vb_bcas gnd rppd w=1u l=23u b=0
xm_d_bc vb_bcas pd_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_bc gf_bc pd_n gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_gen
