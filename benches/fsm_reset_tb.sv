// Resets of the trim FSM at points of each channel's search, with every output sampled for unknown values.
`timescale 1ns / 1ps

module fsm_reset_tb;

    localparam real RAIL_V      = 0.950;
    localparam real OV_RAIL_V   = 1.050;
    localparam real PERIOD      = 100.0;
    localparam real SAMPLE_STEP = 2.0;        // ns, offset from the clock edges by 0.7 ns
    localparam int  WAIT_LIMIT  = 400;        // cycles for any awaited event
    localparam real TIME_LIMIT  = 400000.0;   // ns

    `include "fsm_around_model.svh"

    // FAILURES
    int failures  = 0;
    int samples   = 0;
    int resets    = 0;
    int ov_resets = 0;
    bit released  = 1'b0;   // after the first reset release
    bit ov_part   = 1'b0;   // from the first overvoltage start on

    task automatic fail(input string message);
        failures++;
        if (failures <= 30) $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic bit at_reset_values();
        return trim === 5'd16 && trim_ov === 5'd16 && preset === 1'b0 && preset_ov === 1'b0 && done === 1'b0 &&
               range_error === 1'b0 && range_error_ov === 1'b0;
    endfunction

    task automatic check_reset_values(input string when);
        if (!at_reset_values())
            fail($sformatf({"%s: trim %b trim_ov %b preset %b preset_ov %b done %b range_error %b range_error_ov %b ",
                            "instead of the reset values"}, when, trim, trim_ov, preset, preset_ov, done, range_error,
                           range_error_ov));
    endtask

    // SAMPLER
    // Icarus 13 gives 1 for $isunknown of some concatenations of known bits, so x and z are found by
    // the reduction instead.
    initial begin
        #0.7;
        forever begin
            #(SAMPLE_STEP);
            if (released) begin
                samples++;
                if ((^{trim, trim_ov, preset, preset_ov, done, range_error, range_error_ov, uv, ov}) === 1'bx)
                    fail($sformatf({"unknown value: trim %b trim_ov %b preset %b preset_ov %b done %b range_error %b ",
                                    "range_error_ov %b uv %b ov %b"}, trim, trim_ov, preset, preset_ov, done,
                                   range_error, range_error_ov, uv, ov));
                if (rst_n === 1'b0) check_reset_values("in reset");
            end
        end
    end

    // WAITS
    // Outputs change only on clock edges, so they are read 1 ns after each rising edge.
    function automatic logic channel_preset(input bit on_ov);
        return on_ov ? preset_ov : preset;
    endfunction

    task automatic wait_preset_edges(input bit on_ov, input logic rising, input int edges, input string what);
        int   seen;
        int   cycles;
        logic previous;

        seen     = 0;
        cycles   = 0;
        previous = channel_preset(on_ov);
        while (seen < edges && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            if (channel_preset(on_ov) === rising && previous === !rising) seen++;
            previous = channel_preset(on_ov);
        end
        if (seen < edges)
            fail($sformatf("%s: %0d of %0d preset edges within %0d cycles", what, seen, edges, cycles));
    endtask

    task automatic wait_done(input string what);
        int cycles;

        cycles = 0;
        while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (done !== 1'b1) fail($sformatf("%s: done did not rise within %0d cycles", what, WAIT_LIMIT));
    endtask

    // Waits for done with the overvoltage channel at its reset values on every cycle, so that a search
    // left pending from before a reset is seen
    task automatic wait_done_alone(input string what);
        int cycles;
        bit moved;

        cycles = 0;
        moved  = 1'b0;
        while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            if (!moved && (preset_ov !== 1'b0 || trim_ov !== 5'd16 || range_error_ov !== 1'b0)) begin
                fail($sformatf("%s: preset_ov %b trim_ov %0d range_error_ov %b in cycle %0d", what, preset_ov,
                               trim_ov, range_error_ov, cycles));
                moved = 1'b1;
            end
        end
        if (done !== 1'b1) fail($sformatf("%s: done did not rise within %0d cycles", what, WAIT_LIMIT));
    endtask

    task automatic reset_pulse(input string where, input real width);
        rst_n = 1'b0;
        resets++;
        if (ov_part) ov_resets++;
        #0.1;
        check_reset_values(where);
        #(width - 0.1);
        rst_n = 1'b1;
        #0.1;
        check_reset_values($sformatf("release after %s", where));
    endtask

    // RESULT OF A SEARCH
    function automatic int best_code();
        for (int code = 31; code >= 0; code--)
            if (model.falling_trip(5'(code)) >= RAIL_V) return code;
        return -1;
    endfunction

    function automatic int ov_best_code();
        for (int code = 0; code <= 31; code++)
            if (model.ov_rising_trip(5'(code)) <= OV_RAIL_V) return code;
        return -1;
    endfunction

    task automatic check_result(input string what);
        int best;
        int code;
        bit error;

        best  = best_code();
        code  = (best < 0) ? 0 : best;
        error = best < 0 || best == 31;
        if (done !== 1'b1 || trim !== 5'(code) || range_error !== error)
            fail($sformatf("%s: done %b trim %0d range_error %b, expected trim %0d range_error %b", what, done, trim,
                           range_error, code, error));
    endtask

    task automatic check_ov_result(input string what);
        int best;
        int code;
        bit error;

        best  = ov_best_code();
        code  = (best < 0) ? 31 : best;
        error = best < 0 || best == 0;
        if (done !== 1'b1 || trim_ov !== 5'(code) || range_error_ov !== error)
            fail($sformatf("%s: done %b trim_ov %0d range_error_ov %b, expected trim_ov %0d range_error_ov %b", what,
                           done, trim_ov, range_error_ov, code, error));
    endtask

    // RESET POINTS
    // en and start share one source in the product and stay high through the resets before the last, so
    // each release begins a new search. Each point is counted in preset edges of that search.
    initial begin
        #237.3;
        rst_n    = 1'b1;
        released = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_reset_values("before the first start");
        #36.6;
        start = 1'b1;
        en    = 1'b1;

        wait_preset_edges(1'b0, 1'b1, 1, "wake");
        #1234.5;
        reset_pulse("wake", 333.3);

        wait_preset_edges(1'b0, 1'b1, 3, "preset of the third trial");
        #46.3;
        reset_pulse("preset of the third trial", 271.9);

        wait_preset_edges(1'b0, 1'b0, 2, "decision of the second trial");
        #776.7;
        reset_pulse("decision of the second trial", 318.2);

        wait_preset_edges(1'b0, 1'b0, 6, "decision of the code 0 check");
        #912.1;
        reset_pulse("decision of the code 0 check", 205.5);

        // Asserted and released exactly on rising edges
        wait_preset_edges(1'b0, 1'b0, 4, "decision of the fourth trial");
        #(5.0 * PERIOD - 1.0);
        reset_pulse("a clock edge", 3.0 * PERIOD);

        // Short pulse between two edges
        wait_preset_edges(1'b0, 1'b0, 1, "decision of the first trial");
        #523.9;
        reset_pulse("between edges", 13.7);

        // One edge after the release, while start is in the synchroniser
        @(posedge clk);
        #30.0;
        reset_pulse("the start synchroniser", 147.1);

        // After done, with start and en low when the reset is released
        wait_done("search before the last reset");
        check_result("search before the last reset");
        #1500.3;
        rst_n = 1'b0;
        resets++;
        #0.1;
        check_reset_values("after done");
        #97.2;
        start = 1'b0;
        en    = 1'b0;
        #211.4;
        rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #1;
            check_reset_values("idle after the last reset");
        end
        #57.9;
        start = 1'b1;
        en    = 1'b1;
        wait_done("last search");
        check_result("last search");
        repeat (20) @(posedge clk);
        #1;
        check_result("after the last search");

        // PENDING START
        // start_ov rises in the second trial, so its search waits behind the undervoltage one, and every
        // start is low when the reset is released. Nothing may run until start rises again, and that search
        // must end with done and no overvoltage search behind it.
        start = 1'b0;
        en    = 1'b0;
        repeat (10) @(posedge clk);
        #41.3;
        start = 1'b1;
        en    = 1'b1;
        wait_preset_edges(1'b0, 1'b0, 2, "decision of the second trial");
        #611.1;
        start_ov = 1'b1;
        en_ov    = 1'b1;
        wait_preset_edges(1'b0, 1'b0, 2, "decision of the fourth trial with a start pending");
        #378.4;
        rst_n = 1'b0;
        resets++;
        #0.1;
        check_reset_values("a start pending");
        #88.8;
        start    = 1'b0;
        en       = 1'b0;
        start_ov = 1'b0;
        en_ov    = 1'b0;
        #200.2;
        rst_n = 1'b1;
        repeat (200) begin
            @(posedge clk);
            #1;
            check_reset_values("idle after a reset with a start pending");
        end
        #57.9;
        start = 1'b1;
        en    = 1'b1;
        wait_done_alone("search after a reset with a start pending");
        check_result("search after a reset with a start pending");
        repeat (20) @(posedge clk);
        #1;
        check_result("after the search that followed a reset with a start pending");
        if (preset_ov !== 1'b0 || trim_ov !== 5'd16 || range_error_ov !== 1'b0)
            fail($sformatf("after a reset with a start pending: preset_ov %b trim_ov %0d range_error_ov %b",
                           preset_ov, trim_ov, range_error_ov));

        // OVERVOLTAGE SEARCH
        // start falls first, so that each release begins an overvoltage search alone, and en stays high
        // because the channel needs it with en_ov.
        start = 1'b0;
        rail  = OV_RAIL_V;
        repeat (10) @(posedge clk);
        #23.9;
        start_ov = 1'b1;
        en_ov    = 1'b1;
        ov_part  = 1'b1;

        wait_preset_edges(1'b1, 1'b1, 1, "overvoltage wake");
        #1234.5;
        reset_pulse("overvoltage wake", 333.3);

        wait_preset_edges(1'b1, 1'b0, 3, "overvoltage decision of the third trial");
        #776.7;
        reset_pulse("overvoltage decision of the third trial", 318.2);

        wait_preset_edges(1'b1, 1'b0, 6, "overvoltage decision of the code 31 check");
        #912.1;
        reset_pulse("overvoltage decision of the code 31 check", 205.5);

        // The undervoltage results stay at their reset values through the overvoltage search
        wait_done("overvoltage search before the last reset");
        check_ov_result("overvoltage search before the last reset");
        if (trim !== 5'd16 || range_error !== 1'b0)
            fail($sformatf("overvoltage search: trim %b range_error %b, not the reset values", trim, range_error));

        // After done, with start_ov and en_ov low when the reset is released
        #1500.3;
        rst_n = 1'b0;
        resets++;
        ov_resets++;
        #0.1;
        check_reset_values("after the overvoltage done");
        #97.2;
        start_ov = 1'b0;
        en_ov    = 1'b0;
        #211.4;
        rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #1;
            check_reset_values("idle after the last overvoltage reset");
        end
        #57.9;
        start_ov = 1'b1;
        en_ov    = 1'b1;
        wait_done("last overvoltage search");
        check_ov_result("last overvoltage search");
        repeat (20) @(posedge clk);
        #1;
        check_ov_result("after the last overvoltage search");

        $display("samples %0d", samples);
        $display("resets %0d", resets);
        $display("ov_resets %0d", ov_resets);
        $display("failures %0d", failures);
        $display("end of run");
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "fsm_reset_tb: no end within %0.0f ns", TIME_LIMIT);
    end

endmodule
