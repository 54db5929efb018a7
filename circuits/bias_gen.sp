* Korwa bias generator: mirrored, filtered and followed bias for every base.
.subckt bias_gen vcc gnd iref pd_n en_v pd_v fc_v nfc_v vb_ce vb_cas vb_cb vb_buf vb_bcas gf_cb nbias pu_n

* MIRROR RAIL
* Every npn sink is an Nx=1 unit at 25 uA over 4 kohm, or a scaled copy of it. The degeneration
* keeps the rail's own noise out of the follower currents.
* The reference's resistor is 0.5% longer than the units' ratio, which keeps vb_cb and Vtune
* 0.3 V below VCC at fast with bcs passives down to 2.7 V, and vb_cb at slow with bcs passives.
xq_ref iref nbias e_ref gnd npn13G2 Nx=2
xr_ref e_ref gnd gnd rppd w=2u l=15.38u b=0
* beta helper, so the rail comes up from iref alone within a nanosecond of the enable edge
xq_help c_help iref nbias gnd npn13G2 Nx=1
* The helper's collector hangs from an NMOS follower on the vcc-level enable, which holds its
* VCE at 0.5 V (slow) to 1.1 V (fast), below BVCEO, so no avalanche current leaves its base.
* In power-down the follower's gate is low, so charge left on the iref pin cannot turn it on.
xm_help c_help en_v vcc gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 pF holds the collector while the fast-charge copies let go of the rail: with 5 fF it fell
* 0.46 V, the rail 67 mV, and the woken 4f0 phase was still 1.6 deg off 25 ns after enable (slow)
xc_help c_help gnd cap_cmim w=26u l=26u
Cw_c_help c_help gnd 5f
* A 70 uA bleed takes the charge that the copies' and the DAC's collectors push into the rail
* at wake-up. With 16 uA the reference saturated, iref collapsed and the rail ran 110 mV high
* until 11 ns after enable at fast.
xr_bleed nbias gnd gnd rppd w=1u l=40u b=0
* the rail falls ahead of iref, so the helper's emitter junction never sees much reverse bias
xm_rail_off nbias pd_n gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
* discharges the iref pin in power-down, whose own capacitance holds it up once the reference
* current is gone: 1 pF reads 0.36 V 25 ns after enable falls (fast)
xm_iref_off iref pd_n gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_nbias nbias gnd 20f

* FAST-CHARGE RAIL
* carries only the copies' base current; at 20 um its drop starved the copies by 1% at slow_hot
xm_rail_fc nbias fc_d nb_fc gnd sg13_hv_nmos w=80u l=0.45u ng=16 as=18p ad=17p ps=100u pd=90u
xm_rail_fc_off nb_fc nfc_d gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_nb_fc nb_fc gnd 20f

* SWITCH RELEASE
* The filter switches open on a sharp edge a nanosecond after fc_v falls, clear of the supply
* step that the level shifter's buffers make, and a dummy on each filter node takes back their
* channel charge. The dummies' widths were set by simulation over the corners. The copies and their rails switch off on a second sharp edge
* 2 ns later: on a ramp their supply switches weakened while the filter switches were still
* closing, and the filters followed the copies down. Both delays act on the closing edge
* alone, since the PMOS beside each resistor turns everything on at once.
xr_dly_e fc_v fc_c1 gnd rppd w=1u l=8u b=0
xc_dly_e fc_c1 gnd cap_cmim w=20u l=20u
xm_dly_e fc_c1 nfc_v vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_nfc_e_p nfc_e fc_c1 vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_nfc_e_n nfc_e fc_c1 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_fc_e_p fc_e nfc_e vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_fc_e_n fc_e nfc_e gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
Cw_nfc_e nfc_e gnd 20f
Cw_fc_e fc_e gnd 30f
xr_dly_c fc_e fc_c2 gnd rppd w=1u l=11u b=0
xc_dly_c fc_c2 gnd cap_cmim w=20u l=20u
xm_dly_c fc_c2 nfc_e vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_nfc_d_p nfc_d fc_c2 vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_nfc_d_n nfc_d fc_c2 gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_fc_d_p fc_d nfc_d vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.2p ad=3p ps=26u pd=17u
xm_fc_d_n fc_d nfc_d gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
Cw_nfc_d nfc_d gnd 40f
Cw_fc_d fc_d gnd 30f

