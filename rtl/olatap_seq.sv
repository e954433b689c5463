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

    // reset synchroniser
    // rst_n resets every flip-flop at once, but its release reaches them only through two flip-flops,
    // so every recovery and removal check inside starts from the clock
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // static inputs, two flip-flops each
    logic [6:0] meta;
    logic [6:0] held;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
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

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            slot <= '0;
        else
            slot <= slot + 3'd1;

    // every path charged since the release
    // a path is read only once it holds a sample taken after the release, and until then the tap
    // stays muted as at code 0, so no sample from before a reset reaches the output. the paths are
    // charged in order from 0, so until the slot counter first wraps only those below it qualify.
    logic filled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            filled <= 1'b0;
        else if (slot == 3'd7)
            filled <= 1'b1;

    logic [2:0] read_slot;
    logic [2:0] read_path;
    logic       testing;
    logic       muted;

    assign read_slot = slot - delay_held;
    assign read_path = test_held ? tpath_held : read_slot;
    assign testing = test_held && delay_held != 3'd0;
    assign muted = delay_held == 3'd0 || !(filled || read_path < slot);

    // test mode reads TPATH in every slot but its own charge slot, whatever the delay code, and
    // every path still charges as in use
    logic [7:0] read_next;

    always_comb
        if (muted)
            read_next = 8'h00;
        else if (test_held)
            read_next = (slot == tpath_held) ? 8'h00 : 8'(1) << tpath_held;
        else
            read_next = 8'(1) << read_slot;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            charge <= '0;
            read   <= '0;
            mute   <= 1'b1;
        end else begin
            charge <= 8'(1) << slot;
            read   <= read_next;
            mute   <= muted;
        end

    // in test mode only the first read after TPATH's charge resets the bus, as use does; in the other
    // slots the read stays on across the clock edge, or in the charge slot the bus floats, and the bus
    // keeps TPATH's sample. the clock drivers use track from the clock edge on, before the other
    // outputs have moved, so it is set half a slot early, on the falling edge. a muted slot resets the
    // bus as in use.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            track <= 1'b1;
        else
            track <= !testing || muted || slot == tpath_held + 3'd1;

endmodule
