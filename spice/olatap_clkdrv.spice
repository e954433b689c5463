.subckt olatap_clkdrv_path VDD VSS WCHARGE WREAD CE RE CH CHB RD RDB

* charge drive
xchargena CHB WCHARGE charge_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, opening edge
xchargenb charge_x CE VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as the upper nfet
xchargepa CHB WCHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; six pfet gates, shut ahead of the nfets
xchargepb CHB CE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfet
xchargen CH CHB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sampling edge into six nfet gates
xchargep CH CHB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opening edge into six gates

* read drive
xreadna RDB WREAD read_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair into four pfet gates
xreadnb read_x RE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the upper nfet
xreadpa RDB WREAD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; four pfet gates
xreadpb RDB RE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as the other pfet
xreadn RD RDB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; four nfet gates
xreadp RD RDB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; four nfet gates

* wire loads
cwire_ch CH VSS 15f ; estimate
cwire_chb CHB VSS 15f ; estimate
cwire_rd RD VSS 15f ; estimate
cwire_rdb RDB VSS 15f ; estimate
.ends olatap_clkdrv_path

.subckt olatap_clkdrv VDD VSS CLK SCLK CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 MUTE TRACK
+ CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 CHB0 CHB1 CHB2 CHB3 CHB4 CHB5 CHB6 CHB7
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RDB0 RDB1 RDB2 RDB3 RDB4 RDB5 RDB6 RDB7 RS RSB FOLLOW FOLLOWB NBIAS

* clock input
xclockinn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; ramp gates and reset delay only
xclockinp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice the nfet

* sequencer clock
* the routed sequencer has no clock tree, whose buffers took 0.7 ns of its budget at ss, so this
* chain drives the clock pins of its 38 flip-flops directly, off CLK and apart from clkb.
xsclk_pren sclkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fanout of three into the driver
xsclk_prep sclkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet
xsclkn SCLK sclkb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; fanout of three into the clock net
xsclkp SCLK sclkb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; twice the nfet

* gap timer
* one ramp sets t2 in place of a chain, so that the simulator steps through one slow node rather than
* many fast ones. a long lvt nfet discharges it, whose current grows with the supply about as the
* logic's speed does; a pfet ramp, whose threshold lies near 1 V at ss and -40 C, doubled its speed
* from 1.62 to 1.98 V and left the enables behind.
* the lvt nfet alone slowed by 0.16 ns from -40 to 85 C at ss while the logic hardly moved, and
* tracked the supply more than the logic does, so a mirror of the bias current shares the discharge.
* it is steady with temperature and supply, so t2 shortens where the enables had time to spare.
xgap_startn gap_start clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the ramp gates apart from the windows
xgap_startp gap_start clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xgap_rampn gap_ramp gap_start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=10 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; long lvt channel sets the gap at 1.98 v
xgap_rampi gap_ramp NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 4 bias diode units, 20 ua, shorten t2 by 0.44 ns at ss and 85 c
xgap_rampp gap_ramp gap_start VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharges the ramp while the clock is low
xgap_risen gap_rise gap_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; loads the ramp, sets t2 with the pfet
xgap_risep gap_rise gap_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the nfet, threshold near mid-rail
xgap_sensedn gap_sensed gap_rise VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one inverter
xgap_sensedp gap_sensed gap_rise VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet
xgap_donen gap_done gap_sensed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one inverter
xgap_donep gap_done gap_sensed VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xgap_pendingn gap_pending gap_done VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; charge window, reset and read gates
xgap_pendingp gap_pending gap_done VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the nfet

* charge window, low from the clock edge to t2
xwindow_chargena wcharge CLK window_charge_x VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair sets every charge window's close
xwindow_chargenb window_charge_x gap_pending VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the upper nfet
xwindow_chargepa wcharge CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens into eight path gates
xwindow_chargepb wcharge gap_pending VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfet

* read window, low from the clock edge until two gates after the reset ends, and open through a
* test-mode slot without a reset (TRACK low)
* the output follower's gate is let go during the reset, so the reset need only clear the bus, which
* the gap allows.
xread_delayn read_delay gap_pending VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the read clear of the reset's end
xread_delayp read_delay gap_pending VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xread_pendingn read_pending read_delay VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; read window gate
xread_pendingp read_pending read_delay VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet
xwindow_readna wread CLK window_read_x VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; series three, closes with the charge window
xwindow_readnb window_read_x read_pending window_read_y VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as the upper nfet
xwindow_readnc window_read_y TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as the upper nfet
xwindow_readpa wread CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens into eight path gates
xwindow_readpc wread TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the window open across the clock edge in test mode
xwindow_readpb wread read_pending VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfet

