.subckt olatap_trim VDD VSS BUS T0 T1 T2 T3

* binary capacitors, top plate on the bus
xc0 BUS bottom0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.66 ; 24 ff unit, about 0.25 db a code
xc1 BUS bottom1 sky130_fd_pr__cap_mim_m3_1 w=3 l=7.47 ; 48 ff, same width so the edge term scales too
xc2 BUS bottom2 sky130_fd_pr__cap_mim_m3_1 w=3 l=15.09 ; 96 ff
xc3 BUS bottom3 sky130_fd_pr__cap_mim_m3_1 w=3 l=30.33 ; 192 ff, at least 3.3 db over the full code range at every corner

* switches to ground
xs0 bottom0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; source at ground so full drive, about 30 ps with a 20 ff unit at ss and so well under 0.1 ns with 24 ff
xs1 bottom1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; scaled with the capacitor
xs2 bottom2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; scaled with the capacitor
xs3 bottom3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; scaled with the capacitor, the reset must clear bit 3 through it

* bottom plates of the unused bits
* an unused capacitor is shorted onto the bus. left floating, its bottom plate followed the bus below
* ground, where the off switch conducted and recharged it over microseconds, so the gain drifted.
xinvert0n t0b T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the code is static
xinvert0p t0b T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
xinvert1n t1b T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as bit 0
xinvert1p t1b T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as bit 0
xinvert2n t2b T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as bit 0
xinvert2p t2b T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as bit 0
xinvert3n t3b T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as bit 0
xinvert3p t3b T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as bit 0
xshort0 bottom0 t0b BUS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; carries only the bottom plate's own parasitic
xshort1 bottom1 t1b BUS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as bit 0
xshort2 bottom2 t2b BUS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as bit 0
xshort3 bottom3 t3b BUS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as bit 0

* estimated parasitics
* mim bottom plate over field, metal3 12.37 af/um2 and 41 af/um (kit magic extraction rules)
cbottom0 bottom0 VSS 0.7f ; estimate
cbottom1 bottom1 VSS 1.1f ; estimate
cbottom2 bottom2 VSS 2f ; estimate
cbottom3 bottom3 VSS 3.7f ; estimate
cwire BUS VSS 2f ; estimate, top plate straps
.ends olatap_trim
