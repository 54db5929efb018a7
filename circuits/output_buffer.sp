* Korwa cascode output buffer at 4f0.
.subckt output_buffer b6 vb_bcas c7 bcas gnd

* COMMON EMITTER
* Nx=6 at 6 to 7 mA sits near peak-fT density; 6 ohm of degeneration sets the bias against the
* reference in bias_gen
xq6 bcas b6 e6 gnd npn13G2 Nx=6
xr_e6 e6 gnd gnd rsil w=6u l=4u b=0
xc_e6 e6 gnd cap_cmim w=32u l=32u

* CASCODE
xq7 c7 vb_bcas bcas gnd npn13G2 Nx=6
xc_bcas vb_bcas gnd cap_cmim w=26u l=26u

* WIRE LOADS
* estimates, removed when the buffer is drawn
Cw_bcas bcas gnd 3f
Cw_c7 c7 gnd 5f
.ends output_buffer
