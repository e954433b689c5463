olatap clock drivers with the sequencer stand-in

* corner from bench/blocks/corners.lib, tt unless make corners names another
.lib bench/blocks/corners.lib tt

* routed sequencer, whose clock pins SCLK drives without a tree
.param tseq={1.8*tlogic}
.param tslot=12.5n tfirst=3n
.csparam vsupply={vdd}
.csparam tslot={tslot}
.csparam tfirst={tfirst}

.model olatap_seq_cosim d_cosim(simulation="build/rtl/olatap_seq_cosim.so" delay={tseq})

.include spice/olatap_seq.spice
.include spice/olatap_clkdrv.spice

* supply, clock and static pins
vsup VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tslot/2-100p} {tslot})
rclock clock_source CLK 50
vreset RST_N 0 pulse(0 {vdd} 10n 100p 100p 1 2)
vdelay2 D2 0 0
vdelay1 D1 0 0
vdelay0 D0 0 0
vtest TEST 0 0
vtpath2 P2 0 0
vtpath1 P1 0 0
vtpath0 P0 0 0

xsequencer VDD 0 SCLK RST_N D2 D1 D0 TEST P2 P1 P0
+ CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 MUTE TRACK olatap_seq

xdrivers VDD 0 CLK SCLK CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 MUTE TRACK
+ CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 CHB0 CHB1 CHB2 CHB3 CHB4 CHB5 CHB6 CHB7
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RDB0 RDB1 RDB2 RDB3 RDB4 RDB5 RDB6 RDB7 RS RSB FOLLOW FOLLOWB NBIAS olatap_clkdrv

* bias diode as in the bias generator, for the gap timer's mirror
ibias VDD NBIAS 20u
xbias NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* switch gate loads
* six charge gates, four read gates and two reset gates a drive, each about 6 um at 1.4 fF/um
.param cload_charge=50f cload_read=35f cload_reset=20f
cch0 CH0 0 {cload_charge}
cch1 CH1 0 {cload_charge}
cch2 CH2 0 {cload_charge}
cch3 CH3 0 {cload_charge}
cch4 CH4 0 {cload_charge}
cch5 CH5 0 {cload_charge}
cch6 CH6 0 {cload_charge}
cch7 CH7 0 {cload_charge}
cchb0 CHB0 0 {cload_charge}
cchb1 CHB1 0 {cload_charge}
cchb2 CHB2 0 {cload_charge}
cchb3 CHB3 0 {cload_charge}
cchb4 CHB4 0 {cload_charge}
cchb5 CHB5 0 {cload_charge}
cchb6 CHB6 0 {cload_charge}
cchb7 CHB7 0 {cload_charge}
crd0 RD0 0 {cload_read}
crd1 RD1 0 {cload_read}
crd2 RD2 0 {cload_read}
crd3 RD3 0 {cload_read}
crd4 RD4 0 {cload_read}
crd5 RD5 0 {cload_read}
crd6 RD6 0 {cload_read}
crd7 RD7 0 {cload_read}
crdb0 RDB0 0 {cload_read}
crdb1 RDB1 0 {cload_read}
crdb2 RDB2 0 {cload_read}
crdb3 RDB3 0 {cload_read}
crdb4 RDB4 0 {cload_read}
crdb5 RDB5 0 {cload_read}
crdb6 RDB6 0 {cload_read}
crdb7 RDB7 0 {cload_read}
crs RS 0 {cload_reset}
crsb RSB 0 {cload_reset}

.control
set num_threads=1
option noinit

* comparisons are written gt, lt, eq and ne because > and < redirect output in control lines
let half = vsupply/2
let nslot = 15

* slot n is the one that the sequencer's (n + 1)th rising edge begins, two edges after RST_N rises
* because of the reset synchroniser
let lead = 2
let tstop = tfirst + (nslot + 1 + lead)*tslot + 1e-9
set tstop = "$&tstop"
set gapmin = 100
set closemin = 100
set tgapmid = 0.6e-9
set tresetmid = 1.4e-9

save v(CLK) v(SCLK) v(RS) v(RSB) i(vsup)
let k = 0
while k lt 8
  save v(CE$&k) v(RE$&k) v(CH$&k) v(CHB$&k) v(RD$&k) v(RDB$&k)
  let k = k + 1
end

* delay code, test and test path of each run
let run_delay = 0*vector(4)
let run_test = 0*vector(4)
let run_tpath = 0*vector(4)
let run_delay[0] = 1
let run_delay[1] = 7
let run_delay[2] = 0
let run_delay[3] = 3
let run_test[3] = 1
let run_tpath[3] = 5

