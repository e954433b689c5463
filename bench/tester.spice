olatap tester bench: one path read in test mode at two dc levels, as production test reads it

.param code=4 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice

* slot m starts at the clock edge m x 12.5 ns and path p is charged in slot 3 + p + 8k, so path 4
* in slots 7 + 8k, and at delay code 4 it is read four slots later. in use, level A (+100 mV
* differential) reaches the output of path 4 in slot 19 and B, after the step 3 ns into slot 20, in
* slot 27. in test mode path 4 is first read after its charge in slot 40, still at B. the input then
* steps 3 ns into path 4's charge slots 47 (to A) and 71 (back to B), so each level is held for three
* path periods from the first read of path 4's new sample, and no step falls in the two that are
* averaged: slots 48 to 63 at A and 72 to 87 at B.
.param tslot=12.5n edge=100p
vsigp sigp 0 pwl(0 0.95 {20*tslot+3n} 0.95 {20*tslot+4n} 0.85 {47*tslot+3n} 0.85 {47*tslot+4n} 0.95 {71*tslot+3n} 0.95 {71*tslot+4n} 0.85)
vsign sign 0 pwl(0 0.85 {20*tslot+3n} 0.85 {20*tslot+4n} 0.95 {47*tslot+3n} 0.95 {47*tslot+4n} 0.85 {71*tslot+3n} 0.85 {71*tslot+4n} 0.95)

* TEST set in the middle of slot 32 takes effect in slot 35, after the in-use reads
vtest test 0 pwl(0 0 {32.5*tslot} 0 {32.5*tslot+edge} {vdd})
vtpath2 tpath2 0 {vdd}
vtpath1 tpath1 0 0
vtpath0 tpath0 0 0

.control
set num_threads=1
set xtrtol=40

* a test-mode reading, so without bypass as in the model's whole-tap runs
option bypass=0

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 1101n 0.15u
set filetype=binary
write tap.raw
.endc
.end
