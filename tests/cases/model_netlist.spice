.subckt olatap_array VDD VSS INP INN VREF BUSP BUSN
X0 xp0_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X1 xp0_b2 xp0_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X2 xp1_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 xp1_b2 xp1_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 xp2_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X5 xp2_b2 xp2_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X6 xp3_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X7 xp3_b2 xp3_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X8 xp4_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X9 xp4_b2 xp4_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X10 xp5_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X11 xp5_b2 xp5_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X12 xp6_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X13 xp6_b2 xp6_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X14 xp7_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X15 xp7_b2 xp7_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X16 xn0_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X17 xn0_b2 xn0_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X18 xn1_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X19 xn1_b2 xn1_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X20 xn2_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X21 xn2_b2 xn2_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X22 xn3_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X23 xn3_b2 xn3_a2 sky130_fd_pr__cap_mim_m3_1 l=24.2 w=22.2
X24 xn4_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X25 xn4_b2 xn4_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X26 xn5_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X27 xn5_b2 xn5_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X28 xn6_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X29 xn6_b2 xn6_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X30 xn7_b1 VREF sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X31 xn7_b2 xn7_a2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X32 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 BUSP CH0 2e-15
Cw1 BUSP VSS 38e-15
Cw2 BUSN INP 1e-15
Cw3 BUSN VSS 41e-15
Cw4 CH0 VSS 9e-15
.ends

.subckt olatap_trim VDD VSS BUS T0 T1 T2 T3
xc0 BUS bottom0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.66
cbottom0 bottom0 VSS 0.7f ; estimate
cwire BUS VSS 2.3f ; estimate
.ends olatap_trim
