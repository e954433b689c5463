module olatap_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] delay,
    input  logic       test,
    input  logic [2:0] tpath,
    output logic [7:0] charge,
    output logic [7:0] read,
    output logic       mute,
    output logic       track
);

    // static inputs, two flip-flops each
    logic [6:0] meta;
    logic [6:0] held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            held <= '0;
        end else begin
            meta <= {test, tpath, delay};
            held <= meta;
        end

    logic       test_held;
    logic [2:0] tpath_held;
    logic [2:0] delay_held;

    assign {test_held, tpath_held, delay_held} = held;

    // path charged in the coming slot
    logic [2:0] slot;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            slot <= '0;
        else
            slot <= slot + 3'd1;

    logic [2:0] read_slot;
    logic [7:0] mask;

    assign read_slot = slot - delay_held;
    // test mode reads one path, and every path still charges as in use
    assign mask = test_held ? 8'(1) << tpath_held : 8'hff;

    logic [7:0] read_next;

    assign read_next = (delay_held == 3'd0) ? 8'h00 : (8'(1) << read_slot) & mask;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            charge <= '0;
            read   <= '0;
            mute   <= 1'b1;
        end else begin
            charge <= 8'(1) << slot;
            read   <= read_next;
            mute   <= delay_held == 3'd0;
        end

    // track is low through a test-mode slot with no read, in which the bus keeps the tested path's
    // sample and is not reset. the clock drivers use it from the clock edge on, before the other
    // outputs have moved, so it is set half a slot early, on the falling edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            track <= 1'b1;
        else
            track <= !(test_held && delay_held != 3'd0 && read_next == 8'h00);

endmodule
