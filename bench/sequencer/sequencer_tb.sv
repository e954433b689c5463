`timescale 1ns / 10ps

module sequencer_tb;
    import sequencer_model::*;

    // a 12.5 ns slot in ticks of 0.25 ns
    localparam int TICKS = 50;
    localparam int FALL = 25;
    localparam int ENABLES_CHECK = 4;
    localparam int TRACK_CHECK = 29;
    localparam int REPORTED = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] delay = 3'd0;
    logic       test = 1'b0;
    logic [2:0] tpath = 3'd0;
    logic [7:0] charge;
    logic [7:0] read;
    logic       mute;
    logic       track;

    olatap_seq dut (.*);

    // fixed-seed xorshift
    int unsigned state = 32'h2545f491;

    `include "draw.svh"

    function automatic settings_t settings(int code, int mode, int path);
        return {3'(code), 1'(mode), 3'(path)};
    endfunction

    // reference state: rising edges since the release of RST_N that the synchroniser took, and the
    // inputs at every rising edge since then
    int released;
    logic [6:0] sampled[$];

    function automatic settings_t at_edge(int edge_count);
        return edge_count >= 1 ? settings_t'(sampled[edge_count - 1]) : settings_t'(0);
    endfunction

    // planned stimulus
    settings_t pending;
    int change_tick = -1;
    int reset_tick = -1;
    int reset_ticks = 0;

    int slot;
    int checks;
    int failures;
    int resets;

    // coverage of the settings in use
    int in_use[8];
    int tested[8];
    int entered[8];
    int left[8];
    int changed[8];
    int held_back[2];

    function automatic string bits(logic [7:0] value, int width);
        string text = $sformatf("%b", value);
        return text.substr(8 - width, 7);
    endfunction

    task automatic compare(string name, logic [7:0] got, logic [7:0] expected, int width, int edge_count,
                           settings_t settings);
        checks++;
        if (got !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("slot %0d, edge %0d after reset, delay %0d test %0d tpath %0d: %s expected %s, got %s",
                         slot, edge_count, settings.delay, settings.test, settings.tpath, name,
                         bits(expected, width), bits(got, width));
        end
    endtask

    task automatic tally(int edge_count, settings_t settings);
        settings_t previous;

        if (settings.delay != 0 && muted(edge_count, settings))
            held_back[settings.test]++;

        if (testing(settings))
            tested[settings.tpath]++;
        else
            in_use[settings.delay]++;

        if (edge_count < 4)
            return;
        previous = at_edge(edge_count - 3);
        if (settings.delay != previous.delay)
            changed[(edge_count - 1) % 8]++;
        if (testing(settings) && !testing(previous))
            entered[settings.tpath]++;
        if (testing(previous) && !testing(settings))
            left[previous.tpath]++;
    endtask

    task automatic check_enables();
        int edge_count;
        settings_t settings;
        enables_t expected;

        edge_count = sampled.size();
        settings = at_edge(edge_count - 2);
        expected = enables(edge_count, settings);
        compare("charge", charge, expected.charge, 8, edge_count, settings);
        compare("read", read, expected.read, 8, edge_count, settings);
        compare("mute", {7'd0, mute}, {7'd0, expected.mute}, 1, edge_count, settings);
        if (edge_count >= 3)
            tally(edge_count, settings);
    endtask

    task automatic check_track();
        int edge_count;
        settings_t settings;

        edge_count = sampled.size();
        settings = at_edge(edge_count - 1);
        compare("track", {7'd0, track}, {7'd0, sequencer_model::track(edge_count, settings)}, 1,
                edge_count, settings);
    endtask

    // inputs move and reset starts or ends only between clock edges
    task automatic run_slot();
        for (int tick = 0; tick < TICKS; tick++) begin
            if (tick == 0) begin
                clk = 1'b1;
                if (rst_n && released < SYNCHRONISER)
                    released++;
                else if (rst_n)
                    sampled.push_back({delay, test, tpath});
            end
            if (tick == FALL)
                clk = 1'b0;

            if (tick == change_tick) begin
                {delay, test, tpath} = pending;
                change_tick = -1;
            end

            if (tick == reset_tick) begin
                rst_n = 1'b0;
                released = 0;
                sampled.delete();
                resets++;
                reset_tick = -1;
            end else if (!rst_n && tick != 0) begin
                if (reset_ticks == 0)
                    rst_n = 1'b1;
                else
                    reset_ticks--;
            end

            #0.125;
            if (tick == ENABLES_CHECK)
                check_enables();
            if (tick == TRACK_CHECK)
                check_track();
            #0.125;
        end
        slot++;
    endtask

    task automatic apply(settings_t settings, int slots);
        pending = settings;
        change_tick = 1 + draw(TICKS - 1);
        repeat (slots)
            run_slot();
    endtask

    task automatic random_slot();
        if (draw(4) == 0)
            apply(settings(draw(8), draw(2), draw(8)), 0);
        if (rst_n && draw(40) == 0) begin
            reset_tick = 1 + draw(TICKS - 1);
            reset_ticks = draw(150);
        end
        run_slot();
    endtask

    int holes;

    initial begin
        // power-up reset
        reset_ticks = 10;
        repeat (3)
            run_slot();

        // every code after every other code, in use
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (to != from) begin
                    apply(settings(from, 0, draw(8)), 1 + draw(6));
                    apply(settings(to, 0, draw(8)), 1 + draw(6));
                end

        // test mode on every path, entered from every code
        for (int path = 0; path < 8; path++)
            for (int code = 0; code < 8; code++) begin
                apply(settings(code, 0, draw(8)), 1 + draw(8));
                apply(settings(1 + draw(7), 1, path), 1 + draw(16));
            end

        // TEST with DELAY = 0, and TPATH moved in test mode
        for (int path = 0; path < 8; path++) begin
            apply(settings(0, 1, path), 1 + draw(4));
            apply(settings(1 + draw(7), 1, path), 1 + draw(12));
            apply(settings(1 + draw(7), 1, draw(8)), 1 + draw(12));
        end

        // random settings and resets
        repeat (1500)
            random_slot();

        holes = (resets < 10) + (held_back[0] == 0) + (held_back[1] == 0);
        for (int k = 0; k < 8; k++)
            holes += (in_use[k] == 0) + (tested[k] == 0) + (entered[k] == 0) + (left[k] == 0) + (changed[k] == 0);
        if (holes != 0) begin
            failures += holes;
            $display("coverage holes: %0d", holes);
        end

        $display("%0d slots, %0d resets, %0d slots muted after a release in use and %0d in test mode", slot, resets,
                 held_back[0], held_back[1]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
