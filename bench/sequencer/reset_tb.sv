`timescale 1ns / 10ps

module reset_tb;
    import sequencer_model::*;

    // ticks of 0.25 ns; a running clock moves every 25 ticks
    localparam int HALF = 25;
    localparam int RESETS = 60;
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

    // fixed-seed xorshift
    int unsigned state = 32'h6a09e667;

    `include "draw.svh"

    // reference state, kept from the clock edges and RST_N as the stimulus moves them
    bit         running;
    int         phase;
    int         released;
    logic [6:0] sampled[$];
    logic       expected_track;
    bit         watching;

    int checks;
    int failures;
    int unknowns;
    int resets[3];
    int held_back[2];
    int fresh_reads[2];

    function automatic settings_t at_edge(int edge_count);
        return edge_count >= 1 ? settings_t'(sampled[edge_count - 1]) : settings_t'(0);
    endfunction

    task automatic rising();
        if (rst_n !== 1'b1)
            return;
        if (released < SYNCHRONISER)
            released++;
        else
            sampled.push_back({delay, test, tpath});
    endtask

    task automatic falling();
        int edge_count;

        edge_count = sampled.size();
        if (rst_n === 1'b1 && released == SYNCHRONISER)
            expected_track = sequencer_model::track(edge_count, at_edge(edge_count - 1));
    endtask

    // every output against the reference, unknown bits counted apart
    task automatic check();
        int edge_count;
        settings_t settings;
        enables_t enabled;
        logic [17:0] expected;
        logic [17:0] outputs;
        int seen;

        edge_count = sampled.size();
        settings = at_edge(edge_count - 2);
        enabled = enables(edge_count, settings);
        expected = {expected_track, enabled.mute, enabled.charge, enabled.read};
        outputs = {track, mute, charge, read};

        seen = 0;
        for (int k = 0; k < 18; k++)
            seen += outputs[k] === 1'bx || outputs[k] === 1'bz;
        unknowns += seen;

        checks++;
        if (outputs !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("%0t: %0d edges after the release, delay %0d test %0d tpath %0d: track mute charge read expected %b %b %b %b, got %b %b %b %b",
                         $realtime, edge_count, settings.delay, settings.test, settings.tpath,
                         expected[17], expected[16], expected[15:8], expected[7:0], track, mute, charge, read);
        end

        if (edge_count >= 3 && settings.delay != 0) begin
            if (muted(edge_count, settings))
                held_back[settings.test]++;
            else if (!fresh(read_path(edge_count, settings), edge_count - 1))
                fresh_reads[settings.test]++;
        end
    endtask

    // the clock moves at the start of a tick, the stimulus 0.1 ns later and the check after that, so
    // no input or reset ever moves on a clock edge
    typedef enum {IDLE, ASSERT, RELEASE, SETTINGS, UNKNOWN} action_t;

    task automatic step(action_t action = IDLE, settings_t next = '0);
        if (running && ++phase == HALF) begin
            phase = 0;
            clk = !clk;
            if (clk)
                rising();
            else
                falling();
        end

        #0.1;
        case (action)
            ASSERT: begin
                rst_n = 1'b0;
                released = 0;
                sampled.delete();
                expected_track = 1'b1;
                watching = 1'b1;
            end
            RELEASE:
                rst_n = 1'b1;
            SETTINGS:
                {delay, test, tpath} = next;
            UNKNOWN:
                {delay, test, tpath} = 7'bx;
            default: ;
        endcase

        #0.05;
        if (watching)
            check();
        #0.1;
    endtask

    task automatic idle(int ticks);
        repeat (ticks)
            step();
    endtask

    function automatic settings_t random_settings();
        return {3'(draw(8)), 1'(draw(2)), 3'(draw(8))};
    endfunction

    // one reset with the clock running (0), stopped low (1) or stopped high (2) when RST_N falls
    task automatic reset_once(int clock);
        idle(draw(4 * HALF));
        if (clock != 0) begin
            do
                step();
            while (phase != 0 || clk !== (clock == 2));
            idle(draw(HALF - 1));
            running = 1'b0;
            idle(draw(40));
        end

        step(ASSERT);
        resets[clock]++;
        if (draw(3) == 0)
            step(UNKNOWN);
        idle(draw(60));

        // the clock may restart before the release, or only after it
        if (clock != 0 && draw(2) == 0) begin
            running = 1'b1;
            idle(draw(6 * HALF));
        end
        step(SETTINGS, random_settings());
        step(RELEASE);
        idle(draw(40));
        running = 1'b1;

        // long enough after the release for the first fresh read at code 7 in most runs
        repeat (4 + draw(16)) begin
            if (draw(6) == 0)
                step(SETTINGS, random_settings());
            idle(2 * HALF - 1);
        end
    endtask

    int holes;

    initial begin
        // power-up: the clock starts low and runs, every register and input is unknown until the first
        // reset, and the first reset starts with the inputs still unknown
        clk = 1'b0;
        running = 1'b1;
        idle(3 * 2 * HALF + draw(2 * HALF));
        step(ASSERT);
        resets[0]++;
        idle(draw(2 * HALF));
        step(SETTINGS, random_settings());
        step(RELEASE);
        idle(12 * 2 * HALF);

        repeat (RESETS)
            reset_once(draw(3));

        holes = 0;
        for (int k = 0; k < 3; k++)
            holes += resets[k] < 5;
        for (int k = 0; k < 2; k++)
            holes += (held_back[k] == 0) + (fresh_reads[k] == 0);
        if (holes != 0) begin
            failures += holes;
            $display("coverage holes: %0d", holes);
        end

        $display("%0d check points, %0d resets with the clock running, %0d stopped low, %0d stopped high",
                 checks, resets[0], resets[1], resets[2]);
        $display("muted after a release: %0d check points in use, %0d in test mode", held_back[0], held_back[1]);
        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