* PULL-UP WINDOW
* The output pull-ups run for the first 5 ns of fast charge alone. Each follower then settles
* from its pull-up's overshoot while the copy still holds its gate; released together with
* the switches, the falling outputs dragged the megohm filter nodes down through the
* followers' gate capacitance.
xr_late en_v late_r gnd rppd w=1u l=70u b=0
xc_late late_r gnd cap_cmim w=14u l=14u
xm_late_rst late_r pd_v gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_late_n_p late_n late_r vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_late_n_n late_n late_r gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pu_n low while fast charge is on and the window is open
xm_pu_pa pu_n fc_v vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_pu_pb pu_n late_n vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_pu_na pu_n fc_v pu_x gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_pu_nb pu_x late_n gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
Cw_pu_n pu_n gnd 30f

* REFERENCE RAILS
* The vb_ce and vb_cas references hang from resistors on switched rails, and the vb_cas copy from
* resistors a twentieth the size on vr_fc, so the copy sits at its reference's voltage whatever vcc. A mirror would
* need its gate swung across picofarads of copies within a nanosecond.
xm_vr vr pd_v vcc vcc sg13_hv_pmos w=80u l=0.45u ng=16 as=17p ad=16p ps=100u pd=95u
xm_vr_fc vr_fc nfc_d vcc vcc sg13_hv_pmos w=160u l=0.45u ng=40 as=34p ad=32p ps=240u pd=232u
Cw_vr vr gnd 20f
Cw_vr_fc vr_fc gnd 60f

* VB_CE
* gate reference is VBE of an Nx=2 pair plus the follower's own VGS, at 150 uA from a PMOS
* on the pm_buf mirror below, so Q1/Q2 idle near 75 uA a unit at every corner. From a resistor
* on vr the idle spread from 0.23 to 4.1 mA over the corners.
xr_p_ce_s vcc s_p_ce gnd rppd w=2u l=15.07u b=0
xm_p_ce g_ce pm_buf s_p_ce vcc sg13_hv_pmos w=48u l=1u ng=6 as=11p ad=10p ps=60u pd=54u
xm_r_ce g_ce g_ce j_ce gnd sg13_hv_nmos w=60u l=1u ng=6 as=14p ad=13p ps=75u pd=71u
xq_r_ce j_ce j_ce gnd gnd npn13G2 Nx=2
* pull-up for the window's first 5 ns: at 150 uA the reference took 12 ns to charge its gates
xm_o_ce o_ce pu_n vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_o_ce o_ce g_ce gnd rppd w=1u l=10u b=0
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
xm_d1_ce vb_ce s_ce x_ce gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
xm_d2_ce x_ce pd_v gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.7p ad=1.5p ps=17u pd=9u
* the follower's gate is grounded in power-down, so the follower cannot hold the base up
xm_gd_ce gf_ce pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_g_ce g_ce gnd 10f
Cw_vb_ce vb_ce gnd 20f

* VB_BUF
* Q6 (Nx=6, 35 ohm) at about 6 mA idle against an Nx=4 replica at 400 uA over 875 ohm of rsil;
* the resistor's positive TC tracks the PTAT density offset between the two
* fed from a current source, since through a resistor from vcc Q6 ran at 1.2 mA at slow and
* 11 mA at fast
* the mirror here feeds the vb_ce reference; both sides degenerated by 0.3 V
xr_pm_buf_s vcc s_pm_buf gnd rppd w=2u l=11.3u b=0
xm_pm_buf pm_buf pm_buf s_pm_buf vcc sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xq_pm_buf1 pm_buf nbias e_pm_buf1 gnd npn13G2 Nx=4
xr_pm_buf1 e_pm_buf1 gnd gnd rppd w=4u l=15.3u b=0
xq_pm_buf2 pm_buf nbias e_pm_buf2 gnd npn13G2 Nx=4
xr_pm_buf2 e_pm_buf2 gnd gnd rppd w=4u l=15.3u b=0
xm_pm_buf_off pm_buf en_v vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The replica's current comes from a PMOS on the vb_cb filter's gate, at 8 times that
* replica's current through an eighth of its resistor, so it carries the filter's few nV
* instead of the iref rail's noise: from the rail through a mirror, vb_buf had 30 nV/rtHz
* at fast. The switch sits on the supply side: in power-down, where that gate is grounded,
* a switch at the drain let VCC feed the gate's discharge through the channel (27 uA, fast,
* drive off, 13 ns after enable fell). Its 11 mV drop lowers the current by about 3% (typical).
xm_xs_buf s_xs pd_v vcc vcc sg13_hv_pmos w=200u l=0.45u ng=40 as=43p ad=42p ps=250u pd=245u
xr_x_buf s_xs s_x_buf gnd rppd w=8u l=25u b=0
xm_x_buf g_buf gf_cb s_x_buf s_x_buf sg13_hv_pmos w=128u l=1u ng=16 as=28p ad=27p ps=160u pd=150u
* twice the former replica at the same densities, which lowers its own share of the noise
xm_r_buf g_buf g_buf j_buf gnd sg13_hv_nmos w=160u l=1u ng=16 as=36p ad=34p ps=200u pd=190u
xq_r_buf1 j_buf j_buf e_buf gnd npn13G2 Nx=2
xq_r_buf2 j_buf j_buf e_buf gnd npn13G2 Nx=2
xr_e_buf e_buf gnd gnd rsil w=2u l=249u b=0
* RF decoupling only, at 220 ohm for its own thermal noise
xr_f_buf g_buf gf_buf gnd rppd w=2u l=1.7u b=0
xc_f_buf gf_buf gnd cap_cmim w=18u l=18u
* follower at 200 uA, the replica's density: its own noise and its sink's were 7 of 12.7 nV/rtHz
* at half this size (fast)
xm_f_buf vcc gf_buf vb_buf gnd sg13_hv_nmos w=80u l=1u ng=8 as=18p ad=17p ps=100u pd=95u
xq_s_buf vb_buf nbias e_s_buf gnd npn13G2 Nx=8
xr_s_buf e_s_buf gnd gnd rppd w=8u l=15.3u b=0
xm_d_buf vb_buf pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_buf gf_buf pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_g_buf g_buf gnd 10f

