// d_cosim instance order: [rst_n d2 d1 d0 test p2 p1 p0 sclk] [track mute ce7..ce0 re7..re0]
module olatap_seq_cosim (
    input  logic [8:0]  in,
    output logic [17:0] out
);

    olatap_seq sequencer (
        .clk    (in[0]),
        .rst_n  (in[8]),
        .delay  (in[7:5]),
        .test   (in[4]),
        .tpath  (in[3:1]),
        .charge (out[15:8]),
        .read   (out[7:0]),
        .mute   (out[16]),
        .track  (out[17])
    );

endmodule
