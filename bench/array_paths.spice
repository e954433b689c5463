olatap path array alone: stacked gain of every path from two dc levels

.param vcm=0.4 step=0.05
.param tslot=12.5n edge=100p topen=1.2n tclose={tslot+0.2n} tresetend=2.7n treadopen=3.0n
.param tlevel={28*tslot+0.6n}

* supply and reference, as the replica follower and its decoupling would give
vsupply vdd 0 {vdd}
vreference vrefsrc 0 {vcm}
rreference vrefsrc vref 1k
creference vref 0 5p

* buffered inputs through 200 ohm, low until the middle of cycle 3 and then high. the step falls
* between the low readings of cycle 2 and the high ones of cycle 4, so that it reaches no held sample
* that is measured
vinp inpsrc 0 pwl(0 {vcm-step} {tlevel} {vcm-step} {tlevel+edge} {vcm+step})
vinn innsrc 0 pwl(0 {vcm+step} {tlevel} {vcm+step} {tlevel+edge} {vcm-step})
rinp inpsrc inp 200
rinn innsrc inn 200

* charge windows, path k in slot k of every eight
vch0 ch0 0 pulse(0 {vdd} {0*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb0 chb0 0 pulse({vdd} 0 {0*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch1 ch1 0 pulse(0 {vdd} {1*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb1 chb1 0 pulse({vdd} 0 {1*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch2 ch2 0 pulse(0 {vdd} {2*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb2 chb2 0 pulse({vdd} 0 {2*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch3 ch3 0 pulse(0 {vdd} {3*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb3 chb3 0 pulse({vdd} 0 {3*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch4 ch4 0 pulse(0 {vdd} {4*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb4 chb4 0 pulse({vdd} 0 {4*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch5 ch5 0 pulse(0 {vdd} {5*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb5 chb5 0 pulse({vdd} 0 {5*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch6 ch6 0 pulse(0 {vdd} {6*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb6 chb6 0 pulse({vdd} 0 {6*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vch7 ch7 0 pulse(0 {vdd} {7*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})
vchb7 chb7 0 pulse({vdd} 0 {7*tslot+topen-edge/2} {edge} {edge} {tclose-topen-edge} {8*tslot})

* read windows one slot later
vrd0 rd0 0 pulse(0 {vdd} {1*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb0 rdb0 0 pulse({vdd} 0 {1*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd1 rd1 0 pulse(0 {vdd} {2*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb1 rdb1 0 pulse({vdd} 0 {2*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd2 rd2 0 pulse(0 {vdd} {3*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb2 rdb2 0 pulse({vdd} 0 {3*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd3 rd3 0 pulse(0 {vdd} {4*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb3 rdb3 0 pulse({vdd} 0 {4*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd4 rd4 0 pulse(0 {vdd} {5*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb4 rdb4 0 pulse({vdd} 0 {5*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd5 rd5 0 pulse(0 {vdd} {6*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb5 rdb5 0 pulse({vdd} 0 {6*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd6 rd6 0 pulse(0 {vdd} {7*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb6 rdb6 0 pulse({vdd} 0 {7*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrd7 rd7 0 pulse(0 {vdd} {8*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})
vrdb7 rdb7 0 pulse({vdd} 0 {8*tslot+treadopen-edge/2} {edge} {edge} {tclose-treadopen-edge} {8*tslot})

* bus reset in every slot
vrs rs 0 pulse(0 {vdd} {topen-edge/2} {edge} {edge} {tresetend-topen-edge} {tslot})
vrsb rsb 0 pulse({vdd} 0 {topen-edge/2} {edge} {edge} {tresetend-topen-edge} {tslot})

xarray vdd 0 inp inn vref busp busn ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7
+ chb0 chb1 chb2 chb3 chb4 chb5 chb6 chb7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rs rsb olatap_array

* each bus sees the output follower's gate and its trim bank at code 0. the gate sits behind its
* switch and is bootstrapped by the follower, so a settled read sees about 10 fF of it, and 20 fF
* stands for that and the switch's junctions
.include $ROOT/spice/olatap_trim.spice
cgatep busp 0 20f
cgaten busn 0 20f
xtrimp vdd 0 busp 0 0 0 0 olatap_trim
xtrimn vdd 0 busn 0 0 0 0 olatap_trim

.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1
save time v(inp) v(inn) v(vref) v(busp) v(busn)
tran 0.05n 514n
set filetype=binary
write paths.raw
.endc
.end
