// Trim FSM around the real-number model, with the rail held at 0.950 V while it searches.
`timescale 1ns / 1ps

module fsm_tb;

    localparam real RAIL_V        = 0.950;
    localparam real PERIOD        = 100.0;
    localparam int  WAKE_CYCLES   = 32;
    localparam int  PRESET_CYCLES = 2;
    localparam int  DECIDE_CYCLES = 18;
    localparam int  TRIAL_CYCLES  = PRESET_CYCLES + DECIDE_CYCLES;
    localparam int  TRACE_LIMIT   = 400;        // cycles, more than twice the longest search
    localparam real TIME_LIMIT    = 200000.0;   // ns

    `include "fsm_around_model.svh"

    // ERRORS
    int errors = 0;

    task automatic fail(input string message);
        errors++;
        if (errors <= 30) $display("error at %0.3f ns: %s", $realtime, message);
    endtask

    // STATE OF THE BENCH
    bit         released      = 1'b0;   // after the first reset release
    bit         searching     = 1'b0;   // from a start edge until done rises
    logic       done_expected = 1'b0;
    bit         holding       = 1'b0;
    logic [4:0] held_trim;
    logic       held_range_error;

    // CHECKS ON EVERY CYCLE
    // Sampled 1 ns after the rising edge, when the flops have settled.
    always @(posedge clk) begin
        #1;
        if (released && rst_n) begin
            // Icarus 13 gives 1 for $isunknown of some concatenations of known bits, so x and z are found
            // by the reduction instead.
            if ((^{trim, preset, done, range_error, uv}) === 1'bx)
                fail($sformatf("unknown value: trim %b preset %b done %b range_error %b uv %b", trim, preset, done,
                               range_error, uv));
            if (!searching && preset !== 1'b0) fail("preset high outside a search");
            if (!searching && done !== done_expected) fail($sformatf("done is %b outside a search", done));
            if (done === 1'b1) begin
                if (holding && (trim !== held_trim || range_error !== held_range_error))
                    fail("trim or range_error changed while done is high");
                held_trim        = trim;
                held_range_error = range_error;
                holding          = 1'b1;
            end else begin
                holding = 1'b0;
            end
        end
    end

    task automatic check_reset_values(input string when);
        if (trim !== 5'd16 || preset !== 1'b0 || done !== 1'b0 || range_error !== 1'b0)
            fail($sformatf("%s: trim %0d preset %b done %b range_error %b instead of the reset values",
                           when, trim, preset, done, range_error));
    endtask

    // PRESET AND TRIM SEQUENCE
    // One sample a cycle from the first cycle with preset high to the cycle before done rises.
    // Icarus crashes on the size of a queue local to an automatic task, so the queues are static.
    bit         preset_trace[$];
    logic [4:0] trim_trace[$];
    bit         expected[$];

    task automatic check_sequence(input logic [4:0] final_trim);
        int   trials;
        int   index;
        int   first;
        int   bit_number;
        logic [4:0] trial_trim;
        logic [4:0] previous;

        trials = (final_trim === 5'd0) ? 6 : 5;
        expected.delete();
        for (index = 0; index < WAKE_CYCLES + PRESET_CYCLES; index++) expected.push_back(1'b1);
        for (int trial = 1; trial <= trials; trial++) begin
            for (index = 0; index < DECIDE_CYCLES; index++) expected.push_back(1'b0);
            if (trial < trials)
                for (index = 0; index < PRESET_CYCLES; index++) expected.push_back(1'b1);
        end

        if (preset_trace.size() != expected.size()) begin
            fail($sformatf("search of %0d cycles, where %0d trials take %0d", preset_trace.size(), trials,
                           expected.size()));
            return;
        end
        for (index = 0; index < expected.size(); index++) begin
            if (preset_trace[index] !== expected[index]) begin
                fail($sformatf("preset is %b in cycle %0d of the search", preset_trace[index], index));
                return;
            end
        end

        // Trim 16 through the wake, then one code for each trial's preset and decision
        for (index = 0; index < WAKE_CYCLES; index++) begin
            if (trim_trace[index] !== 5'd16) begin
                fail($sformatf("trim is %0d in cycle %0d of the wake", trim_trace[index], index));
                return;
            end
        end
        previous = 5'd0;
        for (int trial = 1; trial <= trials; trial++) begin
            first      = WAKE_CYCLES + (trial - 1) * TRIAL_CYCLES;
            trial_trim = trim_trace[first];
            for (index = first; index < first + TRIAL_CYCLES && index < trim_trace.size(); index++) begin
                if (trim_trace[index] !== trial_trim) begin
                    fail($sformatf("trim changes within trial %0d", trial));
                    return;
                end
            end
            if (trial == 6) begin
                if (trial_trim !== 5'd0) fail($sformatf("code 0 check made at code %0d", trial_trim));
            end else begin
                bit_number = 5 - trial;
                if (trial_trim[bit_number] !== 1'b1 || (trial_trim & ((5'd1 << bit_number) - 5'd1)) !== 5'd0 ||
                    (trial > 1 && (trial_trim >> (bit_number + 2)) !== (previous >> (bit_number + 2))))
                    fail($sformatf("trial %0d at code %0d after code %0d", trial, trial_trim, previous));
            end
            previous = trial_trim;
        end
        if (trials == 5 && (final_trim >> 1) !== (previous >> 1))
            fail($sformatf("search ends on code %0d after a last trial at code %0d", final_trim, previous));
    endtask

    // ONE SEARCH
    // Starts from the present time, which the caller places between clock edges.
    task automatic search(input int number, input string variant);
        int latency;

        searching = 1'b1;
        holding   = 1'b0;
        start     = 1'b1;
        en        = 1'b1;

        // Second rising edge on start alone, during the wake
        if (variant == "double_pulse") begin
            fork
                begin
                    #173.3;
                    start = 1'b0;
                    #231.9;
                    start = 1'b1;
                end
            join_none
        end

        // Second rising edge on start alone, in the decision of the second trial
        if (variant == "second_start") begin
            fork
                begin
                    #5817.7;
                    start = 1'b0;
                    #420.7;
                    start = 1'b1;
                end
            join_none
        end

        latency = 0;
        do begin
            @(posedge clk);
            #1;
            latency++;
        end while (preset !== 1'b1 && latency < 6);
        if (preset !== 1'b1) fail("no search began within 6 cycles of start");
        else if (latency < 2 || latency > 4) fail($sformatf("search began %0d cycles after start", latency));

        preset_trace.delete();
        trim_trace.delete();
        while (done !== 1'b1 && preset_trace.size() < TRACE_LIMIT) begin
            preset_trace.push_back(preset);
            trim_trace.push_back(trim);
            if (range_error !== 1'b0) fail("range_error high during a search");
            @(posedge clk);
            #1;
        end
        done_expected = done;
        searching     = 1'b0;
        if (done !== 1'b1) fail($sformatf("done did not rise within %0d cycles", TRACE_LIMIT));
        else check_sequence(trim);

        // An unknown result is printed as -1
        $display("search %0d done %0d trim %0d range_error %0d", number, done === 1'b1,
                 (^trim === 1'bx) ? -1 : int'(trim), (^range_error === 1'bx) ? -1 : int'(range_error));
    endtask

    // Highest code whose falling trip is at or above the rail, or -1
    function automatic int best_code();
        for (int code = 31; code >= 0; code--)
            if (model.falling_trip(5'(code)) >= RAIL_V) return code;
        return -1;
    endfunction

    // SCENARIOS
    // en and start share one source in the product, so they fall together before a restart. The
    // pulses during a search are on start alone, because en falling would flag the rail as bad.
    string scenario;
    real   phase;   // ns after a rising clock edge for each start edge

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "fsm_tb: no +scenario=NAME");
        if (!$value$plusargs("phase_ns=%f", phase)) $fatal(1, "fsm_tb: no +phase_ns=NS");
        if (phase < 2.0 || phase > PERIOD - 2.0 || (phase > PERIOD / 2.0 - 2.0 && phase < PERIOD / 2.0 + 2.0))
            $fatal(1, "fsm_tb: phase %0.3f ns lies on a clock edge", phase);

        #237.3;
        rst_n    = 1'b1;
        released = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check_reset_values("before the first start");
        #(phase - 1.0);

        // Icarus 13 cannot run a case statement over a string, so the scenarios are told apart with if
        if (scenario == "single" || scenario == "double_pulse" || scenario == "second_start") begin
            search(1, scenario);

        end else if (scenario == "restart") begin
            search(1, "single");
            repeat (25) @(posedge clk);
            #(PERIOD - phase);
            start = 1'b0;
            en    = 1'b0;
            repeat (7) @(posedge clk);
            #(phase);
            search(2, "single");

        end else if (scenario == "reset") begin
            search(1, "single");
            repeat (12) @(posedge clk);
            #(PERIOD - phase);
            start = 1'b0;
            en    = 1'b0;
            @(posedge clk);
            #31.3;
            rst_n         = 1'b0;
            done_expected = 1'b0;
            #0.1;
            check_reset_values("at the reset");
            repeat (3) @(posedge clk);
            #41.7;
            check_reset_values("in the reset");
            rst_n = 1'b1;
            repeat (8) begin
                @(posedge clk);
                #1;
                check_reset_values("after the reset");
            end
            #(phase - 1.0);
            search(2, "single");

        end else begin
            $fatal(1, "fsm_tb: unknown scenario %s", scenario);
        end

        repeat (12) @(posedge clk);
        #2;
        $display("best_code %0d", best_code());
        $display("errors %0d", errors);
        $display("end of run");
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "fsm_tb: no end within %0.0f ns", TIME_LIMIT);
    end

endmodule
