* olatap_array, extracted by Magic, every capacitor with its nets the other way round
.subckt olatap_array VDD VSS INP INN VREF BUSP BUSN CH0 RDB3 RS
X0 xp0_b1 CH0 INP VSS sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15
Cw0 CH0 BUSN 2.5e-16
Cw1 CH0 BUSP 2.0e-16
Cw2 CH0 BUSP 0.5e-16
Cw3 RDB3 INP 7.2e-16
Cw4 RDB3 INN 7.1e-16
Cw5 RS BUSP 3.79e-16
Cw6 RS BUSN 3.79e-16
Cw7 VSS INP 1.84e-14
C8 INP INN 1.07f
C9 VSS VSS 1e-15
.ends olatap_array
