`timescale 1ns / 10ps

module reset_tb;

    localparam real HALF = 6.25;
    localparam int REPORTED = 10;

    // every register and input unknown at power-up
    logic       clk;
    logic       rst_n;
    logic [2:0] delay;
    logic       test;
    logic [2:0] tpath;
    logic [7:0] charge;
    logic [7:0] read;
    logic       mute;
    logic       track;

    olatap_seq dut (.*);

    bit running;

    initial
        forever begin
            #HALF;
            if (running)
                clk = !clk;
        end

    // check points every 0.5 ns from the first reset on, off the clock edges
    bit watching;
    int points;
    int unknowns;
    int resets;

    initial
        forever begin
            #0.5;
            if (watching) begin
                logic [17:0] outputs;
                int seen;

                outputs = {track, mute, charge, read};
                seen = 0;
                for (int k = 0; k < 18; k++)
                    seen += outputs[k] === 1'bx || outputs[k] === 1'bz;
                points++;
                if (seen != 0) begin
                    if (unknowns < REPORTED)
                        $display("%0t: track %b mute %b charge %b read %b", $realtime, track, mute, charge, read);
                    unknowns += seen;
                end
            end
        end

    task automatic assert_reset();
        rst_n = 1'b0;
        resets++;
        watching = 1'b1;
    endtask

    task automatic settle(int slots);
        #(2 * HALF * slots);
    endtask

    initial begin
        // power-up with the clock running, reset mid-slot, the inputs still unknown through it
        #1.1 clk = 1'b0;
        running = 1'b1;
        settle(3);
        #8.1 assert_reset();
        settle(3);
        {delay, test, tpath} = {3'd3, 1'b0, 3'd0};
        #2.3 rst_n = 1'b1;
        settle(12);

        // test mode, reset just after a rising edge and released before the next
        {delay, test, tpath} = {3'd5, 1'b1, 3'd6};
        settle(10);
        @(posedge clk) #0.6 assert_reset();
        #7.7 rst_n = 1'b1;
        settle(12);

        // reset from the low phase over two edges, released just after a falling edge
        {delay, test, tpath} = {3'd0, 1'b1, 3'd2};
        @(negedge clk) #3.3 assert_reset();
        {delay, test, tpath} = 7'bx;
        settle(2);
        @(negedge clk) {delay, test, tpath} = {3'd7, 1'b0, 3'd1};
        #0.3 rst_n = 1'b1;
        settle(12);

        // clock stopped low
        @(negedge clk) running = 1'b0;
        #20.2 assert_reset();
        #15.1 rst_n = 1'b1;
        #30.4 running = 1'b1;
        settle(12);

        // clock stopped high
        @(posedge clk) running = 1'b0;
        #4.9 assert_reset();
        #11.3 rst_n = 1'b1;
        #18.2 running = 1'b1;
        settle(12);

        // a short pulse with the clock stopped high, then the clock restarts in reset
        {delay, test, tpath} = {3'd2, 1'b1, 3'd4};
        settle(4);
        @(posedge clk) running = 1'b0;
        #3.1 assert_reset();
        #0.2 rst_n = 1'b1;
        #5.4 assert_reset();
        #2.2 running = 1'b1;
        settle(2);
        #1.3 rst_n = 1'b1;
        settle(12);

        $display("%0d check points, %0d resets", points, resets);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
