Korwa harmonics with the drawn core: whole macro, bias on, 0 dBm at fin into 50 ohm
.param fin=19.625e9
* Only stack_core is a cell of signoff/stack_core.toml, which supplies its extraction; the other
* leaf blocks are included here as schematics.
.include $ROOT/circuits/output_buffer.sp
.include $ROOT/circuits/bias_gen.sp
.include $ROOT/circuits/vtune_dac.sp
.include $ROOT/circuits/pd_switch.sp
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc

.include $ROOT/benches/include/harmonics.inc
.end
