olatap reset bench: paths charged at one dc level, reset, and released with the input at another

.param code=7 trim=0
.param tseq={1.8*tlogic}
.model olatap_seq_cosim d_cosim(simulation="$ROOT/build/rtl/olatap_seq_cosim.so" delay={tseq})
.include $ROOT/spice/olatap.spice
.include $ROOT/spice/olatap_seq.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/in_use.spice

.csparam supply={vdd}

* every path holds level A (+100 mV differential) by 137.5 ns. RST_N falls just after the rising edge
* at 150 ns, the input steps to level B (-100 mV) at 156 ns, and RST_N rises in the middle of the low
* phase at 184.375 ns. at code 7 the first sample taken after the release is read from 300 ns.
vsigp sigp 0 pwl(0 0.95 156n 0.95 156.1n 0.85)
vsign sign 0 pwl(0 0.85 156n 0.85 156.1n 0.95)

.control
set num_threads=1
set xtrtol=40

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

* the harness's release at 9.375 ns, then a second reset
alter @vreset[pwl] = [ 0 0 9.325n 0 9.425n $&supply 150.3n $&supply 150.4n 0 184.325n 0 184.425n $&supply ]

save time v(outp) v(outn) v(inp) v(inn) v(clk) v(rst_n) v(vdd) v(code)
tran 0.5n 340n
set filetype=binary
write tap.raw
.endc
.end
