olatap test-mode bench: two dc levels, in use and then each path alone

.param code=4 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice

* levels of +-100 mV differential, 300 ns each: in use, then tpath 0 to 7
vsigp sigp 0 pwl(0n 0.95 299n 0.95 300n 0.85 599n 0.85 600n 0.95 899n 0.95 900n 0.85 1199n 0.85 1200n 0.95 1499n 0.95 1500n 0.85 1799n 0.85 1800n 0.95 2099n 0.95 2100n 0.85 2399n 0.85 2400n 0.95 2699n 0.95 2700n 0.85 2999n 0.85 3000n 0.95 3299n 0.95 3300n 0.85 3599n 0.85 3600n 0.95 3899n 0.95 3900n 0.85 4199n 0.85 4200n 0.95 4499n 0.95 4500n 0.85 4799n 0.85 4800n 0.95 5099n 0.95 5100n 0.85 5399n 0.85)
vsign sign 0 pwl(0n 0.85 299n 0.85 300n 0.95 599n 0.95 600n 0.85 899n 0.85 900n 0.95 1199n 0.95 1200n 0.85 1499n 0.85 1500n 0.95 1799n 0.95 1800n 0.85 2099n 0.85 2100n 0.95 2399n 0.95 2400n 0.85 2699n 0.85 2700n 0.95 2999n 0.95 3000n 0.85 3299n 0.85 3300n 0.95 3599n 0.95 3600n 0.85 3899n 0.85 3900n 0.95 4199n 0.95 4200n 0.85 4499n 0.85 4500n 0.95 4799n 0.95 4800n 0.85 5099n 0.85 5100n 0.95 5399n 0.95)

* test mode from 600 ns, tpath stepping every 600 ns
vtest test 0 pwl(0 0 599n 0 600n {vdd})
vtpath2 tpath2 0 pwl(0n 0 2999n 0 3000n {vdd})
vtpath1 tpath1 0 pwl(0n 0 1799n 0 1800n {vdd} 2999n {vdd} 3000n 0 4199n 0 4200n {vdd})
vtpath0 tpath0 0 pwl(0n 0 1199n 0 1200n {vdd} 1799n {vdd} 1800n 0 2399n 0 2400n {vdd} 2999n {vdd} 3000n 0 3599n 0 3600n {vdd} 4199n {vdd} 4200n 0 4799n 0 4800n {vdd})

.control
set num_threads=1
set xtrtol=40

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(code) v(clk) v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
tran 0.5n 5.4u 0.15u
set filetype=binary
write tap.raw
.endc
.end
