Korwa buffer stability: S-parameters from quad to rf_out on the biased macro, drive off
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
vin src 0 dc 0
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok korwa
* the sequencer's input on the reference flag
xload_iref_ok iref_ok_in iref_ok vddd 0 sg13g2_buf_4

* PORTS
* Port 1 sits on quad beside the CB collectors, so the two-port holds the interstage, the buffer
* and the output network with the stack's own output impedance across its input. Its block keeps
* the port's 50 ohm out of the operating point. Port 2 replaces the 50 ohm load.
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 xdut.xrf.quad 1u
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 479 1e9 240e9

* EDWARDS-SINSKY MU AT BOTH PORTS
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu1 = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let mu2 = (1 - mag(S_2_2)^2)/(mag(S_1_1 - conj(S_2_2)*delta) + mag(S_1_2*S_2_1))
let freq_ghz = real(frequency)/1e9
let mu_both = mu1*(mu1 le mu2) + mu2*(mu1 gt mu2)
let mu_min = vecmin(mu_both)
let at_min = mu_both le mu_min
let mu_min_ghz = vecmax(at_min*freq_ghz)
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"

* MARGIN WHERE THE BUFFER HAS GAIN
* Near 1 GHz the networks are almost lossless and mu tends to 1/|S22|, so the overall minimum
* sits there and says little about margin. The minimum over the band with |S21| above 1 is printed too.
let gain = mag(S_2_1) gt 1
let mu_gain = mu_both*gain + 100*(1 - gain)
let mu_gain_min = vecmin(mu_gain)
let at_gain_min = mu_gain le mu_gain_min
let mu_gain_min_ghz = vecmax(at_gain_min*freq_ghz)
echo "mu_gain_min = $&mu_gain_min"
echo "mu_gain_min_ghz = $&mu_gain_min_ghz"

* GAIN AT 78.5 GHZ
let s21_db = db(S_2_1)
let s21_db_78 = s21_db[155]
echo "s21_db_78 = $&s21_db_78"
.endc
.end
