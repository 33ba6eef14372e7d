// The trim FSM with its ports in one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module uvmon_trim_cosim (
    input  logic [5:0]  inputs,   // clk rst_n start start_ov uv ov, MSB first
    output logic [14:0] outputs   // trim[4:0] trim_ov[4:0] preset preset_ov done range_error range_error_ov, MSB first
);

    uvmon_trim fsm (
        .clk           (inputs[5]),
        .rst_n         (inputs[4]),
        .start         (inputs[3]),
        .start_ov      (inputs[2]),
        .uv            (inputs[1]),
        .ov            (inputs[0]),
        .trim          (outputs[14:10]),
        .trim_ov       (outputs[9:5]),
        .preset        (outputs[4]),
        .preset_ov     (outputs[3]),
        .done          (outputs[2]),
        .range_error   (outputs[1]),
        .range_error_ov(outputs[0])
    );

endmodule
