olatap delay bench: 7 tones of 104 mVpp differential on a 625 kHz grid to 20 MHz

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

* tones 2.5 MHz or more apart, none on another's 10 MHz image. each is 26 mV a side, and their phases
* keep the sum within 193 mV of the common mode, inside the 400 mVpp differential full scale
vtonep1 sigp tonep1 sin(0 26m 625k 0 0 0)
vtonen1 sign tonen1 sin(0 -26m 625k 0 0 0)
vtonep2 tonep1 tonep2 sin(0 26m 3125k 0 0 319)
vtonen2 tonen1 tonen2 sin(0 -26m 3125k 0 0 319)
vtonep3 tonep2 tonep3 sin(0 26m 5625k 0 0 218)
vtonen3 tonen2 tonen3 sin(0 -26m 5625k 0 0 218)
vtonep4 tonep3 tonep4 sin(0 26m 8125k 0 0 42)
vtonen4 tonen3 tonen4 sin(0 -26m 8125k 0 0 42)
vtonep5 tonep4 tonep5 sin(0 26m 12500k 0 0 184)
vtonen5 tonen4 tonen5 sin(0 -26m 12500k 0 0 184)
vtonep6 tonep5 tonep6 sin(0 26m 16250k 0 0 268)
vtonen6 tonen5 tonen6 sin(0 -26m 16250k 0 0 268)
vtonep7 tonep6 cmp sin(0 26m 18750k 0 0 0)
vtonen7 tonen6 cmn sin(0 -26m 18750k 0 0 0)

.control
set num_threads=1
set xtrtol=40

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.xclkdrv.wcharge)
+ v(xdut.ce0) v(xdut.ce1) v(xdut.ce2) v(xdut.ce3) v(xdut.ce4) v(xdut.ce5) v(xdut.ce6) v(xdut.ce7)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 1.9u 0.25u
set filetype=binary
write tap.raw
.endc
.end
