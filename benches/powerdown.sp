Korwa power-down: biased, enable dropped, held with the drive on and iref off
.param fin=19.625e9 t_off=3n
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vvcc vcc_pad 0 {vdd}
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2
vvddd vddd 0 {vddd}

* ENABLE FALLS AT T_OFF, IREF WITH IT
venable enable 0 pwl(0 {vddd} {t_off-10p} {vddd} {t_off+10p} 0)
xbuf_bias_en bias_en enable vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge 0 vddd 0 sg13g2_buf_4
iiref vcc iref pwl(0 50u {t_off-10p} 50u {t_off+40p} 0)

* DRIVE
vin src 0 dc 0 sin(0 0.6325 {fin} 0 0 0)
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 korwa
rload rf_out 0 50

.control
set num_threads=1
tran 0.25p 36n 0 0.25p

* CURRENT OVER 200 WHOLE INPUT PERIODS AT THE END OF THE RECORD
let t_end = 36n
let t_begin = t_end - 200/19.625e9
meas tran ivcc avg i(vvcc) from=$&t_begin to=$&t_end
meas tran ivddd avg i(vvddd) from=$&t_begin to=$&t_end
let ipd = -ivcc*1e6
let iddd = -ivddd*1e6
echo "ipd_ua = $&ipd"
echo "iddd_ua = $&iddd"

* MOST NEGATIVE VBE OF EVERY NPN
let vbe_q1 = v(xdut.xrf.b1)
let vbe_q2 = v(xdut.xrf.b2)
let vbe_q3 = v(xdut.vb_cas) - v(xdut.xrf.xcore.cas_e)
let vbe_q4 = v(xdut.vb_cb) - v(xdut.xrf.e4)
let vbe_q5 = v(xdut.vtune) - v(xdut.xrf.e5)
let vbe_q6 = v(xdut.xrf.b6) - v(xdut.xrf.xbuf.e6)
let vbe_q7 = v(xdut.vb_bcas) - v(xdut.bcas)
foreach device q1 q2 q3 q4 q5 q6 q7
  let low = vecmin(vbe_$device)
  echo "vbe_min_v = $&low"
  echo "vbe_min_v_$device = $&low"
end
* BIAS GENERATOR NPNS
let vbe_ref = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_ref)
let low = vecmin(vbe_ref)
echo "vbe_min_v = $&low"
echo "vbe_min_v_ref = $&low"
let vbe_help = v(iref) - v(xdut.xbias.xbg.nbias)
let low = vecmin(vbe_help)
echo "vbe_min_v = $&low"
echo "vbe_min_v_help = $&low"
let vbe_r_ce = v(xdut.xbias.xbg.j_ce)
let low = vecmin(vbe_r_ce)
echo "vbe_min_v = $&low"
echo "vbe_min_v_r_ce = $&low"
let vbe_s_ce = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_s_ce)
let low = vecmin(vbe_s_ce)
echo "vbe_min_v = $&low"
echo "vbe_min_v_s_ce = $&low"
let vbe_pm_buf1 = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_pm_buf1)
let low = vecmin(vbe_pm_buf1)
echo "vbe_min_v = $&low"
echo "vbe_min_v_pm_buf1 = $&low"
let vbe_pm_buf2 = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_pm_buf2)
let low = vecmin(vbe_pm_buf2)
echo "vbe_min_v = $&low"
echo "vbe_min_v_pm_buf2 = $&low"
let vbe_r_buf = v(xdut.xbias.xbg.j_buf) - v(xdut.xbias.xbg.e_buf)
let low = vecmin(vbe_r_buf)
echo "vbe_min_v = $&low"
echo "vbe_min_v_r_buf = $&low"
let vbe_s_buf = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_s_buf)
let low = vecmin(vbe_s_buf)
echo "vbe_min_v = $&low"
echo "vbe_min_v_s_buf = $&low"
let vbe_j_cas = v(xdut.xbias.xbg.j_cas)
let low = vecmin(vbe_j_cas)
echo "vbe_min_v = $&low"
echo "vbe_min_v_j_cas = $&low"
let vbe_r_cas = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_r_cas)
let low = vecmin(vbe_r_cas)
echo "vbe_min_v = $&low"
echo "vbe_min_v_r_cas = $&low"
* parallel units share their node pair, so one line stands for all of them
let vbe_jc_cas1 = v(xdut.xbias.xbg.jc_cas)
let low = vecmin(vbe_jc_cas1)
echo "vbe_min_v = $&low"
echo "vbe_min_v_jc_cas1 = $&low"
let vbe_rc_cas1 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_cas1)
let low = vecmin(vbe_rc_cas1)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_cas1 = $&low"
let vbe_rc_cas2 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_cas2)
let low = vecmin(vbe_rc_cas2)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_cas2 = $&low"
let vbe_r_cb = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_r_cb)
let low = vecmin(vbe_r_cb)
echo "vbe_min_v = $&low"
echo "vbe_min_v_r_cb = $&low"
let vbe_rc_cb1 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_cb1)
let low = vecmin(vbe_rc_cb1)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_cb1 = $&low"
let vbe_rc_cb2 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_cb2)
let low = vecmin(vbe_rc_cb2)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_cb2 = $&low"
let vbe_rc_cb3 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_cb3)
let low = vecmin(vbe_rc_cb3)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_cb3 = $&low"
let vbe_rc_cb4 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_cb4)
let low = vecmin(vbe_rc_cb4)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_cb4 = $&low"
let vbe_bc1 = v(xdut.xbias.xbg.k_bc) - v(xdut.xbias.xbg.y_bc)
let low = vecmin(vbe_bc1)
echo "vbe_min_v = $&low"
echo "vbe_min_v_bc1 = $&low"
let vbe_bc2 = v(xdut.xbias.xbg.y_bc) - v(xdut.xbias.xbg.z_bc)
let low = vecmin(vbe_bc2)
echo "vbe_min_v = $&low"
echo "vbe_min_v_bc2 = $&low"
let vbe_r_bc = v(xdut.xbias.xbg.nbias) - v(xdut.xbias.xbg.e_r_bc)
let low = vecmin(vbe_r_bc)
echo "vbe_min_v = $&low"
echo "vbe_min_v_r_bc = $&low"
let vbe_bcc1a = v(xdut.xbias.xbg.kc_bc) - v(xdut.xbias.xbg.yc_bc)
let low = vecmin(vbe_bcc1a)
echo "vbe_min_v = $&low"
echo "vbe_min_v_bcc1a = $&low"
let vbe_bcc2a = v(xdut.xbias.xbg.yc_bc) - v(xdut.xbias.xbg.zc_bc)
let low = vecmin(vbe_bcc2a)
echo "vbe_min_v = $&low"
echo "vbe_min_v_bcc2a = $&low"
let vbe_rc_bc1 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_bc1)
let low = vecmin(vbe_rc_bc1)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_bc1 = $&low"
let vbe_rc_bc2 = v(xdut.xbias.xbg.nb_fc) - v(xdut.xbias.xbg.ec_bc2)
let low = vecmin(vbe_rc_bc2)
echo "vbe_min_v = $&low"
echo "vbe_min_v_rc_bc2 = $&low"
.endc
.end
