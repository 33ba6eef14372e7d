// FSM AROUND THE MODEL
// Included by the fsm testbenches, after their RAIL_V and PERIOD.
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       en    = 1'b0;
    real        rail  = RAIL_V;
    logic [4:0] trim;
    logic       preset;
    logic       done;
    logic       range_error;
    logic       uv;

    uvmon_trim fsm (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .uv         (uv),
        .trim       (trim),
        .preset     (preset),
        .done       (done),
        .range_error(range_error)
    );

    uvmon_model model (.rail(rail), .en(en), .preset(preset), .trim(trim), .uv(uv));

    always #(PERIOD / 2.0) clk = !clk;
