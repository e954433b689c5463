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

    function automatic bit testing(settings_t settings);
        return settings.test && settings.delay != 0;
    endfunction

    // enables of the slot that the given rising edge since reset begins, under the settings in use
    // for that slot; before the first edge they keep their reset values
    function automatic enables_t enables(int edge_count, settings_t settings);
        enables_t expected;
        int path;

        if (edge_count == 0)
            return {8'h00, 8'h00, 1'b1};

        path = (edge_count - 1) % 8;
        expected.charge = 8'h01 << path;
        expected.mute = settings.delay == 0;

        if (settings.delay == 0)
            expected.read = 8'h00;
        else if (settings.test)
            expected.read = path == settings.tpath ? 8'h00 : 8'h01 << settings.tpath;
        else
            expected.read = 8'h01 << ((path + 8 - settings.delay) % 8);

        return expected;
    endfunction

    // track for the coming slot, which charges the given path: low in test mode except where that
    // slot holds the first read of TPATH after its charge
    function automatic logic track(int path, settings_t settings);
        if (!testing(settings))
            return 1'b1;
        return path == (settings.tpath + 1) % 8;
    endfunction

endpackage
