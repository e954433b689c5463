olatap model tone bench: 5 MHz, 400 mVpp differential, at the trim code of the search

.param code=1 trim=0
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

* bypass moved the test-mode readings of single paths by up to 0.05 dB at tt, against a 0.1 dB row,
* so the model's whole-tap runs do without it
option bypass=0

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(xdut.ce0) v(xdut.re0)
tran 0.5n 0.5u 0.25u
set filetype=binary
write tap.raw
.endc
.end
