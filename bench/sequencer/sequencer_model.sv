`timescale 1ns / 10ps

package sequencer_model;

    typedef struct packed {
        logic [2:0] delay;
        logic       test;
        logic [2:0] tpath;
    } settings_t;

    typedef struct packed {
        logic [7:0] charge;
        logic [7:0] read;
        logic       mute;
    } enables_t;

    // rising edges after the release of RST_N that pass before the sequencer counts one
    localparam int SYNCHRONISER = 2;

    function automatic bit testing(settings_t settings);
        return settings.test && settings.delay != 0;
    endfunction

    // path p is first charged in the slot that edge p + 1 begins, and holds a sample taken since the
    // release from the end of that slot on
    function automatic bit fresh(int path, int edge_count);
        return edge_count >= path + 2;
    endfunction

    // the path that a slot reads, whether or not it is muted
    function automatic int read_path(int edge_count, settings_t settings);
        if (settings.test)
            return settings.tpath;
        return (edge_count - 1 + 8 - settings.delay) % 8;
    endfunction

    // a slot is muted at code 0 and wherever its path has not been charged since the release
    function automatic bit muted(int edge_count, settings_t settings);
        return settings.delay == 0 || !fresh(read_path(edge_count, settings), edge_count);
    endfunction

    // enables of the slot that the given rising edge since the release begins, under the settings in
    // use for that slot; before the first edge they keep their reset values
    function automatic enables_t enables(int edge_count, settings_t settings);
        enables_t expected;
        int path;

        if (edge_count == 0)
            return {8'h00, 8'h00, 1'b1};

        path = (edge_count - 1) % 8;
        expected.charge = 8'h01 << path;
        expected.mute = muted(edge_count, settings);

        if (expected.mute)
            expected.read = 8'h00;
        else if (settings.test)
            expected.read = path == settings.tpath ? 8'h00 : 8'h01 << settings.tpath;
        else
            expected.read = 8'h01 << read_path(edge_count, settings);

        return expected;
    endfunction

    // track for the slot that the next rising edge begins: low in test mode except where that slot
    // holds the first read of TPATH after its charge, or is muted
    function automatic logic track(int edge_count, settings_t settings);
        if (!testing(settings) || muted(edge_count + 1, settings))
            return 1'b1;
        return edge_count % 8 == (settings.tpath + 1) % 8;
    endfunction

endpackage
