olatap path array and trim bank, stacked gain and trim steps
* corner from bench/blocks/corners.lib, tt unless make corners names another
.lib bench/blocks/corners.lib tt

.include spice/olatap_array.spice
.include spice/olatap_trim.spice

.param vcm=0.4 delay=1
.param tslot=12.5n t1=0.2n t2=1.2n edge=0.1n
.param chwidth={tslot+t1-t2-edge} rdwidth={tslot+t1-t2-0.6n-edge}
.param tstep=113.2n ttone=225.7n ftone=2.5meg
.func rdstart(k) {(k+delay-8*floor((k+delay)/8))*tslot+t2+0.6n-edge/2}

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vrefsrc 0 {vcm}
rreference vrefsrc vref 1k
creference vref 0 5p

* input followers as 200 ohm sources, step from -0.1 v to +0.1 v then a full scale tone
binp inpsrc 0 v={vcm+0.5*(time<tstep ? -0.1 : (time<ttone ? 0.1 : 0.2*sin(2*pi*ftone*(time-ttone))))}
binn innsrc 0 v={vcm-0.5*(time<tstep ? -0.1 : (time<ttone ? 0.1 : 0.2*sin(2*pi*ftone*(time-ttone))))}
rinp inpsrc inp 200
rinn innsrc inn 200

* output follower gates
cgatep busp 0 15f
cgaten busn 0 15f
ibusprobe 0 busp dc 0 ac 1

* trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* charge windows
vch0 ch0 0 pulse(0 {vdd} {0*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb0 chb0 0 pulse({vdd} 0 {0*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch1 ch1 0 pulse(0 {vdd} {1*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb1 chb1 0 pulse({vdd} 0 {1*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch2 ch2 0 pulse(0 {vdd} {2*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb2 chb2 0 pulse({vdd} 0 {2*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch3 ch3 0 pulse(0 {vdd} {3*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb3 chb3 0 pulse({vdd} 0 {3*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch4 ch4 0 pulse(0 {vdd} {4*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb4 chb4 0 pulse({vdd} 0 {4*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch5 ch5 0 pulse(0 {vdd} {5*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb5 chb5 0 pulse({vdd} 0 {5*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch6 ch6 0 pulse(0 {vdd} {6*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb6 chb6 0 pulse({vdd} 0 {6*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vch7 ch7 0 pulse(0 {vdd} {7*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})
vchb7 chb7 0 pulse({vdd} 0 {7*tslot+t2-edge/2} {edge} {edge} {chwidth} {8*tslot})

* read windows, delay slots later
vrd0 rd0 0 pulse(0 {vdd} {rdstart(0)} {edge} {edge} {rdwidth} {8*tslot})
vrdb0 rdb0 0 pulse({vdd} 0 {rdstart(0)} {edge} {edge} {rdwidth} {8*tslot})
vrd1 rd1 0 pulse(0 {vdd} {rdstart(1)} {edge} {edge} {rdwidth} {8*tslot})
vrdb1 rdb1 0 pulse({vdd} 0 {rdstart(1)} {edge} {edge} {rdwidth} {8*tslot})
vrd2 rd2 0 pulse(0 {vdd} {rdstart(2)} {edge} {edge} {rdwidth} {8*tslot})
vrdb2 rdb2 0 pulse({vdd} 0 {rdstart(2)} {edge} {edge} {rdwidth} {8*tslot})
vrd3 rd3 0 pulse(0 {vdd} {rdstart(3)} {edge} {edge} {rdwidth} {8*tslot})
vrdb3 rdb3 0 pulse({vdd} 0 {rdstart(3)} {edge} {edge} {rdwidth} {8*tslot})
vrd4 rd4 0 pulse(0 {vdd} {rdstart(4)} {edge} {edge} {rdwidth} {8*tslot})
vrdb4 rdb4 0 pulse({vdd} 0 {rdstart(4)} {edge} {edge} {rdwidth} {8*tslot})
vrd5 rd5 0 pulse(0 {vdd} {rdstart(5)} {edge} {edge} {rdwidth} {8*tslot})
vrdb5 rdb5 0 pulse({vdd} 0 {rdstart(5)} {edge} {edge} {rdwidth} {8*tslot})
vrd6 rd6 0 pulse(0 {vdd} {rdstart(6)} {edge} {edge} {rdwidth} {8*tslot})
vrdb6 rdb6 0 pulse({vdd} 0 {rdstart(6)} {edge} {edge} {rdwidth} {8*tslot})
vrd7 rd7 0 pulse(0 {vdd} {rdstart(7)} {edge} {edge} {rdwidth} {8*tslot})
vrdb7 rdb7 0 pulse({vdd} 0 {rdstart(7)} {edge} {edge} {rdwidth} {8*tslot})

* bus reset
vrs rs 0 pulse(0 {vdd} {t2-edge/2} {edge} {edge} {0.4n-edge} {tslot})
vrsb rsb 0 pulse({vdd} 0 {t2-edge/2} {edge} {edge} {0.4n-edge} {tslot})

xarray vdd vss inp inn vref busp busn ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7
+ chb0 chb1 chb2 chb3 chb4 chb5 chb6 chb7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rs rsb olatap_array
xtrimp vdd vss busp trim0 trim1 trim2 trim3 olatap_trim
xtrimn vdd vss busn trim0 trim1 trim2 trim3 olatap_trim

.control
set num_threads=1
let vsup = @vsupply[dc]
set supply = $&vsup

* bus capacitance, every switch open
ac lin 1 1meg 1meg
let cbus = imag(1/v(busp))/(2*pi*1e6)
echo "bus capacitance at code 0: $&cbus F with the 15 fF gate"

foreach code 0 1 2 4 8 15
  let code = $code
  let level = (code - 2*floor(code/2))*$supply
  alter vtrim0 $&level
  let level = (floor(code/2) - 2*floor(code/4))*$supply
  alter vtrim1 $&level
  let level = (floor(code/4) - 2*floor(code/8))*$supply
  alter vtrim2 $&level
  let level = floor(code/8)*$supply
  alter vtrim3 $&level
  tran 0.1n 650n
  let bus = v(busp) - v(busn)
  let tslot = 12.5e-9
* delay must match the .param above
  let delay = 1

* read settling and reset residual, slot 12+d reads a high sample
  let slot = 12 + delay
  let tread = slot*tslot + 1.8e-9
  let tend = (slot+1)*tslot + 0.1e-9
  meas tran final find bus at=$&tend
  let level = 0.999*final
  meas tran t999 when bus=$&level cross=LAST from=$&tread to=$&tend
  let level = 0.99*final
  meas tran t99 when bus=$&level cross=LAST from=$&tread to=$&tend
  let settle999 = t999 - tread
  let settle99 = t99 - tread
  let treset = tend + 1.5e-9
  meas tran afterreset find bus at=$&treset
  let residual = afterreset/final
  echo "code $code: read settles to 1 % in $&settle99 s and to 0.1 % in $&settle999 s, reset leaves $&residual of the held value"

  linearize bus
  let tslot = 12.5e-9
  let delay = 1
  let ts = 0.1e-9

* held value at the end of read slot m
* low samples from charge slots 1..8, high from 9..16
  let low = 0
  let high = 0
  let m = 0
  while m < 8
    let index = floor(((m+2+delay)*tslot+0.1e-9)/ts+0.5)
    let low = low + bus[index]/8
    let index = floor(((m+10+delay)*tslot+0.1e-9)/ts+0.5)
    let high = high + bus[index]/8
    let m = m + 1
  end
  let gstep = (high-low)/0.2

* tone samples taken at the close of charge slots 18..49, one period
  let sy = 0
  let ys = 0
  let yc = 0
  let n = 18
  while n < 50
    let phase = 2*pi*2.5e6*((n+1)*tslot+0.2e-9-225.7e-9)
    let index = floor(((n+delay+1)*tslot+0.1e-9)/ts+0.5)
    let ys = ys + bus[index]*sin(phase)/16
    let yc = yc + bus[index]*cos(phase)/16
    let n = n + 1
  end
  let gtone = sqrt(ys*ys+yc*yc)/0.2
  let lag = atan(-yc/ys)/(2*pi*2.5e6)
  let gdb = 20*log10(gstep/2)
  let tdb = 20*log10(gtone/2)
  if $code = 0
    set gain0 = "$&gstep"
  end
  let drop = 20*log10($gain0/gstep)
  let perstep = drop/($code+($code=0))
  echo "code $code: step gain $&gstep ($&gdb dB against 2), tone gain $&gtone ($&tdb dB, $&lag s behind the window close), $&drop dB below code 0, $&perstep dB a code"

end
.endc
.end
