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

* SEQUENCER ON THE KIT'S CELLS, CLOCK RUNNING
* enable falls at t_off, iref with it. The clock has 50 ps edges: with 20 ps edges the time
* step collapsed at the end of a clock edge in a cold core npn at fast, 2.4 ns after enable fell.
vclk clk_src 0 pulse(0 {vddd} 0.4n 50p 50p 1.2n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 {vddd}
rrst rst_src rst_n 50
venable enable_src 0 pwl(0 {vddd} {t_off-10p} {vddd} {t_off+10p} 0)
renable enable_src enable 50
iiref vcc iref pwl(0 50u {t_off-10p} 50u {t_off+40p} 0)
.include $ROOT/build/wake_sequencer_cells.sp
xseq clk rst_n enable bias_en_q fast_charge_q ready_q vddd 0 wake_sequencer
xbuf_bias_en bias_en bias_en_q vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge fast_charge_q vddd 0 sg13g2_buf_4
xbuf_ready ready ready_q vddd 0 sg13g2_buf_4

* The run starts awake and ready, so every flop holds 1 (synchronizer released, count at its
* end). The operating point fails at fast unless the flops and the sequencer's outputs are
* given their states.
.ic v(bias_en_q)={vddd} v(fast_charge_q)=0 v(ready_q)={vddd} v(bias_en)={vddd} v(fast_charge)=0
.ic v(xseq.xff_sync_0.net5)={vddd} v(xseq.xff_sync_0.net2)=0
.ic v(xseq.xff_released.net5)={vddd} v(xseq.xff_released.net2)=0
.ic v(xseq.xff_count_0.net5)={vddd} v(xseq.xff_count_0.net2)=0
.ic v(xseq.xff_count_1.net5)={vddd} v(xseq.xff_count_1.net2)=0
.ic v(xseq.xff_count_2.net5)={vddd} v(xseq.xff_count_2.net2)=0
.ic v(xseq.xff_charge_done.net5)={vddd} v(xseq.xff_charge_done.net2)=0
.ic v(xseq.xff_ready.net5)={vddd} v(xseq.xff_ready.net2)=0

* DRIVE
vin src 0 dc 0 sin(0 0.6325 {fin} 0 0 0)
rsrc src rf_in 50

* ground as a named node for the VBE list
vzero zero 0 0

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 korwa
rload rf_out 0 50

.control
set num_threads=1
* 200 time steps an input period, so a period's average is a whole number of samples
let period = 1/19.625e9
let step = period/200
tran $&step 22n 0 $&step
linearize

* SUPPLY CURRENTS
* VCC is averaged over the input period ending at each sample. vddd carries the clock's edges,
* so it is averaged over two clock periods (5 ns, exactly 19625 samples) centred on each sample.
let ivcc = -i(vvcc)*1e6
let iddd = -i(vvddd)*1e6
let last = length(time) - 1
let early = last - 200
let t_vcc = time[200,$&last]
let charge = integ(ivcc)
let mean_vcc = (charge[200,$&last] - charge[0,$&early])/period
let clocks = 19625
let early = last - clocks
let t_iddd = time[$&clocks,$&last] - clocks*step/2
let charge = integ(iddd)
let mean_iddd = (charge[$&clocks,$&last] - charge[0,$&early])/(clocks*step)

* SETTLED CURRENT
* VCC over the last 100 input periods and vddd over the last two clock periods, from about
* 14 ns after enable falls; entry_ns below must end before then
let settled_from = 22n - 100*period
meas tran vcc_settled avg ivcc from=$&settled_from to=22n
meas tran ddd_settled avg iddd from=17n to=22n
let ipd = vcc_settled + ddd_settled
echo "ipd_ua = $&ipd"
echo "ipd_vcc_ua = $&vcc_settled"
echo "ipd_vddd_ua = $&ddd_settled"

* ENTRY: LAST TIME A SUPPLY IS MORE THAN 5 UA FROM ITS SETTLED CURRENT
let off_vcc = abs(mean_vcc - vcc_settled) gt 5
let off_iddd = abs(mean_iddd - ddd_settled) gt 5
foreach supply vcc iddd
  let times = t_$supply
  let count = vector(length(times))
  let k = vecmax(off_$supply * count)
  let entry = (times[k] - 3n)*1e9
  echo "entry_ns = $&entry"
  echo "entry_ns_$supply = $&entry"
end

* MOST NEGATIVE VBE OF EVERY NPN
* Parallel units share their node pair, so one pair stands for all of them. Each entry is a
* name, the base node and the emitter node.
set npns = ( q1 xdut.xrf.b1 zero q2 xdut.xrf.b2 zero q3 xdut.vb_cas xdut.xrf.xcore.cas_e )
set npns = ( $npns q4 xdut.vb_cb xdut.xrf.e4 q5 xdut.vtune xdut.xrf.e5 )
set npns = ( $npns q6 xdut.xrf.b6 xdut.xrf.xbuf.e6 q7 xdut.vb_bcas xdut.bcas )
set npns = ( $npns ref xdut.xbias.nbias xdut.xbias.xbg.e_ref help iref xdut.xbias.nbias )
set npns = ( $npns r_ce xdut.xbias.xbg.j_ce zero s_ce xdut.xbias.nbias xdut.xbias.xbg.e_s_ce )
set npns = ( $npns pm_buf1 xdut.xbias.nbias xdut.xbias.xbg.e_pm_buf1 )
set npns = ( $npns pm_buf2 xdut.xbias.nbias xdut.xbias.xbg.e_pm_buf2 )
set npns = ( $npns r_buf xdut.xbias.xbg.j_buf xdut.xbias.xbg.e_buf )
set npns = ( $npns s_buf xdut.xbias.nbias xdut.xbias.xbg.e_s_buf )
set npns = ( $npns j_cas xdut.xbias.xbg.j_cas zero r_cas xdut.xbias.nbias xdut.xbias.xbg.e_r_cas )
set npns = ( $npns jc_cas xdut.xbias.xbg.jc_cas zero rc_cas xdut.xbias.xbg.nb_fc xdut.xbias.xbg.ec_cas )
set npns = ( $npns r_cb xdut.xbias.nbias xdut.xbias.xbg.e_r_cb rc_cb xdut.xbias.xbg.nb_fc xdut.xbias.xbg.ec_cb )
set npns = ( $npns bc1 xdut.xbias.xbg.k_bc xdut.xbias.xbg.y_bc bc2 xdut.xbias.xbg.y_bc xdut.xbias.xbg.z_bc )
set npns = ( $npns r_bc xdut.xbias.nbias xdut.xbias.xbg.e_r_bc )
set npns = ( $npns bcc1 xdut.xbias.xbg.kc_bc xdut.xbias.xbg.yc_bc bcc2 xdut.xbias.xbg.yc_bc xdut.xbias.xbg.zc_bc )
set npns = ( $npns rc_bc xdut.xbias.xbg.nb_fc xdut.xbias.xbg.ec_bc )
set npns = ( $npns b0 xdut.xbias.nbias xdut.xbias.xvt.e_b0 b1 xdut.xbias.nbias xdut.xbias.xvt.e_b1 )
set npns = ( $npns b2 xdut.xbias.nbias xdut.xbias.xvt.e_b2 b3 xdut.xbias.nbias xdut.xbias.xvt.e_b3 )
set npns = ( $npns b4 xdut.xbias.nbias xdut.xbias.xvt.e_b4 )
let k = 1
while k < $#npns
  let kb = k + 1
  let ke = k + 2
  set device = $npns[$&k]
  set base = $npns[$&kb]
  set emitter = $npns[$&ke]
  let low = vecmin(v($base) - v($emitter))
  echo "vbe_min_v = $&low"
  echo "vbe_min_v_$device = $&low"
  let k = k + 3
end
.endc
.end
