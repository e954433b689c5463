.subckt olatap_outbuf VDD VSS IN OUT PBIAS FOLLOW FOLLOWB

* gate switch
* the follower's gate is let go at the clock edge and holds the last sample through the bus reset, so
* the output moves once a slot, from one sample to the next, with no dip to the reset level.
xgaten IN FOLLOW gate VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 kohm into the gate
xgatedummy gate FOLLOWB gate VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half width, takes back the channel charge that the switch leaves on the gate

* follower, own n-well with the body on the source
xfollower VSS gate OUT OUT sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; about 2 ms into 0.5 pf, bootstrapped gate near 10 ff on the bus, l is the lvt minimum

* pull-up
xpullup OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 ; ten pbias diode fingers for 250 ua

* estimated well junction
xnw2sub VSS OUT sky130_fd_pr__model__parasitic__diode_pd2nw area=168 perim=52 ; estimate, 14 x 12 um n-well on the output

cwire OUT VSS 10f ; estimate, output strap
.ends olatap_outbuf
