// Successive-approximation trim of the monitor's undervoltage falling trip and overvoltage rising trip.
`timescale 1ns / 1ps

module uvmon_trim #(
    parameter int WAKE_CYCLES   = 32,  // bias and tails settle after en
    parameter int PRESET_CYCLES = 2,
    parameter int DECIDE_CYCLES = 18   // includes the two synchroniser cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       start_ov,
    input  logic       uv,
    input  logic       ov,
    output logic [4:0] trim,
    output logic [4:0] trim_ov,
    output logic       preset,
    output logic       preset_ov,
    output logic       done,
    output logic       range_error,
    output logic       range_error_ov
);

    typedef enum logic [2:0] {IDLE, WAKE, PRESET, DECIDE, FINISHED} state_t;

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + PRESET_CYCLES + DECIDE_CYCLES + 1);

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic                  ov_search;  // the search under way, or the last one, is on the overvoltage channel
    logic [4:0]            code;       // bits kept so far, in the overvoltage search as k = 31 - trim_ov
    logic [4:0]            trial;      // bit under test, one-hot; zero for the end-of-range check
    logic                  last_check;
    logic [1:0]            uv_sync;
    logic [1:0]            ov_sync;
    logic [1:0]            start_sync;
    logic [1:0]            start_ov_sync;
    logic                  start_seen;
    logic                  start_ov_seen;
    logic                  start_edge;
    logic                  start_ov_edge;
    logic                  uv_pending;  // undervoltage start kept for after the overvoltage search
    logic                  ov_pending;  // overvoltage start kept for after the undervoltage search
    logic                  queued;      // the other channel's search follows the one under way
    logic [4:0]            kept_uv;
    logic [4:0]            kept_ov;
    logic [4:0]            kept;       // code after this decision
    logic                  tripped;    // synchronised flag of the channel under search
    logic                  search_ends;
    logic [4:0]            final_code;
    logic                  final_error;

    assign kept_uv = uv_sync[1] ? (code | trial) : code;
    assign kept_ov = ov_sync[1] ? (code | trial) : code;
    assign kept    = ov_search ? kept_ov : kept_uv;
    assign tripped = ov_search ? ov_sync[1] : uv_sync[1];

    assign start_edge    = start_sync[1] && !start_seen;
    assign start_ov_edge = start_ov_sync[1] && !start_ov_seen;
    assign queued        = ov_search ? (uv_pending || start_edge) : (ov_pending || start_ov_edge);

    // End of a search, after the last trial or after the end-of-range check. A channel that does not trip
    // at code 0 alone, or at trim_ov 31 alone, misses the target at every code.
    assign search_ends = last_check || (trial == 5'b00001 && kept != '0);
    assign final_code  = last_check ? '0 : kept;
    assign final_error = last_check ? !tripped : (kept == 5'b11111);

    // Both trim codes, with a search code placed on the chosen channel and the other channel's code held.
    // The overvoltage channel takes the code inverted.
    function automatic logic [9:0] trims_with(input logic on_ov, input logic [4:0] search_code);
        return on_ov ? {trim, ~search_code} : {search_code, trim_ov};
    endfunction

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            uv_sync       <= 2'b00;
            ov_sync       <= 2'b00;
            start_sync    <= 2'b00;
            start_ov_sync <= 2'b00;
        end else begin
            uv_sync       <= {uv_sync[0], uv};
            ov_sync       <= {ov_sync[0], ov};
            start_sync    <= {start_sync[0], start};
            start_ov_sync <= {start_ov_sync[0], start_ov};
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            ov_search      <= 1'b0;
            code           <= '0;
            trial          <= '0;
            last_check     <= 1'b0;
            start_seen     <= 1'b0;
            start_ov_seen  <= 1'b0;
            uv_pending     <= 1'b0;
            ov_pending     <= 1'b0;
            trim           <= 5'b10000;   // untrimmed centre, whose trip lies nearest the target
            trim_ov        <= 5'b10000;
            preset         <= 1'b0;
            preset_ov      <= 1'b0;
            done           <= 1'b0;
            range_error    <= 1'b0;
            range_error_ov <= 1'b0;
        end else begin
            start_seen    <= start_sync[1];
            start_ov_seen <= start_ov_sync[1];

            // Other channel's start during a search
            // A second start edge of the channel under search is ignored, as before the queue.
            if (state == WAKE || state == PRESET || state == DECIDE) begin
                if (ov_search && start_edge) uv_pending <= 1'b1;
                if (!ov_search && start_ov_edge) ov_pending <= 1'b1;
            end

            case (state)
                IDLE, FINISHED: begin
                    // Starts on the same edge run the undervoltage search first.
                    if (start_edge && start_ov_edge) ov_pending <= 1'b1;
                    if (start_edge || start_ov_edge) begin
                        state               <= WAKE;
                        count               <= COUNT_BITS'(WAKE_CYCLES - 1);
                        ov_search           <= !start_edge;
                        code                <= '0;
                        {trim, trim_ov}     <= trims_with(!start_edge, 5'b10000);
                        {preset, preset_ov} <= start_edge ? 2'b10 : 2'b01;
                        done                <= 1'b0;
                        if (start_edge) range_error <= 1'b0;
                        else range_error_ov <= 1'b0;
                    end
                end

                WAKE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state               <= PRESET;
                        count               <= COUNT_BITS'(PRESET_CYCLES - 1);
                        trial               <= 5'b10000;
                        last_check          <= 1'b0;
                        {trim, trim_ov}     <= trims_with(ov_search, 5'b10000);
                        {preset, preset_ov} <= ov_search ? 2'b01 : 2'b10;
                    end
                end

                PRESET: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state               <= DECIDE;
                        count               <= COUNT_BITS'(DECIDE_CYCLES - 1);
                        {preset, preset_ov} <= 2'b00;
                    end
                end

                DECIDE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (search_ends) begin
                        if (ov_search) range_error_ov <= final_error;
                        else range_error <= final_error;

                        // The queued search begins at once, so done stays low between the two.
                        if (queued) begin
                            state               <= WAKE;
                            count               <= COUNT_BITS'(WAKE_CYCLES - 1);
                            ov_search           <= !ov_search;
                            code                <= '0;
                            {trim, trim_ov}     <= ov_search ? {5'b10000, ~final_code} : {final_code, ~5'b10000};
                            {preset, preset_ov} <= ov_search ? 2'b10 : 2'b01;
                            if (ov_search) begin
                                uv_pending  <= 1'b0;
                                range_error <= 1'b0;
                            end else begin
                                ov_pending     <= 1'b0;
                                range_error_ov <= 1'b0;
                            end
                        end else begin
                            state           <= FINISHED;
                            code            <= kept;
                            {trim, trim_ov} <= trims_with(ov_search, final_code);
                            done            <= 1'b1;
                        end
                    end else begin
                        code <= kept;
                        if (trial == 5'b00001) begin
                            state               <= PRESET;
                            count               <= COUNT_BITS'(PRESET_CYCLES - 1);
                            {preset, preset_ov} <= ov_search ? 2'b01 : 2'b10;
                            trial               <= '0;
                            last_check          <= 1'b1;
                            {trim, trim_ov}     <= trims_with(ov_search, '0);
                        end else begin
                            state               <= PRESET;
                            count               <= COUNT_BITS'(PRESET_CYCLES - 1);
                            {preset, preset_ov} <= ov_search ? 2'b01 : 2'b10;
                            trial               <= trial >> 1;
                            {trim, trim_ov}     <= trims_with(ov_search, kept | (trial >> 1));
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
