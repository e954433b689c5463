.subckt olatap_clkdrv VDD VSS CLK SCLK CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7
+ CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 CHB0 CHB1 CHB2 CHB3 CHB4 CHB5 CHB6 CHB7
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RDB0 RDB1 RDB2 RDB3 RDB4 RDB5 RDB6 RDB7 RS RSB

* clock input and sequencer clock
xclockinn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; ramp gates and the sequencer clock only
xclockinp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice the nfet
xsclkn SCLK clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pin of the routed sequencer
xsclkp SCLK clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet

* gap timer
* one wide ramp sets t2 in place of a chain. A narrow ramp would do the same with less current, but its
* high-impedance node costs the simulator far more newton iterations.
xgap_rampp gap_ramp clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; long channel sets the gap and slows down at ss like the logic
xgap_rampn gap_ramp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clears the ramp after the clock falls
xgap_sensedn gap_sensed gap_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; loads the ramp, sets t2 with the pfet
xgap_sensedp gap_sensed gap_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the nfet, threshold near mid-rail
xgap_donen gap_done gap_sensed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset gate and one inverter
xgap_donep gap_done gap_sensed VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xgap_pendingn gap_pending gap_done VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; charge window gate and the reset timer
xgap_pendingp gap_pending gap_done VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the nfet

* charge window, low from the clock edge to t2
xwindow_chargena wcharge CLK window_charge_x VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair sets every charge window's close
xwindow_chargenb window_charge_x gap_pending VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the upper nfet
xwindow_chargepa wcharge CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens into eight path gates
xwindow_chargepb wcharge gap_pending VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfet

* reset timer, started just ahead of t2
* a long nfet discharges this ramp, so the reset and read delays change less over the corners than the gap does.
* the reset lasts about 1.5 ns so that the output follower has settled before the bus floats again, because
* its gate capacitance would otherwise carry the last slot's value back onto the bus (an echo of -0.39 at 0.45 ns).
xreset_rampn reset_ramp gap_done VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=10 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; long channel sets the 1.5 ns reset
xreset_rampp reset_ramp gap_done VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; refills the ramp after the clock falls
xreset_overn reset_over reset_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; loads the ramp
xreset_overp reset_over reset_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high threshold ends the reset early on the ramp
xreset_pendingn reset_pending reset_over VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one reset gate
xreset_pendingp reset_pending reset_over VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xread_overn read_over reset_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58 ; lower threshold opens the read 0.2 to 0.3 ns after the reset ends
xread_overp read_over reset_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58 ; loads the ramp
xread_pendingn read_pending read_over VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; read window gate
xread_pendingp read_pending read_over VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

* bus reset, from t2 until the reset timer runs out
* wcharge starts the reset with the charge windows, and gap_done ends it at the clock's fall before the timer refills.
xresetna RSB wcharge reset_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series three into two reset pfets
xresetnb reset_x gap_done reset_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the upper nfet
xresetnc reset_y reset_pending VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the upper nfet
xresetpa RSB wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two reset pfets
xresetpb RSB gap_done VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the other pfets
xresetpc RSB reset_pending VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the other pfets
xresetn RS RSB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two reset gates
xresetp RS RSB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two reset gates

* read window, low from the clock edge until the reset has ended
xwindow_readna wread CLK window_read_x VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair, closes with the charge window
xwindow_readnb window_read_x read_pending VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the upper nfet
xwindow_readpa wread CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens into eight path gates
xwindow_readpb wread read_pending VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfet

* path 0
xcharge0na CHB0 wcharge charge0_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, opening edge
xcharge0nb charge0_x CE0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as the upper nfet
xcharge0pa CHB0 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; six pfet gates, shut ahead of the nfets
xcharge0pb CHB0 CE0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfet
xcharge0n CH0 CHB0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sampling edge into six nfet gates
xcharge0p CH0 CHB0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opening edge into six gates
xread0na RDB0 wread read0_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair into four pfet gates
xread0nb read0_x RE0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the upper nfet
xread0pa RDB0 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; four pfet gates
xread0pb RDB0 RE0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as the other pfet
xread0n RD0 RDB0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; four nfet gates
xread0p RD0 RDB0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; four nfet gates

