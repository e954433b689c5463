.subckt olatap_array_path VDD VSS IN VREF BUS CH CHB RD RDB

* stacked pair, a1 is VREF
xc1 b1 VREF sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pf, bottom plate on vref
xc2 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pf, bottom plate on the middle node

* charge gates
xcn1 IN CH b1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lvt for 200 ohm at ss and 0.55 v with less width and charge than nfet_01v8
xcp1 IN CHB b1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; off below 0.6 v, sized to cancel the nfet overlap step
xcn2 IN CH b2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as xcn1
xcp2 IN CHB b2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xcp1
xcn3 VREF CH a2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as xcn1
xcp3 VREF CHB a2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xcp1

* middle node keeper
* a keeper holds the middle node on VREF from the charge until the read. left floating after the
* sampling edge, the pair b2, a2 took the charge of both its gates into a few tens of ff and fell
* by about 0.27 V, which put b2 below ground at the negative peak.
xcn4 VREF RDB a2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kohm, weak so that it steals little of b1 while the read gates open

* read gates
xrn1 b1 RD a2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series with the stack into about 55 ff, so 0.5 kohm settles in 0.3 ns
xrp1 b1 RDB a2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedthrough partner only
xrn2 BUS RD b2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; eight of these load the bus, kept small
xrp2 BUS RDB b2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feedthrough partner only
.ends olatap_array_path

.subckt olatap_array VDD VSS INP INN VREF BUSP BUSN CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7
+ CHB0 CHB1 CHB2 CHB3 CHB4 CHB5 CHB6 CHB7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7
+ RDB0 RDB1 RDB2 RDB3 RDB4 RDB5 RDB6 RDB7 RS RSB

* positive side
xp0 VDD VSS INP VREF BUSP CH0 CHB0 RD0 RDB0 olatap_array_path
xp1 VDD VSS INP VREF BUSP CH1 CHB1 RD1 RDB1 olatap_array_path
xp2 VDD VSS INP VREF BUSP CH2 CHB2 RD2 RDB2 olatap_array_path
xp3 VDD VSS INP VREF BUSP CH3 CHB3 RD3 RDB3 olatap_array_path
xp4 VDD VSS INP VREF BUSP CH4 CHB4 RD4 RDB4 olatap_array_path
xp5 VDD VSS INP VREF BUSP CH5 CHB5 RD5 RDB5 olatap_array_path
xp6 VDD VSS INP VREF BUSP CH6 CHB6 RD6 RDB6 olatap_array_path
xp7 VDD VSS INP VREF BUSP CH7 CHB7 RD7 RDB7 olatap_array_path

* negative side
xn0 VDD VSS INN VREF BUSN CH0 CHB0 RD0 RDB0 olatap_array_path
xn1 VDD VSS INN VREF BUSN CH1 CHB1 RD1 RDB1 olatap_array_path
xn2 VDD VSS INN VREF BUSN CH2 CHB2 RD2 RDB2 olatap_array_path
xn3 VDD VSS INN VREF BUSN CH3 CHB3 RD3 RDB3 olatap_array_path
xn4 VDD VSS INN VREF BUSN CH4 CHB4 RD4 RDB4 olatap_array_path
xn5 VDD VSS INN VREF BUSN CH5 CHB5 RD5 RDB5 olatap_array_path
xn6 VDD VSS INN VREF BUSN CH6 CHB6 RD6 RDB6 olatap_array_path
xn7 VDD VSS INN VREF BUSN CH7 CHB7 RD7 RDB7 olatap_array_path

* bus reset
xresetnp BUSP RS VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; at most 280 ohm at the crossed corners (switch deck), so 430 ff at trim code 15 settles in 0.12 ns, a tenth of the reset
xresetpp BUSP RSB VREF VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; feedthrough partner only
xresetnn BUSN RS VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xresetnp
xresetpn BUSN RSB VREF VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xresetpp
.ends olatap_array
