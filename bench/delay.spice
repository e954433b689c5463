olatap delay bench: 8 tones of 128 mVpp differential on a 1.25 MHz grid to 20 MHz

.param code=4 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/in_use.spice

* common mode
vcmp cmp 0 0.9
vcmn cmn 0 0.9

* eight tones 2.5 MHz apart. each is 32 mV a side, and their phases keep the sum within 193 mV of the
* common mode, inside the 400 mVpp differential full scale
vtonep1 sigp tonep1 sin(0 32m 1250k 0 0 0)
vtonen1 sign tonen1 sin(0 -32m 1250k 0 0 0)
vtonep2 tonep1 tonep2 sin(0 32m 3750k 0 0 291)
vtonen2 tonen1 tonen2 sin(0 -32m 3750k 0 0 291)
vtonep3 tonep2 tonep3 sin(0 32m 6250k 0 0 238)
vtonen3 tonen2 tonen3 sin(0 -32m 6250k 0 0 238)
vtonep4 tonep3 tonep4 sin(0 32m 8750k 0 0 100)
vtonen4 tonen3 tonen4 sin(0 -32m 8750k 0 0 100)
vtonep5 tonep4 tonep5 sin(0 32m 11250k 0 0 262)
vtonen5 tonen4 tonen5 sin(0 -32m 11250k 0 0 262)
vtonep6 tonep5 tonep6 sin(0 32m 13750k 0 0 68)
vtonen6 tonen5 tonen6 sin(0 -32m 13750k 0 0 68)
vtonep7 tonep6 tonep7 sin(0 32m 16250k 0 0 125)
vtonen7 tonen6 tonen7 sin(0 -32m 16250k 0 0 125)
vtonep8 tonep7 cmp sin(0 32m 18750k 0 0 167)
vtonen8 tonen7 cmn sin(0 -32m 18750k 0 0 167)

.control
set num_threads=1
set xtrtol=40

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.xclkdrv.wcharge)
+ v(xdut.ce0) v(xdut.ce1) v(xdut.ce2) v(xdut.ce3) v(xdut.ce4) v(xdut.ce5) v(xdut.ce6) v(xdut.ce7)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 1.1u 0.25u
set filetype=binary
write tap.raw
.endc
.end