foreach run 0 1 2 3
  let code = run_delay[$run]
  let test = run_test[$run]
  let tpath = run_tpath[$run]
  let pin = (code - 2*floor(code/2))*vsupply
  alter vdelay0 dc = $&pin
  let pin = (floor(code/2) - 2*floor(code/4))*vsupply
  alter vdelay1 dc = $&pin
  let pin = floor(code/4)*vsupply
  alter vdelay2 dc = $&pin
  let pin = (tpath - 2*floor(tpath/2))*vsupply
  alter vtpath0 dc = $&pin
  let pin = (floor(tpath/2) - 2*floor(tpath/4))*vsupply
  alter vtpath1 dc = $&pin
  let pin = floor(tpath/4)*vsupply
  alter vtpath2 dc = $&pin
  let pin = test*vsupply
  alter vtest dc = $&pin
  set code = "$&code"
  set test = "$&test"
  set tpath = "$&tpath"
  tran 20p $tstop 0 100p

  * edges of every slot in use from slot 3 on, in the runs that read, once the slot before also
  * read a path charged since the release
  if ($test eq 0) and ($code gt 0)
    let code = $code
    let first = 3
    if code ge first
      let first = code + 1
    end
    let last = nslot - 1
    let td_all = vector(nslot)
    let close_all = vector(nslot)
    let open_all = vector(nslot)
    let closeb_all = vector(nslot)
    let openb_all = vector(nslot)
    let skew_all = vector(nslot)
    let fall_all = vector(nslot)
    let rs_on_all = vector(nslot)
    let rs_off_all = vector(nslot)
    let rd_on_all = vector(nslot)
    let rd_off_all = vector(nslot)
    let gap_all = vector(nslot)
    let lead_all = vector(nslot)
    let low = 0.1*vsupply
    let high = 0.9*vsupply
    let missing = 0
    let n = first
    while n le last
      let tstart = tfirst + (n + 1 + lead)*tslot - 1e-9
      let now = n - 8*floor(n/8)
      let before = n + 7 - 8*floor((n + 7)/8)
      let tclk = -1
      meas tran tclk when v(CLK)=$&half rise=1 td=$&tstart
      let tsclk = -1
      meas tran tsclk when v(SCLK)=$&half rise=1 td=$&tstart
      let tclose = -1
      meas tran tclose when v(CH$&before)=$&half fall=1 td=$&tstart
      let tfall = -1
      meas tran tfall trig v(CH$&before) val=$&high fall=1 td=$&tstart targ v(CH$&before) val=$&low fall=1 td=$&tstart
      let topen = -1
      meas tran topen when v(CH$&now)=$&half rise=1 td=$&tstart
      let tcloseb = -1
      meas tran tcloseb when v(CHB$&before)=$&half rise=1 td=$&tstart
      let topenb = -1
      meas tran topenb when v(CHB$&now)=$&half fall=1 td=$&tstart
      let trs_on = -1
      meas tran trs_on when v(RS)=$&half rise=1 td=$&tstart
      let trs_off = -1
      meas tran trs_off when v(RS)=$&half fall=1 td=$&tstart
      let tce_on = -1
      meas tran tce_on when v(CE$&now)=$&half rise=1 td=$&tstart
      let tce_off = -1
      meas tran tce_off when v(CE$&before)=$&half fall=1 td=$&tstart
      let missing = missing + (tclk lt 0) + (tsclk lt 0) + (tclose lt 0) + (tfall lt 0) + (topen lt 0) + (tcloseb lt 0)
      let missing = missing + (topenb lt 0) + (trs_on lt 0) + (trs_off lt 0) + (tce_on lt 0) + (tce_off lt 0)
      let td_all[n] = tsclk - tclk
      let close_all[n] = tclose - tclk
      let fall_all[n] = tfall
      let open_all[n] = topen - tclk
      let closeb_all[n] = tcloseb - tclk
      let openb_all[n] = topenb - tclk
      let skew_all[n] = tcloseb - tclose
      let rs_on_all[n] = trs_on - tclk
      let rs_off_all[n] = trs_off - tclk

      * latest enable against t2, earliest enable against the last closing edge
      let latest = tce_on
      let earliest = tce_on
      if tce_off gt latest
        let latest = tce_off
      end
      if tce_off lt earliest
        let earliest = tce_off
      end
      let shut = tclose
      if tcloseb gt shut
        let shut = tcloseb
      end
      if code gt 0
        let reading = n - code + 8 - 8*floor((n - code + 8)/8)
        let done = n - code + 7 - 8*floor((n - code + 7)/8)
        let trd_on = -1
        meas tran trd_on when v(RD$&reading)=$&half rise=1 td=$&tstart
        let trd_off = -1
        meas tran trd_off when v(RD$&done)=$&half fall=1 td=$&tstart
        let trdb_off = -1
        meas tran trdb_off when v(RDB$&done)=$&half rise=1 td=$&tstart
        let tre_on = -1
        meas tran tre_on when v(RE$&reading)=$&half rise=1 td=$&tstart
        let tre_off = -1
        meas tran tre_off when v(RE$&done)=$&half fall=1 td=$&tstart
        let missing = missing + (trd_on lt 0) + (trd_off lt 0) + (trdb_off lt 0) + (tre_on lt 0) + (tre_off lt 0)
        let rd_on_all[n] = trd_on - tclk
        let rd_off_all[n] = trd_off - tclk
        if tre_on gt latest
          let latest = tre_on
        end
        if tre_off gt latest
          let latest = tre_off
        end
        if tre_on lt earliest
          let earliest = tre_on
        end
        if tre_off lt earliest
          let earliest = tre_off
        end
        if trd_off gt shut
          let shut = trd_off
        end
        if trdb_off gt shut
          let shut = trdb_off
        end
      end
      let gap_all[n] = topen - latest
      let lead_all[n] = earliest - 50e-12 - shut
      let n = n + 1
    end

    echo
    echo "run: delay $code, test $test, slots $&first to $&last timed from the CLK rising edge"
    echo "missing_edges $&missing"
    let x = 1e9*vecmin(td_all[first,last])
    let y = 1e9*vecmax(td_all[first,last])
    echo "td_ns $&x to $&y"
    let x = 1e9*vecmin(close_all[first,last])
    let y = 1e9*vecmax(close_all[first,last])
    echo "t1_ns $&x to $&y"
    let x = 1e12*vecmin(fall_all[first,last])
    let y = 1e12*vecmax(fall_all[first,last])
    echo "ch_fall_10_90_ps $&x to $&y"
    let x = 1e12*vecmin(skew_all[first,last])
    let y = 1e12*vecmax(skew_all[first,last])
    echo "chb_rise_after_ch_fall_ps $&x to $&y"
    let x = 1e9*vecmin(open_all[first,last])
    let y = 1e9*vecmax(open_all[first,last])
    echo "t2_ns $&x to $&y"
    let x = 1e9*vecmin(openb_all[first,last])
    let y = 1e9*vecmax(openb_all[first,last])
    echo "chb_fall_ns $&x to $&y"
    let x = 1e9*vecmin(rs_on_all[first,last])
    let y = 1e9*vecmax(rs_off_all[first,last])
    echo "reset_ns $&x to $&y"
    let x = 1e9*vecmin(rs_off_all[first,last] - rs_on_all[first,last])
    let y = 1e9*vecmax(rs_off_all[first,last] - rs_on_all[first,last])
    echo "reset_width_ns $&x to $&y"
    let x = 1e9*(tslot + vecmin(close_all[first+1,last] - open_all[first,last-1]))
    let y = 1e9*(tslot + vecmax(close_all[first+1,last] - open_all[first,last-1]))
    echo "charge_width_ns $&x to $&y"
    if code gt 0
      let x = 1e9*vecmin(rd_on_all[first,last])
      let y = 1e9*vecmax(rd_on_all[first,last])
      echo "read_open_ns $&x to $&y"
      let x = 1e9*vecmin(rd_off_all[first,last])
      let y = 1e9*vecmax(rd_off_all[first,last])
      echo "read_close_ns $&x to $&y"
      let x = 1e9*(tslot + vecmin(rd_off_all[first+1,last] - rd_on_all[first,last-1]))
      let y = 1e9*(tslot + vecmax(rd_off_all[first+1,last] - rd_on_all[first,last-1]))
      echo "read_width_ns $&x to $&y"
      let x = 1e9*vecmin(rd_on_all[first,last] - rs_off_all[first,last])
      echo "reset_end_to_read_ns $&x"
    end
    let x = 1e9*vecmin(gap_all[first,last])
    echo "gap_margin_ns $&x"
    if x lt $gapmin
      set gapmin = "$&x"
    end
    let x = 1e9*vecmin(lead_all[first,last])
    echo "close_margin_ns $&x"
    if x lt $closemin
      set closemin = "$&x"
    end
    let x = tfirst + (4 + lead)*tslot - 1e-9
    let y = x + 8*tslot
    meas tran isup avg i(vsup) from=$&x to=$&y
    let x = -1e6*isup
    echo "supply_ua $&x"
    * a muted tap holds the reset through the slot, so only runs that read set the check times
    if code gt 0
      let x = (mean(close_all[first,last]) + mean(open_all[first,last]))/2
      set tgapmid = "$&x"
      let x = (mean(rs_on_all[first,last]) + mean(rs_off_all[first,last]))/2
      set tresetmid = "$&x"
    end
  end

  * levels in the window, the gap and the reset of every slot from slot 2 on
  linearize v(RS) v(RSB) v(CH0) v(CH1) v(CH2) v(CH3) v(CH4) v(CH5) v(CH6) v(CH7)
