Korwa bias wake-up: bias generator, Vtune DAC and power-down switch alone, drive off
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc

* SUPPLIES
vvcc vcc_pad 0 {vdd}
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2
vvddd vddd 0 {vddd}
xdecap vcc 0 supply_decap

* ENABLE
.param t_enable=1.01n
venable enable_src 0 pwl(0 0 {t_enable-10p} 0 {t_enable+10p} {vddd})
renable enable_src enable 50

* BIAS BLOCKS
* The core's discharge nodes see only the switches here, so each gets a leak to ground.
xbias vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4
+ vb_ce vb_cas vb_cb vtune vb_buf vb_bcas ctr bcas iref_ok korwa_bias
rctr ctr 0 1g
rbcas bcas 0 1g
