Korwa power-down with capacitance on the iref pin: biased, enable dropped, undriven
.param t_off=1n
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vvcc vcc_pad 0 {vdd}
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2
vvddd vddd 0 {vddd}

* ENABLE AND REFERENCE CURRENT
* bias_en falls through the kit buffer that the sequencer drives it with; fast charge stays off.
* iref leaves with enable, as in the power-down bench, and the pin keeps only its capacitance.
vbias_q bias_en_q 0 pwl(0 {vddd} {t_off-25p} {vddd} {t_off+25p} 0)
xbuf_bias_en bias_en bias_en_q vddd 0 sg13g2_buf_4
xbuf_fast_charge fast_charge 0 vddd 0 sg13g2_buf_4
iiref vcc iref pwl(0 50u {t_off-10p} 50u {t_off+40p} 0)

* DRIVE OFF
* The drive moves neither the latch nor its current (0 dBm at fast gave the same figures),
* so the record needs no RF time steps.
rsrc rf_in 0 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 korwa
rload rf_out 0 50

.end
