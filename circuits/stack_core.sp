* Korwa stacked push-push core: CE doubler with cascode under a CB doubler.
.subckt stack_core b1 b2 vb_cas mid e4 e5 vb_cb vtune quad gnd

* CE PUSH-PUSH PAIR, CLASS C
* four Nx=1 units a side, idling near 0.1 mA each at vb_ce
* Units are separate instances, not one Nx=4 device, so their area errors average: the pair's
* imbalance leaks f0 into mid, where the CB pair mixes it into 3f0 and 5f0.
xq1a cas_e b1 gnd gnd npn13G2 Nx=1
xq1b cas_e b1 gnd gnd npn13G2 Nx=1
xq1c cas_e b1 gnd gnd npn13G2 Nx=1
xq1d cas_e b1 gnd gnd npn13G2 Nx=1
xq2a cas_e b2 gnd gnd npn13G2 Nx=1
xq2b cas_e b2 gnd gnd npn13G2 Nx=1
xq2c cas_e b2 gnd gnd npn13G2 Nx=1
xq2d cas_e b2 gnd gnd npn13G2 Nx=1

* CASCODE
* Nx=8 carries the whole stack current below peak-fT density, keeps Cbc off the bases
xq3 mid vb_cas cas_e gnd npn13G2 Nx=8
xc_cas vb_cas gnd cap_cmim w=26u l=26u

* CB PUSH-PUSH PAIR
* four Nx=1 units a side, half the stack current at about the density of peak fT
xq4a quad vb_cb e4 gnd npn13G2 Nx=1
xq4b quad vb_cb e4 gnd npn13G2 Nx=1
xq4c quad vb_cb e4 gnd npn13G2 Nx=1
xq4d quad vb_cb e4 gnd npn13G2 Nx=1
xq5a quad vtune e5 gnd npn13G2 Nx=1
xq5b quad vtune e5 gnd npn13G2 Nx=1
xq5c quad vtune e5 gnd npn13G2 Nx=1
xq5d quad vtune e5 gnd npn13G2 Nx=1
xc_cb vb_cb gnd cap_cmim w=26u l=26u
xc_tune vtune gnd cap_cmim w=26u l=26u

.ends stack_core
