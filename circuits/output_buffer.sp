* Korwa cascode output buffer at 4f0.
.subckt output_buffer b6 vb_bcas c7 bcas gnd

* COMMON EMITTER
* Nx=6 at 6 to 7 mA sits near peak-fT density. 35 ohm of degeneration against a matched
* reference in bias_gen holds the DC current when the 4f0 drive compresses the stage.
xq6 bcas b6 e6 gnd npn13G2 Nx=6
xr_e6 e6 gnd gnd rsil w=6u l=30u b=0
* eight small RF MIMs, each with its own feed, so the bypass adds about 1 pH at 4f0
xc_e6a e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6b e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6c e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6d e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6e e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6f e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6g e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u
xc_e6h e6 gnd gnd cap_rfcmim w=10u l=10u wfeed=10u

* CASCODE
xq7 c7 vb_bcas bcas gnd npn13G2 Nx=6
* A large MIM's own 13 pH made Q7's base inductive above 45 GHz and mu fell below 1, so the
* large MIM is damped by 21 ohm and a minimum-size RF MIM grounds the base above that.
xc_bcas n_bcas gnd gnd cap_rfcmim w=26u l=26u wfeed=2u
xr_bcas vb_bcas n_bcas gnd rsil w=3u l=8u b=0
xc_bhf vb_bcas gnd gnd cap_rfcmim w=7u l=7u wfeed=5.8u

* WIRE LOADS
* estimates, removed when the buffer is drawn
Cw_bcas bcas gnd 3f
Cw_c7 c7 gnd 5f
.ends output_buffer
