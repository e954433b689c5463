* olatap_array, extracted by Magic, with the input and bus couplings of the unshielded channel
.subckt olatap_array VDD VSS INP INN VREF BUSP BUSN RD3 RDB3 CHB7
Cw0 INP RDB3 1.27658e-14
Cw1 INN RDB3 7.16e-16
Cw2 BUSP RD3 7.48e-16
Cw3 BUSN RD3 1.011e-15
Cw4 CHB7 BUSP 7e-18
Cw5 CHB7 BUSN 2.1e-16
Cw6 CHB7 INN 3.61e-16
.ends olatap_array