* bus reset, from the clock edge to t2, through every slot of a muted tap, and not in a test-mode
* slot with TRACK low, where the tested path's stack holds the bus
* the clock reaches the reset three gates after the windows and the follower switches, so the reset starts
* once the sampling edge has passed and the follower's gate has been let go.
xclock_laten clock_late clock_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the reset off until the windows and the gate switches have shut
xclock_latep clock_late clock_mid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xclock_midn clock_mid clock_early VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; delay stage
xclock_midp clock_mid clock_early VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xclock_earlyn clock_early clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; delay stage
xclock_earlyp clock_early clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xresetna RSB clock_late reset_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; and-or-invert, series three into two reset pfets
xresetnb reset_x gap_pending reset_w VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the upper nfet
xresetnd reset_w TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the upper nfet
xresetnc RSB MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; muted tap, not timing critical
xresetpa reset_y MUTE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series with any pfet below
xresetpb RSB clock_late reset_y VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; ends the reset through the upper pfet
xresetpc RSB gap_pending reset_y VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfets
xresetpd RSB TRACK reset_y VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the other pfets
xresetn RS RSB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two reset gates
xresetp RS RSB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two reset gates

* output follower gate switches, shut from the clock edge until the paths' read gates have opened
* wread opens at the same time in a slot with no read, so a muted tap holds the reset level as long as use
* holds a sample. with TRACK low they stay on across the clock edge, and the gate rides the bus.
xtrackbn trackb TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one and-or-invert input
xtrackbp trackb TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xfollow_delayn follow_delay wread VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two long stages let the path read gates open first
xfollow_delayp follow_delay wread VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xfollow_laten follow_late follow_delay VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second stage
xfollow_latep follow_late follow_delay VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xfollowbna follow_n wread follow_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; and-or-invert, series pair into the follow inverter
xfollowbnb follow_x follow_late VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the upper nfet
xfollowbnc follow_n trackb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; test-mode slot, not timing critical
xfollowbpc follow_y trackb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series with either pfet below
xfollowbpa follow_n wread follow_y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shuts the gates at the clock edge, ahead of the read gates
xfollowbpb follow_n follow_late follow_y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the other pfet
xfollown FOLLOW follow_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two small switch gates and an inverter
xfollowp FOLLOW follow_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xfollowbn FOLLOWB FOLLOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy gates, after FOLLOW so that they turn on once the switches are off
xfollowbp FOLLOWB FOLLOW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet

* path drivers
xpath0 VDD VSS wcharge wread CE0 RE0 CH0 CHB0 RD0 RDB0 olatap_clkdrv_path
xpath1 VDD VSS wcharge wread CE1 RE1 CH1 CHB1 RD1 RDB1 olatap_clkdrv_path
xpath2 VDD VSS wcharge wread CE2 RE2 CH2 CHB2 RD2 RDB2 olatap_clkdrv_path
xpath3 VDD VSS wcharge wread CE3 RE3 CH3 CHB3 RD3 RDB3 olatap_clkdrv_path
xpath4 VDD VSS wcharge wread CE4 RE4 CH4 CHB4 RD4 RDB4 olatap_clkdrv_path
xpath5 VDD VSS wcharge wread CE5 RE5 CH5 CHB5 RD5 RDB5 olatap_clkdrv_path
xpath6 VDD VSS wcharge wread CE6 RE6 CH6 CHB6 RD6 RDB6 olatap_clkdrv_path
xpath7 VDD VSS wcharge wread CE7 RE7 CH7 CHB7 RD7 RDB7 olatap_clkdrv_path

* wire loads
cwire_sclk SCLK VSS 100f ; estimate, 38 clock pins of 1.8 ff and the routed clock net
cwire_wcharge wcharge VSS 20f ; estimate, runs past eight paths
cwire_wread wread VSS 20f ; estimate
cwire_rs RS VSS 15f ; estimate
cwire_rsb RSB VSS 15f ; estimate

.ends olatap_clkdrv
