olatap noise bench: static track and read configurations for the sampled noise estimate

* the leaf cells come with the run, and a copy here would define olatap_array_path twice

* supply
vdd vdd 0 {vdd}

* track configuration
* path 0 of each side charges from the input followers, every other switch is open.
* the source resistors are noiseless, so the figures leave out the source's own noise.
vtsigp tsigp 0 dc 0.9 ac 1
vtsign tsign 0 dc 0.9 ac 0
rtsrcp tsigp tinp 100 noisy=0
rtsrcn tsign tinn 100 noisy=0
itbias vdd tibias 20u
vtch tch 0 {vdd}
vtchb tchb 0 0

xtbias vdd 0 tibias tinp tinn tnbias tpbias tvref olatap_bias
xtinbufp vdd 0 tinp tap tnbias olatap_inbuf
xtinbufn vdd 0 tinn tan tnbias olatap_inbuf
xtarray vdd 0 tap tan tvref tbusp tbusn
+ tch 0 0 0 0 0 0 0 tchb vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd olatap_array
xttrimp vdd 0 tbusp 0 0 0 0 olatap_trim
xttrimn vdd 0 tbusn 0 0 0 0 olatap_trim
xtoutbufp vdd 0 tbusp toutp tpbias vdd 0 olatap_outbuf
xtoutbufn vdd 0 tbusn toutn tpbias vdd 0 olatap_outbuf
ctloadp toutp 0 0.5p
ctloadn toutn 0 0.5p

* stacked sample, b1 - VREF + b2 - a2 of each side, summed outside the cells
etstack1p tstack1p 0 xtarray.xp0.b1 tvref 1
etstackp tstackp tstack1p xtarray.xp0.b2 xtarray.xp0.a2 1
etstack1n tstack1n 0 xtarray.xn0.b1 tvref 1
etstackn tstackn tstack1n xtarray.xn0.b2 xtarray.xn0.a2 1

* bus probe with the bus alone
itbusp 0 tbusp dc 0 ac 0
itbusn 0 tbusn dc 0 ac 0 180

* dc restore
* the buses and the read stack's middle nodes have no dc path, and leakage alone leaves
* them near 0.9 V. a noiseless 10 Mohm to VREF holds each where a zero sample puts it, and it
* stays far above the bus impedance at 5 MHz (about 55 kohm).
rtrestorep tbusp tvref 10meg noisy=0
rtrestoren tbusn tvref 10meg noisy=0

* read configuration
* path 0 of each side is stacked on its bus, every other switch is open.
vrsigp rsigp 0 dc 0.9 ac 0
vrsign rsign 0 0.9
rrsrcp rsigp rinp 100 noisy=0
rrsrcn rsign rinn 100 noisy=0
irbias vdd ribias 20u
vrrd rrd 0 {vdd}
vrrdb rrdb 0 0

xrbias vdd 0 ribias rinp rinn rnbias rpbias rvref olatap_bias
xrinbufp vdd 0 rinp rap rnbias olatap_inbuf
xrinbufn vdd 0 rinn ran rnbias olatap_inbuf
xrarray vdd 0 rap ran rvref rbusp rbusn
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ rrd 0 0 0 0 0 0 0 rrdb vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd olatap_array
xrtrimp vdd 0 rbusp 0 0 0 0 olatap_trim
xrtrimn vdd 0 rbusn 0 0 0 0 olatap_trim
xroutbufp vdd 0 rbusp routp rpbias vdd 0 olatap_outbuf
xroutbufn vdd 0 rbusn routn rpbias vdd 0 olatap_outbuf
crloadp routp 0 0.5p
crloadn routn 0 0.5p

* bus probe with the stack attached
irbusp 0 rbusp dc 0 ac 0
irbusn 0 rbusn dc 0 ac 0 180

* dc restore
rrrestorep rbusp rvref 10meg noisy=0
rrrestoren rbusn rvref 10meg noisy=0
rrmiddlep xrarray.xp0.a2 rvref 10meg noisy=0
rrmiddlen xrarray.xn0.a2 rvref 10meg noisy=0

.control
set num_threads=1
save tstackp tstackn tsigp tsign tbusp tbusn rbusp rbusn routp routn

* gain from the input to the stacked sample
ac lin 1 5meg 5meg
let track_gain = mag((v(tstackp) - v(tstackn))/(v(tsigp) - v(tsign)))
echo "track_gain = $&track_gain"

* bus capacitance alone and with the stack, gain from the bus to the output
alter @vtsigp[acmag] = 0
alter @itbusp[acmag] = 1
alter @itbusn[acmag] = 1
alter @irbusp[acmag] = 1
alter @irbusn[acmag] = 1
ac lin 1 5meg 5meg
let bus_cap_ff = 1e15*imag(1/v(tbusp))/(2*pi*frequency)
let stacked_bus_cap_ff = 1e15*imag(1/v(rbusp))/(2*pi*frequency)
let read_gain = mag((v(routp) - v(routn))/(v(rbusp) - v(rbusn)))
echo "bus_cap_ff = $&bus_cap_ff"
echo "stacked_bus_cap_ff = $&stacked_bus_cap_ff"
echo "read_gain = $&read_gain"

* sampled noise of the stacked sample in track
* .noise needs its own vectors in the save list, or it stops with "doAnalyses: not found".
* the integral ends at 100 GHz, where it has settled to within 1 %.
save onoise_spectrum onoise_total
noise v(tstackp, tstackn) vtsigp dec 20 1k 100g
let track_noise_uv = 1e6*onoise_total
echo "track_noise_uv = $&track_noise_uv"

* output density in read
alter @vrsigp[acmag] = 1
noise v(routp, routn) vrsigp lin 1 5meg 5meg
let read_density_nv = 1e9*onoise_spectrum
echo "read_density_nv = $&read_density_nv"

* temperature for the reset's kT/C
let celsius = @rtsrcp[temp]
echo "celsius = $&celsius"
.endc
.end
