// FSM AROUND THE MODEL
// Included by the fsm testbenches, after their RAIL_V and PERIOD.
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       start    = 1'b0;
    logic       start_ov = 1'b0;
    logic       en       = 1'b0;
    logic       en_ov    = 1'b0;
    real        rail     = RAIL_V;
    logic [4:0] trim;
    logic [4:0] trim_ov;
    logic       preset;
    logic       preset_ov;
    logic       done;
    logic       range_error;
    logic       range_error_ov;
    logic       uv;
    logic       ov;

    uvmon_trim fsm (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .start_ov      (start_ov),
        .uv            (uv),
        .ov            (ov),
        .trim          (trim),
        .trim_ov       (trim_ov),
        .preset        (preset),
        .preset_ov     (preset_ov),
        .done          (done),
        .range_error   (range_error),
        .range_error_ov(range_error_ov)
    );

    uvmon_model model (.rail(rail), .en(en), .en_ov(en_ov), .preset(preset), .preset_ov(preset_ov), .trim(trim),
                       .trim_ov(trim_ov), .uv(uv), .ov(ov));

    always #(PERIOD / 2.0) clk = !clk;
