olatap documented test-mode bench: two dc levels in use, then each path alone at both levels in turn

.param code=1 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice

* slot m starts at the clock edge m x 12.5 ns. in use, as in the model's test-mode run, level A
* (+100 mV differential) is averaged over slots 16 to 23 and B over slots 26 to 33, with the step 3 ns
* into slot 24. test mode then reads path p from slot 36 + 17p as production test reads it: the
* input steps to A 3 ns into path p's charge slot 35 + 17p and to B in its next one, 43 + 17p, and
* each level is averaged over one path period from the first read of path p's new sample.
.param tslot=12.5n edge=100p
vsigp sigp 0 pwl(0 0.95 {24*tslot+3n} 0.95 {24*tslot+4n} 0.85 {35*tslot+3n} 0.85 {35*tslot+4n} 0.95 {43*tslot+3n} 0.95 {43*tslot+4n} 0.85 {52*tslot+3n} 0.85 {52*tslot+4n} 0.95 {60*tslot+3n} 0.95 {60*tslot+4n} 0.85 {69*tslot+3n} 0.85 {69*tslot+4n} 0.95 {77*tslot+3n} 0.95 {77*tslot+4n} 0.85 {86*tslot+3n} 0.85 {86*tslot+4n} 0.95 {94*tslot+3n} 0.95 {94*tslot+4n} 0.85 {103*tslot+3n} 0.85 {103*tslot+4n} 0.95 {111*tslot+3n} 0.95 {111*tslot+4n} 0.85 {120*tslot+3n} 0.85 {120*tslot+4n} 0.95 {128*tslot+3n} 0.95 {128*tslot+4n} 0.85 {137*tslot+3n} 0.85 {137*tslot+4n} 0.95 {145*tslot+3n} 0.95 {145*tslot+4n} 0.85 {154*tslot+3n} 0.85 {154*tslot+4n} 0.95 {162*tslot+3n} 0.95 {162*tslot+4n} 0.85)
vsign sign 0 pwl(0 0.85 {24*tslot+3n} 0.85 {24*tslot+4n} 0.95 {35*tslot+3n} 0.95 {35*tslot+4n} 0.85 {43*tslot+3n} 0.85 {43*tslot+4n} 0.95 {52*tslot+3n} 0.95 {52*tslot+4n} 0.85 {60*tslot+3n} 0.85 {60*tslot+4n} 0.95 {69*tslot+3n} 0.95 {69*tslot+4n} 0.85 {77*tslot+3n} 0.85 {77*tslot+4n} 0.95 {86*tslot+3n} 0.95 {86*tslot+4n} 0.85 {94*tslot+3n} 0.85 {94*tslot+4n} 0.95 {103*tslot+3n} 0.95 {103*tslot+4n} 0.85 {111*tslot+3n} 0.85 {111*tslot+4n} 0.95 {120*tslot+3n} 0.95 {120*tslot+4n} 0.85 {128*tslot+3n} 0.85 {128*tslot+4n} 0.95 {137*tslot+3n} 0.95 {137*tslot+4n} 0.85 {145*tslot+3n} 0.85 {145*tslot+4n} 0.95 {154*tslot+3n} 0.95 {154*tslot+4n} 0.85 {162*tslot+3n} 0.85 {162*tslot+4n} 0.95)

* test pins with 100 ps edges, moved in the middle of a slot. TEST set in slot 32 takes effect in
* slot 35, and TPATH moves on in the middle of slot 33 + 17p, so the read moves to path p in slot
* 36 + 17p, straight after its charge, while slot 35 + 17p shows the last path's next sample
.param tcount={33.5*tslot}
vtest test 0 pwl(0 0 {32.5*tslot} 0 {32.5*tslot+edge} {vdd})
vtpath0 tpath0 0 pulse(0 {vdd} {tcount+17*tslot} {edge} {edge} {17*tslot-edge} {34*tslot})
vtpath1 tpath1 0 pulse(0 {vdd} {tcount+34*tslot} {edge} {edge} {34*tslot-edge} {68*tslot})
vtpath2 tpath2 0 pulse(0 {vdd} {tcount+68*tslot} {edge} {edge} {68*tslot-edge} {136*tslot})

.control
set num_threads=1
set xtrtol=40
option bypass=0

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.ch0) v(xdut.ce0)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 2142.5n
set filetype=binary
write tap.raw
.endc
.end