+ v(CHB0) v(CHB1) v(CHB2) v(CHB3) v(CHB4) v(CHB5) v(CHB6) v(CHB7)
+ v(RD0) v(RD1) v(RD2) v(RD3) v(RD4) v(RD5) v(RD6) v(RD7)
+ v(RDB0) v(RDB1) v(RDB2) v(RDB3) v(RDB4) v(RDB5) v(RDB6) v(RDB7)
  let code = $code
  let test = $test
  let tpath = $tpath
  let step = time[1] - time[0]
  let charge_errors = 0
  let read_errors = 0
  let gap_errors = 0
  let reset_errors = 0
  let n = 2
  while n lt nslot
    let tedge = tfirst + (n + 1 + lead)*tslot
    let window = floor((tedge + 7e-9)/step + 0.5)
    let gapmid = floor((tedge + $tgapmid)/step + 0.5)
    let resetmid = floor((tedge + $tresetmid)/step + 0.5)
    let now = n - 8*floor(n/8)
    let reading = n - code + 8 - 8*floor((n - code + 8)/8)
    * a muted tap holds the reset, and a test-mode slot with no read has none. a slot is also muted
    * until the path that it reads has been charged since the release, which in use is from slot
    * code on and in test mode from the slot after TPATH's charge
    let muted = 0
    let was_muted = n eq 2
    if code eq 0
      let muted = 1
      let was_muted = 1
    end
    if (test eq 0) and (n lt code)
      let muted = 1
    end
    if (test eq 0) and (n le code)
      let was_muted = 1
    end
    if (test eq 1) and (n le tpath)
      let muted = 1
    end
    if (test eq 1) and (n le tpath + 1)
      let was_muted = 1
    end
    * in test mode only the slot after TPATH's charge resets the bus, and TPATH is read in every slot
    * but its charge slot
    let unread = 0
    let first = tpath + 1 - 8*floor((tpath + 1)/8)
    if (test eq 1) and (code gt 0) and (now ne first)
      let unread = 1
    end
    let want_mid = 1 - unread*(1 - muted)
    * MUTE falls tseq after the edge of the first slot that reads, and the reset lasts until then,
    * past the check point at the slow corners, so that slot's reset is not judged in the middle
    let unmuting = (muted eq 0) and (was_muted eq 1)
    let bad = (((v(RS)[resetmid] gt half) ne want_mid) or ((v(RSB)[resetmid] lt half) ne want_mid)) and (unmuting eq 0)
    let bad = bad or ((v(RS)[window] gt half) ne muted) or ((v(RSB)[window] lt half) ne muted)
    let reset_errors = reset_errors + bad
    let k = 0
    while k lt 8
      let want = k eq now
      let got = v(CH$&k)[window] gt half
      let gotb = v(CHB$&k)[window] lt half
      let charge_errors = charge_errors + (got ne want) + (gotb ne want)
      let want = (muted eq 0) and (k eq reading) and (test eq 0)
      if (test eq 1) and (muted eq 0)
        let want = (k eq tpath) and (now ne tpath)
      end
      let got = v(RD$&k)[window] gt half
      let gotb = v(RDB$&k)[window] lt half
      let read_errors = read_errors + (got ne want) + (gotb ne want)
      * TPATH's read stays on across the clock edge in a test-mode slot without a reset
      let held = (k eq tpath) and (unread eq 1) and (muted eq 0)
      let open = (v(CH$&k)[gapmid] gt half) or (v(CHB$&k)[gapmid] lt half)
      let open = open or (((v(RD$&k)[gapmid] gt half) or (v(RDB$&k)[gapmid] lt half)) and (held eq 0))
      let gap_errors = gap_errors + open
      let k = k + 1
    end
    let n = n + 1
  end

  * paths that charge or read at all once the static pins have passed the flip-flops
  let from = floor((tfirst + (3 + lead)*tslot + $tgapmid)/step)
  let to = length(time) - 1
  let charged = 0
  let read = 0
  let k = 0
  while k lt 8
    let charged = charged + (vecmax(v(CH$&k)[from,to]) gt half)
    let read = read + (vecmax(v(RD$&k)[from,to]) gt half)
    let k = k + 1
  end
  echo
  let last = nslot - 1
  echo "run: delay $code, test $test, tpath $tpath, slots 2 to $&last checked"
  echo "charge_errors $&charge_errors read_errors $&read_errors gap_errors $&gap_errors reset_errors $&reset_errors"
  echo "paths_charged $&charged paths_read $&read"
end

echo
echo "gap_margin_ns $gapmin, least over the runs in use"
echo "close_margin_ns $closemin"
.endc
.end