* path 1
xcharge1na CHB1 wcharge charge1_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge1nb charge1_x CE1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge1pa CHB1 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge1pb CHB1 CE1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge1n CH1 CHB1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge1p CH1 CHB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread1na RDB1 wread read1_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread1nb read1_x RE1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread1pa RDB1 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread1pb RDB1 RE1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread1n RD1 RDB1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread1p RD1 RDB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* path 2
xcharge2na CHB2 wcharge charge2_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge2nb charge2_x CE2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge2pa CHB2 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge2pb CHB2 CE2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge2n CH2 CHB2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge2p CH2 CHB2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread2na RDB2 wread read2_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread2nb read2_x RE2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread2pa RDB2 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread2pb RDB2 RE2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread2n RD2 RDB2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread2p RD2 RDB2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* path 3
xcharge3na CHB3 wcharge charge3_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge3nb charge3_x CE3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge3pa CHB3 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge3pb CHB3 CE3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge3n CH3 CHB3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge3p CH3 CHB3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread3na RDB3 wread read3_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread3nb read3_x RE3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread3pa RDB3 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread3pb RDB3 RE3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread3n RD3 RDB3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread3p RD3 RDB3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* path 4
xcharge4na CHB4 wcharge charge4_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge4nb charge4_x CE4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge4pa CHB4 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge4pb CHB4 CE4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge4n CH4 CHB4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge4p CH4 CHB4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread4na RDB4 wread read4_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread4nb read4_x RE4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread4pa RDB4 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread4pb RDB4 RE4 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread4n RD4 RDB4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread4p RD4 RDB4 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* path 5
xcharge5na CHB5 wcharge charge5_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge5nb charge5_x CE5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge5pa CHB5 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge5pb CHB5 CE5 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge5n CH5 CHB5 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge5p CH5 CHB5 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread5na RDB5 wread read5_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread5nb read5_x RE5 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread5pa RDB5 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread5pb RDB5 RE5 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread5n RD5 RDB5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread5p RD5 RDB5 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* path 6
xcharge6na CHB6 wcharge charge6_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge6nb charge6_x CE6 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge6pa CHB6 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge6pb CHB6 CE6 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge6n CH6 CHB6 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge6p CH6 CHB6 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread6na RDB6 wread read6_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread6nb read6_x RE6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread6pa RDB6 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread6pb RDB6 RE6 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread6n RD6 RDB6 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread6p RD6 RDB6 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* path 7
xcharge7na CHB7 wcharge charge7_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge7nb charge7_x CE7 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xcharge7pa CHB7 wcharge VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge7pb CHB7 CE7 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge7n CH7 CHB7 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xcharge7p CH7 CHB7 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as path 0
xread7na RDB7 wread read7_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread7nb read7_x RE7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as path 0
xread7pa RDB7 wread VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread7pb RDB7 RE7 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread7n RD7 RDB7 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0
xread7p RD7 RDB7 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as path 0

* wire loads
cwire_sclk SCLK VSS 10f ; estimate
cwire_wcharge wcharge VSS 20f ; estimate, runs past eight paths
cwire_wread wread VSS 20f ; estimate
cwire_ch0 CH0 VSS 15f ; estimate
cwire_chb0 CHB0 VSS 15f ; estimate
cwire_rd0 RD0 VSS 15f ; estimate
cwire_rdb0 RDB0 VSS 15f ; estimate
cwire_ch1 CH1 VSS 15f ; estimate
cwire_chb1 CHB1 VSS 15f ; estimate
cwire_rd1 RD1 VSS 15f ; estimate
cwire_rdb1 RDB1 VSS 15f ; estimate
cwire_ch2 CH2 VSS 15f ; estimate
cwire_chb2 CHB2 VSS 15f ; estimate
cwire_rd2 RD2 VSS 15f ; estimate
cwire_rdb2 RDB2 VSS 15f ; estimate
cwire_ch3 CH3 VSS 15f ; estimate
cwire_chb3 CHB3 VSS 15f ; estimate
cwire_rd3 RD3 VSS 15f ; estimate
cwire_rdb3 RDB3 VSS 15f ; estimate
cwire_ch4 CH4 VSS 15f ; estimate
cwire_chb4 CHB4 VSS 15f ; estimate
cwire_rd4 RD4 VSS 15f ; estimate
cwire_rdb4 RDB4 VSS 15f ; estimate
cwire_ch5 CH5 VSS 15f ; estimate
cwire_chb5 CHB5 VSS 15f ; estimate
cwire_rd5 RD5 VSS 15f ; estimate
cwire_rdb5 RDB5 VSS 15f ; estimate
cwire_ch6 CH6 VSS 15f ; estimate
cwire_chb6 CHB6 VSS 15f ; estimate
cwire_rd6 RD6 VSS 15f ; estimate
cwire_rdb6 RDB6 VSS 15f ; estimate
cwire_ch7 CH7 VSS 15f ; estimate
cwire_chb7 CHB7 VSS 15f ; estimate
cwire_rd7 RD7 VSS 15f ; estimate
cwire_rdb7 RDB7 VSS 15f ; estimate
cwire_rs RS VSS 15f ; estimate
cwire_rsb RSB VSS 15f ; estimate

.ends
