Korwa wake-up after a frame: the sequencer alone
* The first of the after-frame wake-up's two runs (benches/wakeup.py). The sequencer wakes once,
* holds a frame, drops enable for 10 ns and wakes again. The second run, benches/wakeup_frame.sp,
* replays the sequencer's bridge outputs from t_shift on, when the frame has long settled, into
* the kit buffers that drive the macro, so the macro starts from its biased operating point.
.param t_shift=30n t_off=1.01n t_on=11.01n

vvddd vddd 0 {vddd}

* ENABLE
* first wake at 0.51 ns; the frame ends at t_shift+t_off and the next starts at t_shift+t_on
venable enable_src 0 pwl(0 0 0.5n 0 0.52n {vddd} {t_shift+t_off-10p} {vddd} {t_shift+t_off+10p} 0
+ {t_shift+t_on-10p} 0 {t_shift+t_on+10p} {vddd})
renable enable_src enable 50

* SEQUENCER, CLOCK AND RESET
* clk_delay, set by benches/wakeup.py, puts a clock edge 0.1 ns before the second wake
.include $ROOT/benches/include/wake_sequencer.inc

.end