* VB_CAS
* VBE of a 25 uA unit plus about 0.82 V across 28 kohm; a PMOS follower reproduces the tap
* own rail switch, so the copy's switch can be scaled to the divider's current alone
xm_vr_cas vr_cas pd_v vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=1.7p ad=1.6p ps=11u pd=10u
xr_p_cas vr_cas k_cas gnd rppd w=1u l=88u b=0
xr_k_cas k_cas j_cas gnd rppd w=1u l=105.7u b=0   ; sets Q3's VCE at typical: 0.969 V at code 15
xq_j_cas j_cas j_cas gnd gnd npn13G2 Nx=1
xm_r_cas k_cas g_cas g_cas k_cas sg13_hv_pmos w=32u l=1u ng=4 as=8.2p ad=6.8p ps=41u pd=36u ; low VSG leaves the sink 0.4 V at slow
xq_r_cas g_cas nbias e_r_cas gnd npn13G2 Nx=1
xr_r_cas e_r_cas gnd gnd rppd w=1u l=15.3u b=0
xr_f_cas g_cas gf_cas gnd rhigh w=0.5u l=1470u b=0
xc_f_cas gf_cas gnd cap_cmim w=36.5u l=36.5u
* follower at four units; a resistor feeds it, since a mirror's noise would reach the base
xm_f_cas gnd gf_cas vb_cas vb_cas sg13_hv_pmos w=128u l=1u ng=16 as=28p ad=27p ps=160u pd=150u
xm_i_cas s_f_cas pd_v vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_i_cas s_f_cas vb_cas gnd rppd w=1u l=54u b=0
* copy at twenty times
* The copies' resistors are 0.6% shorter than twenty times the replica's width would make them,
* for the 6 nm width bias that a 1 um resistor feels and a 20 um one does not.
xr_pc_cas vr_fc kc_cas gnd rppd w=20u l=87.5u b=0
xr_kc_cas kc_cas jc_cas gnd rppd w=20u l=105.1u b=0
xq_jc_cas1 jc_cas jc_cas gnd gnd npn13G2 Nx=10
xq_jc_cas2 jc_cas jc_cas gnd gnd npn13G2 Nx=10
xm_rc_cas kc_cas t_cas t_cas kc_cas sg13_hv_pmos w=640u l=1u ng=80 as=137p ad=136p ps=790u pd=780u
xq_rc_cas1 t_cas nb_fc ec_cas gnd npn13G2 Nx=10
xq_rc_cas2 t_cas nb_fc ec_cas gnd npn13G2 Nx=10
xr_ec_cas ec_cas gnd gnd rppd w=20u l=15.213u b=0
* NMOS switch: at about 1.3 V a PMOS with its well on vcc barely conducts
xm_sw_cas t_cas fc_e gf_cas gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_dm_cas gf_cas nfc_e gf_cas gnd sg13_hv_nmos w=14u l=0.45u ng=2 as=4.6p ad=2.5p ps=27.68u pd=14.68u
* A second pull-up during fast charge slews the bypassed base. Tying the base to the copy's tap
* instead let the follower, its gate still low, drag the copy and its own gate down together.
xm_o_cas o_cas pu_n vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_o_cas o_cas vb_cas gnd rppd w=1u l=30.6u b=0
xm_d_cas vb_cas pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um, so the filter is down within a few ns of power-down: at 1 um it took 30 ns, and the
* followers' and the vb_buf source's gates drew VCC through their channels while it fell
* (6.3 uA 17 ns after enable fell, fast, drive off); off, it leaks 0.6 mV into the filter at fast
xm_gd_cas gf_cas pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VB_CB
* about 0.33 V across 6.5 kohm at 50 uA, reproduced by a PMOS follower four times the replica's size
* fed through 0.21 of that resistance, so its current, 4.8 times the replica's, tracks the drop
xr_r_cb vcc k_cb gnd rppd w=1u l=25u b=0
xm_r_cb k_cb g_cb g_cb k_cb sg13_hv_pmos w=16u l=1u ng=2 as=5.4p ad=3p ps=34u pd=17u
xq_r_cb g_cb nbias e_r_cb gnd npn13G2 Nx=2
xr_r_cb2 e_r_cb gnd gnd rppd w=2u l=15.3u b=0
xr_f_cb g_cb gf_cb gnd rhigh w=0.5u l=1470u b=0
xc_f_cb gf_cb gnd cap_cmim w=36.5u l=36.5u
xm_f_cb gnd gf_cb vb_cb vb_cb sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xm_i_cb s_f_cb pd_v vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xr_i_cb s_f_cb vb_cb gnd rppd w=4u l=21u b=0
* copy at twenty times
xr_rc_cb vcc kc_cb gnd rppd w=20u l=24.857u b=0
xm_rc_cb kc_cb t_cb t_cb kc_cb sg13_hv_pmos w=320u l=1u ng=40 as=69p ad=68p ps=400u pd=390u
xq_rc_cb1 t_cb nb_fc ec_cb gnd npn13G2 Nx=10
xq_rc_cb2 t_cb nb_fc ec_cb gnd npn13G2 Nx=10
xq_rc_cb3 t_cb nb_fc ec_cb gnd npn13G2 Nx=10
xq_rc_cb4 t_cb nb_fc ec_cb gnd npn13G2 Nx=10
xr_ec_cb ec_cb gnd gnd rppd w=40u l=15.257u b=0
xm_sw_cb t_cb fc_e gf_cb gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_dm_cb gf_cb nfc_e gf_cb gnd sg13_hv_nmos w=15u l=0.45u ng=2 as=4.9p ad=2.7p ps=29.68u pd=15.68u
xm_o_cb o_cb pu_n vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xr_o_cb o_cb vb_cb gnd rppd w=4u l=30u b=0
xm_d_cb vb_cb pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_cb gf_cb pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
* Q7's base shot noise into the follower's output impedance set 10 of 12.7 nV/rtHz at slow_hot
* with half this follower, so its width and current were doubled
xm_f_bc gnd gf_bc vb_bcas vb_bcas sg13_hv_pmos w=64u l=1u ng=8 as=14.5p ad=13.6p ps=80u pd=72u
xm_i_bc s_f_bc pd_v vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
* sized for the follower's current at slow_hot, where Q7's base current takes a tenth of it
xr_i_bc s_f_bc vb_bcas gnd rppd w=2u l=15.3u b=0
* copy at twenty times
xm_divc_on sc_bc nfc_d vcc vcc sg13_hv_pmos w=200u l=0.45u ng=40 as=42p ad=41p ps=245u pd=235u
xr_bcc_top sc_bc kc_bc gnd rppd w=20u l=17.1u b=0
xq_bcc1a kc_bc kc_bc yc_bc gnd npn13G2 Nx=10
xq_bcc1b kc_bc kc_bc yc_bc gnd npn13G2 Nx=10
xq_bcc2a yc_bc yc_bc zc_bc gnd npn13G2 Nx=10
xq_bcc2b yc_bc yc_bc zc_bc gnd npn13G2 Nx=10
xr_bcc_bot zc_bc gnd gnd rppd w=20u l=19.09u b=0
xm_rc_bc kc_bc t_bc t_bc kc_bc sg13_hv_pmos w=160u l=1u ng=20 as=35p ad=34p ps=200u pd=195u
xq_rc_bc1 t_bc nb_fc ec_bc gnd npn13G2 Nx=10
xq_rc_bc2 t_bc nb_fc ec_bc gnd npn13G2 Nx=10
xr_ec_bc ec_bc gnd gnd rppd w=20u l=15.213u b=0
xm_sw_bc t_bc fc_e gf_bc gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32u pd=21u
xm_dm_bc gf_bc nfc_e gf_bc gnd sg13_hv_nmos w=13u l=0.45u ng=2 as=4.3p ad=2.3p ps=26.68u pd=13.68u
xm_o_bc o_bc pu_n vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21u pd=11u
xr_o_bc o_bc vb_bcas gnd rppd w=1u l=23u b=0
xm_d_bc vb_bcas pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gd_bc gf_bc pd_v gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_gen
