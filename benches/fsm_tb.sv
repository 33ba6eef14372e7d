// Trim FSM around the real-number model, with the rail held at 0.950 V or 1.050 V while it searches.
`timescale 1ns / 1ps

module fsm_tb;

    localparam real RAIL_V        = 0.950;
    localparam real OV_RAIL_V     = 1.050;
    localparam real PERIOD        = 100.0;
    localparam int  WAKE_CYCLES   = 32;
    localparam int  PRESET_CYCLES = 2;
    localparam int  DECIDE_CYCLES = 18;
    localparam int  TRIAL_CYCLES  = PRESET_CYCLES + DECIDE_CYCLES;
    localparam int  TRACE_LIMIT   = 400;        // cycles, more than twice the longest search
    localparam real TIME_LIMIT    = 200000.0;   // ns

    `include "fsm_around_model.svh"

    // CHANNELS
    // A channel is 0 for undervoltage and 1 for overvoltage. The overvoltage search runs in k = 31 - trim_ov,
    // which is its search code here.
    function automatic string channel_name(input bit on_ov);
        return on_ov ? "ov" : "uv";
    endfunction

    function automatic logic [4:0] result_code(input bit on_ov);
        return on_ov ? trim_ov : trim;
    endfunction

    function automatic logic [4:0] search_code(input bit on_ov);
        return on_ov ? ~trim_ov : trim;
    endfunction

    function automatic logic channel_preset(input bit on_ov);
        return on_ov ? preset_ov : preset;
    endfunction

    function automatic logic channel_range_error(input bit on_ov);
        return on_ov ? range_error_ov : range_error;
    endfunction

    // ERRORS
    // Each error counts against the channel of the search under way, or of the last one.
    int errors[2] = '{0, 0};
    bit active;

    task automatic fail_on(input bit on_ov, input string message);
        errors[on_ov]++;
        if (errors[0] + errors[1] <= 30) $display("error at %0.3f ns: %s: %s", $realtime, channel_name(on_ov), message);
    endtask

    task automatic fail(input string message);
        fail_on(active, message);
    endtask

    // STATE OF THE BENCH
    bit         released      = 1'b0;   // after the first reset release
    bit         searching     = 1'b0;   // from a start edge until done rises
    logic       done_expected = 1'b0;
    bit         holding[2]    = '{1'b0, 1'b0};
    logic [4:0] held_trim[2];
    logic       held_range_error[2];

    // CHECKS ON EVERY CYCLE
    // Sampled 2 ns after the rising edge, so that the search task, which samples at 1 ns, has already
    // moved to the channel that searches in this cycle. Outside its own search, each channel's trim and
    // range error must hold.
    always @(posedge clk) begin
        #2;
        if (released && rst_n) begin
            // Icarus 13 gives 1 for $isunknown of some concatenations of known bits, so x and z are found
            // by the reduction instead.
            if ((^{trim, trim_ov, preset, preset_ov, done, range_error, range_error_ov, uv, ov}) === 1'bx)
                fail($sformatf({"unknown value: trim %b trim_ov %b preset %b preset_ov %b done %b range_error %b ",
                                "range_error_ov %b uv %b ov %b"}, trim, trim_ov, preset, preset_ov, done, range_error,
                               range_error_ov, uv, ov));
            if (!searching && (preset !== 1'b0 || preset_ov !== 1'b0)) fail("preset high outside a search");
            if (searching && channel_preset(!active) !== 1'b0) fail("preset of the other channel high in a search");
            if (!searching && done !== done_expected) fail($sformatf("done is %b outside a search", done));
            for (int channel = 0; channel < 2; channel++) begin
                if (searching && active == channel) continue;
                if (holding[channel] && (result_code(channel) !== held_trim[channel] ||
                                         channel_range_error(channel) !== held_range_error[channel]))
                    fail($sformatf("%s trim or range error changed outside its own search", channel_name(channel)));
                held_trim[channel]        = result_code(channel);
                held_range_error[channel] = channel_range_error(channel);
                holding[channel]          = 1'b1;
            end
        end
    end

    task automatic check_reset_values(input string when);
        if (trim !== 5'd16 || trim_ov !== 5'd16 || preset !== 1'b0 || preset_ov !== 1'b0 || done !== 1'b0 ||
            range_error !== 1'b0 || range_error_ov !== 1'b0)
            fail($sformatf({"%s: trim %0d trim_ov %0d preset %b preset_ov %b done %b range_error %b ",
                            "range_error_ov %b instead of the reset values"}, when, trim, trim_ov, preset, preset_ov,
                           done, range_error, range_error_ov));
    endtask

    // ENABLE AND START
    // The overvoltage channel needs en as well as en_ov, so both rise with start_ov.
    task automatic raise_start(input bit on_ov);
        if (on_ov) begin
            start_ov = 1'b1;
            en_ov    = 1'b1;
        end else begin
            start = 1'b1;
        end
        en = 1'b1;
    endtask

    task automatic drop_start(input bit on_ov);
        if (on_ov) begin
            start_ov = 1'b0;
            en_ov    = 1'b0;
        end else begin
            start = 1'b0;
        end
        en = 1'b0;
    endtask

    task automatic set_start(input bit on_ov, input logic level);
        if (on_ov) start_ov = level;
        else start = level;
    endtask

    // PRESET AND SEARCH CODE SEQUENCE
    // One sample a cycle from the first cycle with the channel's preset high to the cycle before done rises.
    // Icarus crashes on the size of a queue local to an automatic task, so the queues are static.
    bit         preset_trace[$];
    logic [4:0] code_trace[$];
    bit         expected[$];

    task automatic check_sequence(input logic [4:0] final_code);
        int   trials;
        int   index;
        int   first;
        int   bit_number;
        logic [4:0] trial_code;
        logic [4:0] previous;

        trials = (final_code === 5'd0) ? 6 : 5;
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

        // Search code 16 through the wake, then one code for each trial's preset and decision
        for (index = 0; index < WAKE_CYCLES; index++) begin
            if (code_trace[index] !== 5'd16) begin
                fail($sformatf("search code is %0d in cycle %0d of the wake", code_trace[index], index));
                return;
            end
        end
        previous = 5'd0;
        for (int trial = 1; trial <= trials; trial++) begin
            first      = WAKE_CYCLES + (trial - 1) * TRIAL_CYCLES;
            trial_code = code_trace[first];
            for (index = first; index < first + TRIAL_CYCLES && index < code_trace.size(); index++) begin
                if (code_trace[index] !== trial_code) begin
                    fail($sformatf("search code changes within trial %0d", trial));
                    return;
                end
            end
            if (trial == 6) begin
                if (trial_code !== 5'd0) fail($sformatf("end-of-range check made at search code %0d", trial_code));
            end else begin
                bit_number = 5 - trial;
                if (trial_code[bit_number] !== 1'b1 || (trial_code & ((5'd1 << bit_number) - 5'd1)) !== 5'd0 ||
                    (trial > 1 && (trial_code >> (bit_number + 2)) !== (previous >> (bit_number + 2))))
                    fail($sformatf("trial %0d at search code %0d after %0d", trial, trial_code, previous));
            end
            previous = trial_code;
        end
        if (trials == 5 && (final_code >> 1) !== (previous >> 1))
            fail($sformatf("search ends on search code %0d after a last trial at %0d", final_code, previous));
    endtask

    // ONE SEARCH, OR TWO IN A QUEUE
    // Starts from the present time, which the caller places between clock edges. In the variants
    // cross_start and same_edge the other channel's search follows at once, and both results are
    // printed when done rises at the end of it.
    task automatic search(input int number, input bit on_ov, input string variant);
        int latency;
        bit queued;

        queued           = (variant == "cross_start" || variant == "same_edge");
        active           = on_ov;
        searching        = 1'b1;
        holding[on_ov]   = 1'b0;
        raise_start(on_ov);
        if (variant == "same_edge") raise_start(!on_ov);

        // Second rising edge on the channel's start alone, during the wake
        if (variant == "double_pulse") begin
            fork
                begin
                    #173.3;
                    set_start(on_ov, 1'b0);
                    #231.9;
                    set_start(on_ov, 1'b1);
                end
            join_none
        end

        // Second rising edge on the channel's start alone, in the decision of the second trial
        if (variant == "second_start") begin
            fork
                begin
                    #5817.7;
                    set_start(on_ov, 1'b0);
                    #420.7;
                    set_start(on_ov, 1'b1);
                end
            join_none
        end

        // The other channel's start rises in the decision of the second trial and stays high
        if (variant == "cross_start") begin
            fork
                begin
                    #5817.7;
                    raise_start(!on_ov);
                end
            join_none
        end

        latency = 0;
        do begin
            @(posedge clk);
            #1;
            latency++;
        end while (channel_preset(on_ov) !== 1'b1 && latency < 6);
        if (channel_preset(on_ov) !== 1'b1) fail("no search began within 6 cycles of start");
        else if (latency < 2 || latency > 4) fail($sformatf("search began %0d cycles after start", latency));

        if (queued) begin
            trace(on_ov, 1'b1);
            if (done === 1'b1) begin
                check_sequence(search_code(on_ov));
                fail_on(!on_ov, "done rose with this channel's search pending");
            end else if (channel_preset(!on_ov) !== 1'b1) begin
                fail($sformatf("no end within %0d cycles", TRACE_LIMIT));
            end else begin
                check_sequence(search_code(on_ov));

                // The rail moves to the queued channel's level as its wake begins.
                active          = !on_ov;
                holding         = '{1'b0, 1'b0};
                rail            = on_ov ? RAIL_V : OV_RAIL_V;
                trace(!on_ov, 1'b0);
                if (done !== 1'b1) fail($sformatf("done did not rise within %0d cycles", TRACE_LIMIT));
                else check_sequence(search_code(!on_ov));
            end
        end else begin
            trace(on_ov, 1'b0);
            if (done !== 1'b1) fail($sformatf("done did not rise within %0d cycles", TRACE_LIMIT));
            else check_sequence(search_code(on_ov));
        end
        done_expected = done;
        searching     = 1'b0;

        show(number, on_ov);
        if (queued) show(number + 1, !on_ov);
    endtask

    // Preset and search code of the channel, one sample a cycle until done rises, or until the other
    // channel's preset rises when a search of it is queued
    task automatic trace(input bit on_ov, input bit until_other);
        preset_trace.delete();
        code_trace.delete();
        while (done !== 1'b1 && !(until_other && channel_preset(!on_ov) === 1'b1) &&
               preset_trace.size() < TRACE_LIMIT) begin
            preset_trace.push_back(channel_preset(on_ov));
            code_trace.push_back(search_code(on_ov));
            if (channel_range_error(on_ov) !== 1'b0) fail("range error high during its search");
            @(posedge clk);
            #1;
        end
    endtask

    // An unknown result is printed as -1
    task automatic show(input int number, input bit on_ov);
        $display("search %0d %s done %0d trim %0d range_error %0d", number, channel_name(on_ov), done === 1'b1,
                 (^result_code(on_ov) === 1'bx) ? -1 : int'(result_code(on_ov)),
                 (^channel_range_error(on_ov) === 1'bx) ? -1 : int'(channel_range_error(on_ov)));
    endtask

    // BEST CODES IN THE MODEL
    // Highest code whose falling trip is at or above RAIL_V, or -1
    function automatic int best_code();
        for (int code = 31; code >= 0; code--)
            if (model.falling_trip(5'(code)) >= RAIL_V) return code;
        return -1;
    endfunction

    // Lowest code whose rising trip is at or below OV_RAIL_V, or -1
    function automatic int ov_best_code();
        for (int code = 0; code <= 31; code++)
            if (model.ov_rising_trip(5'(code)) <= OV_RAIL_V) return code;
        return -1;
    endfunction

    // SCENARIOS
    // en and start share one source in the product, so they fall together before a restart. The
    // pulses during a search are on start alone, because en falling would flag the rail as bad.
    string scenario;
    string first_channel;
    bit    first;   // channel of the first search
    real   phase;   // ns after a rising clock edge for each start edge

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "fsm_tb: no +scenario=NAME");
        if (!$value$plusargs("channel=%s", first_channel)) $fatal(1, "fsm_tb: no +channel=uv|ov");
        if (!$value$plusargs("phase_ns=%f", phase)) $fatal(1, "fsm_tb: no +phase_ns=NS");
        if (first_channel != "uv" && first_channel != "ov") $fatal(1, "fsm_tb: unknown channel %s", first_channel);
        if (phase < 2.0 || phase > PERIOD - 2.0 || (phase > PERIOD / 2.0 - 2.0 && phase < PERIOD / 2.0 + 2.0))
            $fatal(1, "fsm_tb: phase %0.3f ns lies on a clock edge", phase);
        first  = (first_channel == "ov");
        active = first;
        rail   = first ? OV_RAIL_V : RAIL_V;

        #237.3;
        rst_n    = 1'b1;
        released = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check_reset_values("before the first start");
        #(phase - 1.0);

        // Icarus 13 cannot run a case statement over a string, so the scenarios are told apart with if
        if (scenario == "single" || scenario == "double_pulse" || scenario == "second_start" ||
            scenario == "cross_start") begin
            search(1, first, scenario);

        // start and start_ov rise together, and the undervoltage search runs first
        end else if (scenario == "same_edge") begin
            if (first) $fatal(1, "fsm_tb: the same_edge scenario begins on the uv channel");
            search(1, first, scenario);

        end else if (scenario == "restart") begin
            search(1, first, "single");
            repeat (25) @(posedge clk);
            #(PERIOD - phase);
            drop_start(first);
            repeat (7) @(posedge clk);
            #(phase);
            search(2, first, "single");

        end else if (scenario == "reset") begin
            search(1, first, "single");
            repeat (12) @(posedge clk);
            #(PERIOD - phase);
            drop_start(first);
            @(posedge clk);
            #31.3;
            rst_n         = 1'b0;
            done_expected = 1'b0;
            holding       = '{1'b0, 1'b0};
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
            search(2, first, "single");

        // The first channel's start and en stay high through the second search
        end else if (scenario == "interleaved") begin
            search(1, first, "single");
            repeat (25) @(posedge clk);
            #(PERIOD - phase);
            rail = first ? RAIL_V : OV_RAIL_V;
            repeat (7) @(posedge clk);
            #(phase);
            search(2, !first, "single");

        end else begin
            $fatal(1, "fsm_tb: unknown scenario %s", scenario);
        end

        repeat (12) @(posedge clk);
        #2;
        $display("best_code %0d", best_code());
        $display("ov_best_code %0d", ov_best_code());
        $display("errors %0d", errors[0]);
        $display("ov_errors %0d", errors[1]);
        $display("end of run");
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "fsm_tb: no end within %0.0f ns", TIME_LIMIT);
    end

endmodule
