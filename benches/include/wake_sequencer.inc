* SEQUENCER
* 400 MHz clock with 20 ps edges through 50 ohm; clk_delay sets the enable phase
.param clk_delay=0.40n
vclk clk_src 0 pulse(0 {vddd} {clk_delay} 20p 20p 1.23n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 {vddd}
rrst rst_src rst_n 50
.include $ROOT/benches/include/sequencer.inc
xseq clk rst_n enable iref_ok bias_en fast_charge ready vddd 0 wake_sequencer_io
