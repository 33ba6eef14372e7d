// Successive-approximation trim of the undervoltage monitor's falling threshold.
`timescale 1ns / 1ps

module uvmon_trim #(
    parameter int WAKE_CYCLES   = 32,  // bias and tails settle after en
    parameter int PRESET_CYCLES = 2,
    parameter int DECIDE_CYCLES = 18   // includes the two synchroniser cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       uv,
    output logic [4:0] trim,
    output logic       preset,
    output logic       done,
    output logic       range_error
);

    typedef enum logic [2:0] {IDLE, WAKE, PRESET, DECIDE, FINISHED} state_t;

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + PRESET_CYCLES + DECIDE_CYCLES + 1);

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            code;   // bits kept so far
    logic [4:0]            trial;  // bit under test, one-hot; zero for the code 0 check
    logic                  last_check;
    logic [1:0]            uv_sync;
    logic [1:0]            start_sync;
    logic                  start_seen;
    logic                  start_edge;
    logic [4:0]            kept;   // code after this decision

    assign kept       = uv_sync[1] ? (code | trial) : code;
    assign start_edge = start_sync[1] && !start_seen;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            uv_sync    <= 2'b00;
            start_sync <= 2'b00;
        end else begin
            uv_sync    <= {uv_sync[0], uv};
            start_sync <= {start_sync[0], start};
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            code        <= '0;
            trial       <= '0;
            last_check  <= 1'b0;
            start_seen  <= 1'b0;
            trim        <= 5'b10000;   // untrimmed centre, whose trip lies nearest the target
            preset      <= 1'b0;
            done        <= 1'b0;
            range_error <= 1'b0;
        end else begin
            start_seen <= start_sync[1];
            case (state)
                IDLE, FINISHED: begin
                    if (start_edge) begin
                        state       <= WAKE;
                        count       <= COUNT_BITS'(WAKE_CYCLES - 1);
                        code        <= '0;
                        trim        <= 5'b10000;
                        preset      <= 1'b1;
                        done        <= 1'b0;
                        range_error <= 1'b0;
                    end
                end

                WAKE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state      <= PRESET;
                        count      <= COUNT_BITS'(PRESET_CYCLES - 1);
                        trial      <= 5'b10000;
                        last_check <= 1'b0;
                        trim       <= 5'b10000;
                        preset     <= 1'b1;
                    end
                end

                PRESET: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state  <= DECIDE;
                        count  <= COUNT_BITS'(DECIDE_CYCLES - 1);
                        preset <= 1'b0;
                    end
                end

                DECIDE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (last_check) begin
                        // Code 0 alone: a rail-good answer means even the highest threshold lies below the target.
                        state       <= FINISHED;
                        trim        <= '0;
                        done        <= 1'b1;
                        range_error <= !uv_sync[1];
                    end else begin
                        code <= kept;
                        if (trial == 5'b00001) begin
                            if (kept == '0) begin
                                state      <= PRESET;
                                count      <= COUNT_BITS'(PRESET_CYCLES - 1);
                                preset     <= 1'b1;
                                trial      <= '0;
                                last_check <= 1'b1;
                                trim       <= '0;
                            end else begin
                                state       <= FINISHED;
                                trim        <= kept;
                                done        <= 1'b1;
                                range_error <= (kept == 5'b11111);
                            end
                        end else begin
                            state  <= PRESET;
                            count  <= COUNT_BITS'(PRESET_CYCLES - 1);
                            preset <= 1'b1;
                            trial  <= trial >> 1;
                            trim   <= kept | (trial >> 1);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
