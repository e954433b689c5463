* olatap_array, extracted by Magic, with an unreadable value
.subckt olatap_array VDD VSS INP INN VREF BUSP BUSN RDB3
Cw0 BUSN RDB3 4.47e-16
Cw1 INP RDB3 1.2x-14
.ends olatap_array
