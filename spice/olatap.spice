.subckt olatap VDD VSS INP INN OUTP OUTN CLK IBIAS DELAY2 DELAY1 DELAY0 TRIM3 TRIM2 TRIM1 TRIM0 TEST TPATH2 TPATH1 TPATH0 RST_N

* bias and reference
xbias VDD VSS IBIAS INP INN nbias pbias vref olatap_bias

* input buffers
xinbufp VDD VSS INP ap nbias olatap_inbuf
xinbufn VDD VSS INN an nbias olatap_inbuf

* sequencer
xseq VDD VSS sclk RST_N DELAY2 DELAY1 DELAY0 TEST TPATH2 TPATH1 TPATH0
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 re0 re1 re2 re3 re4 re5 re6 re7 mute track olatap_seq

* clock drivers
xclkdrv VDD VSS CLK sclk
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 re0 re1 re2 re3 re4 re5 re6 re7 mute track
+ ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 chb0 chb1 chb2 chb3 chb4 chb5 chb6 chb7
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7
+ rs rsb follow followb nbias olatap_clkdrv

* path array
xarray VDD VSS ap an vref busp busn
+ ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 chb0 chb1 chb2 chb3 chb4 chb5 chb6 chb7
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7
+ rs rsb olatap_array

* trim banks
xtrimp VDD VSS busp TRIM0 TRIM1 TRIM2 TRIM3 olatap_trim
xtrimn VDD VSS busn TRIM0 TRIM1 TRIM2 TRIM3 olatap_trim

* output buffers
xoutbufp VDD VSS busp OUTP pbias follow followb olatap_outbuf
xoutbufn VDD VSS busn OUTN pbias follow followb olatap_outbuf

.ends olatap
