olatap tone bench: 5 MHz, 400 mVpp differential

.param code=4 trim=0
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

* the sequencer's library, built once under a lock when runs start together
shell mkdir -p $ROOT/build
shell flock $ROOT/build/rtl.lock make -s -C $ROOT rtl

save time v(inp) v(inn) v(outp) v(outn) i(vdd) v(vdd) v(code) v(clk) v(xdut.xclkdrv.wcharge)
+ v(xdut.ce0) v(xdut.ce1) v(xdut.ce2) v(xdut.ce3) v(xdut.ce4) v(xdut.ce5) v(xdut.ce6) v(xdut.ce7)
+ v(xdut.re0) v(xdut.re1) v(xdut.re2) v(xdut.re3) v(xdut.re4) v(xdut.re5) v(xdut.re6) v(xdut.re7)
+ @m.xdut.xinbufp.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xinbufp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xinbufn.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xinbufn.xtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xrtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xoutbufp.xpullup.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutbufp.xpullup.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xoutbufn.xpullup.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutbufn.xpullup.msky130_fd_pr__pfet_01v8[vdsat]
* floating plates of every path, under their extracted names (xp0_b2) and their schematic ones (xp0.b2).
* ngspice skips a saved node that does not exist without a word, so the post script fails unless it
* finds each plate under one of the two.
save v(xdut.xarray.xp0_b1) v(xdut.xarray.xp0.b1) v(xdut.xarray.xp0_b2) v(xdut.xarray.xp0.b2) v(xdut.xarray.xp0_a2) v(xdut.xarray.xp0.a2)
save v(xdut.xarray.xp1_b1) v(xdut.xarray.xp1.b1) v(xdut.xarray.xp1_b2) v(xdut.xarray.xp1.b2) v(xdut.xarray.xp1_a2) v(xdut.xarray.xp1.a2)
save v(xdut.xarray.xp2_b1) v(xdut.xarray.xp2.b1) v(xdut.xarray.xp2_b2) v(xdut.xarray.xp2.b2) v(xdut.xarray.xp2_a2) v(xdut.xarray.xp2.a2)
save v(xdut.xarray.xp3_b1) v(xdut.xarray.xp3.b1) v(xdut.xarray.xp3_b2) v(xdut.xarray.xp3.b2) v(xdut.xarray.xp3_a2) v(xdut.xarray.xp3.a2)
save v(xdut.xarray.xp4_b1) v(xdut.xarray.xp4.b1) v(xdut.xarray.xp4_b2) v(xdut.xarray.xp4.b2) v(xdut.xarray.xp4_a2) v(xdut.xarray.xp4.a2)
save v(xdut.xarray.xp5_b1) v(xdut.xarray.xp5.b1) v(xdut.xarray.xp5_b2) v(xdut.xarray.xp5.b2) v(xdut.xarray.xp5_a2) v(xdut.xarray.xp5.a2)
save v(xdut.xarray.xp6_b1) v(xdut.xarray.xp6.b1) v(xdut.xarray.xp6_b2) v(xdut.xarray.xp6.b2) v(xdut.xarray.xp6_a2) v(xdut.xarray.xp6.a2)
save v(xdut.xarray.xp7_b1) v(xdut.xarray.xp7.b1) v(xdut.xarray.xp7_b2) v(xdut.xarray.xp7.b2) v(xdut.xarray.xp7_a2) v(xdut.xarray.xp7.a2)
save v(xdut.xarray.xn0_b1) v(xdut.xarray.xn0.b1) v(xdut.xarray.xn0_b2) v(xdut.xarray.xn0.b2) v(xdut.xarray.xn0_a2) v(xdut.xarray.xn0.a2)
save v(xdut.xarray.xn1_b1) v(xdut.xarray.xn1.b1) v(xdut.xarray.xn1_b2) v(xdut.xarray.xn1.b2) v(xdut.xarray.xn1_a2) v(xdut.xarray.xn1.a2)
save v(xdut.xarray.xn2_b1) v(xdut.xarray.xn2.b1) v(xdut.xarray.xn2_b2) v(xdut.xarray.xn2.b2) v(xdut.xarray.xn2_a2) v(xdut.xarray.xn2.a2)
save v(xdut.xarray.xn3_b1) v(xdut.xarray.xn3.b1) v(xdut.xarray.xn3_b2) v(xdut.xarray.xn3.b2) v(xdut.xarray.xn3_a2) v(xdut.xarray.xn3.a2)
save v(xdut.xarray.xn4_b1) v(xdut.xarray.xn4.b1) v(xdut.xarray.xn4_b2) v(xdut.xarray.xn4.b2) v(xdut.xarray.xn4_a2) v(xdut.xarray.xn4.a2)
save v(xdut.xarray.xn5_b1) v(xdut.xarray.xn5.b1) v(xdut.xarray.xn5_b2) v(xdut.xarray.xn5.b2) v(xdut.xarray.xn5_a2) v(xdut.xarray.xn5.a2)
save v(xdut.xarray.xn6_b1) v(xdut.xarray.xn6.b1) v(xdut.xarray.xn6_b2) v(xdut.xarray.xn6.b2) v(xdut.xarray.xn6_a2) v(xdut.xarray.xn6.a2)
save v(xdut.xarray.xn7_b1) v(xdut.xarray.xn7.b1) v(xdut.xarray.xn7_b2) v(xdut.xarray.xn7.b2) v(xdut.xarray.xn7_a2) v(xdut.xarray.xn7.a2)
tran 0.5n 0.7u 0.25u
set filetype=binary
write tap.raw
.endc
.end
