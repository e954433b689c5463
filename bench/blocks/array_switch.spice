olatap path array switch resistances
* corner from bench/blocks/corners.lib, tt unless make corners names another
.lib bench/blocks/corners.lib tt

.include spice/olatap_array.spice

* every node at one level, path 0 charge and read gates closed together so each gate carries
* a dc current, read at 1 khz where the capacitors are open
.param level=0.4
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {level}
vinput inp 0 dc {level} ac 1
vinputn inn 0 {level}
vbus busp 0 dc {level} ac 0
vbusn busn 0 {level}

vcharge ch 0 0
vchargeb chb 0 {vdd}
vread rd 0 0
vreadb rdb 0 {vdd}
vreset rs 0 0
vresetb rsb 0 {vdd}
voff off 0 0
voffb offb 0 {vdd}

xarray vdd vss inp inn vref busp busn ch off off off off off off off
+ chb offb offb offb offb offb offb offb rd off off off off off off off
+ rdb offb offb offb offb offb offb offb rs rsb olatap_array

.control
set num_threads=1
let vsup = @vsupply[dc]

* charge gate from in to bus (charge plus read) and in to vref (two charge plus read)
alter vcharge $&vsup
alter vchargeb 0
alter vread $&vsup
alter vreadb 0
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55
  alter vreference $level
  alter vinput dc = $level
  alter vinputn $level
  alter vbus dc = $level
  alter vbusn $level
  ac lin 1 1k 1k
  let viabus = 1/mag(i(vbus))
  let viareference = 1/mag(i(vreference))
  let rcharge = viareference - viabus
  let rread = 2*viabus - viareference
  echo "at $level V: charge gate $&rcharge ohm, read gate $&rread ohm"
end
alter vcharge 0
alter vchargeb $&vsup
alter vread 0
alter vreadb $&vsup

* reset gate
alter vreset $&vsup
alter vresetb 0
alter @vinput[acmag] = 0
alter @vbus[acmag] = 1
foreach level 0.25 0.4 0.55
  alter vreference $level
  alter vinput dc = $level
  alter vinputn $level
  alter vbus dc = $level
  alter vbusn $level
  ac lin 1 1k 1k
  let rreset = 1/mag(i(vbus))
  echo "at $level V: reset gate $&rreset ohm"
end
.endc
.end
