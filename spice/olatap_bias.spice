.subckt olatap_bias VDD VSS IBIAS INP INN NBIAS PBIAS VREF

* reference diode
xdiode IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 4 units at 20 ua, the unit every nbias mirror copies
xstrap IBIAS NBIAS sky130_fd_pr__res_generic_po w=0.5 l=0.5 ; gate strap of the diode, carries no current

* pbias
xpmirror PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 5 units for 25 ua
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one pull-up finger, so 10 x 25 ua in each output buffer

* input common mode
xrcmp INP CM VSS sky130_fd_pr__res_high_po w=1 l=60 ; about 20 kohm
xrcmn INN CM VSS sky130_fd_pr__res_high_po w=1 l=60 ; about 20 kohm

* replica follower, own deep-n-well p-well with the body on the source
xreplica VDD CM VREF VREF sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=2 ad=3.63 as=3.63 pd=25.58 ps=25.58 ; two of the input follower's twelve fingers, same density at a sixth of its current
xrtail VREF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 15 units for 75 ua
xpw2dn VREF VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=98 perim=42 ; estimate, 7 x 14 um p-well
xdn2sub VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=198 perim=58 ; estimate, 11 x 18 um deep n-well

* vref decoupling
xdecap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 ; 5.06 pf, bottom plate on vss

cvref VREF VSS 100f ; estimate, vref wiring across the array
ccm CM VSS 5f ; estimate
.ends olatap_bias
