* Korwa lumped networks: baluns, chokes, matching and supply decoupling.
* These stay lumped models outside the drawn core. Every inductor has Q = 12 at the centre
* of its own band (series loss resistor), and every balun has k = 0.75 between windings.

* INDUCTOR WITH Q = 12 AT FQ
.subckt ind_q a b l=100p fq=78.5e9
L1 a n1 {l}
* series loss sets Q = 12 at fq; it is part of the spiral model, not a kit resistor
R1 n1 b {6.2832*fq*l/12}
.ends ind_q

* INPUT BALUN, 2F0 REFLECTOR AND DE-Q
.subckt in_balun rf_in b1 b2 ct1 vb_ce gnd lp=260p ls=300p cpar=80f cref=1.3p lref=12.6p
* primary tuned to f0 with the input pad and bases
L_p rf_in n_p {lp}
R_p n_p gnd {6.2832*19.625e9*lp/12}
L_s1 b1 n_s1 {ls/2}
R_s1 n_s1 ct1 {6.2832*19.625e9*ls/24}
L_s2 ct1 n_s2 {ls/2}
R_s2 n_s2 b2 {6.2832*19.625e9*ls/24}
K_ps1 L_p L_s1 0.75
K_ps2 L_p L_s2 0.75
* two halves of one centre-tapped spiral
K_ss L_s1 L_s2 0.6
* input tuning capacitor
xc_in rf_in gnd cap_cmim w=6u l={cpar/(6u*1.5e-3)}
* the primary's hot end crosses over the b1 half, so b1 takes twice the interwinding capacitance of b2
C_iw1 rf_in b1 8f
C_iw2 rf_in b2 4f
* b2 leaves through the underpass, nearer the substrate
C_t1 b1 gnd 5f
C_t2 b2 gnd 9f
* de-Q across the secondary widens the class-C input band
xr_dq b1 b2 gnd rppd w=1u l=1.2u b=0
* series L-C at the centre tap shorts the common-mode 2f0 at the bases
xl_ref ct1 n_ref ind_q l={lref} fq=39.25e9
xc_ref n_ref gnd cap_cmim w={sqrt(cref/1.5e-3)} l={sqrt(cref/1.5e-3)}
* bias feed into the centre tap
xr_ce vb_ce ct1 gnd rppd w=1u l=1u b=0
.ends in_balun

* SERIES BALUN
* Primary from mid to ctr, centre-tapped secondary from e4 to e5 with its tap on ctr.
* In DC the windings are in series, so the CB pair's current returns through Q3.
* The 3:1 inductance ratio steps the emitter 2f0 current up, so each CB device cuts off for
* part of the 2f0 cycle at every corner.
.subckt series_balun mid ctr e4 e5 gnd lp=165p ls=55p cbyp=2p lbyp=8p ccomp=20f ctune=55f
L_p mid n_p {lp}
R_p n_p ctr {6.2832*39.25e9*lp/12}
L_s1 e4 n_s1 {ls/2}
R_s1 n_s1 ctr {6.2832*39.25e9*ls/24}
L_s2 ctr n_s2 {ls/2}
R_s2 n_s2 e5 {6.2832*39.25e9*ls/24}
K_ps1 L_p L_s1 0.75
K_ps2 L_p L_s2 0.75
K_ss L_s1 L_s2 0.6
* the primary's hot end runs beside the e4 half, so e4 takes more interwinding capacitance
C_iw1 mid e4 6f
C_iw2 mid e5 3f
* e5 leaves through the underpass, nearer the substrate
C_t1 e4 gnd 4f
C_t2 e5 gnd 7f
* fixed compensating MIM on e4 against the asymmetry above
xc_comp e4 gnd cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)}

* PRIMARY TANK
* Tuned near 2f0 with Q3's collector capacitance. The MIM sits across the primary, so the
* circulating current never passes through the ctr bypass.
xc_tune mid ctr cap_cmim w={sqrt(ctune/1.5e-3)} l={sqrt(ctune/1.5e-3)}
* 325 ohm de-Q keeps the 2f0 swing at mid inside Q3's headroom and the band inside the tuning
xr_dq mid ctr gnd rppd w=2u l=2.5u b=0

* CTR BYPASS
* The MIM's strap and ground vias (8 pH) series-resonate it near 2f0, so the common-mode 2f0
* of the primary is shorted at ctr rather than driven into both emitters.
xc_ctr ctr n_byp cap_cmim w={sqrt(cbyp/1.5e-3)} l={sqrt(cbyp/1.5e-3)}
xl_byp n_byp gnd ind_q l={lbyp} fq=39.25e9
.ends series_balun

* 4F0 LOAD AT QUAD AND INTERSTAGE
* Choke from the supply resonates the CB collectors at 4f0. A series MIM and a shunt
* inductor to vb_buf form the high-pass interstage that also carries Q6's base bias.
.subckt interstage vcc quad b6 vb_buf gnd lq=106p cs=150f lsh=94p ctrap=130f
xl_q vcc quad ind_q l={lq} fq=78.5e9
* series L-C to ground at 2f0 takes the 2f0 residual of the CB pair's imbalance
* Tuned to 39.0 GHz with each MIM's edge capacitance (40 aF/um) counted, so 38 to 40.5 GHz stays in the
* notch at both MIM corners. xc_pole resonates the inductor near 107 GHz: at nominal MIM the trap then
* loads quad at 4f0 about as a plain 270 pH, 60 fF trap would, while its smaller inductor widens the notch.
xl_trap quad n_trap ind_q l=110p fq=39.25e9
xc_pole quad n_trap cap_cmim w=3.6u l=3.6u
xc_trap n_trap gnd cap_cmim w={sqrt(ctrap/1.5e-3)} l={sqrt(ctrap/1.5e-3)}
xc_s quad b6 cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
xl_sh b6 vb_buf ind_q l={lsh} fq=78.5e9
* RF ground at the cold end of the shunt inductor
xc_bias vb_buf gnd cap_cmim w=26u l=26u
.ends interstage

* OUTPUT NETWORK
* Shunt inductor from a damped supply feed and a series MIM match Q7's collector to 50 ohm.
.subckt out_net vcc c7 rf_out gnd lsh=90p cs=120f
xr_feed vcc n_feed gnd rsil w=4u l=12u b=0
xc_feed n_feed gnd cap_cmim w=30u l=30u
xl_sh n_feed c7 ind_q l={lsh} fq=78.5e9
xc_s c7 rf_out cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
.ends out_net

* SUPPLY DECOUPLING
* On-chip decoupling with a series resistor near sqrt(L/C) against the 0.5 nH bond inductance,
* so the fast-charge pulse settles within a few nanoseconds.
.subckt supply_decap vcc gnd
xc_d1 vcc n_d1 cap_cmim w=70u l=70u
xr_d1 n_d1 gnd gnd rsil w=10u l=10u b=0
xc_d2 vcc gnd cap_cmim w=30u l=30u
.ends supply_decap
