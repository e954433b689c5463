olatap model test-mode bench: two dc levels in use, then every path alone at both levels

.param code=1 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice

* slot m starts at the clock edge m x 12.5 ns. in use, level A is averaged over slots 16 to 23 and level B
* over slots 26 to 33. test mode then holds path p's sample in slots 36 + 9p to 43 + 9p, first for
* paths 0 to 7 at level B and then again at level A. each step of the input falls 3 ns into a slot
* whose read is not used: slot 24 in use, and path 7's own charge slot 106 in test mode.
* the sequencer's first slot begins at the edge of slot 3, so path p is charged in slot 3 + p + 8k.
.param tslot=12.5n edge=100p
vsigp sigp 0 pwl(0 0.95 303n 0.95 304n 0.85 1328n 0.85 1329n 0.95)
vsign sign 0 pwl(0 0.85 303n 0.85 304n 0.95 1328n 0.95 1329n 0.85)

* test pins with 100 ps edges, moved in the middle of a slot. static pins take effect two clock
* edges after they are sampled, so TEST set in slot 32 takes effect in slot 35, the charge slot of
* path 0, and TPATH counts up in the middle of slot 42 + 9p, which moves the read to path p + 1 in
* slot 45 + 9p, straight after its charge, while slot 44 + 9p shows path p's next sample
.param tcount={33.5*tslot}
vtest test 0 pwl(0 0 {32.5*tslot} 0 {32.5*tslot+edge} {vdd})
vtpath0 tpath0 0 pulse(0 {vdd} {tcount+9*tslot} {edge} {edge} {9*tslot-edge} {18*tslot})
vtpath1 tpath1 0 pulse(0 {vdd} {tcount+18*tslot} {edge} {edge} {18*tslot-edge} {36*tslot})
vtpath2 tpath2 0 pulse(0 {vdd} {tcount+36*tslot} {edge} {edge} {36*tslot-edge} {72*tslot})

.control
set num_threads=1
set xtrtol=40

* bypass moved the test-mode readings of single paths by up to 0.05 dB at tt, against a 0.1 dB row,
* so the model's whole-tap runs do without it
option bypass=0

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.ch0) v(xdut.ce0)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 2247.5n
set filetype=binary
write tap.raw
.endc
.end
