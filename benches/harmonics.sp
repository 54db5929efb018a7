Korwa harmonics: whole macro, bias on, 0 dBm at fin into 50 ohm
.param fin=19.625e9
.include $ROOT/circuits/networks.sp
.include $ROOT/circuits/korwa.sp
.include $ROOT/benches/include/trim.inc

.include $ROOT/benches/include/harmonics.inc
.end
