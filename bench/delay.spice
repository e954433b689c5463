olatap delay bench: 15 tones of 20 mVpp differential on a 312.5 kHz grid to 20 MHz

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

* tones in schroeder phase, 1.25 MHz or more apart, none on another's 10 MHz image
vtonep1 sigp tonep1 sin(0 5m 312.5k 0 0 0)
vtonen1 sign tonen1 sin(0 -5m 312.5k 0 0 0)
vtonep2 tonep1 tonep2 sin(0 5m 1562.5k 0 0 336)
vtonen2 tonen1 tonen2 sin(0 -5m 1562.5k 0 0 336)
vtonep3 tonep2 tonep3 sin(0 5m 2812.5k 0 0 288)
vtonen3 tonen2 tonen3 sin(0 -5m 2812.5k 0 0 288)
vtonep4 tonep3 tonep4 sin(0 5m 4062.5k 0 0 216)
vtonen4 tonen3 tonen4 sin(0 -5m 4062.5k 0 0 216)
vtonep5 tonep4 tonep5 sin(0 5m 5312.5k 0 0 120)
vtonen5 tonen4 tonen5 sin(0 -5m 5312.5k 0 0 120)
vtonep6 tonep5 tonep6 sin(0 5m 6562.5k 0 0 0)
vtonen6 tonen5 tonen6 sin(0 -5m 6562.5k 0 0 0)
vtonep7 tonep6 tonep7 sin(0 5m 7812.5k 0 0 216)
vtonen7 tonen6 tonen7 sin(0 -5m 7812.5k 0 0 216)
vtonep8 tonep7 tonep8 sin(0 5m 9062.5k 0 0 48)
vtonen8 tonen7 tonen8 sin(0 -5m 9062.5k 0 0 48)
vtonep9 tonep8 tonep9 sin(0 5m 11250k 0 0 216)
vtonen9 tonen8 tonen9 sin(0 -5m 11250k 0 0 216)
vtonep10 tonep9 tonep10 sin(0 5m 12500k 0 0 0)
vtonen10 tonen9 tonen10 sin(0 -5m 12500k 0 0 0)
vtonep11 tonep10 tonep11 sin(0 5m 13750k 0 0 120)
vtonen11 tonen10 tonen11 sin(0 -5m 13750k 0 0 120)
vtonep12 tonep11 tonep12 sin(0 5m 15625k 0 0 216)
vtonen12 tonen11 tonen12 sin(0 -5m 15625k 0 0 216)
vtonep13 tonep12 tonep13 sin(0 5m 16875k 0 0 288)
vtonen13 tonen12 tonen13 sin(0 -5m 16875k 0 0 288)
vtonep14 tonep13 tonep14 sin(0 5m 18125k 0 0 336)
vtonen14 tonen13 tonen14 sin(0 -5m 18125k 0 0 336)
vtonep15 tonep14 cmp sin(0 5m 19375k 0 0 0)
vtonen15 tonen14 cmn sin(0 -5m 19375k 0 0 0)

.control
set num_threads=1
save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.xclkdrv.wcharge)
+ v(xdut.ce0) v(xdut.ce1) v(xdut.ce2) v(xdut.ce3) v(xdut.ce4) v(xdut.ce5) v(xdut.ce6) v(xdut.ce7)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 3.5u 0.25u
set filetype=binary
write tap.raw
.endc
.end
