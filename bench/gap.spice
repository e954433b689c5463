olatap gap bench: enables against the window opening, 5 MHz input

.param code=7 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/in_use.spice

vsigp sigp 0 sin(0.9 0.1 5meg)
vsign sign 0 sin(0.9 -0.1 5meg)

.control
set num_threads=1
set xtrtol=40

* the gap margin at 1.98 V lies within 0.05 ns of its limit, so this short run does without bypass
option bypass=0

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(vdd) v(code) v(clk) v(xdut.xclkdrv.wcharge)
+ v(xdut.ce0) v(xdut.ce1) v(xdut.ce2) v(xdut.ce3) v(xdut.ce4) v(xdut.ce5) v(xdut.ce6) v(xdut.ce7)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 0.2u 0.1u
set filetype=binary
write tap.raw
.endc
.end
