Korwa wake-up: whole macro from power-down, 0 dBm at 78.5 GHz out
.param fin=19.625e9
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc

* SUPPLIES
* bond wire and pad of the supply, so the fast-charge pulse reaches the on-chip decoupling
vvcc vcc_pad 0 {vdd}
lvcc vcc_pad vcc_b 0.5n
rvcc vcc_b vcc 0.2
vvddd vddd 0 {vddd}

* ENABLE AND REFERENCE CURRENT
* enable crosses vddd/2 at t_enable; the transceiver restores iref on the same edge
.param t_enable=3.01n always_on=0
venable enable_src 0 pwl(0 0 {t_enable-10p} 0 {t_enable+10p} {vddd})
renable enable_src enable 50
iiref vcc iref pwl(0 {50u*always_on} {t_enable-10p} {50u*always_on} {t_enable+40p} 50u)

* DRIVE
* 0 dBm available from a 50 ohm source, on throughout
vin src 0 dc 0 sin(0 0.6325 {fin} 0 0 0)
rsrc src rf_in 50

xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 iref_ok korwa
rload rf_out 0 50
