olatap short test-mode bench: two dc levels in use, then paths 2 and 5 alone

.param code=1 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice

* levels of +-100 mV differential, 350 ns each with 1 ns edges after the averaging windows: in use, then
* path 2 alone, then path 5 alone
vsigp sigp 0 pwl(0n 0.95 350n 0.95 351n 0.85 700n 0.85 701n 0.95 1050n 0.95 1051n 0.85 1400n 0.85 1401n 0.95 1750n 0.95 1751n 0.85 2100n 0.85)
vsign sign 0 pwl(0n 0.85 350n 0.85 351n 0.95 700n 0.95 701n 0.85 1050n 0.85 1051n 0.95 1400n 0.95 1401n 0.85 1750n 0.85 1751n 0.95 2100n 0.95)

* test pins with 100 ps edges: test mode from 500 ns, tpath 2 and then 5 from 1000 ns
vtest test 0 pwl(0 0 700n 0 700.1n {vdd})
vtpath2 tpath2 0 pwl(0 0 1400n 0 1400.1n {vdd})
vtpath1 tpath1 0 pwl(0 {vdd} 1400n {vdd} 1400.1n 0)
vtpath0 tpath0 0 pwl(0 0 1400n 0 1400.1n {vdd})

.control
set num_threads=1
set xtrtol=40

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.re2) v(xdut.re5)
tran 0.5n 2.1u 0.1u
set filetype=binary
write tap.raw
.endc
.end
