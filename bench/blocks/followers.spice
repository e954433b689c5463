olatap followers and bias generator, block testbench

* corner from bench/blocks/corners.lib, tt unless make corners names another
.lib bench/blocks/corners.lib tt

.include spice/olatap_inbuf.spice
.include spice/olatap_outbuf.spice
.include spice/olatap_bias.spice

.csparam vdd={vdd}
.param fsig=5e6 aside=0.1 vcm=0.9 slot=12.5n t2=1.2n tclose=12.7n busstep=0.2 busamp=0.19

* supply and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 20u

* input tone through the source impedance
vsigp sigp 0 sin({vcm} {aside} {fsig}) ac 1
vsign sign 0 sin({vcm} {-aside} {fsig}) ac 1 180
rsrcp sigp INP 100
rsrcn sign INN 100

xbias VDD VSS IBIAS INP INN NBIAS PBIAS VREF olatap_bias
xinbufp VDD VSS INP BUFP NBIAS olatap_inbuf
xinbufn VDD VSS INN BUFN NBIAS olatap_inbuf

* path array stand-in
* each side charges eight 2 pF paths in turn between the buffer and VREF through half a charge gate.
* a path keeps its sample for 100 ns, half a tone period, so every charge window starts
* from an old sample of the opposite sign.
vch0 ch0 0 pulse(0 {vdd} {t2+0*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch1 ch1 0 pulse(0 {vdd} {t2+1*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch2 ch2 0 pulse(0 {vdd} {t2+2*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch3 ch3 0 pulse(0 {vdd} {t2+3*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch4 ch4 0 pulse(0 {vdd} {t2+4*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch5 ch5 0 pulse(0 {vdd} {t2+5*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch6 ch6 0 pulse(0 {vdd} {t2+6*slot} 100p 100p {tclose-t2-100p} {8*slot})
vch7 ch7 0 pulse(0 {vdd} {t2+7*slot} 100p 100p {tclose-t2-100p} {8*slot})
xsp0 BUFP ch0 pp0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp1 BUFP ch1 pp1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp2 BUFP ch2 pp2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp3 BUFP ch3 pp3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp4 BUFP ch4 pp4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp5 BUFP ch5 pp5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp6 BUFP ch6 pp6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp7 BUFP ch7 pp7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn0 BUFN ch0 pn0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn1 BUFN ch1 pn1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn2 BUFN ch2 pn2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn3 BUFN ch3 pn3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn4 BUFN ch4 pn4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn5 BUFN ch5 pn5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn6 BUFN ch6 pn6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn7 BUFN ch7 pn7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cp0 pp0 VREF 2p
cp1 pp1 VREF 2p
cp2 pp2 VREF 2p
cp3 pp3 VREF 2p
cp4 pp4 VREF 2p
cp5 pp5 VREF 2p
cp6 pp6 VREF 2p
cp7 pp7 VREF 2p
cn0 pn0 VREF 2p
cn1 pn1 VREF 2p
cn2 pn2 VREF 2p
cn3 pn3 VREF 2p
cn4 pn4 VREF 2p
cn5 pn5 VREF 2p
cn6 pn6 VREF 2p
cn7 pn7 VREF 2p

* quiet copy of VREF for the stand-ins, so their steps carry no VREF ripple
* the 1 nF holds the operating-point VREF and the stand-ins draw only picocoulombs from it.
rvrefquiet VREF vrefquiet 100k
cvrefquiet vrefquiet 0 1n

* the settling fixture and the stepped output buffer take quiet bias copies too. their
* one-sided steps would otherwise kick the shared NBIAS and PBIAS through the tails'
* gate-drain capacitance, which the two opposite sides cancel in the tap.
rnbiasquiet NBIAS nbiasquiet 100k
cnbiasquiet nbiasquiet 0 1n
rpbiasquiet PBIAS pbiasquiet 100k
cpbiasquiet pbiasquiet 0 1n

* charge settling fixture
* a third buffer at the common mode charges one 2 pF path that is forced, while held,
* 0.2 V below VREF before even slots and 0.2 V above it before odd ones. it has its own
* supply and returns its path to VSS to leave the supply current and VREF alone.
vdds VDDS 0 {vdd}
vins INS 0 {vcm}
xinbufs VDDS VSS INS BUFS nbiasquiet olatap_inbuf
vold oldlevel vrefquiet pulse({busstep} {-busstep} 0.1n 50p 50p {slot-50p} {2*slot})
vhold hold 0 pulse({vdd} 0 {t2-100p} 100p 100p {tclose-t2} {slot})
xss BUFS ch0s caps VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
vch0s ch0s 0 pulse(0 {vdd} {t2} 100p 100p {tclose-t2-100p} {slot})
xsold oldlevel hold caps VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
cs caps VSS 2p

* bus stand-in for the output buffers
* BUSP rests on VREF from t2 for 0.6 ns in every slot and then steps to VREF + busstep
* in even slots and VREF - busstep in odd ones. BUSN carries a continuous tone.
vbusup busmidp vrefquiet pulse(0 {busstep} {t2+0.6n} 100p 100p {slot-0.7n} {2*slot})
vbusdown busdrivep busmidp pulse(0 {-busstep} {slot+t2+0.6n} 100p 100p {slot-0.7n} {2*slot})
rbusp busdrivep BUSP 500
vbustone busdriven vrefquiet sin(0 {busamp} {fsig}) ac 1
rbusn busdriven BUSN 500
xoutbufp VDD VSS BUSP OUTP pbiasquiet VDD VSS olatap_outbuf
xoutbufn VDD VSS BUSN OUTN PBIAS VDD VSS olatap_outbuf
cloadp OUTP VSS 0.5p
cloadn OUTN VSS 0.5p

.control
set num_threads=1

* the kit's deep n-well diodes stalled the default solver hot (time step too small at ff and 85 C),
* so the deck runs on klu with the truncation tolerance of 1 that is also the more accurate
option klu trtol=1
set wr_singlescale

* operating point at the input common mode
op
let gm_in = @m.xinbufp.xfollower.msky130_fd_pr__nfet_01v8_lvt[gm]
let ov_in = @m.xinbufp.xfollower.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xinbufp.xfollower.msky130_fd_pr__nfet_01v8_lvt[vth]
let gds_in = @m.xinbufp.xfollower.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xinbufp.xtail.msky130_fd_pr__nfet_01v8[gds]
let gm_out = @m.xoutbufp.xfollower.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_out = @m.xoutbufp.xfollower.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xoutbufp.xpullup.msky130_fd_pr__pfet_01v8[gds]
let vth_out = @m.xoutbufp.xfollower.msky130_fd_pr__pfet_01v8_lvt[vth]
let id_tail = @m.xinbufp.xtail.msky130_fd_pr__nfet_01v8[id]
let id_rtail = @m.xbias.xrtail.msky130_fd_pr__nfet_01v8[id]
let id_pullup = @m.xoutbufp.xpullup.msky130_fd_pr__pfet_01v8[id]
let id_pbias = @m.xbias.xpmirror.msky130_fd_pr__nfet_01v8[id]
let vdsat_tail = @m.xinbufp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let vref_op = v(VREF)
let vref_minus_buf_op = v(VREF) - v(BUFP)
let idd_op = -i(vdd)
echo "op: input follower gm, overdrive, gds (follower + tail)"
print gm_in ov_in gds_in vdsat_tail
echo "op: output follower gm, gds (follower + pull-up), vth"
print gm_out gds_out vth_out
echo "op: branch currents, supply current"
print id_tail id_rtail id_pullup id_pbias idd_op
print vref_op vref_minus_buf_op

* effective input capacitance of the output follower
ac lin 2 5e6 100e6
let ibus = (v(busdriven) - v(BUSN)) / 500
let cin_out = imag(ibus / v(BUSN)) / (2 * pi * frequency)
let gain_out_ac_db = db(abs(v(OUTN) / v(BUSN)))
let gain_in_ac_db = db(abs(v(BUFP) / v(INP)))
echo "ac: output follower input capacitance and gain, input follower gain (5 and 100 MHz)"
print cin_out gain_out_ac_db gain_in_ac_db

save v(NBIAS) v(INP) v(INN) v(BUFP) v(BUFN) v(VREF) v(BUSP) v(BUSN) v(OUTP) v(OUTN) v(BUFS) v(caps) i(vdd)
save v(ch0) v(ch1) v(ch2) v(ch3) v(ch4) v(ch5) v(ch6) v(ch7)
save v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pp5) v(pp6) v(pp7)
save v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5) v(pn6) v(pn7)
save @m.xinbufp.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xinbufn.xtail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xoutbufp.xpullup.msky130_fd_pr__pfet_01v8[vdsat] @m.xoutbufn.xpullup.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xbias.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xinbufp.xfollower.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xinbufn.xfollower.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 10p 1u 0 20p

* fundamentals over 0.8 us (four tone periods)
let wt = 2 * pi * 5e6 * time
let sn = sin(wt)
let cs = cos(wt)
let inp_s = v(INP) * sn
let inp_c = v(INP) * cs
let bufp_s = v(BUFP) * sn
let bufp_c = v(BUFP) * cs
let inn_s = v(INN) * sn
let inn_c = v(INN) * cs
let bufn_s = v(BUFN) * sn
let bufn_c = v(BUFN) * cs
let busn_s = v(BUSN) * sn
let busn_c = v(BUSN) * cs
let outn_s = v(OUTN) * sn
let outn_c = v(OUTN) * cs
meas tran a_inp_s integ inp_s from=0.2u to=1u
meas tran a_inp_c integ inp_c from=0.2u to=1u
meas tran a_bufp_s integ bufp_s from=0.2u to=1u
meas tran a_bufp_c integ bufp_c from=0.2u to=1u
meas tran a_inn_s integ inn_s from=0.2u to=1u
meas tran a_inn_c integ inn_c from=0.2u to=1u
meas tran a_bufn_s integ bufn_s from=0.2u to=1u
meas tran a_bufn_c integ bufn_c from=0.2u to=1u
meas tran a_busn_s integ busn_s from=0.2u to=1u
meas tran a_busn_c integ busn_c from=0.2u to=1u
meas tran a_outn_s integ outn_s from=0.2u to=1u
meas tran a_outn_c integ outn_c from=0.2u to=1u
let gain_inbufp_db = db(sqrt(a_bufp_s^2 + a_bufp_c^2) / sqrt(a_inp_s^2 + a_inp_c^2))
let gain_inbufn_db = db(sqrt(a_bufn_s^2 + a_bufn_c^2) / sqrt(a_inn_s^2 + a_inn_c^2))
let gain_outbufn_db = db(sqrt(a_outn_s^2 + a_outn_c^2) / sqrt(a_busn_s^2 + a_busn_c^2))
echo "tran: follower gains at 5 MHz"
print gain_inbufp_db gain_inbufn_db gain_outbufn_db

* headroom over the window
let ov_p = v(INP) - v(BUFP) - @m.xinbufp.xfollower.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov_n = v(INN) - v(BUFN) - @m.xinbufn.xfollower.msky130_fd_pr__nfet_01v8_lvt[vth]
let tail_p = v(BUFP) - @m.xinbufp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_n = v(BUFN) - @m.xinbufn.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let rtail = v(VREF) - @m.xbias.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
let pullup_p = vdd - v(OUTP) - abs(@m.xoutbufp.xpullup.msky130_fd_pr__pfet_01v8[vdsat])
let pullup_n = vdd - v(OUTN) - abs(@m.xoutbufn.xpullup.msky130_fd_pr__pfet_01v8[vdsat])
meas tran ov_max_p max ov_p from=0.2u to=1u
meas tran ov_max_n max ov_n from=0.2u to=1u
meas tran margin_tail_p min tail_p from=0.2u to=1u
meas tran margin_tail_n min tail_n from=0.2u to=1u
meas tran margin_replica_tail min rtail from=0.2u to=1u
meas tran margin_pullup_p min pullup_p from=0.2u to=1u
meas tran margin_pullup_n min pullup_n from=0.2u to=1u
echo "tran: largest follower overdrive, least vds - vdsat of tails and pull-ups"
print ov_max_p ov_max_n margin_tail_p margin_tail_n margin_replica_tail margin_pullup_p margin_pullup_n

* vref against the buffered input level
meas tran avg_bufp avg v(BUFP) from=0.2u to=1u
meas tran avg_bufn avg v(BUFN) from=0.2u to=1u
meas tran avg_vref avg v(VREF) from=0.2u to=1u
meas tran vref_pp pp v(VREF) from=0.2u to=1u
meas tran nbias_pp pp v(NBIAS) from=0.2u to=1u
let vref_minus_buf = avg_vref - (avg_bufp + avg_bufn) / 2
echo "tran: vref less the mean buffered input, vref and nbias ripple"
print vref_minus_buf vref_pp nbias_pp

* charge settling to 0.1 % of the 0.2 V step, slots 40 (rising) and 41 (falling)
let topen_r = 40 * 12.5n + 1.2n
let topen_f = 41 * 12.5n + 1.2n
let tsample_r = topen_r + 11.45n
let tsample_f = topen_f + 11.45n
let tpre_r = topen_r - 0.15n
let tpre_f = topen_f - 0.15n
meas tran final_r find v(caps) at=$&tsample_r
meas tran final_f find v(caps) at=$&tsample_f
meas tran static_r find v(BUFS) at=$&tpre_r
meas tran static_f find v(BUFS) at=$&tpre_f
let err_r = abs(v(caps) - final_r)
let err_f = abs(v(caps) - final_f)
meas tran tlast_r when err_r=0.2m fall=last from=$&topen_r to=$&tsample_r
meas tran tlast_f when err_f=0.2m fall=last from=$&topen_f to=$&tsample_f
let settle_charge_rise = tlast_r - topen_r
let settle_charge_fall = tlast_f - topen_f
let sampled_less_static_r = final_r - static_r
let sampled_less_static_f = final_f - static_f
echo "tran: charge settling from the window opening, sampled value less the idle follower level"
print settle_charge_rise settle_charge_fall sampled_less_static_r sampled_less_static_f

* output settling after the read edge, slots 40 (to +step) and 41 (to -step)
let tread_a = 40 * 12.5n + 1.8n
let tread_b = 41 * 12.5n + 1.8n
let tend_a = tread_a + 11.3n
let tend_b = tread_b + 11.3n
meas tran out_start_a find v(OUTP) at=$&tread_a
meas tran out_start_b find v(OUTP) at=$&tread_b
meas tran out_end_a find v(OUTP) at=$&tend_a
meas tran out_end_b find v(OUTP) at=$&tend_b
let band1_a = 0.01 * abs(out_end_a - out_start_a)
let band1_b = 0.01 * abs(out_end_b - out_start_b)
let oerr_a = abs(v(OUTP) - out_end_a)
let oerr_b = abs(v(OUTP) - out_end_b)
meas tran tout1_a when oerr_a=$&band1_a fall=last from=$&tread_a to=$&tend_a
meas tran tout1_b when oerr_b=$&band1_b fall=last from=$&tread_b to=$&tend_b
let band01_a = 0.1 * band1_a
let band01_b = 0.1 * band1_b
meas tran tout01_a when oerr_a=$&band01_a fall=last from=$&tread_a to=$&tend_a
meas tran tout01_b when oerr_b=$&band01_b fall=last from=$&tread_b to=$&tend_b
let settle_out_rise_1pc = tout1_a - tread_a
let settle_out_fall_1pc = tout1_b - tread_b
let settle_out_rise_01pc = tout01_a - tread_a
let settle_out_fall_01pc = tout01_b - tread_b
let gain_outbufp_step_db = db(abs(out_end_b - out_end_a) / 0.4)
echo "tran: output settling from the read edge to 1 % and 0.1 %, settled step gain"
print settle_out_rise_1pc settle_out_fall_1pc settle_out_rise_01pc settle_out_fall_01pc gain_outbufp_step_db

* sampled gain of the input followers at 5 MHz, from the 64 path samples in the window
let heldp = (v(pp0)*v(ch0) + v(pp1)*v(ch1) + v(pp2)*v(ch2) + v(pp3)*v(ch3) + v(pp4)*v(ch4) + v(pp5)*v(ch5) + v(pp6)*v(ch6) + v(pp7)*v(ch7))/vdd
let heldn = (v(pn0)*v(ch0) + v(pn1)*v(ch1) + v(pn2)*v(ch2) + v(pn3)*v(ch3) + v(pn4)*v(ch4) + v(pn5)*v(ch5) + v(pn6)*v(ch6) + v(pn7)*v(ch7))/vdd
let idd_tran = i(vdd)
linearize v(INP) v(INN) v(VREF) heldp heldn idd_tran
let n = 15
let sp = vector(64)
let sn = vector(64)
let ip = vector(64)
let in = vector(64)
let tc = vector(64)
while n < 79
  let i = floor((n * 12.5e-9 + 12.65e-9) / 10e-12 + 0.5)
  let m = n - 15
  let sp[m] = heldp[i] - v(VREF)[i]
  let sn[m] = heldn[i] - v(VREF)[i]
  let ip[m] = v(INP)[i] - 0.9
  let in[m] = v(INN)[i] - 0.9
  let tc[m] = time[i]
  let n = n + 1
end
let w = 2 * pi * 5e6 * tc
let sampled_gain_p_db = db(sqrt(mean(sp*sin(w))^2 + mean(sp*cos(w))^2) / sqrt(mean(ip*sin(w))^2 + mean(ip*cos(w))^2))
let sampled_gain_n_db = db(sqrt(mean(sn*sin(w))^2 + mean(sn*cos(w))^2) / sqrt(mean(in*sin(w))^2 + mean(in*cos(w))^2))
echo "tran: sampled input follower gain, path voltage against the pin at each sampling edge"
print sampled_gain_p_db sampled_gain_n_db

* supply current without the fixture
meas tran idd_avg avg idd_tran from=0.2u to=1u
let idd = -idd_avg
echo "tran: mean supply current"
print idd
.endc
.end
