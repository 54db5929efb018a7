Korwa bias noise: spot noise at 1 MHz at every bias and Vtune node, drive off
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vvcc vcc 0 {vdd}
vvddd vddd 0 {vddd}
iiref vcc iref 50u
vbias_en bias_en_src 0 {vddd}
rbias_en bias_en_src bias_en 100
vfast fast_src 0 0
rfast fast_src fast_charge 100

* DRIVE OFF, SOURCE IMPEDANCE KEPT
vin src 0 dc 0 ac 0
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok korwa
* the sequencer's input on the reference flag
xload_iref_ok iref_ok_in iref_ok vddd 0 sg13g2_buf_4
rload rf_out 0 50

* RESISTOR NOISE CHECK
* a lone rhigh filter of the bias generator's size, to show that the kit's poly makes thermal noise
xr_check n_check 0 0 rhigh w=0.5u l=1470u b=0
xc_check n_check 0 cap_cmim w=36.5u l=36.5u
vr_dc n_dc 0 1
xr_dc n_dc 0 0 rhigh w=0.5u l=1470u b=0

.control
set num_threads=1
op
let r_check = -1/i(vr_dc)
echo "resistor_check_ohm = $&r_check"
foreach node vb_ce vb_cas vb_cb vtune vb_buf vb_bcas
  noise v(xdut.$node) vin dec 1 1meg 1meg
  let nv = onoise_spectrum*1e9
  echo "spot_nv = $&nv"
  echo "spot_nv_$node = $&nv"
end
noise v(n_check) vin dec 1 1meg 1meg
let measured = onoise_spectrum*1e9
echo "resistor_noise_nv = $&measured"
.endc
.end
