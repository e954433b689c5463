.subckt olatap_inbuf VDD VSS IN OUT NBIAS

* follower, own deep-n-well p-well with the body on the source
xfollower VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=12 ad=21.75 as=21.75 pd=153.5 ps=153.5 ; wide for near-zero overdrive at ss, which buys tail headroom at the 0.8 v trough

* tail
xtail OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=90 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 90 bias diode units for 450 ua, whose gm keeps the charge lag near 0.54 ns at ss and 85 c, low density keeps vdsat under 0.11 v at every corner

* estimated well junctions
xpw2dn OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=280 perim=68 ; estimate, 14 x 20 um p-well
xdn2sub VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=432 perim=84 ; estimate, 18 x 24 um deep n-well

cwire OUT VSS 20f ; estimate, strap to the path array
.ends olatap_inbuf
