* SUPPLIES
* bond wire and pad of the supply
vvcc vcc_pad 0 {vdd}
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2
vvddd vddd 0 {vddd}
iiref vcc iref 50u

* BIAS ON, NO FAST CHARGE
vbias_en bias_en_src 0 {vddd}
rbias_en bias_en_src bias_en 100
vfast fast_src 0 0
rfast fast_src fast_charge 100

* DRIVE
* 0 dBm available from a 50 ohm source
vin src 0 dc 0 sin(0 0.6325 {fin} 0 0 0)
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok korwa
* the sequencer's input on the reference flag
cload_iref_ok iref_ok 0 5f
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(src) i(vvcc) i(vvddd) v(xdut.xrf.xcore.cas_e) v(xdut.xrf.mid) v(xdut.xrf.e4) v(xdut.xrf.e5) v(xdut.xrf.quad) v(xdut.bcas) v(xdut.xrf.c7) v(xdut.xrf.xbuf.e6)
tran 0.25p 8n 0 0.25p
set wr_singlescale
set wr_vecnames
wrdata harmonics.txt v(rf_out) v(src) i(vvcc) i(vvddd)

* VCE OF EACH LEVEL AFTER THERMAL SETTLING
linearize
let late = time ge 4n
let vce_q12 = v(xdut.xrf.xcore.cas_e)
let vce_q3 = v(xdut.xrf.mid) - v(xdut.xrf.xcore.cas_e)
let vce_q4 = v(xdut.xrf.quad) - v(xdut.xrf.e4)
let vce_q5 = v(xdut.xrf.quad) - v(xdut.xrf.e5)
let vce_q6 = v(xdut.bcas) - v(xdut.xrf.xbuf.e6)
let vce_q7 = v(xdut.xrf.c7) - v(xdut.bcas)
foreach level q12 q3 q4 q5 q6 q7
  let lo = vecmin(vce_$level + 10*(1-late))
  let hi = vecmax(vce_$level - 10*(1-late))
  echo "vce_min_$level = $&lo"
  echo "vce_max_$level = $&hi"
  echo "vce_peak_v = $&hi"
end
* Q1/Q2 carry the class-C peaks, so they are judged apart from the levels above them
foreach level q3 q4 q5 q6 q7
  let lo = vecmin(vce_$level + 10*(1-late))
  echo "vce_least_v = $&lo"
end
.endc
