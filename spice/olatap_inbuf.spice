.subckt olatap_inbuf VDD VSS IN OUT NBIAS

* follower, own deep-n-well p-well with the body on the source
xfollower VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=8 ad=14.5 as=14.5 pd=102.3 ps=102.3 ; wide for near-zero overdrive at ss, which buys tail headroom at the 0.8 v trough

* tail
xtail OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=60 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 60 bias diode units for 300 ua, low density keeps vdsat under 0.11 v at every corner

* estimated well junctions
xpw2dn OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=182 perim=54 ; estimate, 14 x 13 um p-well
xdn2sub VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=306 perim=70 ; estimate, 18 x 17 um deep n-well

cwire OUT VSS 20f ; estimate, strap to the path array
.ends olatap_inbuf
