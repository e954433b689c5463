.subckt olatap_seq VDD VSS SCLK RST_N D2 D1 D0 TEST P2 P1 P0
+ CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 MUTE TRACK

* pins to logic
ain [%vd(RST_N VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(TEST VSS)
+ %vd(P2 VSS) %vd(P1 VSS) %vd(P0 VSS) %vd(SCLK VSS)]
+ [rst_n_d d2_d d1_d d0_d test_d p2_d p1_d p0_d sclk_d] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sequencer logic, with its clock-to-output set by the deck's olatap_seq_cosim model
aseq [rst_n_d d2_d d1_d d0_d test_d p2_d p1_d p0_d sclk_d]
+ [track_d mute_d ce7_d ce6_d ce5_d ce4_d ce3_d ce2_d ce1_d ce0_d re7_d re6_d re5_d re4_d re3_d re2_d re1_d re0_d]
+ olatap_seq_cosim

* logic to enables
aout [track_d mute_d ce7_d ce6_d ce5_d ce4_d ce3_d ce2_d ce1_d ce0_d re7_d re6_d re5_d re4_d re3_d re2_d re1_d re0_d]
+ [%vd(TRACK VSS) %vd(MUTE VSS) %vd(CE7 VSS) %vd(CE6 VSS) %vd(CE5 VSS) %vd(CE4 VSS) %vd(CE3 VSS) %vd(CE2 VSS) %vd(CE1 VSS) %vd(CE0 VSS)
+ %vd(RE7 VSS) %vd(RE6 VSS) %vd(RE5 VSS) %vd(RE4 VSS) %vd(RE3 VSS) %vd(RE2 VSS) %vd(RE1 VSS) %vd(RE0 VSS)]
+ seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends
