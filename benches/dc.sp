Korwa operating point: bias headroom and DC VCE of every npn, drive off
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvcc vcc 0 {vdd}
vvddd vddd 0 {vddd}
iiref vcc iref 50u
vbias_en bias_en_src 0 {vddd}
rbias_en bias_en_src bias_en 100
vfast fast_src 0 0
rfast fast_src fast_charge 100
vin src 0 0
rsrc src rf_in 50
xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok korwa
* the sequencer's input on the reference flag
xload_iref_ok iref_ok_in iref_ok vddd 0 sg13g2_buf_4
rload rf_out 0 50
rtimer_hold vcc xdut.xbias.xbg.tm_c 1e12
* A NaN in the first Newton pass from zero stays in the devices' states and defeats every
* later stepping, so the operating point starts with gmin stepping.
.option noopiter

.control
set num_threads=1
op

* HEADROOM OF EACH BIAS DRIVER TO BOTH RAILS
foreach node vb_ce vb_cas vb_cb vtune vb_buf vb_bcas
  let up = v(vcc) - v(xdut.$node)
  let down = v(xdut.$node)
  let room = (up lt down) ? up : down
  echo "headroom_v = $&room"
  echo "headroom_v_$node = $&room"
end

* DC VCE OF THE CORE AND BUFFER
let vce_q12 = v(xdut.xrf.xcore.cas_e)
let vce_q3 = v(xdut.xrf.mid) - v(xdut.xrf.xcore.cas_e)
let vce_q4 = v(xdut.xrf.quad) - v(xdut.xrf.e4)
let vce_q5 = v(xdut.xrf.quad) - v(xdut.xrf.e5)
let vce_q6 = v(xdut.bcas) - v(xdut.xrf.xbuf.e6)
let vce_q7 = v(xdut.xrf.c7) - v(xdut.bcas)
foreach level q12 q3 q4 q5 q6 q7
  let vce = vce_$level
  echo "vce_v = $&vce"
  echo "vce_v_$level = $&vce"
end
echo "vce_q12_v = $&vce_q12"
let ivcc = -i(vvcc)*1e3
echo "idle_ma = $&ivcc"

* VCE OF THE REPLICA SINKS
foreach ref cas cb bc
  let vce = v(xdut.xbias.xbg.g_$ref) - v(xdut.xbias.xbg.e_r_$ref)
  echo "sink_vce_v = $&vce"
  echo "sink_vce_v_r_$ref = $&vce"
end

* FAST CHARGE HELD ON, FOR THE COPIES' SINKS
* the timer would end fast charge at DC, so its capacitor is held at vcc
alter vfast dc = $&vddd
alter rtimer_hold = 1
op
foreach ref cas cb bc
  let vce = v(xdut.xbias.xbg.t_$ref) - v(xdut.xbias.xbg.ec_$ref)
  echo "sink_vce_v = $&vce"
  echo "sink_vce_v_rc_$ref = $&vce"
end
.endc
.end
