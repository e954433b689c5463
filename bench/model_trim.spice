olatap model trim deck: tap gain at every trim code from two dc levels

.include $ROOT/bench/model_block.spice

* the trim pins count up by one in every slot from slot 4, moving 0.7 ns after the clock edge while
* the bus is in reset. the input steps from level A to level B 3 ns into slot 20, so slots 4 to 19 read
* codes 0 to 15 at A, slots 20 and 21 are lost to the step and to the output's memory of the last
* sample, and slots 22 to 37 read codes 2 to 15 and then 0 and 1 at B.
vsigp sigp 0 pwl(0 0.95 {20*tslot+3n} 0.95 {20*tslot+4n} 0.85)
vsign sign 0 pwl(0 0.85 {20*tslot+3n} 0.85 {20*tslot+4n} 0.95)

.param tcount={4*tslot+0.7n-edge/2}
vtrim0 trim0 0 pulse(0 {vdd} {tcount+tslot} {edge} {edge} {tslot-edge} {2*tslot})
vtrim1 trim1 0 pulse(0 {vdd} {tcount+2*tslot} {edge} {edge} {2*tslot-edge} {4*tslot})
vtrim2 trim2 0 pulse(0 {vdd} {tcount+4*tslot} {edge} {edge} {4*tslot-edge} {8*tslot})
vtrim3 trim3 0 pulse(0 {vdd} {tcount+8*tslot} {edge} {edge} {8*tslot-edge} {16*tslot})

.control
set num_threads=1
save time v(inp) v(inn) v(outp) v(outn) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3)
tran 0.5n 475n
set filetype=binary
write trim.raw
.endc
.end
