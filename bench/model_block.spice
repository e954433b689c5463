* the path array with its followers, trim banks and bias generator, switched from bench sources

* newton converges to 1e-4 and the time step follows a truncation tolerance of 4e-3, as in the whole tap
.options reltol=1e-4 trtol=40

.param tslot=12.5n edge=100p
* edges after the clock edge, as the clock drivers give them at tt
.param tclose=0.33n topen=1.95n tread=2.1n treset=0.55n tresetend=1.9n tletgo=0.23n ttakeback=2.06n

* supply, bias and input source impedance
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
rsrcp sigp inp 100
rsrcn sign inn 100

xbias vdd 0 ibias inp inn nbias pbias vref olatap_bias
xinbufp vdd 0 inp ap nbias olatap_inbuf
xinbufn vdd 0 inn an nbias olatap_inbuf
xarray vdd 0 ap an vref busp busn ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7
+ chb0 chb1 chb2 chb3 chb4 chb5 chb6 chb7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rs rsb olatap_array
xtrimp vdd 0 busp trim0 trim1 trim2 trim3 olatap_trim
xtrimn vdd 0 busn trim0 trim1 trim2 trim3 olatap_trim
xoutbufp vdd 0 busp outp pbias follow followb olatap_outbuf
xoutbufn vdd 0 busn outn pbias follow followb olatap_outbuf

* weighting stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* bus reset and follower gate switches, every slot
vrs rs 0 pulse(0 {vdd} {treset-edge/2} {edge} {edge} {tresetend-treset-edge} {tslot})
vrsb rsb 0 pulse({vdd} 0 {treset-edge/2} {edge} {edge} {tresetend-treset-edge} {tslot})
vfollow follow 0 pulse({vdd} 0 {tletgo-edge/2} {edge} {edge} {ttakeback-tletgo-edge} {tslot})
vfollowb followb 0 pulse(0 {vdd} {tletgo-edge/2} {edge} {edge} {ttakeback-tletgo-edge} {tslot})

* charge and read windows, paths 0 and 1 in turns, each read in the slot after its charge
.param chargewidth={tslot+tclose-topen-edge} readwidth={tslot+tclose-tread-edge}
vch0 ch0 0 pulse(0 {vdd} {topen-edge/2} {edge} {edge} {chargewidth} {2*tslot})
vchb0 chb0 0 pulse({vdd} 0 {topen-edge/2} {edge} {edge} {chargewidth} {2*tslot})
vch1 ch1 0 pulse(0 {vdd} {tslot+topen-edge/2} {edge} {edge} {chargewidth} {2*tslot})
vchb1 chb1 0 pulse({vdd} 0 {tslot+topen-edge/2} {edge} {edge} {chargewidth} {2*tslot})
vrd0 rd0 0 pulse(0 {vdd} {tslot+tread-edge/2} {edge} {edge} {readwidth} {2*tslot})
vrdb0 rdb0 0 pulse({vdd} 0 {tslot+tread-edge/2} {edge} {edge} {readwidth} {2*tslot})
vrd1 rd1 0 pulse(0 {vdd} {2*tslot+tread-edge/2} {edge} {edge} {readwidth} {2*tslot})
vrdb1 rdb1 0 pulse({vdd} 0 {2*tslot+tread-edge/2} {edge} {edge} {readwidth} {2*tslot})
vch2 ch2 0 0
vchb2 chb2 0 {vdd}
vch3 ch3 0 0
vchb3 chb3 0 {vdd}
vch4 ch4 0 0
vchb4 chb4 0 {vdd}
vch5 ch5 0 0
vchb5 chb5 0 {vdd}
vch6 ch6 0 0
vchb6 chb6 0 {vdd}
vch7 ch7 0 0
vchb7 chb7 0 {vdd}
vrd2 rd2 0 0
vrdb2 rdb2 0 {vdd}
vrd3 rd3 0 0
vrdb3 rdb3 0 {vdd}
vrd4 rd4 0 0
vrdb4 rdb4 0 {vdd}
vrd5 rd5 0 0
vrdb5 rdb5 0 {vdd}
vrd6 rd6 0 0
vrdb6 rdb6 0 {vdd}
vrd7 rd7 0 0
vrdb7 rdb7 0 {vdd}
