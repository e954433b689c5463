olatap single-tone delay bench: one tone of the delay bench alone

.param code=7 trim=0 tone=3.125meg level=32m
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/in_use.spice

vcmp cmp 0 0.9
vcmn cmn 0 0.9
vtonemhz tonemhz 0 {tone*1e-6}

* one tone at the level of each of the delay bench's eight, on the 625 kHz grid of a 1.6 us record, at
* 3.125 or 8.125 MHz where an earlier plan of seven tones read a residual phase error
vtonep sigp cmp sin(0 {level} {tone} 0 0 0)
vtonen sign cmn sin(0 {-level} {tone} 0 0 0)

.control
set num_threads=1
set xtrtol=40

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(tonemhz)
tran 0.5n 1.9u 0.25u
set filetype=binary
write tap.raw
.endc
.end
