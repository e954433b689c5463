.subckt olatap_outbuf VDD VSS IN OUT PBIAS

* follower, own n-well with the body on the source
xfollower VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; about 2 ms into 0.5 pf, bootstrapped gate near 10 ff on the bus, l is the lvt minimum

* pull-up
xpullup OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=8.7 pd=62.9 ps=62.9 ; ten pbias diode fingers for 250 ua

* estimated well junction
xnw2sub VSS OUT sky130_fd_pr__model__parasitic__diode_pd2nw area=168 perim=52 ; estimate, 14 x 12 um n-well on the output

cwire OUT VSS 10f ; estimate, output strap
.ends olatap_outbuf
